.subckt unit vdd vss a
N1 a a vss vss nmos_lvt l=20n nfin=1 nf=1
.ends unit
.subckt pair vdd vss a b
x1 vdd vss a unit
N2 b a vss vss nmos_lvt l=20n nfin=2 nf=1
.ends pair
