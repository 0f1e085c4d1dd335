* Output clock buffer, tapered by three from the ring tap into cload

.subckt outbuf vdd vss in out
Nmp1 a in vdd vdd pmos_lvt nfin=5 l=21n $ tap load on the ring stays below 1 % of the node
Nmn1 a in vss vss nmos_lvt nfin=4 l=21n $ as above
Nmp2 b a vdd vdd pmos_lvt nfin=15 l=21n $ taper of three
Nmn2 b a vss vss nmos_lvt nfin=12 l=21n $ taper of three
Nmp3 out b vdd vdd pmos_lvt nfin=45 l=21n $ 20 ps edges into 50 fF, pmos a quarter wider to match the edges
Nmn3 out b vss vss nmos_lvt nfin=36 l=21n $ 20 ps edges into 50 fF
Cwa a vss {wiremult*cwire}
Cwb b vss {wiremult*cwire}
Cwout out vss {wiremult*cwire}
.ends outbuf
