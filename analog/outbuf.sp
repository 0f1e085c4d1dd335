* Output clock buffer, tapered by three from the ring tap into cload

.subckt outbuf vdd vss in out
Nmp1 a in vdd vdd pmos_lvt nfin=3 l=21n    $ small tap load on the ring
Nmn1 a in vss vss nmos_lvt nfin=3 l=21n
Nmp2 b a vdd vdd pmos_lvt nfin=8 l=21n
Nmn2 b a vss vss nmos_lvt nfin=8 l=21n
Nmp3 out b vdd vdd pmos_lvt nfin=24 l=21n  $ about 20 ps edges into 50 fF
Nmn3 out b vss vss nmos_lvt nfin=24 l=21n
Cwa a vss {wiremult*cwire}
Cwb b vss {wiremult*cwire}
Cwout out vss {wiremult*cwire}
.ends outbuf
