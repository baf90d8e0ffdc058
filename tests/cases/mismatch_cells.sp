* two-level netlist for the mismatch tests
.subckt pair in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=4    $ four fins
Np out in vdd vdd pmos_lvt l=20n nfin=1
Cw out vss {0.15f*wire*cfac}
.ends pair

.subckt chain in out vdd vss
Xa in mid vdd vss pair
Xb mid out vdd vss
+ pair
.ends chain
