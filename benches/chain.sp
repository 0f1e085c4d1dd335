* Fundax analog chain at 4.5 GHz, every block on transistors with its codes held

.include "corner.sp"
.include "params.sp"

.param rsrc={rspread*1k} tedge=10p ten=50p tsync=400p tref=4n
.param tstart={tsync+2*tref} tstop={tstart+ncycles*tref}
.param nout={floor(0.95*fguess*ncycles*tref)}

* one supply per group so the power splits
Vdco vdco 0 {vdd}
Vout vout 0 {vdd}
Vdiv vdiv 0 {vdd}
Vtdc vtdc 0 {vdd}
Vlogic vlogic 0 {vdd}

* enable, then sync released after the ring has started
Ven enx 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
Ren enx eni {rsrc}
Xen vdco 0 eni en codebuf
Vsync syncsrc 0 pwl(0 {vdd} {tsync} {vdd} {tsync+tedge} 0)
Rsync syncsrc sync {rsrc}

* N = 18 on s[2:0]
Vs0 s0src 0 0
Rs0 s0src s0 {rsrc}
Vs1 s1src 0 0
Rs1 s1src s1 {rsrc}
Vs2 s2src 0 {vdd}
Rs2 s2src s2 {rsrc}

* codes through the codebufs, powered with the DCO
.include "dco_codes.sp"

* oscillator and output
Xdco vdco 0 en leg0 leg1 cap0 cap1 cap2 cap3 cap4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 ring dco
Xout vout 0 ring out outbuf
Cload out 0 {cload}

* divider
Xdivbuf vdiv 0 ring dclk divbuf
Xpre vdiv 0 dclk mc sync pclk presc23
Xswl vdiv 0 pclk s0 s1 s2 sync mc div cnt0 cnt1 cnt2 cnt3 cnt4 swallow

* reference through its source impedance, TDC and retiming flop
Vref refsrc 0 pulse(0 {vdd} {tref/2} 30p 30p {tref/2-30p} {tref})
Rref refsrc refin {ref_rs}
Cref refin 0 {ref_cp}
Xrefbuf vtdc 0 refin refb refbuf
Xtdc vtdc 0 div refb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc
Xrt vtdc 0 refb pclk ckr rtflop

* the logic's input pins
.subckt pinload in vdd vss
Nmp out in vdd vdd pmos_rvt nfin=1 l=21n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)}
Nmn out in vss vss nmos_rvt nfin=1 l=21n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)}
.ends pinload
Xlq0 q0 vlogic 0 pinload
Xlq1 q1 vlogic 0 pinload
Xlq2 q2 vlogic 0 pinload
Xlq3 q3 vlogic 0 pinload
Xlq4 q4 vlogic 0 pinload
Xlq5 q5 vlogic 0 pinload
Xlq6 q6 vlogic 0 pinload
Xlq7 q7 vlogic 0 pinload
Xlq8 q8 vlogic 0 pinload
Xlq9 q9 vlogic 0 pinload
Xlq10 q10 vlogic 0 pinload
Xlq11 q11 vlogic 0 pinload
Xlq12 q12 vlogic 0 pinload
Xlq13 q13 vlogic 0 pinload
Xlq14 q14 vlogic 0 pinload
Xlq15 q15 vlogic 0 pinload
Xlc0 cnt0 vlogic 0 pinload
Xlc1 cnt1 vlogic 0 pinload
Xlc2 cnt2 vlogic 0 pinload
Xlc3 cnt3 vlogic 0 pinload
Xlc4 cnt4 vlogic 0 pinload
Xlckr ckr vlogic 0 pinload

* At 50 points a cycle this deck has aborted on a timestep too small at node en, so
* it takes 100.
.option method=trap
.tran {1/(100*fguess*refine)} {tstop} uic

* averages over whole reference cycles once the divider runs
.meas tran idco avg i(vdco) from={tstart} to={tstop}
.meas tran iout avg i(vout) from={tstart} to={tstop}
.meas tran idiv avg i(vdiv) from={tstart} to={tstop}
.meas tran itdc avg i(vtdc) from={tstart} to={tstop}
.meas tran tfirst when v(out)={vdd/2} rise=1 td={tstart}
.meas tran tlast when v(out)={vdd/2} rise={1+nout} td={tstart}
.meas tran ndiv_first when v(div)={vdd/2} rise=1 td={tstart}
.meas tran ndiv_last when v(div)={vdd/2} rise={1+ncycles-1} td={tstart}
.meas tran chain_fout_ghz param='nout/(tlast-tfirst)*1e-9'
.meas tran chain_div_mhz param='(ncycles-1)/(ndiv_last-ndiv_first)*1e-6'
.meas tran chain_dco_mw param='-idco*vdd*1e3'
.meas tran chain_outbuf_mw param='-iout*vdd*1e3'
.meas tran chain_divider_mw param='-idiv*vdd*1e3'
.meas tran chain_tdc_mw param='-itdc*vdd*1e3'
.meas tran chain_power_mw param='-(idco+iout+idiv+itdc)*vdd*1e3'

.end
