* Divider clock buffer between the ring tap and the prescaler clock input

.subckt divbuf vdd vss in out
Nmp1 a in vdd vdd pmos_lvt nfin=3 l=21n    $ small tap load on the ring
Nmn1 a in vss vss nmos_lvt nfin=3 l=21n
Nmp2 out a vdd vdd pmos_lvt nfin=6 l=21n   $ sharp edges into a TSPC clock input
Nmn2 out a vss vss nmos_lvt nfin=6 l=21n
Cwa a vss {wiremult*cwire}
Cwout out vss {wiremult*cwire}
.ends divbuf
