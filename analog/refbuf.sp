* Fundax reference buffer: four tapered inverters from the reference pin to REFB

.subckt refbuf vdd vss in out
Nmp1 n1 in vdd vdd pmos_lvt nfin=3 l=42n asej={diffarea(3)} adej={diffarea(3)} psej={diffperim(3)} pdej={diffperim(3)} $ 42 nm for low flicker noise on the slow pin edge; 3 fins keep its input small beside ref_cp
Nmn1 n1 in vss vss nmos_lvt nfin=3 l=42n asej={diffarea(3)} adej={diffarea(3)} psej={diffperim(3)} pdej={diffperim(3)} $ equal fins put the threshold near vdd/2
Nmp2 n2 n1 vdd vdd pmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)} $ fanout about 2 to sharpen the edge
Nmn2 n2 n1 vss vss nmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)} $ balanced with the pmos
Nmp3 n3 n2 vdd vdd pmos_lvt nfin=10 l=21n asej={diffarea(10)} adej={diffarea(10)} psej={diffperim(10)} pdej={diffperim(10)} $ fanout 2.5
Nmn3 n3 n2 vss vss nmos_lvt nfin=10 l=21n asej={diffarea(10)} adej={diffarea(10)} psej={diffperim(10)} pdej={diffperim(10)} $ balanced with the pmos
Nmp4 out n3 vdd vdd pmos_lvt nfin=24 l=21n asej={diffarea(24)} adej={diffarea(24)} psej={diffperim(24)} pdej={diffperim(24)} $ drives the 16 sense cores, rtflop and the logic clock with an edge near 12 ps at tt
Nmn4 out n3 vss vss nmos_lvt nfin=24 l=21n asej={diffarea(24)} adej={diffarea(24)} psej={diffperim(24)} pdej={diffperim(24)} $ balanced with the pmos
Cwn1 n1 vss {wiremult*cwire}
Cwn2 n2 vss {wiremult*cwire}
Cwn3 n3 vss {wiremult*cwire}
Cwout out vss {wiremult*cwire}
.ends refbuf
