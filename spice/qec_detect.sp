* ==============================================================================
* qec_detect.sp       Chopped XOR quadrature error detector
* ==============================================================================

.subckt qec_detect i q ib qb clk chop qec_out vdd vss

* ------------------------------------------------------------------------------
* Chop swap
* ------------------------------------------------------------------------------
* With chop high, q and qb trade places at the XOR inputs and the sense of
* qec_out flips. The I pair passes through an identical swap held still, so
* every phase sees the same pass-gate delay and load.

Nchop_n      chop_b         chop           vss            vss  nmos_lvt l=20n nfin=1    $ static control, minimum
Nchop_p      chop_b         chop           vdd            vdd  pmos_lvt l=20n nfin=1    $ static control, minimum

* q side, steered by chop
Nq_keep_n    q_sel          chop_b         q              vss  nmos_lvt l=20n nfin=8    $ 8 fins, mismatch of each acts in one chop state
Nq_keep_p    q_sel          chop           q              vdd  pmos_lvt l=20n nfin=8    $ equal to the nmos, balanced edges
Nqb_keep_n   qb_sel         chop_b         qb             vss  nmos_lvt l=20n nfin=8    $ matches Nq_keep_n
Nqb_keep_p   qb_sel         chop           qb             vdd  pmos_lvt l=20n nfin=8    $ matches Nq_keep_p
Nq_swap_n    qb_sel         chop           q              vss  nmos_lvt l=20n nfin=8    $ matches Nq_keep_n
Nq_swap_p    qb_sel         chop_b         q              vdd  pmos_lvt l=20n nfin=8    $ matches Nq_keep_p
Nqb_swap_n   q_sel          chop           qb             vss  nmos_lvt l=20n nfin=8    $ matches Nq_keep_n
Nqb_swap_p   q_sel          chop_b         qb             vdd  pmos_lvt l=20n nfin=8    $ matches Nq_keep_p

* i side, held in the straight position
Ni_keep_n    i_sel          vdd            i              vss  nmos_lvt l=20n nfin=8    $ replica of Nq_keep_n
Ni_keep_p    i_sel          vss            i              vdd  pmos_lvt l=20n nfin=8    $ replica of Nq_keep_p
Nib_keep_n   ib_sel         vdd            ib             vss  nmos_lvt l=20n nfin=8    $ replica of Nq_keep_n
Nib_keep_p   ib_sel         vss            ib             vdd  pmos_lvt l=20n nfin=8    $ replica of Nq_keep_p
Ni_off_n     ib_sel         vss            i              vss  nmos_lvt l=20n nfin=8    $ off replica of Nq_swap_n
Ni_off_p     ib_sel         vdd            i              vdd  pmos_lvt l=20n nfin=8    $ off replica of Nq_swap_p
Nib_off_n    i_sel          vss            ib             vss  nmos_lvt l=20n nfin=8    $ off replica of Nqb_swap_n
Nib_off_p    i_sel          vdd            ib             vdd  pmos_lvt l=20n nfin=8    $ off replica of Nqb_swap_p

* ------------------------------------------------------------------------------
* XOR gates
* ------------------------------------------------------------------------------
* Static gates on true and complement inputs. Every series pair is split into
* two half-width pairs with the inputs in opposite orders, so each input edge
* switches one rail-end and one output-end device in both gates and in both
* chop states.
* The chop cancels a skew between the two gates but not a delay common to one
* input type, which is a true phase error at the gate inputs. On the block
* bench at tt, 3 fF on xor_q moved the null by +0.64 and -0.67 degrees in the
* two chop states and by 0.02 in their mean, while 3 fF on i_sel and ib_sel
* moved it by 3.76 degrees in both. Unloaded, the null sits 0.19 and 0.23
* degrees from the phase at the spines (0.14 and 0.19 with a 1 ps step), which
* the chop cannot remove either.

* xor_q is I xor Q with chop low
Nxq_p1       xq_p1          ib_sel         vdd            vdd  pmos_lvt l=20n nfin=4    $ 4 fins and a reversed twin, 7.75 mV a degree at tt
Nxq_p2       xor_q          q_sel          xq_p1          vdd  pmos_lvt l=20n nfin=4    $ same as Nxq_p1
Nxq_p3       xq_p2          q_sel          vdd            vdd  pmos_lvt l=20n nfin=4    $ same as Nxq_p1
Nxq_p4       xor_q          ib_sel         xq_p2          vdd  pmos_lvt l=20n nfin=4    $ same as Nxq_p1
Nxq_p5       xq_p3          i_sel          vdd            vdd  pmos_lvt l=20n nfin=4    $ same as Nxq_p1
Nxq_p6       xor_q          qb_sel         xq_p3          vdd  pmos_lvt l=20n nfin=4    $ same as Nxq_p1
Nxq_p7       xq_p4          qb_sel         vdd            vdd  pmos_lvt l=20n nfin=4    $ same as Nxq_p1
Nxq_p8       xor_q          i_sel          xq_p4          vdd  pmos_lvt l=20n nfin=4    $ same as Nxq_p1
Nxq_n1       xor_q          i_sel          xq_n1          vss  nmos_lvt l=20n nfin=4    $ equal to the pmos
Nxq_n2       xq_n1          q_sel          vss            vss  nmos_lvt l=20n nfin=4    $ same as Nxq_n1
Nxq_n3       xor_q          q_sel          xq_n2          vss  nmos_lvt l=20n nfin=4    $ same as Nxq_n1
Nxq_n4       xq_n2          i_sel          vss            vss  nmos_lvt l=20n nfin=4    $ same as Nxq_n1
Nxq_n5       xor_q          ib_sel         xq_n3          vss  nmos_lvt l=20n nfin=4    $ same as Nxq_n1
Nxq_n6       xq_n3          qb_sel         vss            vss  nmos_lvt l=20n nfin=4    $ same as Nxq_n1
Nxq_n7       xor_q          qb_sel         xq_n4          vss  nmos_lvt l=20n nfin=4    $ same as Nxq_n1
Nxq_n8       xq_n4          ib_sel         vss            vss  nmos_lvt l=20n nfin=4    $ same as Nxq_n1

* xor_qb is I xor QB with chop low
Nxqb_p1      xqb_p1         ib_sel         vdd            vdd  pmos_lvt l=20n nfin=4    $ mirrors Nxq_p1
Nxqb_p2      xor_qb         qb_sel         xqb_p1         vdd  pmos_lvt l=20n nfin=4    $ mirrors Nxq_p2
Nxqb_p3      xqb_p2         qb_sel         vdd            vdd  pmos_lvt l=20n nfin=4    $ mirrors Nxq_p3
Nxqb_p4      xor_qb         ib_sel         xqb_p2         vdd  pmos_lvt l=20n nfin=4    $ mirrors Nxq_p4
Nxqb_p5      xqb_p3         i_sel          vdd            vdd  pmos_lvt l=20n nfin=4    $ mirrors Nxq_p5
Nxqb_p6      xor_qb         q_sel          xqb_p3         vdd  pmos_lvt l=20n nfin=4    $ mirrors Nxq_p6
Nxqb_p7      xqb_p4         q_sel          vdd            vdd  pmos_lvt l=20n nfin=4    $ mirrors Nxq_p7
Nxqb_p8      xor_qb         i_sel          xqb_p4         vdd  pmos_lvt l=20n nfin=4    $ mirrors Nxq_p8
Nxqb_n1      xor_qb         i_sel          xqb_n1         vss  nmos_lvt l=20n nfin=4    $ mirrors Nxq_n1
Nxqb_n2      xqb_n1         qb_sel         vss            vss  nmos_lvt l=20n nfin=4    $ mirrors Nxq_n2
Nxqb_n3      xor_qb         qb_sel         xqb_n2         vss  nmos_lvt l=20n nfin=4    $ mirrors Nxq_n3
Nxqb_n4      xqb_n2         i_sel          vss            vss  nmos_lvt l=20n nfin=4    $ mirrors Nxq_n4
Nxqb_n5      xor_qb         ib_sel         xqb_n3         vss  nmos_lvt l=20n nfin=4    $ mirrors Nxq_n5
Nxqb_n6      xqb_n3         q_sel          vss            vss  nmos_lvt l=20n nfin=4    $ mirrors Nxq_n6
Nxqb_n7      xor_qb         q_sel          xqb_n4         vss  nmos_lvt l=20n nfin=4    $ mirrors Nxq_n7
Nxqb_n8      xqb_n4         ib_sel         vss            vss  nmos_lvt l=20n nfin=4    $ mirrors Nxq_n8

* ------------------------------------------------------------------------------
* RC averages
* ------------------------------------------------------------------------------
* Two poles of 2 ns each. A single 4 ns pole would leave several mV of ripple at
* twice the clock rate, locked to clk, which the comparator would read as part of
* a degree. Two poles cut it below 0.1 mV and still settle within 20 ns.

Rq_1         xor_q       average_q_1   {50k*rfac}
Cq_1         average_q_1 vss           {40f*cfac}
Rq_2         average_q_1 average_q     {100k*rfac}
Cq_2         average_q   vss           {20f*cfac}
Rqb_1        xor_qb      average_qb_1  {50k*rfac}
Cqb_1        average_qb_1 vss          {40f*cfac}
Rqb_2        average_qb_1 average_qb   {100k*rfac}
Cqb_2        average_qb  vss           {20f*cfac}

* ------------------------------------------------------------------------------
* StrongARM comparator
* ------------------------------------------------------------------------------
* average_q above average_qb pulls more_q_b low. The logic captures qec_out on
* the falling edge of clk, 2 ns after the evaluation starts. With inputs at
* least 0.5 mV from the offset the latch nodes split within 42 ps of clk
* (quadrature bench, tt, ten seeds).
* With 6-fin inputs and 2-fin latch devices the offset reached 32 mV at tt.
* Seed 1 sat at -29 mV, below the chop-high XOR difference at every code
* from 0 to 16 (-24 to -6 mV), so that pass of the search ended at code 1 and
* the chosen code followed the other pass alone. Four times the fins halved
* the offset.

Ntail        tail           clk            vss            vss  nmos_lvt l=20n nfin=4    $ decides within 42 ps, far inside the 2 ns phase
Ninput_q     drain_q        average_q      tail           vss  nmos_lvt l=20n nfin=24   $ offset -14.6 to +16.0 mV over ten seeds at tt
Ninput_qb    drain_qb       average_qb     tail           vss  nmos_lvt l=20n nfin=24   $ matches Ninput_q
Nlatch_q     more_q_b       more_qb_b      drain_q        vss  nmos_lvt l=20n nfin=4    $ regenerative pair, a sixth of the input fins
Nlatch_qb    more_qb_b      more_q_b       drain_qb       vss  nmos_lvt l=20n nfin=4    $ matches Nlatch_q
Npull_q      more_q_b       more_qb_b      vdd            vdd  pmos_lvt l=20n nfin=4    $ equal to the nmos
Npull_qb     more_qb_b      more_q_b       vdd            vdd  pmos_lvt l=20n nfin=4    $ matches Npull_q
Nreset_q     more_q_b       clk            vdd            vdd  pmos_lvt l=20n nfin=1    $ 2 ns to precharge, minimum
Nreset_qb    more_qb_b      clk            vdd            vdd  pmos_lvt l=20n nfin=1    $ matches Nreset_q
Nreset_dq    drain_q        clk            vdd            vdd  pmos_lvt l=20n nfin=1    $ no memory of the last decision
Nreset_dqb   drain_qb       clk            vdd            vdd  pmos_lvt l=20n nfin=1    $ matches Nreset_dq

* ------------------------------------------------------------------------------
* NAND set-reset latch
* ------------------------------------------------------------------------------
Nset_pe      qec_out        more_q_b       vdd            vdd  pmos_lvt l=20n nfin=1    $ logic load only
Nset_pf      qec_out        qec_out_b      vdd            vdd  pmos_lvt l=20n nfin=1    $ same as Nset_pe
Nset_nf      qec_out        qec_out_b      stack_set      vss  nmos_lvt l=20n nfin=1    $ same as Nset_pe
Nset_ne      stack_set      more_q_b       vss            vss  nmos_lvt l=20n nfin=1    $ same as Nset_pe
Nrst_pl      qec_out_b      more_qb_b      vdd            vdd  pmos_lvt l=20n nfin=1    $ mirrors Nset_pe
Nrst_pf      qec_out_b      qec_out        vdd            vdd  pmos_lvt l=20n nfin=1    $ mirrors Nset_pf
Nrst_nf      qec_out_b      qec_out        stack_rst      vss  nmos_lvt l=20n nfin=1    $ mirrors Nset_nf
Nrst_nl      stack_rst      more_qb_b      vss            vss  nmos_lvt l=20n nfin=1    $ mirrors Nset_ne

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cchop_b      chop_b        vss  {0.15f*wire*cfac}
Ci_sel       i_sel         vss  {0.15f*wire*cfac}
Cib_sel      ib_sel        vss  {0.15f*wire*cfac}
Cq_sel       q_sel         vss  {0.15f*wire*cfac}
Cqb_sel      qb_sel        vss  {0.15f*wire*cfac}
Cxq_p1       xq_p1         vss  {0.15f*wire*cfac}
Cxq_p2       xq_p2         vss  {0.15f*wire*cfac}
Cxq_p3       xq_p3         vss  {0.15f*wire*cfac}
Cxq_p4       xq_p4         vss  {0.15f*wire*cfac}
Cxq_n1       xq_n1         vss  {0.15f*wire*cfac}
Cxq_n2       xq_n2         vss  {0.15f*wire*cfac}
Cxq_n3       xq_n3         vss  {0.15f*wire*cfac}
Cxq_n4       xq_n4         vss  {0.15f*wire*cfac}
Cxor_q       xor_q         vss  {0.15f*wire*cfac}
Cxqb_p1      xqb_p1        vss  {0.15f*wire*cfac}
Cxqb_p2      xqb_p2        vss  {0.15f*wire*cfac}
Cxqb_p3      xqb_p3        vss  {0.15f*wire*cfac}
Cxqb_p4      xqb_p4        vss  {0.15f*wire*cfac}
Cxqb_n1      xqb_n1        vss  {0.15f*wire*cfac}
Cxqb_n2      xqb_n2        vss  {0.15f*wire*cfac}
Cxqb_n3      xqb_n3        vss  {0.15f*wire*cfac}
Cxqb_n4      xqb_n4        vss  {0.15f*wire*cfac}
Cxor_qb      xor_qb        vss  {0.15f*wire*cfac}
Ctail        tail          vss  {0.15f*wire*cfac}
Cdrain_q     drain_q       vss  {0.15f*wire*cfac}
Cdrain_qb    drain_qb      vss  {0.15f*wire*cfac}
Cmore_q_b    more_q_b      vss  {0.15f*wire*cfac}
Cmore_qb_b   more_qb_b     vss  {0.15f*wire*cfac}
Cqec_out_b   qec_out_b     vss  {0.15f*wire*cfac}
Cstack_set   stack_set     vss  {0.15f*wire*cfac}
Cstack_rst   stack_rst     vss  {0.15f*wire*cfac}
Cqec_out     qec_out       vss  {0.5f*wire*cfac}
Cchop        chop          vss  {0.5f*wire*cfac}

.ends qec_detect
