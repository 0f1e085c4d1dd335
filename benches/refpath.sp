Fundax reference path: pin network, refbuf, TDC and rtflop on many REFB edges
.include "corner.sp"
.include "params.sp"

Vdd vdd 0 {vdd}

* reference source and pin, as in the loop deck
Vref ref_source 0 PULSE(0 {vdd} {ref_delay} {ref_edge} {ref_edge} {tref/2-ref_edge} {tref})
Rsource ref_source ref_pin {ref_rs}
Cpin ref_pin 0 {ref_cp}
xrefbuf vdd 0 ref_pin refb refbuf

* DIV stays low over the first REFB edge, as at the loop's start. From the next edge on it
* runs div_step faster than the reference, so the edges walk across every tap.
Vdiv div_source 0 PULSE(0 {vdd} {div_start} {div_edge} {div_edge} {(tref-div_step)/2-div_edge} {tref-div_step})
Rdiv div_source div {rspread*div_rs}
xtdc vdd 0 div refb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc

* retiming flop on a PCLK stand-in
Vpclk pclk 0 PULSE(0 {vdd} {pclk_start} {pclk_edge} {pclk_edge} {pclk_high} {pclk_period})
xrtflop vdd 0 refb pclk ckr rtflop
Cckr ckr 0 {cspread*1f}

* logic inputs
Cq0 q0 0 {cspread*1f}
Cq1 q1 0 {cspread*1f}
Cq2 q2 0 {cspread*1f}
Cq3 q3 0 {cspread*1f}
Cq4 q4 0 {cspread*1f}
Cq5 q5 0 {cspread*1f}
Cq6 q6 0 {cspread*1f}
Cq7 q7 0 {cspread*1f}
Cq8 q8 0 {cspread*1f}
Cq9 q9 0 {cspread*1f}
Cq10 q10 0 {cspread*1f}
Cq11 q11 0 {cspread*1f}
Cq12 q12 0 {cspread*1f}
Cq13 q13 0 {cspread*1f}
Cq14 q14 0 {cspread*1f}
Cq15 q15 0 {cspread*1f}

* the loop deck's integration and start
.options method=trap
.tran 1p {ref_delay+(cycles-0.5)*tref} 0 {t_max} uic

.csparam vhalf={vdd/2}
.control
run
meas tran refb_first when v(refb)=$&vhalf rise=1
meas tran refb_last when v(refb)=$&vhalf rise=last
meas tran div_first when v(div)=$&vhalf rise=1
.endc
.end
