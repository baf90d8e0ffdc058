* ==============================================================================
* bbpd.sp             Sense-amplifier flip-flop phase detector
* ==============================================================================

.subckt bbpd ref_clk div div_b pd_early pd_late vdd vss

* ------------------------------------------------------------------------------
* Data delay
* ------------------------------------------------------------------------------
* The sampler decides several picoseconds after ref_clk crosses mid-rail. One
* small inverter on each data input delays div by about as much. With the
* inverters alone the decision flipped 1.8 to 2.6 ps after the zero of phase
* error at tt, ss and ff_hot in the detector bench (reference through refrx,
* div through div2 and div678), and the loop counted a decision of the wrong
* sign at 2.0 and 2.2 ps at ss and ss_cold. Gate load on the delayed nodes moves
* the flip earlier: two fins of each type put it between -0.2 and 1.0 ps at all
* five corners, four fins overshot to -1.1 to -0.6 ps at ss.

Ndelay_n     div_delayed    div_b          vss            vss  nmos_lvt l=20n nfin=2    $ one fin moved the flip only 0.5 to 1.1 ps
Ndelay_p     div_delayed    div_b          vdd            vdd  pmos_lvt l=20n nfin=2    $ equal fins, with Ndelay_n
Ndelay_bn    div_b_delayed  div            vss            vss  nmos_lvt l=20n nfin=2    $ matches Ndelay_n
Ndelay_bp    div_b_delayed  div            vdd            vdd  pmos_lvt l=20n nfin=2    $ matches Ndelay_p
Nload_n      vss            div_delayed    vss            vss  nmos_lvt l=20n nfin=2    $ gate load: flip -0.2 to 1.0 ps at five corners
Nload_p      vdd            div_delayed    vdd            vdd  pmos_lvt l=20n nfin=2    $ gate load, with Nload_n
Nload_bn     vss            div_b_delayed  vss            vss  nmos_lvt l=20n nfin=2    $ matches Nload_n
Nload_bp     vdd            div_b_delayed  vdd            vdd  pmos_lvt l=20n nfin=2    $ matches Nload_p

* ------------------------------------------------------------------------------
* StrongARM sampler
* ------------------------------------------------------------------------------
* div high at the sampling instant pulls early_b low.

* tail and input pair
Ntail        tail           ref_clk        vss            vss  nmos_lvt l=20n nfin=8    $ tail speed also sets the sampling instant
Ninput_div   drain_div      div_delayed    tail           vss  nmos_lvt l=20n nfin=6    $ wide pair for gain against the input slope
Ninput_divb  drain_div_b    div_b_delayed  tail           vss  nmos_lvt l=20n nfin=6    $ matches Ninput_div

* regenerative pair
Nlatch_e     early_b        late_b         drain_div      vss  nmos_lvt l=20n nfin=2    $ half the pair, fast regeneration
Nlatch_l     late_b         early_b        drain_div_b    vss  nmos_lvt l=20n nfin=2    $ matches Nlatch_e
Npull_e      early_b        late_b         vdd            vdd  pmos_lvt l=20n nfin=2    $ equal to the nmos, symmetric trip
Npull_l      late_b         early_b        vdd            vdd  pmos_lvt l=20n nfin=2    $ matches Npull_e

* A full-swing input keeps moving after the decision and turns off the winning
* side's input device, which leaves that output floating. The bridge gives it a
* static path to the tail through the other input device, so the latch holds.
Nbridge      drain_div      vdd            drain_div_b    vss  nmos_lvt l=20n nfin=1    $ weak, a holding path only

* precharge while ref_clk is low
Nreset_e     early_b        ref_clk        vdd            vdd  pmos_lvt l=20n nfin=1    $ 2 ns to precharge, minimum size
Nreset_l     late_b         ref_clk        vdd            vdd  pmos_lvt l=20n nfin=1    $ matches Nreset_e
Nreset_d     drain_div      ref_clk        vdd            vdd  pmos_lvt l=20n nfin=1    $ clears the last decision from the pair drains
Nreset_db    drain_div_b    ref_clk        vdd            vdd  pmos_lvt l=20n nfin=1    $ matches Nreset_d

* ------------------------------------------------------------------------------
* NAND set-reset latch
* ------------------------------------------------------------------------------
* The fed-back output sits at the top of each stack, because it arrives last.

Nset_pe      pd_early       early_b        vdd            vdd  pmos_lvt l=20n nfin=2    $ drives a few fF of logic input
Nset_pf      pd_early       pd_late        vdd            vdd  pmos_lvt l=20n nfin=2    $ same as the input leg
Nset_nf      pd_early       pd_late        stack_e        vss  nmos_lvt l=20n nfin=2    $ 2-high stack, equal to the pmos
Nset_ne      stack_e        early_b        vss            vss  nmos_lvt l=20n nfin=2    $ same as Nset_nf
Nrst_pl      pd_late        late_b         vdd            vdd  pmos_lvt l=20n nfin=2    $ mirrors Nset_pe
Nrst_pf      pd_late        pd_early       vdd            vdd  pmos_lvt l=20n nfin=2    $ mirrors Nset_pf
Nrst_nf      pd_late        pd_early       stack_l        vss  nmos_lvt l=20n nfin=2    $ mirrors Nset_nf
Nrst_nl      stack_l        late_b         vss            vss  nmos_lvt l=20n nfin=2    $ mirrors Nset_ne

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cdiv_d       div_delayed    vss  {0.15f*wire*cfac}
Cdivb_d      div_b_delayed  vss  {0.15f*wire*cfac}
Ctail        tail           vss  {0.15f*wire*cfac}
Cdrain_div   drain_div      vss  {0.15f*wire*cfac}
Cdrain_divb  drain_div_b    vss  {0.15f*wire*cfac}
Cearly_b     early_b        vss  {0.15f*wire*cfac}
Clate_b      late_b         vss  {0.15f*wire*cfac}
Cstack_e     stack_e        vss  {0.15f*wire*cfac}
Cstack_l     stack_l        vss  {0.15f*wire*cfac}
Cpd_early    pd_early       vss  {0.5f*wire*cfac}
Cpd_late     pd_late        vss  {0.5f*wire*cfac}

.ends bbpd
