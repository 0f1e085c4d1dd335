* Divider clock buffer, keeps the changing presc23 clock load off the ring

.subckt divbuf vdd vss in out
Nmp1 a in vdd vdd pmos_lvt nfin=3 l=21n $ small tap load on the ring
Nmn1 a in vss vss nmos_lvt nfin=3 l=21n $ as above
Nmp2 out a vdd vdd pmos_lvt nfin=6 l=21n $ about 6 ps edges into the presc23 clock gates
Nmn2 out a vss vss nmos_lvt nfin=6 l=21n $ as above
Cwa a vss {wiremult*cwire}
Cwout out vss {wiremult*cwire}
.ends divbuf
