* Retiming flop, REFB sampled on the PCLK falling edge
.subckt rtflop vdd vss d ck q mis=0

* local clock, inverted so that the flop samples on the PCLK falling edge, one input
* period after the rising edge on which swallow counts
Nmcp  ckb  ck   vdd vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ drives four clock gates, minimum
Nmcn  ckb  ck   vss vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above

* TSPC flop, node qb = !d
Nm1p  pa   d    vdd vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ REFB input, light load on refbuf
Nm1c  x    ckb  pa  vdd pmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Nm1n  x    d    vss vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Nm2p  y    ckb  vdd vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ precharge, minimum
Nm2x  y    x    nb  vss nmos_lvt nfin=2 l=42n asej={stackarea(2)} adej={diffarea(2)} psej={stackperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ fast evaluate shortens a metastable CKR edge
Nm2c  nb   ckb  vss vss nmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={stackarea(2)} psej={diffperim(2)} pdej={stackperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ as above
Nm3p  qb   y    vdd vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ drives the output inverter only
Nm3c  qb   ckb  nc  vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Nm3y  nc   y    vss vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above

* output
Nmop  q    qb   vdd vdd pmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ CKR leaves the block to the logic
Nmon  q    qb   vss vss nmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ as above

* wire loads
Cwckb ckb vss {wiremult*cwire}
Cwpa  pa  vss {wiremult*cwire}
Cwx   x   vss {wiremult*cwire}
Cwy   y   vss {wiremult*cwire}
Cwnb  nb  vss {wiremult*cwire}
Cwqb  qb  vss {wiremult*cwire}
Cwnc  nc  vss {wiremult*cwire}
Cwq   q   vss {wiremult*cwire}
.ends rtflop
