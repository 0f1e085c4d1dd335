* Output clock buffer, tapered by three from the ring tap into cload

.subckt outbuf vdd vss in out
Nmp1 a in vdd vdd pmos_lvt nfin=5 l=21n asej={diffarea(5)} adej={diffarea(5)} psej={diffperim(5)} pdej={diffperim(5)} $ tap load on the ring stays below 1 % of the node
Nmn1 a in vss vss nmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)} $ as above
Nmp2 b a vdd vdd pmos_lvt nfin=15 l=21n asej={diffarea(15)} adej={diffarea(15)} psej={diffperim(15)} pdej={diffperim(15)} $ taper of three
Nmn2 b a vss vss nmos_lvt nfin=12 l=21n asej={diffarea(12)} adej={diffarea(12)} psej={diffperim(12)} pdej={diffperim(12)} $ taper of three
Nmp3 out b vdd vdd pmos_lvt nfin=45 l=21n asej={diffarea(45)} adej={diffarea(45)} psej={diffperim(45)} pdej={diffperim(45)} $ 20 ps edges into 50 fF, pmos a quarter wider to match the edges
Nmn3 out b vss vss nmos_lvt nfin=36 l=21n asej={diffarea(36)} adej={diffarea(36)} psej={diffperim(36)} pdej={diffperim(36)} $ 20 ps edges into 50 fF
Cwa a vss {wiremult*cwire}
Cwb b vss {wiremult*cwire}
Cwout out vss {wiremult*cwire}
.ends outbuf
