.subckt pair in out vdd vss
Mn out in vss vss nmos_lvt l=20n nfin=4
Np out in vdd vdd pmos_lvt l=20n nfin=1
.ends pair
