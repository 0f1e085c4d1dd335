* A voltage source inside a block

.subckt sourced a vss
Nm1 a a vss vss nmos_lvt nfin=2 l=21n
Vbias a vss 0.35
.ends sourced
