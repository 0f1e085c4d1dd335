* Fundax DCO: five-stage inverter ring, switched legs, XNOR capacitor banks

.subckt dco vdd vss en leg0 leg1 cap0 cap1 cap2 cap3 cap4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 ring mis=0

* leg enables, forced off while en is low
Nmlg0pa legb0 leg0 vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ static control, logic size
Nmlg0pe legb0 en vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ static control, logic size
Nmlg0na legb0 leg0 legm0 vss nmos_lvt nfin=2 l=21n delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ static control, logic size
Nmlg0ne legm0 en vss vss nmos_lvt nfin=2 l=21n delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ static control, logic size
Nmlg0pt legt0 legb0 vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ static control, logic size
Nmlg0nt legt0 legb0 vss vss nmos_lvt nfin=2 l=21n delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ static control, logic size
Nmlg1pa legb1 leg1 vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ static control, logic size
Nmlg1pe legb1 en vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ static control, logic size
Nmlg1na legb1 leg1 legm1 vss nmos_lvt nfin=2 l=21n delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ static control, logic size
Nmlg1ne legm1 en vss vss nmos_lvt nfin=2 l=21n delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ static control, logic size
Nmlg1pt legt1 legb1 vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ static control, logic size
Nmlg1nt legt1 legb1 vss vss nmos_lvt nfin=2 l=21n delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ static control, logic size

* stage 1, a NAND with en so the ring stops high
Nmp1 s1 ring vdd vdd pmos_lvt nfin=101 l=42n delvtrand={mis*agauss(0,0.025/sqrt(101),1)} $ base drive, sets the lowest band with the fixed load
Nmpen s1 en vdd vdd pmos_lvt nfin=2 l=42n delvtrand={mis*agauss(0,0.025/sqrt(2),1)} $ holds the stage high while stopped, off when running
Nmn1 s1 ring nen vss nmos_lvt nfin=101 l=42n delvtrand={mis*agauss(0,0.025/sqrt(101),1)} $ base drive
Nmnen nen en vss vss nmos_lvt nfin=101 l=42n delvtrand={mis*agauss(0,0.025/sqrt(101),1)} $ series with the base pull-down
Nmp1l0 p1l0 ring vdd vdd pmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ leg 0 raises the band about 16 %
Nmp1s0 s1 legb0 p1l0 vdd pmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ switch at the node, same fins as the leg
Nmn1s0 s1 legt0 n1l0 vss nmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ switch at the node, same fins as the leg
Nmn1l0 n1l0 ring vss vss nmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ leg 0 raises the band about 16 %
Nmp1l1 p1l1 ring vdd vdd pmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ leg 1, twice leg 0
Nmp1s1 s1 legb1 p1l1 vdd pmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ switch at the node, same fins as the leg
Nmn1s1 s1 legt1 n1l1 vss nmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ switch at the node, same fins as the leg
Nmn1l1 n1l1 ring vss vss nmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ leg 1, twice leg 0
Nmc1p d1 s1 vdd vdd pmos_lvt nfin=165 l=168n delvtrand={mis*agauss(0,0.025/sqrt(165),1)} $ dummy load, keeps the cap bank near a quarter of the node
Nmc1n d1 s1 vss vss nmos_lvt nfin=165 l=168n delvtrand={mis*agauss(0,0.025/sqrt(165),1)} $ as above
Xc1b0 s1 cap0 vdd vss xnorcap nf=5 mis={mis}
Xc1b1 s1 cap1 vdd vss xnorcap nf=9 mis={mis}
Xc1b2 s1 cap2 vdd vss xnorcap nf=17 mis={mis}
Xc1b3 s1 cap3 vdd vss xnorcap nf=35 mis={mis}
Xc1b4 s1 cap4 vdd vss xnorcap nf=71 mis={mis}
Xf0 s1 fine0 vdd vss xnorcap nf=2 mis={mis}
Xf5 s1 fine5 vdd vss xnorcap nf=2 mis={mis}
Xf10 s1 fine10 vdd vss xnorcap nf=2 mis={mis}
Xf15 s1 fine15 vdd vss xnorcap nf=2 mis={mis}
Xf20 s1 fine20 vdd vss xnorcap nf=2 mis={mis}
Xf25 s1 fine25 vdd vss xnorcap nf=2 mis={mis}
Xf30 s1 fine30 vdd vss xnorcap nf=2 mis={mis}
Xf35 s1 fine35 vdd vss xnorcap nf=2 mis={mis}
Xf40 s1 fine40 vdd vss xnorcap nf=2 mis={mis}
Xf45 s1 fine45 vdd vss xnorcap nf=2 mis={mis}
Xf50 s1 fine50 vdd vss xnorcap nf=2 mis={mis}
Xf55 s1 fine55 vdd vss xnorcap nf=2 mis={mis}
Xf60 s1 fine60 vdd vss xnorcap nf=2 mis={mis}

* stage 2
Nmp2 s2 s1 vdd vdd pmos_lvt nfin=101 l=42n delvtrand={mis*agauss(0,0.025/sqrt(101),1)} $ base drive, sets the lowest band with the fixed load
Nmn2 s2 s1 vss vss nmos_lvt nfin=101 l=42n delvtrand={mis*agauss(0,0.025/sqrt(101),1)} $ base drive
Nmp2l0 p2l0 s1 vdd vdd pmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ leg 0 raises the band about 16 %
Nmp2s0 s2 legb0 p2l0 vdd pmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ switch at the node, same fins as the leg
Nmn2s0 s2 legt0 n2l0 vss nmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ switch at the node, same fins as the leg
Nmn2l0 n2l0 s1 vss vss nmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ leg 0 raises the band about 16 %
Nmp2l1 p2l1 s1 vdd vdd pmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ leg 1, twice leg 0
Nmp2s1 s2 legb1 p2l1 vdd pmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ switch at the node, same fins as the leg
Nmn2s1 s2 legt1 n2l1 vss nmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ switch at the node, same fins as the leg
Nmn2l1 n2l1 s1 vss vss nmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ leg 1, twice leg 0
Nmc2p d2 s2 vdd vdd pmos_lvt nfin=165 l=168n delvtrand={mis*agauss(0,0.025/sqrt(165),1)} $ dummy load, keeps the cap bank near a quarter of the node
Nmc2n d2 s2 vss vss nmos_lvt nfin=165 l=168n delvtrand={mis*agauss(0,0.025/sqrt(165),1)} $ as above
Xc2b0 s2 cap0 vdd vss xnorcap nf=5 mis={mis}
Xc2b1 s2 cap1 vdd vss xnorcap nf=9 mis={mis}
Xc2b2 s2 cap2 vdd vss xnorcap nf=17 mis={mis}
Xc2b3 s2 cap3 vdd vss xnorcap nf=35 mis={mis}
Xc2b4 s2 cap4 vdd vss xnorcap nf=71 mis={mis}
Xf1 s2 fine1 vdd vss xnorcap nf=2 mis={mis}
Xf6 s2 fine6 vdd vss xnorcap nf=2 mis={mis}
Xf11 s2 fine11 vdd vss xnorcap nf=2 mis={mis}
Xf16 s2 fine16 vdd vss xnorcap nf=2 mis={mis}
Xf21 s2 fine21 vdd vss xnorcap nf=2 mis={mis}
Xf26 s2 fine26 vdd vss xnorcap nf=2 mis={mis}
Xf31 s2 fine31 vdd vss xnorcap nf=2 mis={mis}
Xf36 s2 fine36 vdd vss xnorcap nf=2 mis={mis}
Xf41 s2 fine41 vdd vss xnorcap nf=2 mis={mis}
Xf46 s2 fine46 vdd vss xnorcap nf=2 mis={mis}
Xf51 s2 fine51 vdd vss xnorcap nf=2 mis={mis}
Xf56 s2 fine56 vdd vss xnorcap nf=2 mis={mis}
Xf61 s2 fine61 vdd vss xnorcap nf=2 mis={mis}

* stage 3
Nmp3 s3 s2 vdd vdd pmos_lvt nfin=101 l=42n delvtrand={mis*agauss(0,0.025/sqrt(101),1)} $ base drive, sets the lowest band with the fixed load
Nmn3 s3 s2 vss vss nmos_lvt nfin=101 l=42n delvtrand={mis*agauss(0,0.025/sqrt(101),1)} $ base drive
Nmp3l0 p3l0 s2 vdd vdd pmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ leg 0 raises the band about 16 %
Nmp3s0 s3 legb0 p3l0 vdd pmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ switch at the node, same fins as the leg
Nmn3s0 s3 legt0 n3l0 vss nmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ switch at the node, same fins as the leg
Nmn3l0 n3l0 s2 vss vss nmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ leg 0 raises the band about 16 %
Nmp3l1 p3l1 s2 vdd vdd pmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ leg 1, twice leg 0
Nmp3s1 s3 legb1 p3l1 vdd pmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ switch at the node, same fins as the leg
Nmn3s1 s3 legt1 n3l1 vss nmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ switch at the node, same fins as the leg
Nmn3l1 n3l1 s2 vss vss nmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ leg 1, twice leg 0
Nmc3p d3 s3 vdd vdd pmos_lvt nfin=165 l=168n delvtrand={mis*agauss(0,0.025/sqrt(165),1)} $ dummy load, keeps the cap bank near a quarter of the node
Nmc3n d3 s3 vss vss nmos_lvt nfin=165 l=168n delvtrand={mis*agauss(0,0.025/sqrt(165),1)} $ as above
Xc3b0 s3 cap0 vdd vss xnorcap nf=5 mis={mis}
Xc3b1 s3 cap1 vdd vss xnorcap nf=9 mis={mis}
Xc3b2 s3 cap2 vdd vss xnorcap nf=17 mis={mis}
Xc3b3 s3 cap3 vdd vss xnorcap nf=35 mis={mis}
Xc3b4 s3 cap4 vdd vss xnorcap nf=71 mis={mis}
Xf2 s3 fine2 vdd vss xnorcap nf=2 mis={mis}
Xf7 s3 fine7 vdd vss xnorcap nf=2 mis={mis}
Xf12 s3 fine12 vdd vss xnorcap nf=2 mis={mis}
Xf17 s3 fine17 vdd vss xnorcap nf=2 mis={mis}
Xf22 s3 fine22 vdd vss xnorcap nf=2 mis={mis}
Xf27 s3 fine27 vdd vss xnorcap nf=2 mis={mis}
Xf32 s3 fine32 vdd vss xnorcap nf=2 mis={mis}
Xf37 s3 fine37 vdd vss xnorcap nf=2 mis={mis}
Xf42 s3 fine42 vdd vss xnorcap nf=2 mis={mis}
Xf47 s3 fine47 vdd vss xnorcap nf=2 mis={mis}
Xf52 s3 fine52 vdd vss xnorcap nf=2 mis={mis}
Xf57 s3 fine57 vdd vss xnorcap nf=2 mis={mis}
Xf62 s3 fine62 vdd vss xnorcap nf=2 mis={mis}

* stage 4
Nmp4 s4 s3 vdd vdd pmos_lvt nfin=101 l=42n delvtrand={mis*agauss(0,0.025/sqrt(101),1)} $ base drive, sets the lowest band with the fixed load
Nmn4 s4 s3 vss vss nmos_lvt nfin=101 l=42n delvtrand={mis*agauss(0,0.025/sqrt(101),1)} $ base drive
Nmp4l0 p4l0 s3 vdd vdd pmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ leg 0 raises the band about 16 %
Nmp4s0 s4 legb0 p4l0 vdd pmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ switch at the node, same fins as the leg
Nmn4s0 s4 legt0 n4l0 vss nmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ switch at the node, same fins as the leg
Nmn4l0 n4l0 s3 vss vss nmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ leg 0 raises the band about 16 %
Nmp4l1 p4l1 s3 vdd vdd pmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ leg 1, twice leg 0
Nmp4s1 s4 legb1 p4l1 vdd pmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ switch at the node, same fins as the leg
Nmn4s1 s4 legt1 n4l1 vss nmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ switch at the node, same fins as the leg
Nmn4l1 n4l1 s3 vss vss nmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ leg 1, twice leg 0
Nmc4p d4 s4 vdd vdd pmos_lvt nfin=165 l=168n delvtrand={mis*agauss(0,0.025/sqrt(165),1)} $ dummy load, keeps the cap bank near a quarter of the node
Nmc4n d4 s4 vss vss nmos_lvt nfin=165 l=168n delvtrand={mis*agauss(0,0.025/sqrt(165),1)} $ as above
Xc4b0 s4 cap0 vdd vss xnorcap nf=5 mis={mis}
Xc4b1 s4 cap1 vdd vss xnorcap nf=9 mis={mis}
Xc4b2 s4 cap2 vdd vss xnorcap nf=17 mis={mis}
Xc4b3 s4 cap3 vdd vss xnorcap nf=35 mis={mis}
Xc4b4 s4 cap4 vdd vss xnorcap nf=71 mis={mis}
Xf3 s4 fine3 vdd vss xnorcap nf=2 mis={mis}
Xf8 s4 fine8 vdd vss xnorcap nf=2 mis={mis}
Xf13 s4 fine13 vdd vss xnorcap nf=2 mis={mis}
Xf18 s4 fine18 vdd vss xnorcap nf=2 mis={mis}
Xf23 s4 fine23 vdd vss xnorcap nf=2 mis={mis}
Xf28 s4 fine28 vdd vss xnorcap nf=2 mis={mis}
Xf33 s4 fine33 vdd vss xnorcap nf=2 mis={mis}
Xf38 s4 fine38 vdd vss xnorcap nf=2 mis={mis}
Xf43 s4 fine43 vdd vss xnorcap nf=2 mis={mis}
Xf48 s4 fine48 vdd vss xnorcap nf=2 mis={mis}
Xf53 s4 fine53 vdd vss xnorcap nf=2 mis={mis}
Xf58 s4 fine58 vdd vss xnorcap nf=2 mis={mis}
Xf63 s4 fine63 vdd vss xnorcap nf=2 mis={mis}

* stage 5
Nmp5 ring s4 vdd vdd pmos_lvt nfin=101 l=42n delvtrand={mis*agauss(0,0.025/sqrt(101),1)} $ base drive, sets the lowest band with the fixed load
Nmn5 ring s4 vss vss nmos_lvt nfin=101 l=42n delvtrand={mis*agauss(0,0.025/sqrt(101),1)} $ base drive
Nmp5l0 p5l0 s4 vdd vdd pmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ leg 0 raises the band about 16 %
Nmp5s0 ring legb0 p5l0 vdd pmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ switch at the node, same fins as the leg
Nmn5s0 ring legt0 n5l0 vss nmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ switch at the node, same fins as the leg
Nmn5l0 n5l0 s4 vss vss nmos_lvt nfin=26 l=42n delvtrand={mis*agauss(0,0.025/sqrt(26),1)} $ leg 0 raises the band about 16 %
Nmp5l1 p5l1 s4 vdd vdd pmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ leg 1, twice leg 0
Nmp5s1 ring legb1 p5l1 vdd pmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ switch at the node, same fins as the leg
Nmn5s1 ring legt1 n5l1 vss nmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ switch at the node, same fins as the leg
Nmn5l1 n5l1 s4 vss vss nmos_lvt nfin=54 l=42n delvtrand={mis*agauss(0,0.025/sqrt(54),1)} $ leg 1, twice leg 0
Nmc5p d5 ring vdd vdd pmos_lvt nfin=165 l=168n delvtrand={mis*agauss(0,0.025/sqrt(165),1)} $ dummy load, keeps the cap bank near a quarter of the node
Nmc5n d5 ring vss vss nmos_lvt nfin=165 l=168n delvtrand={mis*agauss(0,0.025/sqrt(165),1)} $ as above
Xc5b0 ring cap0 vdd vss xnorcap nf=5 mis={mis}
Xc5b1 ring cap1 vdd vss xnorcap nf=9 mis={mis}
Xc5b2 ring cap2 vdd vss xnorcap nf=17 mis={mis}
Xc5b3 ring cap3 vdd vss xnorcap nf=35 mis={mis}
Xc5b4 ring cap4 vdd vss xnorcap nf=71 mis={mis}
Xf4 ring fine4 vdd vss xnorcap nf=2 mis={mis}
Xf9 ring fine9 vdd vss xnorcap nf=2 mis={mis}
Xf14 ring fine14 vdd vss xnorcap nf=2 mis={mis}
Xf19 ring fine19 vdd vss xnorcap nf=2 mis={mis}
Xf24 ring fine24 vdd vss xnorcap nf=2 mis={mis}
Xf29 ring fine29 vdd vss xnorcap nf=2 mis={mis}
Xf34 ring fine34 vdd vss xnorcap nf=2 mis={mis}
Xf39 ring fine39 vdd vss xnorcap nf=2 mis={mis}
Xf44 ring fine44 vdd vss xnorcap nf=2 mis={mis}
Xf49 ring fine49 vdd vss xnorcap nf=2 mis={mis}
Xf54 ring fine54 vdd vss xnorcap nf=2 mis={mis}
Xf59 ring fine59 vdd vss xnorcap nf=2 mis={mis}

* wire loads
Cws1 s1 vss {wiremult*cwire}
Cws2 s2 vss {wiremult*cwire}
Cws3 s3 vss {wiremult*cwire}
Cws4 s4 vss {wiremult*cwire}
Cwring ring vss {wiremult*cwire}
Cwd1 d1 vss {wiremult*cwire}
Cwd2 d2 vss {wiremult*cwire}
Cwd3 d3 vss {wiremult*cwire}
Cwd4 d4 vss {wiremult*cwire}
Cwd5 d5 vss {wiremult*cwire}
Cwnen nen vss {wiremult*cwire}
Cwlegb0 legb0 vss {wiremult*cwire}
Cwlegb1 legb1 vss {wiremult*cwire}
Cwlegm0 legm0 vss {wiremult*cwire}
Cwlegm1 legm1 vss {wiremult*cwire}
Cwlegt0 legt0 vss {wiremult*cwire}
Cwlegt1 legt1 vss {wiremult*cwire}
Cwp1l0 p1l0 vss {wiremult*cwire}
Cwn1l0 n1l0 vss {wiremult*cwire}
Cwp1l1 p1l1 vss {wiremult*cwire}
Cwn1l1 n1l1 vss {wiremult*cwire}
Cwp2l0 p2l0 vss {wiremult*cwire}
Cwn2l0 n2l0 vss {wiremult*cwire}
Cwp2l1 p2l1 vss {wiremult*cwire}
Cwn2l1 n2l1 vss {wiremult*cwire}
Cwp3l0 p3l0 vss {wiremult*cwire}
Cwn3l0 n3l0 vss {wiremult*cwire}
Cwp3l1 p3l1 vss {wiremult*cwire}
Cwn3l1 n3l1 vss {wiremult*cwire}
Cwp4l0 p4l0 vss {wiremult*cwire}
Cwn4l0 n4l0 vss {wiremult*cwire}
Cwp4l1 p4l1 vss {wiremult*cwire}
Cwn4l1 n4l1 vss {wiremult*cwire}
Cwp5l0 p5l0 vss {wiremult*cwire}
Cwn5l0 n5l0 vss {wiremult*cwire}
Cwp5l1 p5l1 vss {wiremult*cwire}
Cwn5l1 n5l1 vss {wiremult*cwire}
.ends dco
