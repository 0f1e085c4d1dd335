* Fundax DCO ring loaded as in the DCO testbench, shared by the noise decks

.param rsrc={rspread*1k} tedge=10p ten=400p

Vdco vdco 0 {vdd}
Vout vout 0 {vdd}
Vdiv vdiv 0 {vdd}
Vload vload 0 {vdd}

* en and the codes through codebufs, en driven by the deck
Ren ens eni {rsrc}
Xen vdco 0 eni en codebuf
.include "dco_codes.sp"

Xdco vdco 0 en leg0 leg1 cap0 cap1 cap2 cap3 cap4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 ring dco mis=0
Xout vout 0 ring out outbuf
Cload out 0 {cload}

* divbuf into the presc23 clock gates
Xdiv vdiv 0 ring dclk divbuf
Nmclkp vload dclk vload vload pmos_lvt nfin=5 l=42n asej={diffarea(5)} adej={diffarea(5)} psej={diffperim(5)} pdej={diffperim(5)}
Nmclkn 0 dclk 0 0 nmos_lvt nfin=6 l=42n asej={diffarea(6)} adej={diffarea(6)} psej={diffperim(6)} pdej={diffperim(6)}
