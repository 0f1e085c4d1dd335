* Fundax reference buffer: four tapered inverters from the reference pin to REFB

.subckt refbuf vdd vss in out
Nmp1 n1 in vdd vdd pmos_lvt nfin=3 l=42n $ 42 nm for low flicker noise on the slow pin edge; 3 fins keep its input small beside ref_cp
Nmn1 n1 in vss vss nmos_lvt nfin=3 l=42n $ equal fins put the threshold near vdd/2
Nmp2 n2 n1 vdd vdd pmos_lvt nfin=4 l=21n $ fanout about 2 to sharpen the edge
Nmn2 n2 n1 vss vss nmos_lvt nfin=4 l=21n $ balanced with the pmos
Nmp3 n3 n2 vdd vdd pmos_lvt nfin=10 l=21n $ fanout 2.5
Nmn3 n3 n2 vss vss nmos_lvt nfin=10 l=21n $ balanced with the pmos
Nmp4 out n3 vdd vdd pmos_lvt nfin=24 l=21n $ drives the 16 sense cores, rtflop and the logic clock with an edge near 10 ps
Nmn4 out n3 vss vss nmos_lvt nfin=24 l=21n $ balanced with the pmos
Cwn1 n1 vss {wiremult*cwire}
Cwn2 n2 vss {wiremult*cwire}
Cwn3 n3 vss {wiremult*cwire}
Cwout out vss {wiremult*cwire}
.ends refbuf
