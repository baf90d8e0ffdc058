* ==============================================================================
* edge_counter.sp     12-bit ripple counter with gated clock
* ==============================================================================

* ------------------------------------------------------------------------------
* Counter bit
* ------------------------------------------------------------------------------
* Static master-slave toggle, so a count holds with the clock stopped in
* either phase. The slave is closed by a transmission gate from its own
* second inverter, the master by a clocked inverter, and neither is written
* against a keeper except by clear.
* The toggle input and the next bit's clock come from that second inverter.
* Taken from the slave node instead, they let the next bit open its master
* before its slave has closed, and the toggle runs round twice.
.subckt edge_counter_bit clock clock_b clear toggle count vdd vss

* master, open while clock is low
Nmaster_tn   toggle       clock_b  master       vss  nmos_lvt l=20n nfin=1   $ transmission gate, minimum size
Nmaster_tp   toggle       clock    master       vdd  pmos_lvt l=20n nfin=1   $ transmission gate, minimum size
Nmaster_ip   master_b     master   vdd          vdd  pmos_lvt l=20n nfin=1   $ drives the slave gate and keeper
Nmaster_in   master_b     master   vss          vss  nmos_lvt l=20n nfin=1   $ equal to the pmos
Nmaster_kp   master_kt    master_b vdd          vdd  pmos_lvt l=20n nfin=1   $ clocked keeper, on while clock is high
Nmaster_kpc  master       clock_b  master_kt    vdd  pmos_lvt l=20n nfin=1   $ same as Nmaster_kp
Nmaster_knc  master       clock    master_kb    vss  nmos_lvt l=20n nfin=1   $ same as Nmaster_kp
Nmaster_kn   master_kb    master_b vss          vss  nmos_lvt l=20n nfin=1   $ same as Nmaster_kp

* slave, open while clock is high
Nslave_tn    master_b     clock    slave        vss  nmos_lvt l=20n nfin=1   $ transmission gate, minimum size
Nslave_tp    master_b     clock_b  slave        vdd  pmos_lvt l=20n nfin=1   $ transmission gate, minimum size
Ncount_p     count        slave    vdd          vdd  pmos_lvt l=20n nfin=2   $ next clock_b, port wire and logic
Ncount_n     count        slave    vss          vss  nmos_lvt l=20n nfin=2   $ equal to the pmos
Ntoggle_p    toggle       count    vdd          vdd  pmos_lvt l=20n nfin=2   $ next clock, own master and keeper
Ntoggle_n    toggle       count    vss          vss  nmos_lvt l=20n nfin=2   $ equal to the pmos
Nslave_kn    toggle       clock_b  slave        vss  nmos_lvt l=20n nfin=1   $ keeper gate, on while clock is low
Nslave_kp    toggle       clock    slave        vdd  pmos_lvt l=20n nfin=1   $ keeper gate, on while clock is low

* clear, the only ratioed write
* With clock high the master keeper is a 2-high 1-fin stack, so 2 fins win
* with margin. A bit whose clock is low is set right once the bit below has
* cleared and raised that clock.
Nclear       master       clear    vss          vss  nmos_lvt l=20n nfin=2   $ beats the 2-high keeper stack

Cmaster      master       vss  {0.15f*wire*cfac}
Cmaster_b    master_b     vss  {0.15f*wire*cfac}
Cslave       slave        vss  {0.15f*wire*cfac}
Ctoggle      toggle       vss  {0.15f*wire*cfac}
Cmaster_kt   master_kt    vss  {0.15f*wire*cfac}
Cmaster_kb   master_kb    vss  {0.15f*wire*cfac}
Ccount       count        vss  {0.5f*wire*cfac}

.ends edge_counter_bit

.subckt edge_counter clk enable clear c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 vdd vss

* ------------------------------------------------------------------------------
* Clock gate
* ------------------------------------------------------------------------------
* enable is latched while clk is high and the gate forces its output high
* then, so the gated clock changes only with clk. A disabled counter rests
* with its first clock high, the phase in which clear is fight-free.
* A restart holds clk low for as long as the count is read, so the latch
* keeps enable_b through a clocked feedback inverter in that phase.
Nclk_bp      clk_b        clk      vdd          vdd  pmos_lvt l=20n nfin=1   $ latch clock only, minimum size
Nclk_bn      clk_b        clk      vss          vss  nmos_lvt l=20n nfin=1   $ equal to the pmos
Nlatch_p     latch_top    enable   vdd          vdd  pmos_lvt l=20n nfin=1   $ clocked inverter, minimum size
Nlatch_pc    enable_b     clk_b    latch_top    vdd  pmos_lvt l=20n nfin=1   $ same as Nlatch_p
Nlatch_nc    enable_b     clk      latch_bot    vss  nmos_lvt l=20n nfin=1   $ same as Nlatch_p
Nlatch_n     latch_bot    enable   vss          vss  nmos_lvt l=20n nfin=1   $ same as Nlatch_p
Nkeep_ip     enable_fb    enable_b vdd          vdd  pmos_lvt l=20n nfin=1   $ keeper inverter, minimum size
Nkeep_in     enable_fb    enable_b vss          vss  nmos_lvt l=20n nfin=1   $ keeper inverter, minimum size
Nkeep_p      keep_top     enable_fb vdd         vdd  pmos_lvt l=20n nfin=1   $ clocked keeper, on while clk is low
Nkeep_pc     enable_b     clk      keep_top     vdd  pmos_lvt l=20n nfin=1   $ same as Nkeep_p
Nkeep_nc     enable_b     clk_b    keep_bot     vss  nmos_lvt l=20n nfin=1   $ same as Nkeep_p
Nkeep_n      keep_bot     enable_fb vss         vss  nmos_lvt l=20n nfin=1   $ same as Nkeep_p
Ngate_pe     gate_top     enable_b vdd          vdd  pmos_lvt l=20n nfin=2   $ NOR pull-up, 2-high stack
Ngate_pc     gated_b      clk      gate_top     vdd  pmos_lvt l=20n nfin=2   $ clocked device next to the output
Ngate_nc     gated_b      clk      vss          vss  nmos_lvt l=20n nfin=1   $ single device, half the pmos
Ngate_ne     gated_b      enable_b vss          vss  nmos_lvt l=20n nfin=1   $ same as Ngate_nc
Ngated_p     gated        gated_b  vdd          vdd  pmos_lvt l=20n nfin=1   $ first bit clock, light load
Ngated_n     gated        gated_b  vss          vss  nmos_lvt l=20n nfin=1   $ equal to the pmos

* ------------------------------------------------------------------------------
* Ripple chain
* ------------------------------------------------------------------------------
Xbit0        gated        gated_b  clear  toggle0  c0   vdd vss edge_counter_bit
Xbit1        toggle0      c0       clear  toggle1  c1   vdd vss edge_counter_bit
Xbit2        toggle1      c1       clear  toggle2  c2   vdd vss edge_counter_bit
Xbit3        toggle2      c2       clear  toggle3  c3   vdd vss edge_counter_bit
Xbit4        toggle3      c3       clear  toggle4  c4   vdd vss edge_counter_bit
Xbit5        toggle4      c4       clear  toggle5  c5   vdd vss edge_counter_bit
Xbit6        toggle5      c5       clear  toggle6  c6   vdd vss edge_counter_bit
Xbit7        toggle6      c6       clear  toggle7  c7   vdd vss edge_counter_bit
Xbit8        toggle7      c7       clear  toggle8  c8   vdd vss edge_counter_bit
Xbit9        toggle8      c8       clear  toggle9  c9   vdd vss edge_counter_bit
Xbit10       toggle9      c9       clear  toggle10 c10  vdd vss edge_counter_bit
Xbit11       toggle10     c10      clear  toggle11 c11  vdd vss edge_counter_bit

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cclk_b       clk_b        vss  {0.15f*wire*cfac}
Clatch_top   latch_top    vss  {0.15f*wire*cfac}
Clatch_bot   latch_bot    vss  {0.15f*wire*cfac}
Cgate_top    gate_top     vss  {0.15f*wire*cfac}
Cenable_b    enable_b     vss  {0.15f*wire*cfac}
Cenable_fb   enable_fb    vss  {0.15f*wire*cfac}
Ckeep_top    keep_top     vss  {0.15f*wire*cfac}
Ckeep_bot    keep_bot     vss  {0.15f*wire*cfac}
Cgated_b     gated_b      vss  {0.15f*wire*cfac}
Cgated       gated        vss  {0.15f*wire*cfac}
Cenable      enable       vss  {0.5f*wire*cfac}
Cclear       clear        vss  {0.5f*wire*cfac}

.ends edge_counter
