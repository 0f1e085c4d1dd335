* Reference buffer stand-in for the loop benches: a threshold at vdd/2 and a 10 ps edge

.subckt refbuf vdd vss in out
ain [in] [in_d] refbuf_adc
aout [in_d] [out] refbuf_dac

.model refbuf_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model refbuf_dac dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.ends refbuf
