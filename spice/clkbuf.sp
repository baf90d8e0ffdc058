* ==============================================================================
* clkbuf.sp           Self-biased clock buffer for one ring node
* ==============================================================================
.subckt clkbuf in out vdd vss

* ------------------------------------------------------------------------------
* Input coupling and self-bias
* ------------------------------------------------------------------------------
* The bias resistor closes around the first inverter only. Closed around all
* three stages, the chain runs as a ring oscillator of its own whenever the ring
* node stops, and the divider would count its edges.
Ccouple   in    xin    {16f*cfac}     $ scaled with the slicer's gate, 8 fF served 6 and 7 fins
Rbias     xin   slice  {250k*rfac}    $ with Ccouple the 4 ns of the first cut

* ------------------------------------------------------------------------------
* Slicer
* ------------------------------------------------------------------------------
* At full swing the self-bias only halves this stage's threshold offset, so it
* carries more fins than its load needs. With 6 and 7 fins the duty sigma was
* 0.15 to 0.42 % a phase (duty bench, tt, ten seeds). 18 and 21 fins took it
* to 0.11 to 0.26 %, but the transistor loop then corrected a 10 ps step in
* 30.4 cycles at ff_hot against the model's 23.5 (loop bench), over the 20 %
* that model_agreement allows. 12 and 14 fins gave 25.5 against 23.2 cycles.
Nslice_n  slice xin    vss vss nmos_lvt l=20n nfin=12   $ iq_error 2.23 deg at ss, 2.43 at ss_cold
Nslice_p  slice xin    vdd vdd pmos_lvt l=20n nfin=14   $ 7:6, as in the first cut

* ------------------------------------------------------------------------------
* Driver chain
* ------------------------------------------------------------------------------
Nshape_n  shape slice  vss vss nmos_lvt l=20n nfin=6    $ 0.1 % duty sigma, the slicer's output is steep
Nshape_p  shape slice  vdd vdd pmos_lvt l=20n nfin=14   $ 14, not 10, centred the duty of the 18-fin slicer
Ndrive_n  out   shape  vss vss nmos_lvt l=20n nfin=16   $ 20 ps edges into 25 fF of spine
Ndrive_p  out   shape  vdd vdd pmos_lvt l=20n nfin=24   $ 3:2 balances rise and fall

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cxin      xin   vss    {0.15f*wire*cfac}
Cslice    slice vss    {0.15f*wire*cfac}
Cshape    shape vss    {0.15f*wire*cfac}
Cout      out   vss    {0.5f*wire*cfac}

.ends clkbuf
