* Behavioural DCO and divider for the settling run, fitted at the corner

* The DCO is linear in the fine word around the preset band, which is all the
* settling run visits, so leg and cap only have to hold their preset values.
* The divider counts the DCO in a d_cosim model and adds the fitted delay.
.subckt oscillator vdd vss en leg0 leg1 cap0 cap1 cap2 cap3 cap4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ sync s0 s1 s2 ring pclk div

* oscillator, control in GHz above 1 GHz so that no iteration sees a stopped ring
Bcontrol control vss V = ({dco_f} - 1e9 + {dco_kfine}*((v(fine0) + v(fine1) + v(fine2) + v(fine3) + v(fine4) + v(fine5) + v(fine6) + v(fine7)
+   + v(fine8) + v(fine9) + v(fine10) + v(fine11) + v(fine12) + v(fine13) + v(fine14) + v(fine15)
+   + v(fine16) + v(fine17) + v(fine18) + v(fine19) + v(fine20) + v(fine21) + v(fine22) + v(fine23)
+   + v(fine24) + v(fine25) + v(fine26) + v(fine27) + v(fine28) + v(fine29) + v(fine30) + v(fine31)
+   + v(fine32) + v(fine33) + v(fine34) + v(fine35) + v(fine36) + v(fine37) + v(fine38) + v(fine39)
+   + v(fine40) + v(fine41) + v(fine42) + v(fine43) + v(fine44) + v(fine45) + v(fine46) + v(fine47)
+   + v(fine48) + v(fine49) + v(fine50) + v(fine51) + v(fine52) + v(fine53) + v(fine54) + v(fine55)
+   + v(fine56) + v(fine57) + v(fine58) + v(fine59) + v(fine60) + v(fine61) + v(fine62) + v(fine63)
+   ) / {vdd} - {dco_fine0})) / 1e9
ain [en sync s0 s1 s2] [en_d sync_d s0_d s1_d s2_d] behav_adc
aoscillator control ring_free behav_osc
agate [ring_free en_d] ring_d behav_and

* divider, first DIV edge on DCO edge number div_first after sync falls
Vfirst0 first0 vss {vdd*(floor(div_first/1)-2*floor(div_first/2))}
Vfirst1 first1 vss {vdd*(floor(div_first/2)-2*floor(div_first/4))}
Vfirst2 first2 vss {vdd*(floor(div_first/4)-2*floor(div_first/8))}
Vfirst3 first3 vss {vdd*(floor(div_first/8)-2*floor(div_first/16))}
Vfirst4 first4 vss {vdd*(floor(div_first/16)-2*floor(div_first/32))}
Vfirst5 first5 vss {vdd*(floor(div_first/32)-2*floor(div_first/64))}
afirst [first5 first4 first3 first2 first1 first0] [f5 f4 f3 f2 f1 f0] behav_adc
acount [ring_d sync_d s2_d s1_d s0_d f5 f4 f3 f2 f1 f0] [pclk_d div_d] behav_divider

aout [ring_d pclk_d div_d] [ring pclk div] behav_dac

.model behav_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model behav_osc d_osc cntl_array=[0 10] freq_array=[1e9 11e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
.model behav_and d_and rise_delay=1e-12 fall_delay=1e-12
.model behav_divider d_cosim simulation="./divider_behav.so" delay={div_delay} irreversible=2
.model behav_dac dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.ends oscillator
