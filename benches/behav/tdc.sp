* TDC stand-in for the loop benches: ideal delay chain sampled by REFB

.subckt tdc vdd vss start clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 mis=0
astart [start clk] [start_d clk_d] tdc_adc

* chain
afirst start_d tap0 tdc_first
ainv1 tap0 tap1 tdc_stage
ainv2 tap1 tap2 tdc_stage
ainv3 tap2 tap3 tdc_stage
ainv4 tap3 tap4 tdc_stage
ainv5 tap4 tap5 tdc_stage
ainv6 tap5 tap6 tdc_stage
ainv7 tap6 tap7 tdc_stage
ainv8 tap7 tap8 tdc_stage
ainv9 tap8 tap9 tdc_stage
ainv10 tap9 tap10 tdc_stage
ainv11 tap10 tap11 tdc_stage
ainv12 tap11 tap12 tdc_stage
ainv13 tap12 tap13 tdc_stage
ainv14 tap13 tap14 tdc_stage
ainv15 tap14 tap15 tdc_stage

* samplers
aflop0 tap0 clk_d NULL NULL sample0 NULL tdc_flop
aflop1 tap1 clk_d NULL NULL sample1 NULL tdc_flop
aflop2 tap2 clk_d NULL NULL sample2 NULL tdc_flop
aflop3 tap3 clk_d NULL NULL sample3 NULL tdc_flop
aflop4 tap4 clk_d NULL NULL sample4 NULL tdc_flop
aflop5 tap5 clk_d NULL NULL sample5 NULL tdc_flop
aflop6 tap6 clk_d NULL NULL sample6 NULL tdc_flop
aflop7 tap7 clk_d NULL NULL sample7 NULL tdc_flop
aflop8 tap8 clk_d NULL NULL sample8 NULL tdc_flop
aflop9 tap9 clk_d NULL NULL sample9 NULL tdc_flop
aflop10 tap10 clk_d NULL NULL sample10 NULL tdc_flop
aflop11 tap11 clk_d NULL NULL sample11 NULL tdc_flop
aflop12 tap12 clk_d NULL NULL sample12 NULL tdc_flop
aflop13 tap13 clk_d NULL NULL sample13 NULL tdc_flop
aflop14 tap14 clk_d NULL NULL sample14 NULL tdc_flop
aflop15 tap15 clk_d NULL NULL sample15 NULL tdc_flop
aout [sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9 sample10 sample11 sample12 sample13 sample14 sample15] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15] tdc_dac

.model tdc_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model tdc_first d_inverter rise_delay={tdc_offset+tdc_lsb} fall_delay={tdc_offset+tdc_lsb}
.model tdc_stage d_inverter rise_delay={tdc_lsb} fall_delay={tdc_lsb}
.model tdc_flop d_dff clk_delay=14p set_delay=14p reset_delay=14p rise_delay=1p fall_delay=1p
.model tdc_dac dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.ends tdc
