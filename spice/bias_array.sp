* ==============================================================================
* bias_array.sp       Binary PMOS current array for the ring supply
* ==============================================================================

.subckt bias_array vbias bias0 bias1 bias2 bias3 vring vdd vss

* ------------------------------------------------------------------------------
* Base leg
* ------------------------------------------------------------------------------
* Every leg is a self-cascode with eight times the fins on the lower device, as
* is the diode in bias_ref. With equal halves a leg's current rose 0.45 % per
* 10 mV of vdd - vring, and with 1:8 it rose 0.35 % per 10 mV.
Nbase_top  base_mid vbias vdd      vdd pmos_lvt l=20n nfin=546    $ 7 units, first code step 10 % at tt
Nbase_bot  vring    vbias base_mid vdd pmos_lvt l=20n nfin=4354   $ 1:8 self-cascode
Cw_base    base_mid vss   {0.15f*wire*cfac}

* ------------------------------------------------------------------------------
* Switched legs
* ------------------------------------------------------------------------------
* Each bit moves its leg gates between vdd (off) and vbias (on) through an
* inverter whose low rail is vbias. The pass nmos sees only vdd - vbias of gate
* drive, so it carries eight fins a unit. With one fin a unit the leg gates
* took about 5 ns to settle.
Nsw0_hi    gate0 bias0 vdd   vdd pmos_lvt l=20n nfin=1
Nsw0_lo    gate0 bias0 vbias vss nmos_lvt l=20n nfin=8      $ eight fins a unit
Nleg0_top  mid0  gate0 vdd   vdd pmos_lvt l=20n nfin=78     $ 1 unit, 0.23 mA at tt, flat within 0.5 % over 0 to 100 C
Nleg0_bot  vring gate0 mid0  vdd pmos_lvt l=20n nfin=622    $ 1:8 self-cascode

Nsw1_hi    gate1 bias1 vdd   vdd pmos_lvt l=20n nfin=1
Nsw1_lo    gate1 bias1 vbias vss nmos_lvt l=20n nfin=16
Nleg1_top  mid1  gate1 vdd   vdd pmos_lvt l=20n nfin=156    $ 2 units
Nleg1_bot  vring gate1 mid1  vdd pmos_lvt l=20n nfin=1244

Nsw2_hi    gate2 bias2 vdd   vdd pmos_lvt l=20n nfin=2
Nsw2_lo    gate2 bias2 vbias vss nmos_lvt l=20n nfin=32
Nleg2_top  mid2  gate2 vdd   vdd pmos_lvt l=20n nfin=312    $ 4 units
Nleg2_bot  vring gate2 mid2  vdd pmos_lvt l=20n nfin=2488

Nsw3_hi    gate3 bias3 vdd   vdd pmos_lvt l=20n nfin=4
Nsw3_lo    gate3 bias3 vbias vss nmos_lvt l=20n nfin=64
Nleg3_top  mid3  gate3 vdd   vdd pmos_lvt l=20n nfin=624    $ 8 units
Nleg3_bot  vring gate3 mid3  vdd pmos_lvt l=20n nfin=4976

Cw_gate0   gate0 vss {0.15f*wire*cfac}
Cw_gate1   gate1 vss {0.15f*wire*cfac}
Cw_gate2   gate2 vss {0.15f*wire*cfac}
Cw_gate3   gate3 vss {0.15f*wire*cfac}
Cw_mid0    mid0  vss {0.15f*wire*cfac}
Cw_mid1    mid1  vss {0.15f*wire*cfac}
Cw_mid2    mid2  vss {0.15f*wire*cfac}
Cw_mid3    mid3  vss {0.15f*wire*cfac}

* control nets from the logic
Cw_bias0   bias0 vss {0.5f*wire*cfac}
Cw_bias1   bias1 vss {0.5f*wire*cfac}
Cw_bias2   bias2 vss {0.5f*wire*cfac}
Cw_bias3   bias3 vss {0.5f*wire*cfac}

* ------------------------------------------------------------------------------
* Ring supply
* ------------------------------------------------------------------------------
Cring      vring vss {4p*cfac}
Cw_ring    vring vss {0.5f*wire*cfac}

.ends bias_array
