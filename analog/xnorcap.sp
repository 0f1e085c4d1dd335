* Three-transistor XNOR as a switched ring load ("Ring VCO Design with Variable Capacitance XNOR Delay Cell", System Description, Fig. 2)

* With b low, the channel of Nmn1 forms on every high half of a, so the cell loads the ring
* node. With b high the channel barely forms and mostly x hangs on a through Nmn2, so the load
* is small. A high code bit therefore raises the frequency, the opposite of the paper's
* analog control, and the DCO wires every bit straight to b.
.subckt xnorcap a b vdd vss nf=1 mis=0
Nmp1 x b vdd vdd pmos_rvt nfin=1 l=168n delvtrand={mis*agauss(0,0.025,1)} $ weak pull-up, limits the current from vdd into b while a is high
Nmn1 x a b vss nmos_lvt nfin={nf} l=252n delvtrand={mis*agauss(0,0.025/sqrt(nf),1)} $ switched gate capacitance, 252 nm long so each fin outweighs the fixed load of x
Nmn2 x b a vss nmos_lvt nfin=1 l=42n delvtrand={mis*agauss(0,0.025,1)} $ one fin keeps the load of x small with b high
Cwx x vss {wiremult*cwire}
.ends xnorcap
