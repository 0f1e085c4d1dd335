* DCO, output buffer and divider on transistors, every code bit through a codebuf

.subckt oscillator vdd vss en leg0 leg1 cap0 cap1 cap2 cap3 cap4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26
+ fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52
+ fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ sync s0 s1 s2 clkout pclk div

* code buffers
xbuf_en vdd vss en en_b codebuf
xbuf_leg0 vdd vss leg0 leg0_b codebuf
xbuf_leg1 vdd vss leg1 leg1_b codebuf
xbuf_cap0 vdd vss cap0 cap0_b codebuf
xbuf_cap1 vdd vss cap1 cap1_b codebuf
xbuf_cap2 vdd vss cap2 cap2_b codebuf
xbuf_cap3 vdd vss cap3 cap3_b codebuf
xbuf_cap4 vdd vss cap4 cap4_b codebuf
xbuf_fine0 vdd vss fine0 fine0_b codebuf
xbuf_fine1 vdd vss fine1 fine1_b codebuf
xbuf_fine2 vdd vss fine2 fine2_b codebuf
xbuf_fine3 vdd vss fine3 fine3_b codebuf
xbuf_fine4 vdd vss fine4 fine4_b codebuf
xbuf_fine5 vdd vss fine5 fine5_b codebuf
xbuf_fine6 vdd vss fine6 fine6_b codebuf
xbuf_fine7 vdd vss fine7 fine7_b codebuf
xbuf_fine8 vdd vss fine8 fine8_b codebuf
xbuf_fine9 vdd vss fine9 fine9_b codebuf
xbuf_fine10 vdd vss fine10 fine10_b codebuf
xbuf_fine11 vdd vss fine11 fine11_b codebuf
xbuf_fine12 vdd vss fine12 fine12_b codebuf
xbuf_fine13 vdd vss fine13 fine13_b codebuf
xbuf_fine14 vdd vss fine14 fine14_b codebuf
xbuf_fine15 vdd vss fine15 fine15_b codebuf
xbuf_fine16 vdd vss fine16 fine16_b codebuf
xbuf_fine17 vdd vss fine17 fine17_b codebuf
xbuf_fine18 vdd vss fine18 fine18_b codebuf
xbuf_fine19 vdd vss fine19 fine19_b codebuf
xbuf_fine20 vdd vss fine20 fine20_b codebuf
xbuf_fine21 vdd vss fine21 fine21_b codebuf
xbuf_fine22 vdd vss fine22 fine22_b codebuf
xbuf_fine23 vdd vss fine23 fine23_b codebuf
xbuf_fine24 vdd vss fine24 fine24_b codebuf
xbuf_fine25 vdd vss fine25 fine25_b codebuf
xbuf_fine26 vdd vss fine26 fine26_b codebuf
xbuf_fine27 vdd vss fine27 fine27_b codebuf
xbuf_fine28 vdd vss fine28 fine28_b codebuf
xbuf_fine29 vdd vss fine29 fine29_b codebuf
xbuf_fine30 vdd vss fine30 fine30_b codebuf
xbuf_fine31 vdd vss fine31 fine31_b codebuf
xbuf_fine32 vdd vss fine32 fine32_b codebuf
xbuf_fine33 vdd vss fine33 fine33_b codebuf
xbuf_fine34 vdd vss fine34 fine34_b codebuf
xbuf_fine35 vdd vss fine35 fine35_b codebuf
xbuf_fine36 vdd vss fine36 fine36_b codebuf
xbuf_fine37 vdd vss fine37 fine37_b codebuf
xbuf_fine38 vdd vss fine38 fine38_b codebuf
xbuf_fine39 vdd vss fine39 fine39_b codebuf
xbuf_fine40 vdd vss fine40 fine40_b codebuf
xbuf_fine41 vdd vss fine41 fine41_b codebuf
xbuf_fine42 vdd vss fine42 fine42_b codebuf
xbuf_fine43 vdd vss fine43 fine43_b codebuf
xbuf_fine44 vdd vss fine44 fine44_b codebuf
xbuf_fine45 vdd vss fine45 fine45_b codebuf
xbuf_fine46 vdd vss fine46 fine46_b codebuf
xbuf_fine47 vdd vss fine47 fine47_b codebuf
xbuf_fine48 vdd vss fine48 fine48_b codebuf
xbuf_fine49 vdd vss fine49 fine49_b codebuf
xbuf_fine50 vdd vss fine50 fine50_b codebuf
xbuf_fine51 vdd vss fine51 fine51_b codebuf
xbuf_fine52 vdd vss fine52 fine52_b codebuf
xbuf_fine53 vdd vss fine53 fine53_b codebuf
xbuf_fine54 vdd vss fine54 fine54_b codebuf
xbuf_fine55 vdd vss fine55 fine55_b codebuf
xbuf_fine56 vdd vss fine56 fine56_b codebuf
xbuf_fine57 vdd vss fine57 fine57_b codebuf
xbuf_fine58 vdd vss fine58 fine58_b codebuf
xbuf_fine59 vdd vss fine59 fine59_b codebuf
xbuf_fine60 vdd vss fine60 fine60_b codebuf
xbuf_fine61 vdd vss fine61 fine61_b codebuf
xbuf_fine62 vdd vss fine62 fine62_b codebuf
xbuf_fine63 vdd vss fine63 fine63_b codebuf

* oscillator and output
xdco vdd vss en_b leg0_b leg1_b cap0_b cap1_b cap2_b cap3_b cap4_b fine0_b fine1_b fine2_b fine3_b
+ fine4_b fine5_b fine6_b fine7_b fine8_b fine9_b fine10_b fine11_b fine12_b fine13_b
+ fine14_b fine15_b fine16_b fine17_b fine18_b fine19_b fine20_b fine21_b fine22_b fine23_b
+ fine24_b fine25_b fine26_b fine27_b fine28_b fine29_b fine30_b fine31_b fine32_b fine33_b
+ fine34_b fine35_b fine36_b fine37_b fine38_b fine39_b fine40_b fine41_b fine42_b fine43_b
+ fine44_b fine45_b fine46_b fine47_b fine48_b fine49_b fine50_b fine51_b fine52_b fine53_b
+ fine54_b fine55_b fine56_b fine57_b fine58_b fine59_b fine60_b fine61_b fine62_b fine63_b
+ ring dco
xoutbuf vdd vss ring clkout outbuf
Cload clkout vss {cload}

* divider
xdivbuf vdd vss ring dclk divbuf
xpresc vdd vss dclk mc sync pclk presc23
xswallow vdd vss pclk s0 s1 s2 sync mc div cnt0 cnt1 cnt2 cnt3 cnt4 swallow
.ends oscillator
