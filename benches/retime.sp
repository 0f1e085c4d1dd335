Fundax retiming testbench: cnt against CKR over a sweep of REFB phases
.include "corner.sp"
.include "params.sp"
.option method=trap

Vdiv  vdiv  0 {vdd}
Vaux  vaux  0 {vdd}

* input clock with real edges through divbuf, on its own rail
Vclk  clksrc 0 pulse(0 {vdd} 0 15p 15p {0.5/fin-15p} {1/fin})
Rclk  clksrc clkin {rspread*200}
Xbuf  vaux 0 clkin clk divbuf
Cwclk clk 0 {wiremult*cwire}

* division ratio and sync
Vs0   s0src 0 {sbit0*vdd}
Vs1   s1src 0 {sbit1*vdd}
Vs2   s2src 0 {sbit2*vdd}
Rs0   s0src s0 {rspread*1k}
Rs1   s1src s1 {rspread*1k}
Rs2   s2src s2 {rspread*1k}
Vsync syncsrc 0 pwl(0 {vdd} {tsync} {vdd} {tsync+10p} 0)
Rsync syncsrc sync {rspread*1k}

* four REFB copies a quarter of the vernier step apart
Vref0 ref0src 0 pulse(0 {vdd} {tref}        15p 15p {0.5*pref-15p} {pref})
Vref1 ref1src 0 pulse(0 {vdd} {tref+dref}   15p 15p {0.5*pref-15p} {pref})
Vref2 ref2src 0 pulse(0 {vdd} {tref+2*dref} 15p 15p {0.5*pref-15p} {pref})
Vref3 ref3src 0 pulse(0 {vdd} {tref+3*dref} 15p 15p {0.5*pref-15p} {pref})
Rref0 ref0src refb0 {rspread*200}
Rref1 ref1src refb1 {rspread*200}
Rref2 ref2src refb2 {rspread*200}
Rref3 ref3src refb3 {rspread*200}

* blocks under test
Xpre  vdiv 0 clk mc sync pclk presc23
Xswl  vdiv 0 pclk s0 s1 s2 sync mc div cnt0 cnt1 cnt2 cnt3 cnt4 swallow
Xrt0  vdiv 0 refb0 pclk ckr0 rtflop
Xrt1  vdiv 0 refb1 pclk ckr1 rtflop
Xrt2  vdiv 0 refb2 pclk ckr2 rtflop
Xrt3  vdiv 0 refb3 pclk ckr3 rtflop
Cwpclk pclk 0 {wiremult*cwire}
Cwmc   mc   0 {wiremult*cwire}

* loads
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
Cwcnt0 cnt0 0 {2*wiremult*cwire}
Cwcnt1 cnt1 0 {2*wiremult*cwire}
Cwcnt2 cnt2 0 {2*wiremult*cwire}
Cwcnt3 cnt3 0 {2*wiremult*cwire}
Cwcnt4 cnt4 0 {2*wiremult*cwire}
Cwckr0 ckr0 0 {2*wiremult*cwire}
Cwckr1 ckr1 0 {2*wiremult*cwire}
Cwckr2 ckr2 0 {2*wiremult*cwire}
Cwckr3 ckr3 0 {2*wiremult*cwire}

* No operating point, because the TSPC stack nodes have no DC path and the solver fails
* at -40 C. Sync is high from time zero and forces the start state before the release.
.tran {tstep} {tstop} uic

* each rtflop must have made CKR edges to the end of the run
.meas tran ckr0_last when v(ckr0)={vdd/2} rise=last
.meas tran ckr1_last when v(ckr1)={vdd/2} rise=last
.meas tran ckr2_last when v(ckr2)={vdd/2} rise=last
.meas tran ckr3_last when v(ckr3)={vdd/2} rise=last

.control
set wr_singlescale
set wr_vecnames
run
wrdata retime_waves.txt v(pclk) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(ckr0) v(ckr1) v(ckr2) v(ckr3)
* batch mode would run the analysis again after this block
quit
.endc
.end
