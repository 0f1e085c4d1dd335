* DCO code bits from DC levels, each through a source resistance and a codebuf

* bit values of leg and cap
.param legbit0={floor(leg/1)-2*floor(leg/2)}
.param legbit1={floor(leg/2)-2*floor(leg/4)}
.param capbit0={floor(cap/1)-2*floor(cap/2)}
.param capbit1={floor(cap/2)-2*floor(cap/4)}
.param capbit2={floor(cap/4)-2*floor(cap/8)}
.param capbit3={floor(cap/8)-2*floor(cap/16)}
.param capbit4={floor(cap/16)-2*floor(cap/32)}

* codebufs, powered from vdco
Vleg0 leg0s 0 {vdd*legbit0}
Rleg0 leg0s leg0i {rsrc}
Xleg0 vdco 0 leg0i leg0 codebuf
Vleg1 leg1s 0 {vdd*legbit1}
Rleg1 leg1s leg1i {rsrc}
Xleg1 vdco 0 leg1i leg1 codebuf
Vcap0 cap0s 0 {vdd*capbit0}
Rcap0 cap0s cap0i {rsrc}
Xcap0 vdco 0 cap0i cap0 codebuf
Vcap1 cap1s 0 {vdd*capbit1}
Rcap1 cap1s cap1i {rsrc}
Xcap1 vdco 0 cap1i cap1 codebuf
Vcap2 cap2s 0 {vdd*capbit2}
Rcap2 cap2s cap2i {rsrc}
Xcap2 vdco 0 cap2i cap2 codebuf
Vcap3 cap3s 0 {vdd*capbit3}
Rcap3 cap3s cap3i {rsrc}
Xcap3 vdco 0 cap3i cap3 codebuf
Vcap4 cap4s 0 {vdd*capbit4}
Rcap4 cap4s cap4i {rsrc}
Xcap4 vdco 0 cap4i cap4 codebuf
Vfine0 fine0s 0 {vdd*min(max(fine-0,0),1)}
Rfine0 fine0s fine0i {rsrc}
Xfine0 vdco 0 fine0i fine0 codebuf
Vfine1 fine1s 0 {vdd*min(max(fine-1,0),1)}
Rfine1 fine1s fine1i {rsrc}
Xfine1 vdco 0 fine1i fine1 codebuf
Vfine2 fine2s 0 {vdd*min(max(fine-2,0),1)}
Rfine2 fine2s fine2i {rsrc}
Xfine2 vdco 0 fine2i fine2 codebuf
Vfine3 fine3s 0 {vdd*min(max(fine-3,0),1)}
Rfine3 fine3s fine3i {rsrc}
Xfine3 vdco 0 fine3i fine3 codebuf
Vfine4 fine4s 0 {vdd*min(max(fine-4,0),1)}
Rfine4 fine4s fine4i {rsrc}
Xfine4 vdco 0 fine4i fine4 codebuf
Vfine5 fine5s 0 {vdd*min(max(fine-5,0),1)}
Rfine5 fine5s fine5i {rsrc}
Xfine5 vdco 0 fine5i fine5 codebuf
Vfine6 fine6s 0 {vdd*min(max(fine-6,0),1)}
Rfine6 fine6s fine6i {rsrc}
Xfine6 vdco 0 fine6i fine6 codebuf
Vfine7 fine7s 0 {vdd*min(max(fine-7,0),1)}
Rfine7 fine7s fine7i {rsrc}
Xfine7 vdco 0 fine7i fine7 codebuf
Vfine8 fine8s 0 {vdd*min(max(fine-8,0),1)}
Rfine8 fine8s fine8i {rsrc}
Xfine8 vdco 0 fine8i fine8 codebuf
Vfine9 fine9s 0 {vdd*min(max(fine-9,0),1)}
Rfine9 fine9s fine9i {rsrc}
Xfine9 vdco 0 fine9i fine9 codebuf
Vfine10 fine10s 0 {vdd*min(max(fine-10,0),1)}
Rfine10 fine10s fine10i {rsrc}
Xfine10 vdco 0 fine10i fine10 codebuf
Vfine11 fine11s 0 {vdd*min(max(fine-11,0),1)}
Rfine11 fine11s fine11i {rsrc}
Xfine11 vdco 0 fine11i fine11 codebuf
Vfine12 fine12s 0 {vdd*min(max(fine-12,0),1)}
Rfine12 fine12s fine12i {rsrc}
Xfine12 vdco 0 fine12i fine12 codebuf
Vfine13 fine13s 0 {vdd*min(max(fine-13,0),1)}
Rfine13 fine13s fine13i {rsrc}
Xfine13 vdco 0 fine13i fine13 codebuf
Vfine14 fine14s 0 {vdd*min(max(fine-14,0),1)}
Rfine14 fine14s fine14i {rsrc}
Xfine14 vdco 0 fine14i fine14 codebuf
Vfine15 fine15s 0 {vdd*min(max(fine-15,0),1)}
Rfine15 fine15s fine15i {rsrc}
Xfine15 vdco 0 fine15i fine15 codebuf
Vfine16 fine16s 0 {vdd*min(max(fine-16,0),1)}
Rfine16 fine16s fine16i {rsrc}
Xfine16 vdco 0 fine16i fine16 codebuf
Vfine17 fine17s 0 {vdd*min(max(fine-17,0),1)}
Rfine17 fine17s fine17i {rsrc}
Xfine17 vdco 0 fine17i fine17 codebuf
Vfine18 fine18s 0 {vdd*min(max(fine-18,0),1)}
Rfine18 fine18s fine18i {rsrc}
Xfine18 vdco 0 fine18i fine18 codebuf
Vfine19 fine19s 0 {vdd*min(max(fine-19,0),1)}
Rfine19 fine19s fine19i {rsrc}
Xfine19 vdco 0 fine19i fine19 codebuf
Vfine20 fine20s 0 {vdd*min(max(fine-20,0),1)}
Rfine20 fine20s fine20i {rsrc}
Xfine20 vdco 0 fine20i fine20 codebuf
Vfine21 fine21s 0 {vdd*min(max(fine-21,0),1)}
Rfine21 fine21s fine21i {rsrc}
Xfine21 vdco 0 fine21i fine21 codebuf
Vfine22 fine22s 0 {vdd*min(max(fine-22,0),1)}
Rfine22 fine22s fine22i {rsrc}
Xfine22 vdco 0 fine22i fine22 codebuf
Vfine23 fine23s 0 {vdd*min(max(fine-23,0),1)}
Rfine23 fine23s fine23i {rsrc}
Xfine23 vdco 0 fine23i fine23 codebuf
Vfine24 fine24s 0 {vdd*min(max(fine-24,0),1)}
Rfine24 fine24s fine24i {rsrc}
Xfine24 vdco 0 fine24i fine24 codebuf
Vfine25 fine25s 0 {vdd*min(max(fine-25,0),1)}
Rfine25 fine25s fine25i {rsrc}
Xfine25 vdco 0 fine25i fine25 codebuf
Vfine26 fine26s 0 {vdd*min(max(fine-26,0),1)}
Rfine26 fine26s fine26i {rsrc}
Xfine26 vdco 0 fine26i fine26 codebuf
Vfine27 fine27s 0 {vdd*min(max(fine-27,0),1)}
Rfine27 fine27s fine27i {rsrc}
Xfine27 vdco 0 fine27i fine27 codebuf
Vfine28 fine28s 0 {vdd*min(max(fine-28,0),1)}
Rfine28 fine28s fine28i {rsrc}
Xfine28 vdco 0 fine28i fine28 codebuf
Vfine29 fine29s 0 {vdd*min(max(fine-29,0),1)}
Rfine29 fine29s fine29i {rsrc}
Xfine29 vdco 0 fine29i fine29 codebuf
Vfine30 fine30s 0 {vdd*min(max(fine-30,0),1)}
Rfine30 fine30s fine30i {rsrc}
Xfine30 vdco 0 fine30i fine30 codebuf
Vfine31 fine31s 0 {vdd*min(max(fine-31,0),1)}
Rfine31 fine31s fine31i {rsrc}
Xfine31 vdco 0 fine31i fine31 codebuf
Vfine32 fine32s 0 {vdd*min(max(fine-32,0),1)}
Rfine32 fine32s fine32i {rsrc}
Xfine32 vdco 0 fine32i fine32 codebuf
Vfine33 fine33s 0 {vdd*min(max(fine-33,0),1)}
Rfine33 fine33s fine33i {rsrc}
Xfine33 vdco 0 fine33i fine33 codebuf
Vfine34 fine34s 0 {vdd*min(max(fine-34,0),1)}
Rfine34 fine34s fine34i {rsrc}
Xfine34 vdco 0 fine34i fine34 codebuf
Vfine35 fine35s 0 {vdd*min(max(fine-35,0),1)}
Rfine35 fine35s fine35i {rsrc}
Xfine35 vdco 0 fine35i fine35 codebuf
Vfine36 fine36s 0 {vdd*min(max(fine-36,0),1)}
Rfine36 fine36s fine36i {rsrc}
Xfine36 vdco 0 fine36i fine36 codebuf
Vfine37 fine37s 0 {vdd*min(max(fine-37,0),1)}
Rfine37 fine37s fine37i {rsrc}
Xfine37 vdco 0 fine37i fine37 codebuf
Vfine38 fine38s 0 {vdd*min(max(fine-38,0),1)}
Rfine38 fine38s fine38i {rsrc}
Xfine38 vdco 0 fine38i fine38 codebuf
Vfine39 fine39s 0 {vdd*min(max(fine-39,0),1)}
Rfine39 fine39s fine39i {rsrc}
Xfine39 vdco 0 fine39i fine39 codebuf
Vfine40 fine40s 0 {vdd*min(max(fine-40,0),1)}
Rfine40 fine40s fine40i {rsrc}
Xfine40 vdco 0 fine40i fine40 codebuf
Vfine41 fine41s 0 {vdd*min(max(fine-41,0),1)}
Rfine41 fine41s fine41i {rsrc}
Xfine41 vdco 0 fine41i fine41 codebuf
Vfine42 fine42s 0 {vdd*min(max(fine-42,0),1)}
Rfine42 fine42s fine42i {rsrc}
Xfine42 vdco 0 fine42i fine42 codebuf
Vfine43 fine43s 0 {vdd*min(max(fine-43,0),1)}
Rfine43 fine43s fine43i {rsrc}
Xfine43 vdco 0 fine43i fine43 codebuf
Vfine44 fine44s 0 {vdd*min(max(fine-44,0),1)}
Rfine44 fine44s fine44i {rsrc}
Xfine44 vdco 0 fine44i fine44 codebuf
Vfine45 fine45s 0 {vdd*min(max(fine-45,0),1)}
Rfine45 fine45s fine45i {rsrc}
Xfine45 vdco 0 fine45i fine45 codebuf
Vfine46 fine46s 0 {vdd*min(max(fine-46,0),1)}
Rfine46 fine46s fine46i {rsrc}
Xfine46 vdco 0 fine46i fine46 codebuf
Vfine47 fine47s 0 {vdd*min(max(fine-47,0),1)}
Rfine47 fine47s fine47i {rsrc}
Xfine47 vdco 0 fine47i fine47 codebuf
Vfine48 fine48s 0 {vdd*min(max(fine-48,0),1)}
Rfine48 fine48s fine48i {rsrc}
Xfine48 vdco 0 fine48i fine48 codebuf
Vfine49 fine49s 0 {vdd*min(max(fine-49,0),1)}
Rfine49 fine49s fine49i {rsrc}
Xfine49 vdco 0 fine49i fine49 codebuf
Vfine50 fine50s 0 {vdd*min(max(fine-50,0),1)}
Rfine50 fine50s fine50i {rsrc}
Xfine50 vdco 0 fine50i fine50 codebuf
Vfine51 fine51s 0 {vdd*min(max(fine-51,0),1)}
Rfine51 fine51s fine51i {rsrc}
Xfine51 vdco 0 fine51i fine51 codebuf
Vfine52 fine52s 0 {vdd*min(max(fine-52,0),1)}
Rfine52 fine52s fine52i {rsrc}
Xfine52 vdco 0 fine52i fine52 codebuf
Vfine53 fine53s 0 {vdd*min(max(fine-53,0),1)}
Rfine53 fine53s fine53i {rsrc}
Xfine53 vdco 0 fine53i fine53 codebuf
Vfine54 fine54s 0 {vdd*min(max(fine-54,0),1)}
Rfine54 fine54s fine54i {rsrc}
Xfine54 vdco 0 fine54i fine54 codebuf
Vfine55 fine55s 0 {vdd*min(max(fine-55,0),1)}
Rfine55 fine55s fine55i {rsrc}
Xfine55 vdco 0 fine55i fine55 codebuf
Vfine56 fine56s 0 {vdd*min(max(fine-56,0),1)}
Rfine56 fine56s fine56i {rsrc}
Xfine56 vdco 0 fine56i fine56 codebuf
Vfine57 fine57s 0 {vdd*min(max(fine-57,0),1)}
Rfine57 fine57s fine57i {rsrc}
Xfine57 vdco 0 fine57i fine57 codebuf
Vfine58 fine58s 0 {vdd*min(max(fine-58,0),1)}
Rfine58 fine58s fine58i {rsrc}
Xfine58 vdco 0 fine58i fine58 codebuf
Vfine59 fine59s 0 {vdd*min(max(fine-59,0),1)}
Rfine59 fine59s fine59i {rsrc}
Xfine59 vdco 0 fine59i fine59 codebuf
Vfine60 fine60s 0 {vdd*min(max(fine-60,0),1)}
Rfine60 fine60s fine60i {rsrc}
Xfine60 vdco 0 fine60i fine60 codebuf
Vfine61 fine61s 0 {vdd*min(max(fine-61,0),1)}
Rfine61 fine61s fine61i {rsrc}
Xfine61 vdco 0 fine61i fine61 codebuf
Vfine62 fine62s 0 {vdd*min(max(fine-62,0),1)}
Rfine62 fine62s fine62i {rsrc}
Xfine62 vdco 0 fine62i fine62 codebuf
Vfine63 fine63s 0 {vdd*min(max(fine-63,0),1)}
Rfine63 fine63s fine63i {rsrc}
Xfine63 vdco 0 fine63i fine63 codebuf
