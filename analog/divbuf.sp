* Divider clock buffer, keeps the changing presc23 clock load off the ring

.subckt divbuf vdd vss in out
Nmp1 a in vdd vdd pmos_lvt nfin=3 l=21n asej={diffarea(3)} adej={diffarea(3)} psej={diffperim(3)} pdej={diffperim(3)} $ small tap load on the ring
Nmn1 a in vss vss nmos_lvt nfin=3 l=21n asej={diffarea(3)} adej={diffarea(3)} psej={diffperim(3)} pdej={diffperim(3)} $ as above
Nmp2 out a vdd vdd pmos_lvt nfin=6 l=21n asej={diffarea(6)} adej={diffarea(6)} psej={diffperim(6)} pdej={diffperim(6)} $ about 6 ps edges into the presc23 clock gates
Nmn2 out a vss vss nmos_lvt nfin=6 l=21n asej={diffarea(6)} adej={diffarea(6)} psej={diffperim(6)} pdej={diffperim(6)} $ as above
Cwa a vss {wiremult*cwire}
Cwout out vss {wiremult*cwire}
.ends divbuf
