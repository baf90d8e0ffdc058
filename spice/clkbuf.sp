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
Ccouple   in    xin    {24f*cfac}      $ 5.0 fF on the ring node, 90 % of its swing reaches xin
Rbias     xin   slice  {170k*rfac}    $ settles within 4.0 ns on the block bench at tt

* ------------------------------------------------------------------------------
* Slicer
* ------------------------------------------------------------------------------
* At full swing the self-bias only halves this stage's threshold offset, so it
* carries more fins than its load needs. With 6 and 7 fins the duty sigma was
* 0.15 to 0.42 % a phase (duty bench, tt, ten seeds), and three times the fins
* took it to 0.11 to 0.26 %. Its larger gate needs the larger Ccouple to keep
* the swing at xin, and the ring node carries the difference: the fastest
* codes at ss_cold ran 0.64 % slower and the slowest at ff_hot 1.0 % slower.
Nslice_n  slice xin    vss vss nmos_lvt l=20n nfin=18   $ duty sigma 0.09 to 0.30 % a phase, five corners
Nslice_p  slice xin    vdd vdd pmos_lvt l=20n nfin=21   $ 7:6, as in the first cut

* ------------------------------------------------------------------------------
* Driver chain
* ------------------------------------------------------------------------------
Nshape_n  shape slice  vss vss nmos_lvt l=20n nfin=6    $ 0.1 % duty sigma, the slicer's output is steep
Nshape_p  shape slice  vdd vdd pmos_lvt l=20n nfin=14   $ 14, not 10, puts the mean duty at 49.3 to 50.6 %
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
