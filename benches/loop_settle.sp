Fundax settling run: behavioural DCO and divider, logic in d_cosim
.include "corner.sp"
.include "params.sp"

.param tref={1/fref}

* supply
Vdd vdd 0 {vdd}

* Reference with real edges. It switches in the low phase from the nominal pulse
* train to a shifted one at shift_time and to a stepped one at step_time. The later
* trains start at their first edge in use (shift_delay and step_delay), because
* their breakpoints would otherwise change every time step before the switch and
* with it the ring's phase at the ALIGN release.
Vnominal ref_nominal 0 PULSE(0 {vdd} {ref_delay} {ref_edge} {ref_edge} {tref/2-ref_edge} {tref})
Vshifted ref_shifted 0 PULSE(0 {vdd} {shift_delay} {ref_edge} {ref_edge} {tref/2-ref_edge} {tref})
Vstepped ref_stepped 0 PULSE(0 {vdd} {step_delay} {ref_edge} {ref_edge} {tref/2-ref_edge} {tref})
Bsource ref_source 0 V = time < {shift_time} ? v(ref_nominal) : (time < {step_time} ? v(ref_shifted) : v(ref_stepped))
Rsource ref_source ref_pin {ref_rs}
Cpin ref_pin 0 {ref_cp}

* loop
xrefbuf vdd 0 ref_pin refb refbuf
xtdc vdd 0 div refb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc
xrtflop vdd 0 refb pclk ckr rtflop
xlogic vdd 0 refb ckr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ en sync s0 s1 s2 leg0 leg1 cap0 cap1 cap2 cap3 cap4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26
+ fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52
+ fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine_code phase_error locked pll_logic
xdco vdd 0 en leg0 leg1 cap0 cap1 cap2 cap3 cap4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26
+ fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52
+ fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ sync s0 s1 s2 ring pclk div dcodiv_behav

* band code as a number, which must hold its preset
Bband band_code 0 V = (v(cap0) + 2*v(cap1) + 4*v(cap2) + 8*v(cap3) + 16*v(cap4) + 32*v(leg0) + 64*v(leg1)) / {vdd}

.options method=trap
.tran 2p {t_stop} 0 {t_max} uic

.control
set wr_singlescale
set wr_vecnames
stop when v(locked) > 0.5
run
wrdata settle.dat v(refb) v(div) v(ckr) v(sync) v(phase_error) v(fine_code) v(band_code) v(locked) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let settle_locked = vecmax(v(locked)) gt 0.4
let settle_done = 1
print settle_locked settle_done
.endc
.end
