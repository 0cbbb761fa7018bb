.subckt pair vdd vss a b
N1 a a vss vss nmos_lvt l=20n nfin=1 nf=1 delvtrand=1e-3
.ends pair
