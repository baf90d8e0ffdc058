* ==============================================================================
* medium_bank.sp      Binary switched capacitors on one ring node
* ==============================================================================

.subckt medium_bank node m0 m1 m2 m3 m4 vss

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
* The LSB is above half of bit 1, because its switch and plate wire take a
* larger share of it. In the tuning bench at ss_cold the steps ran 0.55 to
* 0.87 %, the largest at the carry into bit 2, and the bank spans about 25 %.
Cbit0  node  plate0 {1.85f*cfac}
Cbit1  node  plate1 {3.23f*cfac}
Cbit2  node  plate2 {6.46f*cfac}
Cbit3  node  plate3 {12.9f*cfac}
Cbit4  node  plate4 {25.5f*cfac}

* ------------------------------------------------------------------------------
* Bottom-plate switches
* ------------------------------------------------------------------------------
Nsw0   plate0 m0 vss vss nmos_lvt l=20n nfin=2    $ on resistance far below the reactance of 2.5 fF
Nsw1   plate1 m1 vss vss nmos_lvt l=20n nfin=4    $ binary with its capacitor
Nsw2   plate2 m2 vss vss nmos_lvt l=20n nfin=8    $ binary with its capacitor
Nsw3   plate3 m3 vss vss nmos_lvt l=20n nfin=16   $ binary with its capacitor
Nsw4   plate4 m4 vss vss nmos_lvt l=20n nfin=32   $ binary with its capacitor

Cw0    plate0 vss {0.15f*wire*cfac}
Cw1    plate1 vss {0.15f*wire*cfac}
Cw2    plate2 vss {0.15f*wire*cfac}
Cw3    plate3 vss {0.15f*wire*cfac}
Cw4    plate4 vss {0.15f*wire*cfac}

* Control nets fan out to the eight banks, so each bank carries one
* segment of them.
Cw_m0  m0  vss {0.5f*wire*cfac}
Cw_m1  m1  vss {0.5f*wire*cfac}
Cw_m2  m2  vss {0.5f*wire*cfac}
Cw_m3  m3  vss {0.5f*wire*cfac}
Cw_m4  m4  vss {0.5f*wire*cfac}

.ends medium_bank
