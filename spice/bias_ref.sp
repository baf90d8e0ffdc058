* ==============================================================================
* bias_ref.sp         Supply-referred gate bias for the ring legs
* ==============================================================================

.subckt bias_ref vbias settle vdd vss

* ------------------------------------------------------------------------------
* Threshold-referenced current
* ------------------------------------------------------------------------------
* The current is the gate-source voltage of Nvt over Rset, so it does not
* follow vdd, and it falls with temperature as that voltage does.
* Both cores carry 128 times the current of the first cut on 128 times the
* fins, so every voltage and the temperature balance are unchanged while the
* threshold mismatch falls as the root of the fins. At 16 fins Nvt alone moved
* the leg current by 12 % per sigma, because the output sinks mirror its gate
* in weak inversion at about 20 per volt.
Nvt        sense    set    vss      vss  nmos_lvt l=20n nfin=2048    $ weak inversion, set 0.26 V at tt
Nfollow    diode    sense  set      vss  nmos_lvt l=20n nfin=4096    $ holds the pmos saturated at sense
Rset       set      vss    {109.375*rfac}                            $ 2.3 mA at tt

Nsrc_top   src_mid  diode  vdd      vdd  pmos_lvt l=20n nfin=16384   $ a quarter of the density, for mismatch
Nsrc_bot   sense    diode  src_mid  vdd  pmos_lvt l=20n nfin=131072  $ 1:8 self-cascode
Ndio_top   dio_mid  diode  vdd      vdd  pmos_lvt l=20n nfin=16384
Ndio_bot   diode    diode  dio_mid  vdd  pmos_lvt l=20n nfin=131072  $ matched to Nsrc

* ------------------------------------------------------------------------------
* Proportional current
* ------------------------------------------------------------------------------
* Nwide runs at an eighth of the density of Ndiode in weak inversion, so the
* current through Rptat rises with absolute temperature.
Ndiode     pdiode   pdiode vss      vss  nmos_lvt l=20n nfin=2048
Nwide      pgate    pdiode ptail    vss  nmos_lvt l=20n nfin=16384   $ eight times Ndiode
Rptat      ptail    vss    {54.6875*rfac}

Npgate_top pg_mid   pgate  vdd      vdd  pmos_lvt l=20n nfin=16384
Npgate_bot pgate    pgate  pg_mid   vdd  pmos_lvt l=20n nfin=131072
Npsrc_top  ps_mid   pgate  vdd      vdd  pmos_lvt l=20n nfin=16384
Npsrc_bot  pdiode   pgate  ps_mid   vdd  pmos_lvt l=20n nfin=131072

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* With no current sense sits at vss, so the inverter turns Nkick on and it
* pulls the pmos diode down until the loop holds itself.
Nsense_p   kick     sense  vdd      vdd  pmos_lvt l=20n nfin=1
Nsense_n   kick     sense  vss      vss  nmos_lvt l=20n nfin=2       $ kick under 25 mV when running
Nkick      diode    kick   vss      vss  nmos_lvt l=20n nfin=1

* A small copy of the first current always flows into Ndiode, so the
* proportional loop has no zero-current state.
Ninj_top   inj_mid  diode  vdd      vdd  pmos_lvt l=20n nfin=256
Ninj_bot   pdiode   diode  inj_mid  vdd  pmos_lvt l=20n nfin=2048

* ------------------------------------------------------------------------------
* Filters
* ------------------------------------------------------------------------------
* Above its pole each filter passes its resistor's noise as 1/(R C^2 f^2), and
* that noise sets the DCO's wander from 0.1 to 1 MHz, which the bang-bang loop
* must follow. Poles at 3.5 to 7.8 kHz over the corners' rfac and cfac, time
* constants of 20 to 46 us.
Rfilter    set      quiet  {4meg*rfac}                               $ model rj 2.6 ps at tt, 5.4 ps at 1 Mohm 4 pF
Cfilter    quiet    vss    {8p*cfac}                                 $ free-running wander 50 ps, 177 ps at 4 pF
Rpfilter   pdiode   pquiet {4meg*rfac}                               $ as Rfilter
Cpfilter   pquiet   vss    {8p*cfac}                                 $ as Cfilter

* Settle switches short both resistors while settle is high, so the filter
* capacitors charge through the switches after power-up and on a bias step.
* Released, a switch moved the leg current by under 0.1 %, and the sinks' gate
* leakage through the open resistor by up to 0.25 % over the corners.
Nsettle    quiet    settle set      vss  nmos_lvt l=20n nfin=16     $ leg within 0.5 % 32 ns after vdd
Npsettle   pquiet   settle pdiode   vss  nmos_lvt l=20n nfin=16

* ------------------------------------------------------------------------------
* Output diode
* ------------------------------------------------------------------------------
* The two sinks add the falling and the rising current in the ratio that holds
* the leg current within 0.5 % from 0 to 100 C at tt. The output devices carry
* twelve times the first cut's current, which takes their mismatch below 1 %
* of leg current per sigma each. The pmos diode sets the
* leg gates a fixed gate-source voltage below vdd, so supply ripple reaches the
* legs only through their output resistance.
Nout_bot   out_mid  quiet  vss      vss  nmos_lvt l=20n nfin=2701    $ falling share
Nout_top   vbias    sense  out_mid  vss  nmos_lvt l=20n nfin=768     $ cascode, sense is vdd-free
Npout_bot  pout_mid pquiet vss      vss  nmos_lvt l=20n nfin=1614    $ rising share
Npout_top  vbias    sense  pout_mid vss  nmos_lvt l=20n nfin=768     $ cascode
Nbias_top  bias_mid vbias  vdd      vdd  pmos_lvt l=20n nfin=1152    $ 14.8 leg units, 3.6 mA at tt
Nbias_bot  vbias    vbias  bias_mid vdd  pmos_lvt l=20n nfin=9216    $ 1:8 like the legs

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_sense   sense    vss {0.15f*wire*cfac}
Cw_set     set      vss {0.15f*wire*cfac}
Cw_diode   diode    vss {0.15f*wire*cfac}
Cw_src     src_mid  vss {0.15f*wire*cfac}
Cw_dio     dio_mid  vss {0.15f*wire*cfac}
Cw_kick    kick     vss {0.15f*wire*cfac}
Cw_pdiode  pdiode   vss {0.15f*wire*cfac}
Cw_pgate   pgate    vss {0.15f*wire*cfac}
Cw_ptail   ptail    vss {0.15f*wire*cfac}
Cw_pgmid   pg_mid   vss {0.15f*wire*cfac}
Cw_psmid   ps_mid   vss {0.15f*wire*cfac}
Cw_inj     inj_mid  vss {0.15f*wire*cfac}
Cw_quiet   quiet    vss {0.15f*wire*cfac}
Cw_pquiet  pquiet   vss {0.15f*wire*cfac}
Cw_out     out_mid  vss {0.15f*wire*cfac}
Cw_pout    pout_mid vss {0.15f*wire*cfac}
Cw_bmid    bias_mid vss {0.15f*wire*cfac}
Cw_vbias   vbias    vss {0.5f*wire*cfac}
Cw_settle  settle   vss {0.5f*wire*cfac}

.ends bias_ref
