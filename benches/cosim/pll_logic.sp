* pll_ctrl in d_cosim, with its bridges and the static inputs set from .params

* Needs the Verilator library ./pll_ctrl.so in the run folder and the params
* preset_band, preset_fine, preset_gain, preset_resume, kp, ki, divide, t_reset and t_enable.
.subckt pll_logic vdd vss refb ckr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ en sync s0 s1 s2 leg0 leg1 cap0 cap1 cap2 cap3 cap4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26
+ fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52
+ fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine_code phase_error locked gear seq_state

* reset, enable and preset values
Vreset reset 0 PWL(0 0 {t_reset} 0 {t_reset+10p} {vdd})
Venable enable 0 PWL(0 0 {t_enable} 0 {t_enable+10p} {vdd})
Vresume resume 0 {vdd*preset_resume}
Vband0 band0 0 {vdd*(floor(preset_band/1)-2*floor(preset_band/2))}
Vband1 band1 0 {vdd*(floor(preset_band/2)-2*floor(preset_band/4))}
Vband2 band2 0 {vdd*(floor(preset_band/4)-2*floor(preset_band/8))}
Vband3 band3 0 {vdd*(floor(preset_band/8)-2*floor(preset_band/16))}
Vband4 band4 0 {vdd*(floor(preset_band/16)-2*floor(preset_band/32))}
Vband5 band5 0 {vdd*(floor(preset_band/32)-2*floor(preset_band/64))}
Vband6 band6 0 {vdd*(floor(preset_band/64)-2*floor(preset_band/128))}
Vpfine0 pfine0 0 {vdd*(floor(preset_fine/1)-2*floor(preset_fine/2))}
Vpfine1 pfine1 0 {vdd*(floor(preset_fine/2)-2*floor(preset_fine/4))}
Vpfine2 pfine2 0 {vdd*(floor(preset_fine/4)-2*floor(preset_fine/8))}
Vpfine3 pfine3 0 {vdd*(floor(preset_fine/8)-2*floor(preset_fine/16))}
Vpfine4 pfine4 0 {vdd*(floor(preset_fine/16)-2*floor(preset_fine/32))}
Vpfine5 pfine5 0 {vdd*(floor(preset_fine/32)-2*floor(preset_fine/64))}
Vpfine6 pfine6 0 {vdd*(floor(preset_fine/64)-2*floor(preset_fine/128))}
Vn0 n0 0 {vdd*(floor(divide/1)-2*floor(divide/2))}
Vn1 n1 0 {vdd*(floor(divide/2)-2*floor(divide/4))}
Vn2 n2 0 {vdd*(floor(divide/4)-2*floor(divide/8))}
Vn3 n3 0 {vdd*(floor(divide/8)-2*floor(divide/16))}
Vn4 n4 0 {vdd*(floor(divide/16)-2*floor(divide/32))}
Vgain0 gain0 0 {vdd*(floor(preset_gain/1)-2*floor(preset_gain/2))}
Vgain1 gain1 0 {vdd*(floor(preset_gain/2)-2*floor(preset_gain/4))}
Vgain2 gain2 0 {vdd*(floor(preset_gain/4)-2*floor(preset_gain/8))}
Vgain3 gain3 0 {vdd*(floor(preset_gain/8)-2*floor(preset_gain/16))}
Vgain4 gain4 0 {vdd*(floor(preset_gain/16)-2*floor(preset_gain/32))}
Vgain5 gain5 0 {vdd*(floor(preset_gain/32)-2*floor(preset_gain/64))}
Vgain6 gain6 0 {vdd*(floor(preset_gain/64)-2*floor(preset_gain/128))}
Vgain7 gain7 0 {vdd*(floor(preset_gain/128)-2*floor(preset_gain/256))}
Vkp0 kp0 0 {vdd*(floor(kp/1)-2*floor(kp/2))}
Vkp1 kp1 0 {vdd*(floor(kp/2)-2*floor(kp/4))}
Vkp2 kp2 0 {vdd*(floor(kp/4)-2*floor(kp/8))}
Vkp3 kp3 0 {vdd*(floor(kp/8)-2*floor(kp/16))}
Vkp4 kp4 0 {vdd*(floor(kp/16)-2*floor(kp/32))}
Vkp5 kp5 0 {vdd*(floor(kp/32)-2*floor(kp/64))}
Vkp6 kp6 0 {vdd*(floor(kp/64)-2*floor(kp/128))}
Vki0 ki0 0 {vdd*(floor(ki/1)-2*floor(ki/2))}
Vki1 ki1 0 {vdd*(floor(ki/2)-2*floor(ki/4))}
Vki2 ki2 0 {vdd*(floor(ki/4)-2*floor(ki/8))}
Vki3 ki3 0 {vdd*(floor(ki/8)-2*floor(ki/16))}
Vki4 ki4 0 {vdd*(floor(ki/16)-2*floor(ki/32))}
Vki5 ki5 0 {vdd*(floor(ki/32)-2*floor(ki/64))}

* logic
ain [refb ckr reset enable vdd resume q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 band6 band5
+ band4 band3 band2 band1 band0 pfine6 pfine5 pfine4 pfine3 pfine2 pfine1 pfine0 n4 n3 n2 n1
+ n0 gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0 kp6 kp5 kp4 kp3 kp2 kp1 kp0 ki5 ki4 ki3
+ ki2 ki1 ki0]
+ [d_refb d_ckr d_reset d_enable d_preset d_resume d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7
+ d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_band6 d_band5 d_band4 d_band3 d_band2 d_band1 d_band0
+ d_pfine6 d_pfine5 d_pfine4 d_pfine3 d_pfine2 d_pfine1 d_pfine0 d_n4 d_n3 d_n2 d_n1 d_n0
+ d_gain7 d_gain6 d_gain5 d_gain4 d_gain3 d_gain2 d_gain1 d_gain0 d_kp6 d_kp5 d_kp4 d_kp3
+ d_kp2 d_kp1 d_kp0 d_ki5 d_ki4 d_ki3 d_ki2 d_ki1 d_ki0] logic_adc
alogic [d_refb d_ckr d_reset d_enable d_preset d_resume d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7
+ d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_band6 d_band5 d_band4 d_band3 d_band2 d_band1 d_band0
+ d_pfine6 d_pfine5 d_pfine4 d_pfine3 d_pfine2 d_pfine1 d_pfine0 d_n4 d_n3 d_n2 d_n1 d_n0
+ d_gain7 d_gain6 d_gain5 d_gain4 d_gain3 d_gain2 d_gain1 d_gain0 d_kp6 d_kp5 d_kp4 d_kp3
+ d_kp2 d_kp1 d_kp0 d_ki5 d_ki4 d_ki3 d_ki2 d_ki1 d_ki0]
+ [d_en d_sync_n d_s2 d_s1 d_s0 d_leg1 d_leg0 d_cap4 d_cap3 d_cap2 d_cap1 d_cap0 d_fc6 d_fc5
+ d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_e4 d_e3 d_e2 d_e1 d_e0 d_locked d_slocked d_lol d_st3 d_st2
+ d_st1 d_st0 d_fine63 d_fine62 d_fine61 d_fine60 d_fine59 d_fine58 d_fine57 d_fine56
+ d_fine55 d_fine54 d_fine53 d_fine52 d_fine51 d_fine50 d_fine49 d_fine48 d_fine47 d_fine46
+ d_fine45 d_fine44 d_fine43 d_fine42 d_fine41 d_fine40 d_fine39 d_fine38 d_fine37 d_fine36
+ d_fine35 d_fine34 d_fine33 d_fine32 d_fine31 d_fine30 d_fine29 d_fine28 d_fine27 d_fine26
+ d_fine25 d_fine24 d_fine23 d_fine22 d_fine21 d_fine20 d_fine19 d_fine18 d_fine17 d_fine16
+ d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6
+ d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_gear] logic
aout [d_en d_sync d_s0 d_s1 d_s2 d_leg0 d_leg1 d_cap0 d_cap1 d_cap2 d_cap3 d_cap4 d_fine0 d_fine1
+ d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8 d_fine9 d_fine10 d_fine11 d_fine12
+ d_fine13 d_fine14 d_fine15 d_fine16 d_fine17 d_fine18 d_fine19 d_fine20 d_fine21 d_fine22
+ d_fine23 d_fine24 d_fine25 d_fine26 d_fine27 d_fine28 d_fine29 d_fine30 d_fine31 d_fine32
+ d_fine33 d_fine34 d_fine35 d_fine36 d_fine37 d_fine38 d_fine39 d_fine40 d_fine41 d_fine42
+ d_fine43 d_fine44 d_fine45 d_fine46 d_fine47 d_fine48 d_fine49 d_fine50 d_fine51 d_fine52
+ d_fine53 d_fine54 d_fine55 d_fine56 d_fine57 d_fine58 d_fine59 d_fine60 d_fine61 d_fine62
+ d_fine63 d_fc0 d_fc1 d_fc2 d_fc3 d_fc4 d_fc5 d_fc6 d_e0 d_e1 d_e2 d_e3 d_e4 d_locked d_gear d_st0
+ d_st1 d_st2 d_st3]
+ [en sync s0 s1 s2 leg0 leg1 cap0 cap1 cap2 cap3 cap4 fine0 fine1 fine2 fine3 fine4 fine5
+ fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18
+ fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44
+ fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57
+ fine58 fine59 fine60 fine61 fine62 fine63 fc0 fc1 fc2 fc3 fc4 fc5 fc6 e0 e1 e2 e3 e4 lock_bit gear_bit st0 st1 st2 st3]
+ logic_dac

* sync comes out inverted so that it is high at the operating point
async d_sync_n d_sync logic_invert

* observation, fine code, error and sequencer state as numbers, the lock flag and the gear as 0 or 1
Bcode fine_code 0 V = (v(fc0) + 2*v(fc1) + 4*v(fc2) + 8*v(fc3) + 16*v(fc4) + 32*v(fc5) + 64*v(fc6)) / {vdd}
Berror phase_error 0 V = (v(e0) + 2*v(e1) + 4*v(e2) + 8*v(e3) - 16*v(e4)) / {vdd}
Block locked 0 V = v(lock_bit) / {vdd}
Bgear gear 0 V = v(gear_bit) / {vdd}
Bstate seq_state 0 V = (v(st0) + 2*v(st1) + 4*v(st2) + 8*v(st3)) / {vdd}

.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model logic d_cosim simulation="./pll_ctrl.so" delay=10p
.model logic_invert d_inverter rise_delay=1e-12 fall_delay=1e-12
.model logic_dac dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.ends pll_logic
