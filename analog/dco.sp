* Fundax DCO: five-stage inverter ring, thermometer legs, XNOR capacitor banks

.subckt dco vdd vss en leg0 leg1 cap0 cap1 cap2 cap3 cap4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 ring mis=0

* leg code to thermometer legs, every leg off while en is low
* legb1 = !(en & (leg0 | leg1))
Nmd1pe legb1 en vdd vdd pmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd1pa legb1 leg0 dp1 vdd pmos_lvt nfin=4 l=21n asej={stackarea(4)} adej={diffarea(4)} psej={stackperim(4)} pdej={diffperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd1pb dp1 leg1 vdd vdd pmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={stackarea(4)} psej={diffperim(4)} pdej={stackperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd1ne legb1 en dn1 vss nmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd1na dn1 leg0 vss vss nmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd1nb dn1 leg1 vss vss nmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd1pt legt1 legb1 vdd vdd pmos_lvt nfin=8 l=21n asej={diffarea(8)} adej={diffarea(8)} psej={diffperim(8)} pdej={diffperim(8)} delvtrand={mis*agauss(0,0.025/sqrt(8),1)} $ drives the nmos switch gates of one leg in five stages
Nmd1nt legt1 legb1 vss vss nmos_lvt nfin=8 l=21n asej={diffarea(8)} adej={diffarea(8)} psej={diffperim(8)} pdej={diffperim(8)} delvtrand={mis*agauss(0,0.025/sqrt(8),1)} $ drives the nmos switch gates of one leg in five stages
* legb2 = !(en & leg1)
Nmd2pe legb2 en vdd vdd pmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd2pb legb2 leg1 vdd vdd pmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd2ne legb2 en dn2 vss nmos_lvt nfin=4 l=21n asej={stackarea(4)} adej={diffarea(4)} psej={stackperim(4)} pdej={diffperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd2nb dn2 leg1 vss vss nmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={stackarea(4)} psej={diffperim(4)} pdej={stackperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd2pt legt2 legb2 vdd vdd pmos_lvt nfin=8 l=21n asej={diffarea(8)} adej={diffarea(8)} psej={diffperim(8)} pdej={diffperim(8)} delvtrand={mis*agauss(0,0.025/sqrt(8),1)} $ drives the nmos switch gates of one leg in five stages
Nmd2nt legt2 legb2 vss vss nmos_lvt nfin=8 l=21n asej={diffarea(8)} adej={diffarea(8)} psej={diffperim(8)} pdej={diffperim(8)} delvtrand={mis*agauss(0,0.025/sqrt(8),1)} $ drives the nmos switch gates of one leg in five stages
* legb3 = !(en & leg0 & leg1)
Nmd3pe legb3 en vdd vdd pmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd3pa legb3 leg0 vdd vdd pmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd3pb legb3 leg1 vdd vdd pmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={diffarea(4)} psej={diffperim(4)} pdej={diffperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd3ne legb3 en dn3 vss nmos_lvt nfin=4 l=21n asej={stackarea(4)} adej={diffarea(4)} psej={stackperim(4)} pdej={diffperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd3na dn3 leg0 dm3 vss nmos_lvt nfin=4 l=21n asej={stackarea(4)} adej={stackarea(4)} psej={stackperim(4)} pdej={stackperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd3nb dm3 leg1 vss vss nmos_lvt nfin=4 l=21n asej={diffarea(4)} adej={stackarea(4)} psej={diffperim(4)} pdej={stackperim(4)} delvtrand={mis*agauss(0,0.025/sqrt(4),1)} $ drives the pmos switch gates of one leg in five stages
Nmd3pt legt3 legb3 vdd vdd pmos_lvt nfin=8 l=21n asej={diffarea(8)} adej={diffarea(8)} psej={diffperim(8)} pdej={diffperim(8)} delvtrand={mis*agauss(0,0.025/sqrt(8),1)} $ drives the nmos switch gates of one leg in five stages
Nmd3nt legt3 legb3 vss vss nmos_lvt nfin=8 l=21n asej={diffarea(8)} adej={diffarea(8)} psej={diffperim(8)} pdej={diffperim(8)} delvtrand={mis*agauss(0,0.025/sqrt(8),1)} $ drives the nmos switch gates of one leg in five stages

* stage 1, a NAND with en so the ring stops high
Nmp1 s1 ring vdd vdd pmos_slvt nfin=129 l=42n asej={diffarea(129)} adej={diffarea(129)} psej={diffperim(129)} pdej={diffperim(129)} delvtrand={mis*agauss(0,0.025/sqrt(129),1)} $ base drive, wide enough against a fine cell for an LSB under 2 MHz at 4.5 GHz
Nmpen s1 en vdd vdd pmos_slvt nfin=2 l=42n asej={diffarea(2)} adej={diffarea(2)} psej={diffperim(2)} pdej={diffperim(2)} delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ holds the stage high while stopped, off when running
Nmn1 s1 ring nen vss nmos_slvt nfin=129 l=42n asej={stackarea(129)} adej={diffarea(129)} psej={stackperim(129)} pdej={diffperim(129)} delvtrand={mis*agauss(0,0.025/sqrt(129),1)} $ base drive
Nmnen nen en vss vss nmos_slvt nfin=129 l=42n asej={diffarea(129)} adej={stackarea(129)} psej={diffperim(129)} pdej={stackperim(129)} delvtrand={mis*agauss(0,0.025/sqrt(129),1)} $ in series with the base pull-down, as wide
Nmp1s1 p1l1 legb1 vdd vdd pmos_slvt nfin=28 l=42n asej={diffarea(28)} adej={stackarea(28)} psej={diffperim(28)} pdej={stackperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ switch at the rail, so the node's load does not change with the leg
Nmp1l1 s1 ring p1l1 vdd pmos_slvt nfin=28 l=42n asej={stackarea(28)} adej={diffarea(28)} psej={stackperim(28)} pdej={diffperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ leg 1 raises the band about 16 %
Nmn1l1 s1 ring n1l1 vss nmos_slvt nfin=28 l=42n asej={stackarea(28)} adej={diffarea(28)} psej={stackperim(28)} pdej={diffperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ leg 1 raises the band about 16 %
Nmn1s1 n1l1 legt1 vss vss nmos_slvt nfin=28 l=42n asej={diffarea(28)} adej={stackarea(28)} psej={diffperim(28)} pdej={stackperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ switch at the rail
Nmp1s2 p1l2 legb2 vdd vdd pmos_slvt nfin=32 l=42n asej={diffarea(32)} adej={stackarea(32)} psej={diffperim(32)} pdej={stackperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ switch at the rail, so the node's load does not change with the leg
Nmp1l2 s1 ring p1l2 vdd pmos_slvt nfin=32 l=42n asej={stackarea(32)} adej={diffarea(32)} psej={stackperim(32)} pdej={diffperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ leg 2, about 16 % over leg 1
Nmn1l2 s1 ring n1l2 vss nmos_slvt nfin=32 l=42n asej={stackarea(32)} adej={diffarea(32)} psej={stackperim(32)} pdej={diffperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ leg 2, about 16 % over leg 1
Nmn1s2 n1l2 legt2 vss vss nmos_slvt nfin=32 l=42n asej={diffarea(32)} adej={stackarea(32)} psej={diffperim(32)} pdej={stackperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ switch at the rail
Nmp1s3 p1l3 legb3 vdd vdd pmos_slvt nfin=37 l=42n asej={diffarea(37)} adej={stackarea(37)} psej={diffperim(37)} pdej={stackperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ switch at the rail, so the node's load does not change with the leg
Nmp1l3 s1 ring p1l3 vdd pmos_slvt nfin=37 l=42n asej={stackarea(37)} adej={diffarea(37)} psej={stackperim(37)} pdej={diffperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ leg 3, about 16 % over leg 2
Nmn1l3 s1 ring n1l3 vss nmos_slvt nfin=37 l=42n asej={stackarea(37)} adej={diffarea(37)} psej={stackperim(37)} pdej={diffperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ leg 3, about 16 % over leg 2
Nmn1s3 n1l3 legt3 vss vss nmos_slvt nfin=37 l=42n asej={diffarea(37)} adej={stackarea(37)} psej={diffperim(37)} pdej={stackperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ switch at the rail
* Fixed load, an xnorcap held on. Its load moves over the corners with the banks'
* and the drive's, so the bands move less than with a plain capacitor. With the drains'
* junctions beside it, 407 fins put leg 0 at cap 0 under 3.325 GHz at ff -40 C and leg 3
* at cap 31 over 4.725 GHz at ss 125 C.
Xk1 s1 vss vdd vss xnorcap nf=407 mis={mis}
* cap bank, fins offset by the cell's unswitched part so the steps stay near binary
Xc1b0 s1 cap0 vdd vss xnorcap nf=8 mis={mis}
Xc1b1 s1 cap1 vdd vss xnorcap nf=14 mis={mis}
Xc1b2 s1 cap2 vdd vss xnorcap nf=26 mis={mis}
Xc1b3 s1 cap3 vdd vss xnorcap nf=51 mis={mis}
Xc1b4 s1 cap4 vdd vss xnorcap nf=100 mis={mis}
* fine cells, every fifth code on each stage
Xf0 s1 fine0 vdd vss xnorcap nf=3 mis={mis}
Xf5 s1 fine5 vdd vss xnorcap nf=3 mis={mis}
Xf10 s1 fine10 vdd vss xnorcap nf=3 mis={mis}
Xf15 s1 fine15 vdd vss xnorcap nf=3 mis={mis}
Xf20 s1 fine20 vdd vss xnorcap nf=3 mis={mis}
Xf25 s1 fine25 vdd vss xnorcap nf=3 mis={mis}
Xf30 s1 fine30 vdd vss xnorcap nf=3 mis={mis}
Xf35 s1 fine35 vdd vss xnorcap nf=3 mis={mis}
Xf40 s1 fine40 vdd vss xnorcap nf=3 mis={mis}
Xf45 s1 fine45 vdd vss xnorcap nf=3 mis={mis}
Xf50 s1 fine50 vdd vss xnorcap nf=3 mis={mis}
Xf55 s1 fine55 vdd vss xnorcap nf=3 mis={mis}
Xf60 s1 fine60 vdd vss xnorcap nf=3 mis={mis}

* stage 2
Nmp2 s2 s1 vdd vdd pmos_slvt nfin=129 l=42n asej={diffarea(129)} adej={diffarea(129)} psej={diffperim(129)} pdej={diffperim(129)} delvtrand={mis*agauss(0,0.025/sqrt(129),1)} $ base drive, wide enough against a fine cell for an LSB under 2 MHz at 4.5 GHz
Nmn2 s2 s1 vss vss nmos_slvt nfin=129 l=42n asej={diffarea(129)} adej={diffarea(129)} psej={diffperim(129)} pdej={diffperim(129)} delvtrand={mis*agauss(0,0.025/sqrt(129),1)} $ base drive
Nmp2s1 p2l1 legb1 vdd vdd pmos_slvt nfin=28 l=42n asej={diffarea(28)} adej={stackarea(28)} psej={diffperim(28)} pdej={stackperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ switch at the rail, so the node's load does not change with the leg
Nmp2l1 s2 s1 p2l1 vdd pmos_slvt nfin=28 l=42n asej={stackarea(28)} adej={diffarea(28)} psej={stackperim(28)} pdej={diffperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ leg 1 raises the band about 16 %
Nmn2l1 s2 s1 n2l1 vss nmos_slvt nfin=28 l=42n asej={stackarea(28)} adej={diffarea(28)} psej={stackperim(28)} pdej={diffperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ leg 1 raises the band about 16 %
Nmn2s1 n2l1 legt1 vss vss nmos_slvt nfin=28 l=42n asej={diffarea(28)} adej={stackarea(28)} psej={diffperim(28)} pdej={stackperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ switch at the rail
Nmp2s2 p2l2 legb2 vdd vdd pmos_slvt nfin=32 l=42n asej={diffarea(32)} adej={stackarea(32)} psej={diffperim(32)} pdej={stackperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ switch at the rail, so the node's load does not change with the leg
Nmp2l2 s2 s1 p2l2 vdd pmos_slvt nfin=32 l=42n asej={stackarea(32)} adej={diffarea(32)} psej={stackperim(32)} pdej={diffperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ leg 2, about 16 % over leg 1
Nmn2l2 s2 s1 n2l2 vss nmos_slvt nfin=32 l=42n asej={stackarea(32)} adej={diffarea(32)} psej={stackperim(32)} pdej={diffperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ leg 2, about 16 % over leg 1
Nmn2s2 n2l2 legt2 vss vss nmos_slvt nfin=32 l=42n asej={diffarea(32)} adej={stackarea(32)} psej={diffperim(32)} pdej={stackperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ switch at the rail
Nmp2s3 p2l3 legb3 vdd vdd pmos_slvt nfin=37 l=42n asej={diffarea(37)} adej={stackarea(37)} psej={diffperim(37)} pdej={stackperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ switch at the rail, so the node's load does not change with the leg
Nmp2l3 s2 s1 p2l3 vdd pmos_slvt nfin=37 l=42n asej={stackarea(37)} adej={diffarea(37)} psej={stackperim(37)} pdej={diffperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ leg 3, about 16 % over leg 2
Nmn2l3 s2 s1 n2l3 vss nmos_slvt nfin=37 l=42n asej={stackarea(37)} adej={diffarea(37)} psej={stackperim(37)} pdej={diffperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ leg 3, about 16 % over leg 2
Nmn2s3 n2l3 legt3 vss vss nmos_slvt nfin=37 l=42n asej={diffarea(37)} adej={stackarea(37)} psej={diffperim(37)} pdej={stackperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ switch at the rail
Xk2 s2 vss vdd vss xnorcap nf=407 mis={mis}
Xc2b0 s2 cap0 vdd vss xnorcap nf=8 mis={mis}
Xc2b1 s2 cap1 vdd vss xnorcap nf=14 mis={mis}
Xc2b2 s2 cap2 vdd vss xnorcap nf=26 mis={mis}
Xc2b3 s2 cap3 vdd vss xnorcap nf=51 mis={mis}
Xc2b4 s2 cap4 vdd vss xnorcap nf=100 mis={mis}
Xf1 s2 fine1 vdd vss xnorcap nf=3 mis={mis}
Xf6 s2 fine6 vdd vss xnorcap nf=3 mis={mis}
Xf11 s2 fine11 vdd vss xnorcap nf=3 mis={mis}
Xf16 s2 fine16 vdd vss xnorcap nf=3 mis={mis}
Xf21 s2 fine21 vdd vss xnorcap nf=3 mis={mis}
Xf26 s2 fine26 vdd vss xnorcap nf=3 mis={mis}
Xf31 s2 fine31 vdd vss xnorcap nf=3 mis={mis}
Xf36 s2 fine36 vdd vss xnorcap nf=3 mis={mis}
Xf41 s2 fine41 vdd vss xnorcap nf=3 mis={mis}
Xf46 s2 fine46 vdd vss xnorcap nf=3 mis={mis}
Xf51 s2 fine51 vdd vss xnorcap nf=3 mis={mis}
Xf56 s2 fine56 vdd vss xnorcap nf=3 mis={mis}
Xf61 s2 fine61 vdd vss xnorcap nf=3 mis={mis}

* stage 3
Nmp3 s3 s2 vdd vdd pmos_slvt nfin=129 l=42n asej={diffarea(129)} adej={diffarea(129)} psej={diffperim(129)} pdej={diffperim(129)} delvtrand={mis*agauss(0,0.025/sqrt(129),1)} $ base drive, wide enough against a fine cell for an LSB under 2 MHz at 4.5 GHz
Nmn3 s3 s2 vss vss nmos_slvt nfin=129 l=42n asej={diffarea(129)} adej={diffarea(129)} psej={diffperim(129)} pdej={diffperim(129)} delvtrand={mis*agauss(0,0.025/sqrt(129),1)} $ base drive
Nmp3s1 p3l1 legb1 vdd vdd pmos_slvt nfin=28 l=42n asej={diffarea(28)} adej={stackarea(28)} psej={diffperim(28)} pdej={stackperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ switch at the rail, so the node's load does not change with the leg
Nmp3l1 s3 s2 p3l1 vdd pmos_slvt nfin=28 l=42n asej={stackarea(28)} adej={diffarea(28)} psej={stackperim(28)} pdej={diffperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ leg 1 raises the band about 16 %
Nmn3l1 s3 s2 n3l1 vss nmos_slvt nfin=28 l=42n asej={stackarea(28)} adej={diffarea(28)} psej={stackperim(28)} pdej={diffperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ leg 1 raises the band about 16 %
Nmn3s1 n3l1 legt1 vss vss nmos_slvt nfin=28 l=42n asej={diffarea(28)} adej={stackarea(28)} psej={diffperim(28)} pdej={stackperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ switch at the rail
Nmp3s2 p3l2 legb2 vdd vdd pmos_slvt nfin=32 l=42n asej={diffarea(32)} adej={stackarea(32)} psej={diffperim(32)} pdej={stackperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ switch at the rail, so the node's load does not change with the leg
Nmp3l2 s3 s2 p3l2 vdd pmos_slvt nfin=32 l=42n asej={stackarea(32)} adej={diffarea(32)} psej={stackperim(32)} pdej={diffperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ leg 2, about 16 % over leg 1
Nmn3l2 s3 s2 n3l2 vss nmos_slvt nfin=32 l=42n asej={stackarea(32)} adej={diffarea(32)} psej={stackperim(32)} pdej={diffperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ leg 2, about 16 % over leg 1
Nmn3s2 n3l2 legt2 vss vss nmos_slvt nfin=32 l=42n asej={diffarea(32)} adej={stackarea(32)} psej={diffperim(32)} pdej={stackperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ switch at the rail
Nmp3s3 p3l3 legb3 vdd vdd pmos_slvt nfin=37 l=42n asej={diffarea(37)} adej={stackarea(37)} psej={diffperim(37)} pdej={stackperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ switch at the rail, so the node's load does not change with the leg
Nmp3l3 s3 s2 p3l3 vdd pmos_slvt nfin=37 l=42n asej={stackarea(37)} adej={diffarea(37)} psej={stackperim(37)} pdej={diffperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ leg 3, about 16 % over leg 2
Nmn3l3 s3 s2 n3l3 vss nmos_slvt nfin=37 l=42n asej={stackarea(37)} adej={diffarea(37)} psej={stackperim(37)} pdej={diffperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ leg 3, about 16 % over leg 2
Nmn3s3 n3l3 legt3 vss vss nmos_slvt nfin=37 l=42n asej={diffarea(37)} adej={stackarea(37)} psej={diffperim(37)} pdej={stackperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ switch at the rail
Xk3 s3 vss vdd vss xnorcap nf=407 mis={mis}
Xc3b0 s3 cap0 vdd vss xnorcap nf=8 mis={mis}
Xc3b1 s3 cap1 vdd vss xnorcap nf=14 mis={mis}
Xc3b2 s3 cap2 vdd vss xnorcap nf=26 mis={mis}
Xc3b3 s3 cap3 vdd vss xnorcap nf=51 mis={mis}
Xc3b4 s3 cap4 vdd vss xnorcap nf=100 mis={mis}
Xf2 s3 fine2 vdd vss xnorcap nf=3 mis={mis}
Xf7 s3 fine7 vdd vss xnorcap nf=3 mis={mis}
Xf12 s3 fine12 vdd vss xnorcap nf=3 mis={mis}
Xf17 s3 fine17 vdd vss xnorcap nf=3 mis={mis}
Xf22 s3 fine22 vdd vss xnorcap nf=3 mis={mis}
Xf27 s3 fine27 vdd vss xnorcap nf=3 mis={mis}
Xf32 s3 fine32 vdd vss xnorcap nf=3 mis={mis}
Xf37 s3 fine37 vdd vss xnorcap nf=3 mis={mis}
Xf42 s3 fine42 vdd vss xnorcap nf=3 mis={mis}
Xf47 s3 fine47 vdd vss xnorcap nf=3 mis={mis}
Xf52 s3 fine52 vdd vss xnorcap nf=3 mis={mis}
Xf57 s3 fine57 vdd vss xnorcap nf=3 mis={mis}
Xf62 s3 fine62 vdd vss xnorcap nf=3 mis={mis}

* stage 4
Nmp4 s4 s3 vdd vdd pmos_slvt nfin=129 l=42n asej={diffarea(129)} adej={diffarea(129)} psej={diffperim(129)} pdej={diffperim(129)} delvtrand={mis*agauss(0,0.025/sqrt(129),1)} $ base drive, wide enough against a fine cell for an LSB under 2 MHz at 4.5 GHz
Nmn4 s4 s3 vss vss nmos_slvt nfin=129 l=42n asej={diffarea(129)} adej={diffarea(129)} psej={diffperim(129)} pdej={diffperim(129)} delvtrand={mis*agauss(0,0.025/sqrt(129),1)} $ base drive
Nmp4s1 p4l1 legb1 vdd vdd pmos_slvt nfin=28 l=42n asej={diffarea(28)} adej={stackarea(28)} psej={diffperim(28)} pdej={stackperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ switch at the rail, so the node's load does not change with the leg
Nmp4l1 s4 s3 p4l1 vdd pmos_slvt nfin=28 l=42n asej={stackarea(28)} adej={diffarea(28)} psej={stackperim(28)} pdej={diffperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ leg 1 raises the band about 16 %
Nmn4l1 s4 s3 n4l1 vss nmos_slvt nfin=28 l=42n asej={stackarea(28)} adej={diffarea(28)} psej={stackperim(28)} pdej={diffperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ leg 1 raises the band about 16 %
Nmn4s1 n4l1 legt1 vss vss nmos_slvt nfin=28 l=42n asej={diffarea(28)} adej={stackarea(28)} psej={diffperim(28)} pdej={stackperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ switch at the rail
Nmp4s2 p4l2 legb2 vdd vdd pmos_slvt nfin=32 l=42n asej={diffarea(32)} adej={stackarea(32)} psej={diffperim(32)} pdej={stackperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ switch at the rail, so the node's load does not change with the leg
Nmp4l2 s4 s3 p4l2 vdd pmos_slvt nfin=32 l=42n asej={stackarea(32)} adej={diffarea(32)} psej={stackperim(32)} pdej={diffperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ leg 2, about 16 % over leg 1
Nmn4l2 s4 s3 n4l2 vss nmos_slvt nfin=32 l=42n asej={stackarea(32)} adej={diffarea(32)} psej={stackperim(32)} pdej={diffperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ leg 2, about 16 % over leg 1
Nmn4s2 n4l2 legt2 vss vss nmos_slvt nfin=32 l=42n asej={diffarea(32)} adej={stackarea(32)} psej={diffperim(32)} pdej={stackperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ switch at the rail
Nmp4s3 p4l3 legb3 vdd vdd pmos_slvt nfin=37 l=42n asej={diffarea(37)} adej={stackarea(37)} psej={diffperim(37)} pdej={stackperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ switch at the rail, so the node's load does not change with the leg
Nmp4l3 s4 s3 p4l3 vdd pmos_slvt nfin=37 l=42n asej={stackarea(37)} adej={diffarea(37)} psej={stackperim(37)} pdej={diffperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ leg 3, about 16 % over leg 2
Nmn4l3 s4 s3 n4l3 vss nmos_slvt nfin=37 l=42n asej={stackarea(37)} adej={diffarea(37)} psej={stackperim(37)} pdej={diffperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ leg 3, about 16 % over leg 2
Nmn4s3 n4l3 legt3 vss vss nmos_slvt nfin=37 l=42n asej={diffarea(37)} adej={stackarea(37)} psej={diffperim(37)} pdej={stackperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ switch at the rail
Xk4 s4 vss vdd vss xnorcap nf=407 mis={mis}
Xc4b0 s4 cap0 vdd vss xnorcap nf=8 mis={mis}
Xc4b1 s4 cap1 vdd vss xnorcap nf=14 mis={mis}
Xc4b2 s4 cap2 vdd vss xnorcap nf=26 mis={mis}
Xc4b3 s4 cap3 vdd vss xnorcap nf=51 mis={mis}
Xc4b4 s4 cap4 vdd vss xnorcap nf=100 mis={mis}
Xf3 s4 fine3 vdd vss xnorcap nf=3 mis={mis}
Xf8 s4 fine8 vdd vss xnorcap nf=3 mis={mis}
Xf13 s4 fine13 vdd vss xnorcap nf=3 mis={mis}
Xf18 s4 fine18 vdd vss xnorcap nf=3 mis={mis}
Xf23 s4 fine23 vdd vss xnorcap nf=3 mis={mis}
Xf28 s4 fine28 vdd vss xnorcap nf=3 mis={mis}
Xf33 s4 fine33 vdd vss xnorcap nf=3 mis={mis}
Xf38 s4 fine38 vdd vss xnorcap nf=3 mis={mis}
Xf43 s4 fine43 vdd vss xnorcap nf=3 mis={mis}
Xf48 s4 fine48 vdd vss xnorcap nf=3 mis={mis}
Xf53 s4 fine53 vdd vss xnorcap nf=3 mis={mis}
Xf58 s4 fine58 vdd vss xnorcap nf=3 mis={mis}
Xf63 s4 fine63 vdd vss xnorcap nf=3 mis={mis}

* stage 5
Nmp5 ring s4 vdd vdd pmos_slvt nfin=129 l=42n asej={diffarea(129)} adej={diffarea(129)} psej={diffperim(129)} pdej={diffperim(129)} delvtrand={mis*agauss(0,0.025/sqrt(129),1)} $ base drive, wide enough against a fine cell for an LSB under 2 MHz at 4.5 GHz
Nmn5 ring s4 vss vss nmos_slvt nfin=129 l=42n asej={diffarea(129)} adej={diffarea(129)} psej={diffperim(129)} pdej={diffperim(129)} delvtrand={mis*agauss(0,0.025/sqrt(129),1)} $ base drive
Nmp5s1 p5l1 legb1 vdd vdd pmos_slvt nfin=28 l=42n asej={diffarea(28)} adej={stackarea(28)} psej={diffperim(28)} pdej={stackperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ switch at the rail, so the node's load does not change with the leg
Nmp5l1 ring s4 p5l1 vdd pmos_slvt nfin=28 l=42n asej={stackarea(28)} adej={diffarea(28)} psej={stackperim(28)} pdej={diffperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ leg 1 raises the band about 16 %
Nmn5l1 ring s4 n5l1 vss nmos_slvt nfin=28 l=42n asej={stackarea(28)} adej={diffarea(28)} psej={stackperim(28)} pdej={diffperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ leg 1 raises the band about 16 %
Nmn5s1 n5l1 legt1 vss vss nmos_slvt nfin=28 l=42n asej={diffarea(28)} adej={stackarea(28)} psej={diffperim(28)} pdej={stackperim(28)} delvtrand={mis*agauss(0,0.025/sqrt(28),1)} $ switch at the rail
Nmp5s2 p5l2 legb2 vdd vdd pmos_slvt nfin=32 l=42n asej={diffarea(32)} adej={stackarea(32)} psej={diffperim(32)} pdej={stackperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ switch at the rail, so the node's load does not change with the leg
Nmp5l2 ring s4 p5l2 vdd pmos_slvt nfin=32 l=42n asej={stackarea(32)} adej={diffarea(32)} psej={stackperim(32)} pdej={diffperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ leg 2, about 16 % over leg 1
Nmn5l2 ring s4 n5l2 vss nmos_slvt nfin=32 l=42n asej={stackarea(32)} adej={diffarea(32)} psej={stackperim(32)} pdej={diffperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ leg 2, about 16 % over leg 1
Nmn5s2 n5l2 legt2 vss vss nmos_slvt nfin=32 l=42n asej={diffarea(32)} adej={stackarea(32)} psej={diffperim(32)} pdej={stackperim(32)} delvtrand={mis*agauss(0,0.025/sqrt(32),1)} $ switch at the rail
Nmp5s3 p5l3 legb3 vdd vdd pmos_slvt nfin=37 l=42n asej={diffarea(37)} adej={stackarea(37)} psej={diffperim(37)} pdej={stackperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ switch at the rail, so the node's load does not change with the leg
Nmp5l3 ring s4 p5l3 vdd pmos_slvt nfin=37 l=42n asej={stackarea(37)} adej={diffarea(37)} psej={stackperim(37)} pdej={diffperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ leg 3, about 16 % over leg 2
Nmn5l3 ring s4 n5l3 vss nmos_slvt nfin=37 l=42n asej={stackarea(37)} adej={diffarea(37)} psej={stackperim(37)} pdej={diffperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ leg 3, about 16 % over leg 2
Nmn5s3 n5l3 legt3 vss vss nmos_slvt nfin=37 l=42n asej={diffarea(37)} adej={stackarea(37)} psej={diffperim(37)} pdej={stackperim(37)} delvtrand={mis*agauss(0,0.025/sqrt(37),1)} $ switch at the rail
Xk5 ring vss vdd vss xnorcap nf=407 mis={mis}
Xc5b0 ring cap0 vdd vss xnorcap nf=8 mis={mis}
Xc5b1 ring cap1 vdd vss xnorcap nf=14 mis={mis}
Xc5b2 ring cap2 vdd vss xnorcap nf=26 mis={mis}
Xc5b3 ring cap3 vdd vss xnorcap nf=51 mis={mis}
Xc5b4 ring cap4 vdd vss xnorcap nf=100 mis={mis}
Xf4 ring fine4 vdd vss xnorcap nf=3 mis={mis}
Xf9 ring fine9 vdd vss xnorcap nf=3 mis={mis}
Xf14 ring fine14 vdd vss xnorcap nf=3 mis={mis}
Xf19 ring fine19 vdd vss xnorcap nf=3 mis={mis}
Xf24 ring fine24 vdd vss xnorcap nf=3 mis={mis}
Xf29 ring fine29 vdd vss xnorcap nf=3 mis={mis}
Xf34 ring fine34 vdd vss xnorcap nf=3 mis={mis}
Xf39 ring fine39 vdd vss xnorcap nf=3 mis={mis}
Xf44 ring fine44 vdd vss xnorcap nf=3 mis={mis}
Xf49 ring fine49 vdd vss xnorcap nf=3 mis={mis}
Xf54 ring fine54 vdd vss xnorcap nf=3 mis={mis}
Xf59 ring fine59 vdd vss xnorcap nf=3 mis={mis}

* wire loads
Cwnen nen vss {wiremult*cwire}
Cwlegb1 legb1 vss {wiremult*cwire}
Cwlegb2 legb2 vss {wiremult*cwire}
Cwlegb3 legb3 vss {wiremult*cwire}
Cwlegt1 legt1 vss {wiremult*cwire}
Cwlegt2 legt2 vss {wiremult*cwire}
Cwlegt3 legt3 vss {wiremult*cwire}
Cwdp1 dp1 vss {wiremult*cwire}
Cwdn1 dn1 vss {wiremult*cwire}
Cwdn2 dn2 vss {wiremult*cwire}
Cwdn3 dn3 vss {wiremult*cwire}
Cwdm3 dm3 vss {wiremult*cwire}
Cwp1l1 p1l1 vss {wiremult*cwire}
Cwn1l1 n1l1 vss {wiremult*cwire}
Cwp1l2 p1l2 vss {wiremult*cwire}
Cwn1l2 n1l2 vss {wiremult*cwire}
Cwp1l3 p1l3 vss {wiremult*cwire}
Cwn1l3 n1l3 vss {wiremult*cwire}
Cws1 s1 vss {wiremult*cwire}
Cwp2l1 p2l1 vss {wiremult*cwire}
Cwn2l1 n2l1 vss {wiremult*cwire}
Cwp2l2 p2l2 vss {wiremult*cwire}
Cwn2l2 n2l2 vss {wiremult*cwire}
Cwp2l3 p2l3 vss {wiremult*cwire}
Cwn2l3 n2l3 vss {wiremult*cwire}
Cws2 s2 vss {wiremult*cwire}
Cwp3l1 p3l1 vss {wiremult*cwire}
Cwn3l1 n3l1 vss {wiremult*cwire}
Cwp3l2 p3l2 vss {wiremult*cwire}
Cwn3l2 n3l2 vss {wiremult*cwire}
Cwp3l3 p3l3 vss {wiremult*cwire}
Cwn3l3 n3l3 vss {wiremult*cwire}
Cws3 s3 vss {wiremult*cwire}
Cwp4l1 p4l1 vss {wiremult*cwire}
Cwn4l1 n4l1 vss {wiremult*cwire}
Cwp4l2 p4l2 vss {wiremult*cwire}
Cwn4l2 n4l2 vss {wiremult*cwire}
Cwp4l3 p4l3 vss {wiremult*cwire}
Cwn4l3 n4l3 vss {wiremult*cwire}
Cws4 s4 vss {wiremult*cwire}
Cwp5l1 p5l1 vss {wiremult*cwire}
Cwn5l1 n5l1 vss {wiremult*cwire}
Cwp5l2 p5l2 vss {wiremult*cwire}
Cwn5l2 n5l2 vss {wiremult*cwire}
Cwp5l3 p5l3 vss {wiremult*cwire}
Cwn5l3 n5l3 vss {wiremult*cwire}
Cwring ring vss {wiremult*cwire}
.ends dco
