* Pulse-swallow counter, P = 7 and S = N - 14
.subckt swallow vdd vss pclk s0 s1 s2 sync mc div cnt0 cnt1 cnt2 cnt3 cnt4 mis=0

* cnt[2:0] counts 0 to 6 in binary on PCLK rising edges. cnt[4:3] steps on the edge that
* wraps it to 0, which also raises DIV. Sync holds count 6, DIV count 3 and DIV low, so the
* first PCLK edge after the release gives 0, 0 and DIV high.

* Every flop is a plain TSPC stage whose last node holds the complement of its bit, and a
* static inverter drives the true bit. The next-state logic stays static in front of the
* flops because stack nodes inside a merged first stage charge-share into it.

* count bit 0, next = !(c0 + c1 c2)
Ng0pa    g0a    cnt0   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ logic at the PCLK rate, minimum
Ng0pb    next0  cnt1   g0a    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng0pc    next0  cnt2   g0a    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng0na    next0  cnt0   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng0nb    next0  cnt1   g0b    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng0nc    g0b    cnt2   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N0f1p    pa0    next0  vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ PCLK-rate flop, minimum
N0f1c    x0     pclk   pa0    vdd pmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N0f1n    x0     next0  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N0f2p    y0     pclk   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N0f2x    y0     x0     nb0    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N0f2c    nb0    pclk   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N0f3p    cnt0b  y0     vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ drives its inverter and the next-state gates
N0f3c    cnt0b  pclk   nc0    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N0f3y    nc0    y0     vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N0rst    cnt0b  syncb  vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ holds count 6 while sync is high
N0oip    cnt0   cnt0b  vdd    vdd pmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ cnt0 pin and six gates
N0oin    cnt0   cnt0b  vss    vss nmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ cnt0 pin and six gates

* count bit 1, next = !(c0 c1 + c0b (c1b + c2))
Ng1pa    g1a    cnt0   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ logic at the PCLK rate, minimum
Ng1pb    g1a    cnt1   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng1pc    next1  cnt0b  g1a    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng1pd    g1d    cnt1b  g1a    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng1pe    next1  cnt2   g1d    vdd pmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng1na    next1  cnt0   g1e    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng1nb    g1e    cnt1   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng1nc    next1  cnt0b  g1f    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng1nd    g1f    cnt1b  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng1ne    g1f    cnt2   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N1f1p    pa1    next1  vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ PCLK-rate flop, minimum
N1f1c    x1     pclk   pa1    vdd pmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N1f1n    x1     next1  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N1f2p    y1     pclk   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N1f2x    y1     x1     nb1    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N1f2c    nb1    pclk   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N1f3p    cnt1b  y1     vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ drives its inverter and the next-state gates
N1f3c    cnt1b  pclk   nc1    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N1f3y    nc1    y1     vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N1rst    cnt1b  sync   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ holds count 6 while sync is high
N1oip    cnt1   cnt1b  vdd    vdd pmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ cnt1 pin and seven gates
N1oin    cnt1   cnt1b  vss    vss nmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ cnt1 pin and seven gates

* count bit 2, next = !(c2b (c1b + c0b) + c2 c1)
Ng2pa    g2a    cnt2b  vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ logic at the PCLK rate, minimum
Ng2pb    g2b    cnt1b  vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng2pc    g2a    cnt0b  g2b    vdd pmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng2pd    next2  cnt2   g2a    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng2pe    next2  cnt1   g2a    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng2na    next2  cnt2b  g2c    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng2nb    g2c    cnt1b  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng2nc    g2c    cnt0b  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng2nd    next2  cnt2   g2d    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng2ne    g2d    cnt1   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N2f1p    pa2    next2  vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ PCLK-rate flop, minimum
N2f1c    x2     pclk   pa2    vdd pmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N2f1n    x2     next2  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N2f2p    y2     pclk   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N2f2x    y2     x2     nb2    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N2f2c    nb2    pclk   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N2f3p    cnt2b  y2     vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ drives its inverter and the next-state gates
N2f3c    cnt2b  pclk   nc2    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N2f3y    nc2    y2     vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N2rst    cnt2b  sync   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ holds count 6 while sync is high
N2oip    cnt2   cnt2b  vdd    vdd pmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ cnt2 pin and seven gates
N2oin    cnt2   cnt2b  vss    vss nmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ cnt2 pin and seven gates

* DIV, high in counts 0 to 2, next = !(c1 c2b + c1b c2)
Ngdpa    gda    cnt1   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ logic at the PCLK rate, minimum
Ngdpb    gda    cnt2b  vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ngdpc    nextd  cnt1b  gda    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ngdpd    nextd  cnt2   gda    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ngdna    nextd  cnt1   gdb    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ngdnb    gdb    cnt2b  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ngdnc    nextd  cnt1b  gdc    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ngdnd    gdc    cnt2   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ndf1p    pad    nextd  vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ PCLK-rate flop, minimum
Ndf1c    xd     pclk   pad    vdd pmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ndf1n    xd     nextd  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ndf2p    yd     pclk   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ndf2x    yd     xd     nbd    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ndf2c    nbd    pclk   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ndf3p    divb   yd     vdd    vdd pmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ fast edge into the DIV driver
Ndf3c    divb   pclk   ncd    vss nmos_lvt nfin=2 l=42n asej={stackarea(2)} adej={diffarea(2)} psej={stackperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ as above
Ndf3y    ncd    yd     vss    vss nmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={stackarea(2)} psej={diffperim(2)} pdej={stackperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ as above
Ndrst    divb   syncb  vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ holds DIV low while sync is high
Ndkp     divb   div    vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ keeper, holds divb high while DIV is low against the pull-down that PCLK opens before yd falls
Ndoip    div    divb   vdd    vdd pmos_lvt nfin=4 l=42n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ DIV drives the TDC start line
Ndoin    div    divb   vss    vss nmos_lvt nfin=4 l=42n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ DIV drives the TDC start line

* DIV count bit 0, next = !(c3 c1 c2 + c3b (c1b + c2b))
Ng3pa    g3a    cnt3   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ logic at the PCLK rate, minimum
Ng3pb    g3a    cnt1   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng3pc    g3a    cnt2   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng3pd    next3  cnt3b  g3a    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng3pe    g3b    cnt1b  g3a    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng3pf    next3  cnt2b  g3b    vdd pmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng3na    next3  cnt3   g3c    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng3nb    g3c    cnt1   g3d    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={stackarea(1)} psej={stackperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng3nc    g3d    cnt2   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng3nd    next3  cnt3b  g3e    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng3ne    g3e    cnt1b  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng3nf    g3e    cnt2b  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N3f1p    pa3    next3  vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ PCLK-rate flop, minimum
N3f1c    x3     pclk   pa3    vdd pmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N3f1n    x3     next3  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N3f2p    y3     pclk   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N3f2x    y3     x3     nb3    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N3f2c    nb3    pclk   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N3f3p    cnt3b  y3     vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ drives its inverter and the next-state gates
N3f3c    cnt3b  pclk   nc3    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N3f3y    nc3    y3     vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N3rst    cnt3b  sync   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ holds the DIV count at 3 while sync is high
N3oip    cnt3   cnt3b  vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ cnt3 pin and two gates, minimum
N3oin    cnt3   cnt3b  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above

* DIV count bit 1, next = !(c4 c3 c1 c2 + c4b (c3b + c1b + c2b))
Ng4pa    g4a    cnt4   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ logic at the PCLK rate, minimum
Ng4pb    g4a    cnt3   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng4pc    g4a    cnt1   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng4pd    g4a    cnt2   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng4pe    next4  cnt4b  g4a    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng4pf    g4b    cnt3b  g4a    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng4pg    g4c    cnt1b  g4b    vdd pmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={stackarea(1)} psej={stackperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng4ph    next4  cnt2b  g4c    vdd pmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng4na    next4  cnt4   g4d    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng4nb    g4d    cnt3   g4e    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={stackarea(1)} psej={stackperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng4nc    g4e    cnt1   g4f    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={stackarea(1)} psej={stackperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng4nd    g4f    cnt2   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng4ne    next4  cnt4b  g4g    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng4nf    g4g    cnt3b  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng4ng    g4g    cnt1b  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
Ng4nh    g4g    cnt2b  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N4f1p    pa4    next4  vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ PCLK-rate flop, minimum
N4f1c    x4     pclk   pa4    vdd pmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N4f1n    x4     next4  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N4f2p    y4     pclk   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N4f2x    y4     x4     nb4    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N4f2c    nb4    pclk   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N4f3p    cnt4b  y4     vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ drives its inverter and the next-state gates
N4f3c    cnt4b  pclk   nc4    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N4f3y    nc4    y4     vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={stackarea(1)} psej={diffperim(1)} pdej={stackperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above
N4rst    cnt4b  sync   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ holds the DIV count at 3 while sync is high
N4oip    cnt4   cnt4b  vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ cnt4 pin and one gate, minimum
N4oin    cnt4   cnt4b  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above

* modulus control, mc = count < s
* mc must settle within two input periods of the PCLK edge that changes the count, less
* presc23's own clock-to-PCLK delay. We widen the static select devices and cnt2's, and
* keep cnt0's and cnt1's minimum where we can, because those two bits also set the retime
* setup.
* The pull-up is not the mirror of the pull-down. Its c1 branch starts at gme through s0 or
* s1 and ends in the cnt1b device at mcb, so the late bit at every S (cnt0b at S = 1 and 3,
* cnt1b at S = 2) switches next to mcb under a node that is already charged. At S = 3 that
* branch hangs discharged on mcb while cnt1 is high, so the cnt0b device has 2 fins.
Ngmna    mcb    cnt2b  gma    vss nmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ cnt2 has slack for the load
Ngmnb    gma    s2     vss    vss nmos_lvt nfin=3 l=42n asej={diffarea(3)} adej={diffarea(3)} psej={diffperim(3)} pdej={diffperim(3)} delvtrand={mis*agauss(0,0.025/sqrt(3),1)} $ select input is static, so width costs the count bits nothing
Ngmnc    gma    cnt1b  gmb    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ cnt1 is the latest count bit, minimum
Ngmnd    gmb    s1     vss    vss nmos_lvt nfin=3 l=42n asej={diffarea(3)} adej={stackarea(3)} psej={diffperim(3)} pdej={stackperim(3)} delvtrand={mis*agauss(0,0.025/sqrt(3),1)} $ static select input, wide
Ngmne    gma    cnt0b  gmc    vss nmos_lvt nfin=1 l=42n asej={stackarea(1)} adej={diffarea(1)} psej={stackperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ cnt0 sets the retime setup, minimum
Ngmnf    gmc    s0     gmd    vss nmos_lvt nfin=3 l=42n asej={diffarea(3)} adej={stackarea(3)} psej={diffperim(3)} pdej={stackperim(3)} delvtrand={mis*agauss(0,0.025/sqrt(3),1)} $ static select input, wide
Ngmng    gmd    cnt1b  vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ cnt1 is the latest count bit, minimum
Ngmnh    gmd    s1     vss    vss nmos_lvt nfin=3 l=42n asej={diffarea(3)} adej={diffarea(3)} psej={diffperim(3)} pdej={diffperim(3)} delvtrand={mis*agauss(0,0.025/sqrt(3),1)} $ static select input, wide
Ngmpa    mcb    cnt2b  vdd    vdd pmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ as Ngmna
Ngmpb    gme    s2     vdd    vdd pmos_lvt nfin=3 l=42n asej={diffarea(3)} adej={diffarea(3)} psej={diffperim(3)} pdej={diffperim(3)} delvtrand={mis*agauss(0,0.025/sqrt(3),1)} $ static select input, wide
Ngmpc    gmf    cnt1b  gme    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ cnt1 is the latest count bit, minimum
Ngmpd    gmf    s1     gme    vdd pmos_lvt nfin=3 l=42n asej={diffarea(3)} adej={diffarea(3)} psej={diffperim(3)} pdej={diffperim(3)} delvtrand={mis*agauss(0,0.025/sqrt(3),1)} $ static select input, wide
Ngmpe    mcb    cnt0b  gmf    vdd pmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ also charges gmg at S = 3, 2 fins for 2x wires
Ngmpf    mcb    s0     gmf    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ needed alone only at S = 0, which is static, minimum
Ngmpg    mcb    cnt1b  gmg    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ next to mcb, so at S = 2 it charges no stack node
Ngmph    gmg    s1     gme    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ on no timed edge, minimum
Ngmpi    gmg    s0     gme    vdd pmos_lvt nfin=3 l=42n asej={diffarea(3)} adej={diffarea(3)} psej={diffperim(3)} pdej={diffperim(3)} delvtrand={mis*agauss(0,0.025/sqrt(3),1)} $ holds gmg charged before the S = 2 edge, wide
Nmoip    mc     mcb    vdd    vdd pmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ drives two 2-fin gates in presc23
Nmoin    mc     mcb    vss    vss nmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ as above

* sync inverter
Nsoip    syncb  sync   vdd    vdd pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ two set devices, minimum
Nsoin    syncb  sync   vss    vss nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025/sqrt(1),1)} $ as above

* wire loads
Cwg0a    g0a    vss {wiremult*cwire}
Cwg0b    g0b    vss {wiremult*cwire}
Cwnext0  next0  vss {wiremult*cwire}
Cwx0     x0     vss {wiremult*cwire}
Cwy0     y0     vss {wiremult*cwire}
Cwcnt0b  cnt0b  vss {wiremult*cwire}
Cwpa0    pa0    vss {wiremult*cwire}
Cwnb0    nb0    vss {wiremult*cwire}
Cwnc0    nc0    vss {wiremult*cwire}
Cwcnt0   cnt0   vss {wiremult*cwire}
Cwg1a    g1a    vss {wiremult*cwire}
Cwg1d    g1d    vss {wiremult*cwire}
Cwg1e    g1e    vss {wiremult*cwire}
Cwg1f    g1f    vss {wiremult*cwire}
Cwnext1  next1  vss {wiremult*cwire}
Cwx1     x1     vss {wiremult*cwire}
Cwy1     y1     vss {wiremult*cwire}
Cwcnt1b  cnt1b  vss {wiremult*cwire}
Cwpa1    pa1    vss {wiremult*cwire}
Cwnb1    nb1    vss {wiremult*cwire}
Cwnc1    nc1    vss {wiremult*cwire}
Cwcnt1   cnt1   vss {wiremult*cwire}
Cwg2a    g2a    vss {wiremult*cwire}
Cwg2b    g2b    vss {wiremult*cwire}
Cwg2c    g2c    vss {wiremult*cwire}
Cwg2d    g2d    vss {wiremult*cwire}
Cwnext2  next2  vss {wiremult*cwire}
Cwx2     x2     vss {wiremult*cwire}
Cwy2     y2     vss {wiremult*cwire}
Cwcnt2b  cnt2b  vss {wiremult*cwire}
Cwpa2    pa2    vss {wiremult*cwire}
Cwnb2    nb2    vss {wiremult*cwire}
Cwnc2    nc2    vss {wiremult*cwire}
Cwcnt2   cnt2   vss {wiremult*cwire}
Cwgda    gda    vss {wiremult*cwire}
Cwgdb    gdb    vss {wiremult*cwire}
Cwgdc    gdc    vss {wiremult*cwire}
Cwnextd  nextd  vss {wiremult*cwire}
Cwxd     xd     vss {wiremult*cwire}
Cwyd     yd     vss {wiremult*cwire}
Cwdivb   divb   vss {wiremult*cwire}
Cwpad    pad    vss {wiremult*cwire}
Cwnbd    nbd    vss {wiremult*cwire}
Cwncd    ncd    vss {wiremult*cwire}
Cwdiv    div    vss {wiremult*cwire}
Cwg3a    g3a    vss {wiremult*cwire}
Cwg3b    g3b    vss {wiremult*cwire}
Cwg3c    g3c    vss {wiremult*cwire}
Cwg3d    g3d    vss {wiremult*cwire}
Cwg3e    g3e    vss {wiremult*cwire}
Cwnext3  next3  vss {wiremult*cwire}
Cwx3     x3     vss {wiremult*cwire}
Cwy3     y3     vss {wiremult*cwire}
Cwcnt3b  cnt3b  vss {wiremult*cwire}
Cwpa3    pa3    vss {wiremult*cwire}
Cwnb3    nb3    vss {wiremult*cwire}
Cwnc3    nc3    vss {wiremult*cwire}
Cwcnt3   cnt3   vss {wiremult*cwire}
Cwg4a    g4a    vss {wiremult*cwire}
Cwg4b    g4b    vss {wiremult*cwire}
Cwg4c    g4c    vss {wiremult*cwire}
Cwg4d    g4d    vss {wiremult*cwire}
Cwg4e    g4e    vss {wiremult*cwire}
Cwg4f    g4f    vss {wiremult*cwire}
Cwg4g    g4g    vss {wiremult*cwire}
Cwnext4  next4  vss {wiremult*cwire}
Cwx4     x4     vss {wiremult*cwire}
Cwy4     y4     vss {wiremult*cwire}
Cwcnt4b  cnt4b  vss {wiremult*cwire}
Cwpa4    pa4    vss {wiremult*cwire}
Cwnb4    nb4    vss {wiremult*cwire}
Cwnc4    nc4    vss {wiremult*cwire}
Cwcnt4   cnt4   vss {wiremult*cwire}
Cwgma    gma    vss {wiremult*cwire}
Cwgmb    gmb    vss {wiremult*cwire}
Cwgmc    gmc    vss {wiremult*cwire}
Cwgmd    gmd    vss {wiremult*cwire}
Cwgme    gme    vss {wiremult*cwire}
Cwgmf    gmf    vss {wiremult*cwire}
Cwgmg    gmg    vss {wiremult*cwire}
Cwmcb    mcb    vss {wiremult*cwire}
Cwmc     mc     vss {wiremult*cwire}
Cwsyncb  syncb  vss {wiremult*cwire}
.ends swallow
