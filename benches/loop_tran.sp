Fundax transistor run: every analog block on transistors, logic in d_cosim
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

* logic
xlogic vdd 0 refb ckr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ en sync s0 s1 s2 leg0 leg1 cap0 cap1 cap2 cap3 cap4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26
+ fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52
+ fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine_code phase_error locked pll_logic

* code buffers
xbuf_en vdd 0 en en_b codebuf
xbuf_leg0 vdd 0 leg0 leg0_b codebuf
xbuf_leg1 vdd 0 leg1 leg1_b codebuf
xbuf_cap0 vdd 0 cap0 cap0_b codebuf
xbuf_cap1 vdd 0 cap1 cap1_b codebuf
xbuf_cap2 vdd 0 cap2 cap2_b codebuf
xbuf_cap3 vdd 0 cap3 cap3_b codebuf
xbuf_cap4 vdd 0 cap4 cap4_b codebuf
xbuf_fine0 vdd 0 fine0 fine0_b codebuf
xbuf_fine1 vdd 0 fine1 fine1_b codebuf
xbuf_fine2 vdd 0 fine2 fine2_b codebuf
xbuf_fine3 vdd 0 fine3 fine3_b codebuf
xbuf_fine4 vdd 0 fine4 fine4_b codebuf
xbuf_fine5 vdd 0 fine5 fine5_b codebuf
xbuf_fine6 vdd 0 fine6 fine6_b codebuf
xbuf_fine7 vdd 0 fine7 fine7_b codebuf
xbuf_fine8 vdd 0 fine8 fine8_b codebuf
xbuf_fine9 vdd 0 fine9 fine9_b codebuf
xbuf_fine10 vdd 0 fine10 fine10_b codebuf
xbuf_fine11 vdd 0 fine11 fine11_b codebuf
xbuf_fine12 vdd 0 fine12 fine12_b codebuf
xbuf_fine13 vdd 0 fine13 fine13_b codebuf
xbuf_fine14 vdd 0 fine14 fine14_b codebuf
xbuf_fine15 vdd 0 fine15 fine15_b codebuf
xbuf_fine16 vdd 0 fine16 fine16_b codebuf
xbuf_fine17 vdd 0 fine17 fine17_b codebuf
xbuf_fine18 vdd 0 fine18 fine18_b codebuf
xbuf_fine19 vdd 0 fine19 fine19_b codebuf
xbuf_fine20 vdd 0 fine20 fine20_b codebuf
xbuf_fine21 vdd 0 fine21 fine21_b codebuf
xbuf_fine22 vdd 0 fine22 fine22_b codebuf
xbuf_fine23 vdd 0 fine23 fine23_b codebuf
xbuf_fine24 vdd 0 fine24 fine24_b codebuf
xbuf_fine25 vdd 0 fine25 fine25_b codebuf
xbuf_fine26 vdd 0 fine26 fine26_b codebuf
xbuf_fine27 vdd 0 fine27 fine27_b codebuf
xbuf_fine28 vdd 0 fine28 fine28_b codebuf
xbuf_fine29 vdd 0 fine29 fine29_b codebuf
xbuf_fine30 vdd 0 fine30 fine30_b codebuf
xbuf_fine31 vdd 0 fine31 fine31_b codebuf
xbuf_fine32 vdd 0 fine32 fine32_b codebuf
xbuf_fine33 vdd 0 fine33 fine33_b codebuf
xbuf_fine34 vdd 0 fine34 fine34_b codebuf
xbuf_fine35 vdd 0 fine35 fine35_b codebuf
xbuf_fine36 vdd 0 fine36 fine36_b codebuf
xbuf_fine37 vdd 0 fine37 fine37_b codebuf
xbuf_fine38 vdd 0 fine38 fine38_b codebuf
xbuf_fine39 vdd 0 fine39 fine39_b codebuf
xbuf_fine40 vdd 0 fine40 fine40_b codebuf
xbuf_fine41 vdd 0 fine41 fine41_b codebuf
xbuf_fine42 vdd 0 fine42 fine42_b codebuf
xbuf_fine43 vdd 0 fine43 fine43_b codebuf
xbuf_fine44 vdd 0 fine44 fine44_b codebuf
xbuf_fine45 vdd 0 fine45 fine45_b codebuf
xbuf_fine46 vdd 0 fine46 fine46_b codebuf
xbuf_fine47 vdd 0 fine47 fine47_b codebuf
xbuf_fine48 vdd 0 fine48 fine48_b codebuf
xbuf_fine49 vdd 0 fine49 fine49_b codebuf
xbuf_fine50 vdd 0 fine50 fine50_b codebuf
xbuf_fine51 vdd 0 fine51 fine51_b codebuf
xbuf_fine52 vdd 0 fine52 fine52_b codebuf
xbuf_fine53 vdd 0 fine53 fine53_b codebuf
xbuf_fine54 vdd 0 fine54 fine54_b codebuf
xbuf_fine55 vdd 0 fine55 fine55_b codebuf
xbuf_fine56 vdd 0 fine56 fine56_b codebuf
xbuf_fine57 vdd 0 fine57 fine57_b codebuf
xbuf_fine58 vdd 0 fine58 fine58_b codebuf
xbuf_fine59 vdd 0 fine59 fine59_b codebuf
xbuf_fine60 vdd 0 fine60 fine60_b codebuf
xbuf_fine61 vdd 0 fine61 fine61_b codebuf
xbuf_fine62 vdd 0 fine62 fine62_b codebuf
xbuf_fine63 vdd 0 fine63 fine63_b codebuf

* oscillator and output
xdco vdd 0 en_b leg0_b leg1_b cap0_b cap1_b cap2_b cap3_b cap4_b fine0_b fine1_b fine2_b fine3_b
+ fine4_b fine5_b fine6_b fine7_b fine8_b fine9_b fine10_b fine11_b fine12_b fine13_b
+ fine14_b fine15_b fine16_b fine17_b fine18_b fine19_b fine20_b fine21_b fine22_b fine23_b
+ fine24_b fine25_b fine26_b fine27_b fine28_b fine29_b fine30_b fine31_b fine32_b fine33_b
+ fine34_b fine35_b fine36_b fine37_b fine38_b fine39_b fine40_b fine41_b fine42_b fine43_b
+ fine44_b fine45_b fine46_b fine47_b fine48_b fine49_b fine50_b fine51_b fine52_b fine53_b
+ fine54_b fine55_b fine56_b fine57_b fine58_b fine59_b fine60_b fine61_b fine62_b fine63_b
+ ring dco
xoutbuf vdd 0 ring clkout outbuf
Cload clkout 0 {cload}

* divider
xdivbuf vdd 0 ring dclk divbuf
xpresc vdd 0 dclk mc sync pclk presc23
xswallow vdd 0 pclk s0 s1 s2 sync mc div cnt0 cnt1 cnt2 cnt3 cnt4 swallow

* reference path, TDC and retiming
xrefbuf vdd 0 ref_pin refb refbuf
xtdc vdd 0 div refb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc
xrtflop vdd 0 refb pclk ckr rtflop

.options method=trap
.tran 1p {t_stop} 0 {t_max} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata tran.dat v(refb) v(div) v(sync) v(clkout) v(phase_error) v(fine_code) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let tran_done = 1
print tran_done
.endc
.end
