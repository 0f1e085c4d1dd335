* Fundax flash TDC: 16-stage pseudo-differential inverter chain sampled by sense-amplifier flops

.subckt tdc vdd vss start clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 mis=0

* chain stage
.subckt tdc_stage in out vdd vss mis=0
Nmp out in vdd vdd pmos_slvt nfin=3 l=21n asej={diffarea(3)} adej={diffarea(3)} psej={diffperim(3)} pdej={diffperim(3)} delvtrand={mis*agauss(0,0.025/sqrt(3),1)} $ slvt at 21 nm into a mostly gate load keeps the LSB spread over corners near 1.6 with the junctions in
Nmn out in vss vss nmos_slvt nfin=3 l=21n asej={diffarea(3)} adej={diffarea(3)} psej={diffperim(3)} pdej={diffperim(3)} delvtrand={mis*agauss(0,0.025/sqrt(3),1)} $ same fins as the pmos so rising and falling taps match
Nmlp1 spare1 out vdd vdd pmos_slvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} $ spare inverters as gate load set the LSB to about 7 ps at tt, and gate load follows the drive over corners where junctions and wires do not
Nmln1 spare1 out vss vss nmos_slvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} $ nmos half of the spare load
Nmlp2 spare2 out vdd vdd pmos_slvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} $ second spare, because one 4-fin inverter in their place stopped the operating point at both -40 C corners
Nmln2 spare2 out vss vss nmos_slvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} $ nmos half of the second spare
Cwout out vss {wiremult*cwire}
Cwspare1 spare1 vss {wiremult*cwire}
Cwspare2 spare2 vss {wiremult*cwire}
.ends tdc_stage

* StrongARM core
.subckt tdc_sense inp inm clk outp outn vdd vss mis=0
Nmtail tail clk vss vss nmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ twice the input fins for a fast decision
Nmip left inp tail vss nmos_slvt nfin=2 l=21n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ two fins keep the tap load small and the offset well under an LSB; slvt for overdrive where the taps cross near vdd/2
Nmim right inm tail vss nmos_slvt nfin=2 l=21n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ matches the other input
Nmbl left outp tail vss nmos_lvt nfin=1 l=21n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025,1)} $ finishes a decision whose input turned off mid-regeneration; one fin keeps the input in control
Nmbr right outn tail vss nmos_lvt nfin=1 l=21n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} delvtrand={mis*agauss(0,0.025,1)} $ matches the other side
Nmnl outn outp left vss nmos_lvt nfin=2 l=21n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ latch gain at minimum length
Nmnr outp outn right vss nmos_lvt nfin=2 l=21n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ matches the other side
Nmpl outn outp vdd vdd pmos_lvt nfin=2 l=21n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ restores the winning side to vdd
Nmpr outp outn vdd vdd pmos_lvt nfin=2 l=21n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ matches the other side
Nmrol outn clk vdd vdd pmos_lvt nfin=1 l=21n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} $ precharge, one fin is enough in half a reference cycle
Nmror outp clk vdd vdd pmos_lvt nfin=1 l=21n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} $ precharge
Nmrl left clk vdd vdd pmos_lvt nfin=1 l=21n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} $ precharges the input drains so no decision is remembered
Nmrr right clk vdd vdd pmos_lvt nfin=1 l=21n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} $ same for the other side
Cwtail tail vss {wiremult*cwire}
Cwleft left vss {wiremult*cwire}
Cwright right vss {wiremult*cwire}
Cwoutp outp vss {wiremult*cwire}
Cwoutn outn vss {wiremult*cwire}

* The tail and input drains join diffusions only. Their junctions are enough to keep Newton
* from diverging on the REFB edge at a 5 ps step, so they carry no node capacitor.
.ends tdc_sense

* sampling flop
.subckt tdc_flop inp inm clk q qb vdd vss mis=0
Xsense inp inm clk outp outn vdd vss tdc_sense mis={mis}
Nmsp1 q outn vdd vdd pmos_lvt nfin=1 l=21n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} $ NAND latch holds q for the whole cycle; minimum size
Nmsp2 q qb vdd vdd pmos_lvt nfin=1 l=21n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} $ minimum size
Nmsn1 q outn mid1 vss nmos_lvt nfin=2 l=21n asej={stackarea(2)} adej={diffarea(2)} psej={stackperim(2)} pdej={diffperim(2)} $ two in series, so two fins
Nmsn2 mid1 qb vss vss nmos_lvt nfin=2 l=21n asej={diffarea(2)} adej={stackarea(2)} psej={diffperim(2)} pdej={stackperim(2)} $ two in series, so two fins
Nmrp1 qb outp vdd vdd pmos_lvt nfin=1 l=21n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} $ mirror of the q side so outp and outn see equal loads
Nmrp2 qb q vdd vdd pmos_lvt nfin=1 l=21n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} $ minimum size
Nmrn1 qb outp mid2 vss nmos_lvt nfin=2 l=21n asej={stackarea(2)} adej={diffarea(2)} psej={stackperim(2)} pdej={diffperim(2)} $ two in series, so two fins
Nmrn2 mid2 q vss vss nmos_lvt nfin=2 l=21n asej={diffarea(2)} adej={stackarea(2)} psej={diffperim(2)} pdej={stackperim(2)} $ two in series, so two fins
Cwq q vss {wiremult*cwire}
Cwqb qb vss {wiremult*cwire}
Cwmid1 mid1 vss {wiremult*cwire}
Cwmid2 mid2 vss {wiremult*cwire}
* The stack nodes carry only their wire and half a shared diffusion. The transistor run at
* ff_0p735v_m40c stopped on a Newton failure while they fell 0.23 V in one step, so each
* carries a stated capacitance.
Cstmid1 mid1 vss 0.24f
Cstmid2 mid2 vss 0.24f
.ends tdc_flop

* input splitter
* The true chain takes DIV through an always-on transmission gate, rail to rail, and the
* complement chain through an inverter. The two paths are sized for equal delay, so every tap
* pair crosses near vdd/2 and all flops see the same input common mode (tap pairs within
* 0.70 ps after a DIV rise at all five corners).
Nmsplitn strue vdd start vss nmos_slvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} $ one fin: a wider gate only leads the complement path by more
Nmsplitp strue vss start vdd pmos_slvt nfin=1 l=42n asej={diffarea(1)} adej={diffarea(1)} psej={diffperim(1)} pdej={diffperim(1)} $ pmos half of the gate, so strue reaches both rails
Nmsplitinvp scomp start vdd vdd pmos_slvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} $ two fins bring the complement edge level with the gate's
Nmsplitinvn scomp start vss vss nmos_slvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} $ two fins, as the pmos
Cwstrue strue vss {wiremult*cwire}
Cwscomp scomp vss {wiremult*cwire}

* true chain
Xs0 strue t0 vdd vss tdc_stage mis={mis}
Xs1 t0 t1 vdd vss tdc_stage mis={mis}
Xs2 t1 t2 vdd vss tdc_stage mis={mis}
Xs3 t2 t3 vdd vss tdc_stage mis={mis}
Xs4 t3 t4 vdd vss tdc_stage mis={mis}
Xs5 t4 t5 vdd vss tdc_stage mis={mis}
Xs6 t5 t6 vdd vss tdc_stage mis={mis}
Xs7 t6 t7 vdd vss tdc_stage mis={mis}
Xs8 t7 t8 vdd vss tdc_stage mis={mis}
Xs9 t8 t9 vdd vss tdc_stage mis={mis}
Xs10 t9 t10 vdd vss tdc_stage mis={mis}
Xs11 t10 t11 vdd vss tdc_stage mis={mis}
Xs12 t11 t12 vdd vss tdc_stage mis={mis}
Xs13 t12 t13 vdd vss tdc_stage mis={mis}
Xs14 t13 t14 vdd vss tdc_stage mis={mis}
Xs15 t14 t15 vdd vss tdc_stage mis={mis}
* stage 16 only loads tap 15
Xs16 t15 t16 vdd vss tdc_stage mis={mis}

* complement chain
Xc0 scomp c0 vdd vss tdc_stage mis={mis}
Xc1 c0 c1 vdd vss tdc_stage mis={mis}
Xc2 c1 c2 vdd vss tdc_stage mis={mis}
Xc3 c2 c3 vdd vss tdc_stage mis={mis}
Xc4 c3 c4 vdd vss tdc_stage mis={mis}
Xc5 c4 c5 vdd vss tdc_stage mis={mis}
Xc6 c5 c6 vdd vss tdc_stage mis={mis}
Xc7 c6 c7 vdd vss tdc_stage mis={mis}
Xc8 c7 c8 vdd vss tdc_stage mis={mis}
Xc9 c8 c9 vdd vss tdc_stage mis={mis}
Xc10 c9 c10 vdd vss tdc_stage mis={mis}
Xc11 c10 c11 vdd vss tdc_stage mis={mis}
Xc12 c11 c12 vdd vss tdc_stage mis={mis}
Xc13 c12 c13 vdd vss tdc_stage mis={mis}
Xc14 c13 c14 vdd vss tdc_stage mis={mis}
Xc15 c14 c15 vdd vss tdc_stage mis={mis}
* stage 16 only loads tap 15
Xc16 c15 c16 vdd vss tdc_stage mis={mis}


* Each flop compares tap k of both chains. The falling one of the pair goes to the positive
* input, so odd flops take the pair swapped and give q from the other latch side. Every
* sense core then sees the same input direction.
Xf0 t0 c0 clk q0 qbar0 vdd vss tdc_flop mis={mis}
Xf1 c1 t1 clk qbar1 q1 vdd vss tdc_flop mis={mis}
Xf2 t2 c2 clk q2 qbar2 vdd vss tdc_flop mis={mis}
Xf3 c3 t3 clk qbar3 q3 vdd vss tdc_flop mis={mis}
Xf4 t4 c4 clk q4 qbar4 vdd vss tdc_flop mis={mis}
Xf5 c5 t5 clk qbar5 q5 vdd vss tdc_flop mis={mis}
Xf6 t6 c6 clk q6 qbar6 vdd vss tdc_flop mis={mis}
Xf7 c7 t7 clk qbar7 q7 vdd vss tdc_flop mis={mis}
Xf8 t8 c8 clk q8 qbar8 vdd vss tdc_flop mis={mis}
Xf9 c9 t9 clk qbar9 q9 vdd vss tdc_flop mis={mis}
Xf10 t10 c10 clk q10 qbar10 vdd vss tdc_flop mis={mis}
Xf11 c11 t11 clk qbar11 q11 vdd vss tdc_flop mis={mis}
Xf12 t12 c12 clk q12 qbar12 vdd vss tdc_flop mis={mis}
Xf13 c13 t13 clk qbar13 q13 vdd vss tdc_flop mis={mis}
Xf14 t14 c14 clk q14 qbar14 vdd vss tdc_flop mis={mis}
Xf15 c15 t15 clk qbar15 q15 vdd vss tdc_flop mis={mis}
.ends tdc
