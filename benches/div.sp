Fundax divider testbench: presc23, swallow and rtflop from a driven input clock
.include "corner.sp"
.include "params.sp"
.option method=trap

* supplies, divider and rtflop on their own rails
Vdiv  vdiv  0 {vdd}
Vrt   vrt   0 {vdd}
Vaux  vaux  0 {vdd}

* input clock with real edges through divbuf, on its own rail
Vclk  clksrc 0 pulse(0 {vdd} 0 15p 15p {0.5/fin-15p} {1/fin})
Rclk  clksrc clkin {rspread*200}
Xbuf  vaux 0 clkin clk divbuf
Cwclk clk 0 {wiremult*cwire}

* division ratio and sync from the logic
Vs0   s0src 0 {sbit0*vdd}
Vs1   s1src 0 {sbit1*vdd}
Vs2   s2src 0 {sbit2*vdd}
Rs0   s0src s0 {rspread*1k}
Rs1   s1src s1 {rspread*1k}
Rs2   s2src s2 {rspread*1k}
Vsync syncsrc 0 pwl(0 {vdd} {tsync} {vdd} {tsync+10p} 0)
Rsync syncsrc sync {rspread*1k}

* reference into rtflop
Vref  refsrc 0 pulse(0 {vdd} {tref} 15p 15p {0.5/fref-15p} {1/fref})
Rref  refsrc refb {rspread*200}
Cwrefb refb 0 {wiremult*cwire}

* blocks under test
Xpre  vdiv 0 clk mc sync pclk presc23
Xswl  vdiv 0 pclk s0 s1 s2 sync mc div cnt0 cnt1 cnt2 cnt3 cnt4 swallow
Xrt   vrt  0 refb pclk ckr rtflop
Cwpclk pclk 0 {wiremult*cwire}
Cwmc   mc   0 {wiremult*cwire}

* loads, the TDC start inverter on DIV and a logic input on each count bit
Nldp  divl div vaux vaux pmos_lvt nfin=4 l=42n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)}
Nldn  divl div 0    0    nmos_lvt nfin=4 l=42n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)}
Cwdiv div 0 {2*wiremult*cwire}
Nl0p  cnt0l cnt0 vaux vaux pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)}
Nl0n  cnt0l cnt0 0    0    nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)}
Nl1p  cnt1l cnt1 vaux vaux pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)}
Nl1n  cnt1l cnt1 0    0    nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)}
Nl2p  cnt2l cnt2 vaux vaux pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)}
Nl2n  cnt2l cnt2 0    0    nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)}
Nl3p  cnt3l cnt3 vaux vaux pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)}
Nl3n  cnt3l cnt3 0    0    nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)}
Nl4p  cnt4l cnt4 vaux vaux pmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)}
Nl4n  cnt4l cnt4 0    0    nmos_lvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)}
Nlcp  ckrl  ckr  vaux vaux pmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)}
Nlcn  ckrl  ckr  0    0    nmos_lvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)}
Cwcnt0 cnt0 0 {2*wiremult*cwire}
Cwcnt1 cnt1 0 {2*wiremult*cwire}
Cwcnt2 cnt2 0 {2*wiremult*cwire}
Cwcnt3 cnt3 0 {2*wiremult*cwire}
Cwcnt4 cnt4 0 {2*wiremult*cwire}
Cwckr  ckr  0 {2*wiremult*cwire}

* No operating point, because the TSPC stack nodes have no DC path and the solver fails
* at -40 C. Sync is high from time zero and forces the start state before the release.
.tran {tstep} {tstop} uic

* DIV period, duty and delay from the first two edges after release
.meas tran div_rise1 when v(div)={vdd/2} rise=1 td={tsync}
.meas tran div_rise2 when v(div)={vdd/2} rise=2 td={tsync}
.meas tran div_fall1 when v(div)={vdd/2} fall=1 td={tsync}
.meas tran div_cycles param='(div_rise2-div_rise1)*fin'
.meas tran div_duty param='(div_fall1-div_rise1)/(div_rise2-div_rise1)'
.meas tran clk_rise1 when v(clk)={vdd/2} rise=1 td={tsync}
.meas tran div_delay param='(div_rise2-clk_rise1)-floor((div_rise2-clk_rise1)*fin)/fin'

* supply power over a whole number of DIV periods
.meas tran div_iavg avg i(Vdiv) from={pfrom} to={pto}
.meas tran rt_iavg avg i(Vrt) from={pfrom} to={pto}
.meas tran div_power_uw param='-div_iavg*vdd*1e6'
.meas tran rt_power_uw param='-rt_iavg*vdd*1e6'

.control
set wr_singlescale
set wr_vecnames
run
wrdata div_waves.txt v(clk) v(pclk) v(div) v(sync) v(mc)
* batch mode would run the analysis again after this block
quit
.endc
.end
