.subckt pair in out vdd vss
Nn out in vss vss nmos_lvt l=20n
Np out in vdd vdd pmos_lvt l=20n nfin=1
.ends pair
