* ==============================================================================
* div2.sp             TSPC divide-by-2 with restart
* ==============================================================================

.subckt div2 clk restart q q_b vdd vss

* ------------------------------------------------------------------------------
* Precharge latch
* ------------------------------------------------------------------------------
* restart holds the latch node low through its own pull-down and cuts the
* pull-up, so the evaluate node stays high and state is held low, which is
* q low, in either clock phase without a fight. Release during either phase
* gives the first q rise on the next rising clk edge.
Nhold_p      hold         restart  vdd          vdd  pmos_lvt l=20n nfin=3   $ 3-high stack, toggles at 8 GHz (div2 bench)
Nsense_p     sense        state    hold         vdd  pmos_lvt l=20n nfin=3   $ same as Nhold_p
Nload_p      latch        clk      sense        vdd  pmos_lvt l=20n nfin=3   $ same as Nhold_p
Nsense_n     latch        state    vss          vss  nmos_lvt l=20n nfin=2   $ single device against the stack
Nrestart_n   latch        restart  vss          vss  nmos_lvt l=20n nfin=1   $ static hold, no speed needed

* ------------------------------------------------------------------------------
* Evaluate stage
* ------------------------------------------------------------------------------
Nprecharge   evaluate     clk      vdd          vdd  pmos_lvt l=20n nfin=2   $ recharges within a half period at 8 GHz
Neval_in     evaluate     latch    eval_mid     vss  nmos_lvt l=20n nfin=2   $ 2-high stack against the pmos
Neval_clk    eval_mid     clk      vss          vss  nmos_lvt l=20n nfin=2   $ same as Neval_in

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
Nout_p       state        evaluate vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the feedback and one inverter
Nout_n       state        evaluate out_mid      vss  nmos_lvt l=20n nfin=2   $ 2-high stack, equal to the pmos
Nout_clk     out_mid      clk      vss          vss  nmos_lvt l=20n nfin=2   $ same as Nout_n
Nstate_hold  state        restart  vss          vss  nmos_lvt l=20n nfin=1   $ keeps state defined with clk stopped

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
* q_b is one inverter after the dynamic state node and q one more, so q lags
* q_b by one gate delay.
Nqb_p        q_b          state    vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the q inverter and the port wire
Nqb_n        q_b          state    vss          vss  nmos_lvt l=20n nfin=2   $ equal to the pmos
Nq_p         q            q_b      vdd          vdd  pmos_lvt l=20n nfin=4   $ drives div678 and edge_counter clocks
Nq_n         q            q_b      vss          vss  nmos_lvt l=20n nfin=4   $ equal to the pmos

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Clatch       latch        vss  {0.15f*wire*cfac}
Cevaluate    evaluate     vss  {0.15f*wire*cfac}
Cstate       state        vss  {0.15f*wire*cfac}
Chold        hold         vss  {0.15f*wire*cfac}
Csense       sense        vss  {0.15f*wire*cfac}
Ceval_mid    eval_mid     vss  {0.15f*wire*cfac}
Cout_mid     out_mid      vss  {0.15f*wire*cfac}
Cq           q            vss  {0.5f*wire*cfac}
Cq_b         q_b          vss  {0.5f*wire*cfac}
Crestart     restart      vss  {0.5f*wire*cfac}

.ends div2
