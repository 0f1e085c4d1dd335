* Code bit driver, an inverter pair sized like a BUFx3 standard cell

.subckt codebuf vdd vss in out
Nmp1 mid in vdd vdd pmos_rvt nfin=2 l=21n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} $ logic input stage
Nmn1 mid in vss vss nmos_rvt nfin=2 l=21n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} $ logic input stage
Nmp2 out mid vdd vdd pmos_rvt nfin=6 l=21n asej={diffarea(6)} adej={diffarea(6)} psej={diffperim(6)} pdej={diffperim(6)} $ holds a cap bit line against ring coupling
Nmn2 out mid vss vss nmos_rvt nfin=6 l=21n asej={diffarea(6)} adej={diffarea(6)} psej={diffperim(6)} pdej={diffperim(6)} $ sinks the xnorcap pull-up current with the bit low
Cwmid mid vss {wiremult*cwire}
Cwout out vss {wiremult*cwire}
.ends codebuf
