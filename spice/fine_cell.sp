* ==============================================================================
* fine_cell.sp        Complementary NMOS varactor fine-tuning cell
* ==============================================================================
* The kit cards carry no accumulation charge, so a gate swept below its channel
* shows only overlap capacitance. Both halves are therefore inversion-mode
* varactors with their gates on the node, driven in antiphase. Non inverts over
* the top of the swing when en is high and Noff does so when en is low, so the
* node sees only the difference of their fins as the step.
*
* The channel of Non carries the node swing into en_b. Driven through the
* decoder latch alone, en_b followed the node and the step fell from 0.0407 %
* (ideal levels) to 0.0289 %. Nsink and Cdec hold en_b as a local AC ground in
* both states, so the step no longer depends on the logic's output stage.
* Cdec slows the turn-off through the latch. In a scratch run of the fine
* bench deck at tt a 32-cell step down settled within 1.4 % in 1.8 ns, and a
* step up in 1.1 ns.

.subckt fine_cell node en en_b vss

* ------------------------------------------------------------------------------
* Varactors
* ------------------------------------------------------------------------------
Non   en_b node en_b vss nmos_lvt l=20n nfin=53   $ 52 fins net, 0.0258 % mean step at ss_cold
Noff  en   node en   vss nmos_lvt l=20n nfin=1    $ one fin, keeps the static load small

* ------------------------------------------------------------------------------
* Local ground of en_b
* ------------------------------------------------------------------------------
Nsink  en_b en vss vss nmos_lvt l=20n nfin=8      $ en_b ripple 8 mV at tt (fine_cv.sp)
Cdec   en_b vss {60f*cfac}                        $ 5 kohm drive within 0.2 % of ideal at tt

* ------------------------------------------------------------------------------
* Control wires
* ------------------------------------------------------------------------------
* The decoder is logic with no netlist of its own, so the cell carries the
* wire load of its two control nets.
Cw_en   en    vss  {0.5f*wire*cfac}
Cw_enb  en_b  vss  {0.5f*wire*cfac}

.ends fine_cell
