.subckt pair in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=4
.ends pair
.subckt chain in out vdd vss
Xa in mid vdd pair
.ends chain
