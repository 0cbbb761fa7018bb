* Two cells to draw and one to leave alone
.subckt pair vdd vss a b
N1 a a vss vss nmos_lvt l=20n nfin=1 nf=1 $ one fin
N2 b a vss vss nmos_lvt l=20n nfin=4
+ nf=16
Rload vdd b 10k
Nmid b a vss vss nmos_lvt l=20n nfin=2 nf=2 ; four fins
.ends pair

.subckt other vdd vss a
N9 a a vss vss nmos_lvt l=20n nfin=1 nf=1
.ends other

.subckt load vdd vss y
Np y y vdd vdd pmos_lvt l=20n nf=2 nfin=2
.ends load
