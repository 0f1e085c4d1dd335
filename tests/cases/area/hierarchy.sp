* Cells with a fin parameter, a multiplier, nesting and a continued line

.subckt cell a b vss nf=1 mis=0
Nm1 a b vss vss nmos_lvt nfin={nf} l=21n delvtrand={mis*agauss(0,0.025/sqrt(nf),1)}
Nm2 a vss vss vss nmos_lvt nfin=1 l={2*21n}
.ends cell

.subckt bank a b vss
.subckt pair a b vss
Xleft a b vss cell nf=2
Xright a b vss cell nf=2
.ends pair
Xp a b vss pair m=3
Xbig a b vss
+ cell nf=5 mis=0
Cst a vss 0.24f
.ends bank
