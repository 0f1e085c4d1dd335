* A transistor without its fin count

.subckt broken a b vss
Nm1 a b vss vss nmos_lvt l=21n
.ends broken
