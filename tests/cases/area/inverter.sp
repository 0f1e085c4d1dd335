* Inverter and a two-gate stack, sized by hand in tests/test_area.py

.subckt inv a y vdd vss
Nmp y a vdd vdd pmos_lvt nfin=3 l=21n
Nmn y a vss vss nmos_lvt nfin=3 l=21n $ same as the pmos
Cwy y vss {wiremult*cwire}
.ends inv

.subckt longn d g s b
Nm1 d g s b nmos_slvt nfin = 4 l=42n
.ends longn
