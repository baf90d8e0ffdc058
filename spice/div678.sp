* ==============================================================================
* div678.sp           Johnson-counter divide by 6, 7 or 8
* ==============================================================================

.subckt div678 clk sel0 sel1 restart div div_b vdd vss

* ------------------------------------------------------------------------------
* Mode and restart inverters
* ------------------------------------------------------------------------------
* Four TSPC flip-flops form a Johnson counter. Each stage inverts, so the
* counter bits alternate in polarity along the chain (stage1, stage2_b,
* bit3, stage4_b). The first stage loads the NOR of two terms, bit3 enabled
* by the mode or by stage2_b, and bit4 enabled by the mode or by stage2. The
* mode alone gives 6 (bit3), 7 (both) or 8 (bit4), and sel1 sel0 = 11 also
* divides by 8. The stage2 enables act only in states outside the main cycle,
* and steer each of them back into it. Without them divide by 6 and divide by
* 8 each kept a second loop that only restart could clear.
Nuse3_p      use3         sel1     vdd          vdd  pmos_lvt l=20n nfin=1   $ static, minimum size
Nuse3_n      use3         sel1     vss          vss  nmos_lvt l=20n nfin=1   $ static, minimum size
Nrestart_bp  restart_b    restart  vdd          vdd  pmos_lvt l=20n nfin=1   $ static, minimum size
Nrestart_bn  restart_b    restart  vss          vss  nmos_lvt l=20n nfin=1   $ static, minimum size

* ------------------------------------------------------------------------------
* Stage 1, mode gate merged into the precharge latch
* ------------------------------------------------------------------------------
* The clocked pmos sits next to latch1. At the top of the stack it would let
* a mode-gate input that falls while clk is high share the stack charge onto
* latch1 and raise stage1 half a period early.
Nterm3_p     gate1_mid    bit3     vdd          vdd  pmos_lvt l=20n nfin=2   $ pairs with Nuse3_gp
Nuse3_gp     use3_mid     use3     vdd          vdd  pmos_lvt l=20n nfin=2   $ same as Nterm3_p
Nrecover3_p  gate1_mid    stage2_b use3_mid     vdd  pmos_lvt l=20n nfin=2   $ same as Nterm3_p
Nterm4_p     gate1_low    bit4     gate1_mid    vdd  pmos_lvt l=20n nfin=2   $ the only path in divide by 7 and 8
Nsel0_gp     sel_mid      sel0     gate1_mid    vdd  pmos_lvt l=20n nfin=1   $ static path in divide by 6 only
Nsel1_gp     recover4_mid sel1     sel_mid      vdd  pmos_lvt l=20n nfin=1   $ same as Nsel0_gp
Nrecover4_p  gate1_low    stage2   recover4_mid vdd  pmos_lvt l=20n nfin=1   $ same as Nsel0_gp
Nload1_p     latch1       clk      gate1_low    vdd  pmos_lvt l=20n nfin=2   $ clocked device next to the latch node
Nterm3_n     latch1       bit3     term3_mid    vss  nmos_lvt l=20n nfin=1   $ 2-high stack, one fin holds 2 GHz (div678 bench)
Nuse3_gn     term3_mid    use3     vss          vss  nmos_lvt l=20n nfin=1   $ same as Nterm3_n
Nrecover3_n  term3_mid    stage2_b vss          vss  nmos_lvt l=20n nfin=1   $ same as Nterm3_n
Nterm4_n     latch1       bit4     term4_mid    vss  nmos_lvt l=20n nfin=1   $ same as Nterm3_n
Nsel0_gn     term4_mid    sel0     vss          vss  nmos_lvt l=20n nfin=1   $ same as Nterm3_n
Nsel1_gn     term4_mid    sel1     vss          vss  nmos_lvt l=20n nfin=1   $ same as Nterm3_n
Nrecover4_n  term4_mid    stage2   vss          vss  nmos_lvt l=20n nfin=1   $ same as Nterm3_n

Nprech1      evaluate1    clk      vdd          vdd  pmos_lvt l=20n nfin=1   $ precharge, ratio holds at 2 GHz (div678 bench)
Neval1_in    evaluate1    latch1   eval1_mid    vss  nmos_lvt l=20n nfin=2   $ 2-high stack against the pmos
Neval1_clk   eval1_mid    clk      vss          vss  nmos_lvt l=20n nfin=2   $ same as Neval1_in

* restart pulls stage1 low and cuts its pull-up, so the hold is fight-free
* while clk runs. Release it with clk low, as div2 does with the same restart.
* The other stages are forced to agree, so the counter sits at zero and div
* first rises on the fourth rising clk edge after release.
Ncut1        out1_top     restart  vdd          vdd  pmos_lvt l=20n nfin=2   $ cut in series with the output pmos
Nout1_p      stage1       evaluate1 out1_top    vdd  pmos_lvt l=20n nfin=2   $ 2-high stack like the pull-down
Nout1_n      stage1       evaluate1 out1_mid    vss  nmos_lvt l=20n nfin=2   $ 2-high stack against the pmos
Nout1_clk    out1_mid     clk      vss          vss  nmos_lvt l=20n nfin=2   $ same as Nout1_n
Nhold1       stage1       restart  vss          vss  nmos_lvt l=20n nfin=1   $ static hold, no speed needed

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------
Nload2_p     latch2_top   stage1   vdd          vdd  pmos_lvt l=20n nfin=2   $ 2-high stack, twice the nmos
Nclk2_p      latch2       clk      latch2_top   vdd  pmos_lvt l=20n nfin=2   $ same as Nload2_p
Nload2_n     latch2       stage1   vss          vss  nmos_lvt l=20n nfin=1   $ single device
Nprech2      evaluate2    clk      vdd          vdd  pmos_lvt l=20n nfin=1   $ as Nprech1
Neval2_in    evaluate2    latch2   eval2_mid    vss  nmos_lvt l=20n nfin=2   $ as Neval1_in
Neval2_clk   eval2_mid    clk      vss          vss  nmos_lvt l=20n nfin=2   $ as Neval1_clk
Nout2_p      stage2_b     evaluate2 vdd         vdd  pmos_lvt l=20n nfin=1   $ light load, one stage input
Nout2_n      stage2_b     evaluate2 out2_mid    vss  nmos_lvt l=20n nfin=2   $ 2-high stack, twice the pmos
Nout2_clk    out2_mid     clk      vss          vss  nmos_lvt l=20n nfin=2   $ same as Nout2_n
Nhold2       stage2_b     restart_b vdd         vdd  pmos_lvt l=20n nfin=1   $ agrees with a held stage1
Nstage2_p    stage2       stage2_b vdd          vdd  pmos_lvt l=20n nfin=1   $ feeds the mode gate only
Nstage2_n    stage2       stage2_b vss          vss  nmos_lvt l=20n nfin=1   $ feeds the mode gate only

* ------------------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------------------
Nload3_p     latch3_top   stage2_b vdd          vdd  pmos_lvt l=20n nfin=2   $ as Nload2_p
Nclk3_p      latch3       clk      latch3_top   vdd  pmos_lvt l=20n nfin=2   $ as Nclk2_p
Nload3_n     latch3       stage2_b vss          vss  nmos_lvt l=20n nfin=1   $ as Nload2_n
Nprech3      evaluate3    clk      vdd          vdd  pmos_lvt l=20n nfin=1   $ as Nprech1
Neval3_in    evaluate3    latch3   eval3_mid    vss  nmos_lvt l=20n nfin=2   $ as Neval1_in
Neval3_clk   eval3_mid    clk      vss          vss  nmos_lvt l=20n nfin=2   $ as Neval1_clk
Nout3_p      bit3         evaluate3 vdd         vdd  pmos_lvt l=20n nfin=1   $ drives stage4 and the mode gate
Nout3_n      bit3         evaluate3 out3_mid    vss  nmos_lvt l=20n nfin=2   $ as Nout2_n
Nout3_clk    out3_mid     clk      vss          vss  nmos_lvt l=20n nfin=2   $ as Nout2_clk
Nhold3       bit3         restart  vss          vss  nmos_lvt l=20n nfin=1   $ agrees with a held stage2_b

* ------------------------------------------------------------------------------
* Stage 4
* ------------------------------------------------------------------------------
Nload4_p     latch4_top   bit3     vdd          vdd  pmos_lvt l=20n nfin=2   $ as Nload2_p
Nclk4_p      latch4       clk      latch4_top   vdd  pmos_lvt l=20n nfin=2   $ as Nclk2_p
Nload4_n     latch4       bit3     vss          vss  nmos_lvt l=20n nfin=1   $ as Nload2_n
Nprech4      evaluate4    clk      vdd          vdd  pmos_lvt l=20n nfin=1   $ as Nprech1
Neval4_in    evaluate4    latch4   eval4_mid    vss  nmos_lvt l=20n nfin=2   $ as Neval1_in
Neval4_clk   eval4_mid    clk      vss          vss  nmos_lvt l=20n nfin=2   $ as Neval1_clk
Nout4_p      stage4_b     evaluate4 vdd         vdd  pmos_lvt l=20n nfin=2   $ drives three inverters
Nout4_n      stage4_b     evaluate4 out4_mid    vss  nmos_lvt l=20n nfin=2   $ 2-high stack, equal to the pmos
Nout4_clk    out4_mid     clk      vss          vss  nmos_lvt l=20n nfin=2   $ same as Nout4_n
Nhold4       stage4_b     restart_b vdd         vdd  pmos_lvt l=20n nfin=1   $ agrees with a held bit3

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* div_b is two inverters after stage4_b. div passes an always-on transmission
* gate and one inverter, and the gate stands in for the inner inverter delay
* so that both outputs switch together.
Nbit4_p      bit4         stage4_b vdd          vdd  pmos_lvt l=20n nfin=2   $ mode gate and one inverter, kept fast
Nbit4_n      bit4         stage4_b vss          vss  nmos_lvt l=20n nfin=2   $ equal to the pmos
Npass_n      stage4_d     vdd      stage4_b     vss  nmos_lvt l=20n nfin=1   $ always on, delay of the bit4 inverter
Npass_p      stage4_d     vss      stage4_b     vdd  pmos_lvt l=20n nfin=1   $ always on, delay of the bit4 inverter
Ndiv_p       div          stage4_d vdd          vdd  pmos_lvt l=20n nfin=2   $ detector input plus port wire
Ndiv_n       div          stage4_d vss          vss  nmos_lvt l=20n nfin=2   $ equal to the pmos
Ndivb_p      div_b        bit4     vdd          vdd  pmos_lvt l=20n nfin=2   $ matches Ndiv_p
Ndivb_n      div_b        bit4     vss          vss  nmos_lvt l=20n nfin=2   $ matches Ndiv_n

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cuse3        use3         vss  {0.15f*wire*cfac}
Crestart_b   restart_b    vss  {0.15f*wire*cfac}
Clatch1      latch1       vss  {0.15f*wire*cfac}
Cevaluate1   evaluate1    vss  {0.15f*wire*cfac}
Cstage1      stage1       vss  {0.15f*wire*cfac}
Clatch2      latch2       vss  {0.15f*wire*cfac}
Cevaluate2   evaluate2    vss  {0.15f*wire*cfac}
Cstage2_b    stage2_b     vss  {0.15f*wire*cfac}
Clatch3      latch3       vss  {0.15f*wire*cfac}
Cevaluate3   evaluate3    vss  {0.15f*wire*cfac}
Cbit3        bit3         vss  {0.15f*wire*cfac}
Clatch4      latch4       vss  {0.15f*wire*cfac}
Cevaluate4   evaluate4    vss  {0.15f*wire*cfac}
Cstage4_b    stage4_b     vss  {0.15f*wire*cfac}
Cbit4        bit4         vss  {0.15f*wire*cfac}
Cstage4_d    stage4_d     vss  {0.15f*wire*cfac}
Cgate1_mid   gate1_mid    vss  {0.15f*wire*cfac}
Cgate1_low   gate1_low    vss  {0.15f*wire*cfac}
Csel_mid     sel_mid      vss  {0.15f*wire*cfac}
Cuse3_mid    use3_mid     vss  {0.15f*wire*cfac}
Crecover4    recover4_mid vss  {0.15f*wire*cfac}
Cstage2      stage2       vss  {0.15f*wire*cfac}
Cterm3_mid   term3_mid    vss  {0.15f*wire*cfac}
Cterm4_mid   term4_mid    vss  {0.15f*wire*cfac}
Ceval1_mid   eval1_mid    vss  {0.15f*wire*cfac}
Cout1_top    out1_top     vss  {0.15f*wire*cfac}
Cout1_mid    out1_mid     vss  {0.15f*wire*cfac}
Clatch2_top  latch2_top   vss  {0.15f*wire*cfac}
Ceval2_mid   eval2_mid    vss  {0.15f*wire*cfac}
Cout2_mid    out2_mid     vss  {0.15f*wire*cfac}
Clatch3_top  latch3_top   vss  {0.15f*wire*cfac}
Ceval3_mid   eval3_mid    vss  {0.15f*wire*cfac}
Cout3_mid    out3_mid     vss  {0.15f*wire*cfac}
Clatch4_top  latch4_top   vss  {0.15f*wire*cfac}
Ceval4_mid   eval4_mid    vss  {0.15f*wire*cfac}
Cout4_mid    out4_mid     vss  {0.15f*wire*cfac}
Cdiv         div          vss  {0.5f*wire*cfac}
Cdiv_b       div_b        vss  {0.5f*wire*cfac}
Csel0        sel0         vss  {0.5f*wire*cfac}
Csel1        sel1         vss  {0.5f*wire*cfac}
Crestart     restart      vss  {0.5f*wire*cfac}

.ends div678
