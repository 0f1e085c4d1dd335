* A resistor, which the kit has no device for

.subckt divider a b vss
Nm1 a b vss vss nmos_lvt nfin=2 l=21n
R1 a vss 1k
.ends divider
