* TSPC divide-by-2/3 prescaler
.subckt presc23 vdd vss clk mc sync out mis=0

* first flop, next a = nor(a, b & mc, sync)
* mc sits next to x1 and b at ground, because the other order charge-shares into x1 while
* the clock is high.
Nm1pa p1a  a    vdd vdd pmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={stackarea(2)} psej={diffperim(2)} pdej={stackperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ four-high pull-up charges x1 in half an input cycle
Nm1ps p1s  sync p1a vdd pmos_lvt nfin=2 l=42n asej={stackarea(2)} adej={diffarea(2)} psej={stackperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ as above
Nm1pb p1m  b    p1s vdd pmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ as above
Nm1pm p1m  mc   p1s vdd pmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ as above
Nm1pc x1   clk  p1m vdd pmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ as above
Nm1na x1   a    vss vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ single pull-down, minimum
Nm1ns x1   sync vss vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ hold only, minimum
Nm1nm x1   mc   n1m vss nmos_lvt nfin=2 l=42n asej={stackarea(2)} adej={diffarea(2)} psej={stackperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ two-high stack
Nm1nb n1m  b    vss vss nmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={stackarea(2)} psej={diffperim(2)} pdej={stackperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ two-high stack
Nm2p  y1   clk  vdd vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ precharge, light clock load
Nm2nx y1   x1   n2   vss nmos_lvt nfin=2 l=42n asej={stackarea(2)} adej={diffarea(2)} psej={stackperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ evaluate within a clock high phase
Nm2nc n2   clk  vss vss nmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={stackarea(2)} psej={diffperim(2)} pdej={stackperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ as above
Nm3p  a    y1   vdd vdd pmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ drives the feedback and the inverter
Nm3nc a    clk  n3   vss nmos_lvt nfin=2 l=42n asej={stackarea(2)} adej={diffarea(2)} psej={stackperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ as above
Nm3ny n3   y1   vss vss nmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={stackarea(2)} psej={diffperim(2)} pdej={stackperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ as above
Nm3s  a    sync vss vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ holds a low with the clock stopped, minimum

* second flop, next b = a
Nm4p  p4   ab   vdd vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ has a full cycle, minimum
Nm4pc x2   clk  p4   vdd pmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Nm4n  x2   ab   vss vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Nm5p  y2   clk  vdd vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ precharge, light clock load
Nm5nx y2   x2   n5   vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ drives only the last stage
Nm5nc n5   clk  vss vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Nm6p  b    y2   vdd vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ b feeds two gates
Nm6nc b    clk  n6   vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Nm6ny n6   y2   vss vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Nm6s  b    sync vss vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above for b

* output buffer, PCLK = a, high for one input period
Nm7p  ab   a    vdd vdd pmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ taper from a into the output stage
Nm7n  ab   a    vss vss nmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ as above
Nm8p  out  ab   vdd vdd pmos_lvt nfin=6 l=42n asej={diffarea(6)} adej={diffarea(6)} psej={diffperim(6)} pdej={diffperim(6)} delvtrand={mis*agauss(0,0.025/sqrt(6),1)} $ PCLK fans out to every counter flop and rtflop
Nm8n  out  ab   vss vss nmos_lvt nfin=6 l=42n asej={diffarea(6)} adej={diffarea(6)} psej={diffperim(6)} pdej={diffperim(6)} delvtrand={mis*agauss(0,0.025/sqrt(6),1)} $ as above

* wire loads
Cwx1  x1  vss {wiremult*cwire}
Cwy1  y1  vss {wiremult*cwire}
Cwa   a   vss {wiremult*cwire}
Cwx2  x2  vss {wiremult*cwire}
Cwy2  y2  vss {wiremult*cwire}
Cwb   b   vss {wiremult*cwire}
Cwab  ab  vss {wiremult*cwire}
Cwout out vss {wiremult*cwire}
Cwp1a p1a vss {wiremult*cwire}
Cwp1s p1s vss {wiremult*cwire}
Cwp1m p1m vss {wiremult*cwire}
Cwn1m n1m vss {wiremult*cwire}
Cwn2  n2  vss {wiremult*cwire}
Cwn3  n3  vss {wiremult*cwire}
Cwp4  p4  vss {wiremult*cwire}
Cwn5  n5  vss {wiremult*cwire}
Cwn6  n6  vss {wiremult*cwire}
.ends presc23
