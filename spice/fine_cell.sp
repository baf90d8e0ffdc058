* ==============================================================================
* fine_cell.sp        Complementary NMOS varactor fine-tuning cell
* ==============================================================================
* The kit cards carry no accumulation charge, so a gate swept below its channel
* shows only overlap capacitance. Both halves are therefore inversion-mode
* varactors with their gates on the node, driven in antiphase. Non inverts over
* the top of the swing when en is high and Noff does so when en is low, so the
* node sees only the difference of their fins as the step.

.subckt fine_cell node en en_b vss

* ------------------------------------------------------------------------------
* Varactors
* ------------------------------------------------------------------------------
Non   en_b node en_b vss nmos_lvt l=20n nfin=76   $ 75 fins net, 0.0287 % mean step at ss_cold, 3.5 GHz
Noff  en   node en   vss nmos_lvt l=20n nfin=1    $ one fin, keeps the static load small

* ------------------------------------------------------------------------------
* Control wires
* ------------------------------------------------------------------------------
* The decoder is logic with no netlist of its own, so the cell carries the
* wire load of its two control nets.
Cw_en   en    vss  {0.5f*wire*cfac}
Cw_enb  en_b  vss  {0.5f*wire*cfac}

.ends fine_cell
