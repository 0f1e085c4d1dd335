* Three-transistor XNOR as a switched ring load ("Ring VCO Design with Variable Capacitance XNOR Delay Cell", System Description, Fig. 2)

* With b low, x sits near ground and the channel of Nmn1 forms on every high half of a, so
* the cell loads the ring node. With b high, the long Nmn2 lets x follow a only part of the
* way, and Nmn1 forms a smaller channel. Both states are channel charge, so a small cell
* keeps its share of a large one over the corners. A high code bit therefore raises the
* frequency, the opposite of the paper's analog control, and the DCO wires every bit
* straight to b.
.subckt xnorcap a b vdd vss nf=1 mis=0
Nmp1 x b vdd vdd pmos_rvt nfin=1 l=1008n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025,1)} $ barely pulls x up, so x stays low with b low in every cell and little current flows into b
Nmn1 x a b vss nmos_lvt nfin={nf} l=252n asej={diffarea(nf)} adej={diffarea(nf)} psej={diffperim(nf)} pdej={diffperim(nf)} delvtrand={mis*agauss(0,0.025/sqrt(nf),1)} $ switched gate capacitance, 252 nm long so each fin outweighs the fixed load of x
Nmn2 x b a vss nmos_lvt nfin=1 l=504n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025,1)} $ long, so x lags a with b high and the light state is channel charge too
Cwx x vss {wiremult*cwire}
.ends xnorcap
