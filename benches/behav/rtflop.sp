* Retiming flop stand-in for the loop benches: REFB sampled on the PCLK falling edge

.subckt rtflop vdd vss d ck q
ain [d ck] [d_d ck_d] rtflop_adc
ainvert ck_d ck_b rtflop_invert
aflop d_d ck_b NULL NULL q_d NULL rtflop_flop
aout [q_d] [q] rtflop_dac

.model rtflop_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model rtflop_invert d_inverter rise_delay=1e-12 fall_delay=1e-12
.model rtflop_flop d_dff clk_delay=19p set_delay=19p reset_delay=19p rise_delay=1p fall_delay=1p
.model rtflop_dac dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.ends rtflop
