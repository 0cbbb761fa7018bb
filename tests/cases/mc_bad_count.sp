.subckt pair vdd vss a b
N1 a a vss vss nmos_lvt l=20n nfin=1 nf=1
N2 b a vss vss nmos_lvt l=20n nfin=2.5 nf=4
.ends pair
