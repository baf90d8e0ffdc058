* ==============================================================================
* ring_stage.sp       Pseudo-differential ring stage
* ==============================================================================

.subckt ring_stage in_p in_n out_p out_n vring vss

* ------------------------------------------------------------------------------
* Main inverters
* ------------------------------------------------------------------------------
Nmain_n_lo out_n in_p vss   vss   nmos_lvt l=20n nfin=364   $ top band 4.25 GHz at ss_cold, vring 0.43 V
Nmain_n_hi out_n in_p vring vring pmos_lvt l=20n nfin=455   $ 5:4 to the nmos
Nmain_p_lo out_p in_n vss   vss   nmos_lvt l=20n nfin=364   $ matched to the out_n side
Nmain_p_hi out_p in_n vring vring pmos_lvt l=20n nfin=455   $ matched to the out_n side

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------
* The pair must stay between 0.6:1 and 1.5:1 of the main inverters. At 0.5:1
* and a vring of 0.6 V the ring latches with each p node equal to its n node,
* and a strong pair holds each stage still.
Nlatch_n_lo out_n out_p vss   vss   nmos_lvt l=20n nfin=364   $ 1:1 to the main nmos
Nlatch_n_hi out_n out_p vring vring pmos_lvt l=20n nfin=455   $ 1:1 to the main pmos
Nlatch_p_lo out_p out_n vss   vss   nmos_lvt l=20n nfin=364   $ 1:1 to the main nmos
Nlatch_p_hi out_p out_n vring vring pmos_lvt l=20n nfin=455   $ 1:1 to the main pmos

* ------------------------------------------------------------------------------
* Node wires
* ------------------------------------------------------------------------------
Cwire_p    out_p vss {0.5f*wire*cfac}
Cwire_n    out_n vss {0.5f*wire*cfac}

.ends ring_stage
