qec_detect bench: decisions, gain and null in both chop states, with skew cases
* ==============================================================================
* qec_detect.sp       Quadrature detector sign, gain and offset bench
* ==============================================================================
.include header.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* phi is the I/Q error in degrees, positive when Q lags I by more than 90.
.param period   = {1/3.5g}
.param start    = 100p
.param edge     = 20p
.param phi      = 2
.param chop_on  = 0
.param shift    = {phi/360*period}

* ------------------------------------------------------------------------------
* Supply and sources
* ------------------------------------------------------------------------------
Vsupply  vdd  0  {vdd}
Vground  vss  0  0

Vi       i_drive    vss  PULSE(0 {vdd} {start}                    {edge} {edge} {period/2-edge} {period})
Vq       q_drive    vss  PULSE(0 {vdd} {start+period/4+shift}     {edge} {edge} {period/2-edge} {period})
Vib      ib_drive   vss  PULSE(0 {vdd} {start+period/2}           {edge} {edge} {period/2-edge} {period})
Vqb      qb_drive   vss  PULSE(0 {vdd} {start+3*period/4+shift}   {edge} {edge} {period/2-edge} {period})
* clk rises 50 ps clear of the 3 ns grid point, where the fast corner's time
* step stalled.
Vclk     clk_drive  vss  PULSE({vdd} 0 3.05n 40p 40p {2n-40p} 4n)
Vchop    chop_drive vss  {vdd*(1-chop_on)}

* ------------------------------------------------------------------------------
* Spine drivers
* ------------------------------------------------------------------------------
* Each phase gets a 4-fin inverter into a 16-fin inverter on a 25 fF spine, the
* last stages of a clock buffer.
Ni1_n    i_mid   i_drive   vss  vss  nmos_lvt l=20n nfin=4    $ predriver, fanout 4
Ni1_p    i_mid   i_drive   vdd  vdd  pmos_lvt l=20n nfin=4    $ predriver, fanout 4
Ni2_n    i       i_mid     vss  vss  nmos_lvt l=20n nfin=16   $ spine driver
Ni2_p    i       i_mid     vdd  vdd  pmos_lvt l=20n nfin=16   $ spine driver
Nq1_n    q_mid   q_drive   vss  vss  nmos_lvt l=20n nfin=4    $ predriver, fanout 4
Nq1_p    q_mid   q_drive   vdd  vdd  pmos_lvt l=20n nfin=4    $ predriver, fanout 4
Nq2_n    q       q_mid     vss  vss  nmos_lvt l=20n nfin=16   $ spine driver
Nq2_p    q       q_mid     vdd  vdd  pmos_lvt l=20n nfin=16   $ spine driver
Nib1_n   ib_mid  ib_drive  vss  vss  nmos_lvt l=20n nfin=4    $ predriver, fanout 4
Nib1_p   ib_mid  ib_drive  vdd  vdd  pmos_lvt l=20n nfin=4    $ predriver, fanout 4
Nib2_n   ib      ib_mid    vss  vss  nmos_lvt l=20n nfin=16   $ spine driver
Nib2_p   ib      ib_mid    vdd  vdd  pmos_lvt l=20n nfin=16   $ spine driver
Nqb1_n   qb_mid  qb_drive  vss  vss  nmos_lvt l=20n nfin=4    $ predriver, fanout 4
Nqb1_p   qb_mid  qb_drive  vdd  vdd  pmos_lvt l=20n nfin=4    $ predriver, fanout 4
Nqb2_n   qb      qb_mid    vss  vss  nmos_lvt l=20n nfin=16   $ spine driver
Nqb2_p   qb      qb_mid    vdd  vdd  pmos_lvt l=20n nfin=16   $ spine driver
Ci       i       vss  {25f*cfac}
Cq       q       vss  {25f*cfac}
Cib      ib      vss  {25f*cfac}
Cqb      qb      vss  {25f*cfac}

* clock and chop from kit inverters
Nclk_n   clk     clk_drive   vss  vss  nmos_lvt l=20n nfin=3   $ kit x1 inverter
Nclk_p   clk     clk_drive   vdd  vdd  pmos_lvt l=20n nfin=3   $ kit x1 inverter
Nchop_n  chop    chop_drive  vss  vss  nmos_lvt l=20n nfin=3   $ kit x1 inverter
Nchop_p  chop    chop_drive  vdd  vdd  pmos_lvt l=20n nfin=3   $ kit x1 inverter

* ------------------------------------------------------------------------------
* Detector and its load
* ------------------------------------------------------------------------------
Xqec     i q ib qb clk chop qec_out vdd vss  qec_detect
Cdecide  qec_out  vss  2f

* The averages start at mid-rail, so that 20 ns covers the settling.
.ic v(xqec.average_q_1)={vdd/2} v(xqec.average_q)={vdd/2}
.ic v(xqec.average_qb_1)={vdd/2} v(xqec.average_qb)={vdd/2}

.options method=trap
.tran 1p 20n 0 5p

.control
set noaskquit

* phi 2 degrees, chop low
alterparam phi = 2
alterparam chop_on = 0
reset
run
let vhalf  = 0.5*v(vdd)[0]
let period = 1/3.5e9
meas tran decision_pos_chop0 FIND v(qec_out) AT=19.9n
meas tran mean_q_pos_chop0 AVG v(xqec.average_q) FROM=15.05n TO=19.05n
meas tran mean_qb_pos_chop0 AVG v(xqec.average_qb) FROM=15.05n TO=19.05n
meas tran edge_i_pos_chop0 WHEN v(i)=$&vhalf RISE=60
meas tran edge_q_pos_chop0 WHEN v(q)=$&vhalf RISE=60
let diff_pos_chop0 = mean_q_pos_chop0 - mean_qb_pos_chop0
let phase_pos_chop0 = ((edge_q_pos_chop0 - edge_i_pos_chop0)/period - 0.25)*360
set kept_decision_pos_chop0 = $&decision_pos_chop0
set kept_diff_pos_chop0 = $&diff_pos_chop0
set kept_phase_pos_chop0 = $&phase_pos_chop0

* phi -2 degrees, chop low
alterparam phi = -2
alterparam chop_on = 0
reset
run
let vhalf  = 0.5*v(vdd)[0]
let period = 1/3.5e9
meas tran decision_neg_chop0 FIND v(qec_out) AT=19.9n
meas tran mean_q_neg_chop0 AVG v(xqec.average_q) FROM=15.05n TO=19.05n
meas tran mean_qb_neg_chop0 AVG v(xqec.average_qb) FROM=15.05n TO=19.05n
meas tran edge_i_neg_chop0 WHEN v(i)=$&vhalf RISE=60
meas tran edge_q_neg_chop0 WHEN v(q)=$&vhalf RISE=60
let diff_neg_chop0 = mean_q_neg_chop0 - mean_qb_neg_chop0
let phase_neg_chop0 = ((edge_q_neg_chop0 - edge_i_neg_chop0)/period - 0.25)*360
set kept_decision_neg_chop0 = $&decision_neg_chop0
set kept_diff_neg_chop0 = $&diff_neg_chop0
set kept_phase_neg_chop0 = $&phase_neg_chop0

* phi 2 degrees, chop high
alterparam phi = 2
alterparam chop_on = 1
reset
run
let vhalf  = 0.5*v(vdd)[0]
let period = 1/3.5e9
meas tran decision_pos_chop1 FIND v(qec_out) AT=19.9n
meas tran mean_q_pos_chop1 AVG v(xqec.average_q) FROM=15.05n TO=19.05n
meas tran mean_qb_pos_chop1 AVG v(xqec.average_qb) FROM=15.05n TO=19.05n
meas tran edge_i_pos_chop1 WHEN v(i)=$&vhalf RISE=60
meas tran edge_q_pos_chop1 WHEN v(q)=$&vhalf RISE=60
let diff_pos_chop1 = mean_q_pos_chop1 - mean_qb_pos_chop1
let phase_pos_chop1 = ((edge_q_pos_chop1 - edge_i_pos_chop1)/period - 0.25)*360
set kept_decision_pos_chop1 = $&decision_pos_chop1
set kept_diff_pos_chop1 = $&diff_pos_chop1
set kept_phase_pos_chop1 = $&phase_pos_chop1

* phi -2 degrees, chop high
alterparam phi = -2
alterparam chop_on = 1
reset
run
let vhalf  = 0.5*v(vdd)[0]
let period = 1/3.5e9
meas tran decision_neg_chop1 FIND v(qec_out) AT=19.9n
meas tran mean_q_neg_chop1 AVG v(xqec.average_q) FROM=15.05n TO=19.05n
meas tran mean_qb_neg_chop1 AVG v(xqec.average_qb) FROM=15.05n TO=19.05n
meas tran edge_i_neg_chop1 WHEN v(i)=$&vhalf RISE=60
meas tran edge_q_neg_chop1 WHEN v(q)=$&vhalf RISE=60
let diff_neg_chop1 = mean_q_neg_chop1 - mean_qb_neg_chop1
let phase_neg_chop1 = ((edge_q_neg_chop1 - edge_i_neg_chop1)/period - 0.25)*360
set kept_decision_neg_chop1 = $&decision_neg_chop1
set kept_diff_neg_chop1 = $&diff_neg_chop1
set kept_phase_neg_chop1 = $&phase_neg_chop1

* figures, from values kept across the four runs
let vsupply = v(vdd)[0]
let pos_chop0 = $kept_decision_pos_chop0/vsupply
let diff_pos_chop0 = $kept_diff_pos_chop0
let neg_chop0 = $kept_decision_neg_chop0/vsupply
let diff_neg_chop0 = $kept_diff_neg_chop0
let pos_chop1 = $kept_decision_pos_chop1/vsupply
let diff_pos_chop1 = $kept_diff_pos_chop1
let neg_chop1 = $kept_decision_neg_chop1/vsupply
let diff_neg_chop1 = $kept_diff_neg_chop1
let qec_ok = (pos_chop0 gt 0.9) * (neg_chop0 lt 0.1) * (pos_chop1 lt 0.1) * (neg_chop1 gt 0.9)

* gain and null against the phase measured at the spines
let phase_pos_deg = $kept_phase_pos_chop0
let phase_neg_deg = $kept_phase_neg_chop0
let phase_pos_chop1 = $kept_phase_pos_chop1
let phase_neg_chop1 = $kept_phase_neg_chop1
let gain_mv_per_deg = (diff_pos_chop0 - diff_neg_chop0)/(phase_pos_deg - phase_neg_deg)*1000
let gain_chop1_mv_per_deg = (diff_pos_chop1 - diff_neg_chop1)/(phase_pos_chop1 - phase_neg_chop1)*1000
let offset_chop0_deg = phase_pos_deg - diff_pos_chop0*1000/gain_mv_per_deg
let offset_chop1_deg = phase_pos_chop1 - diff_pos_chop1*1000/gain_chop1_mv_per_deg
let offset_chopped_deg = (offset_chop0_deg + offset_chop1_deg)/2
print pos_chop0 neg_chop0 pos_chop1 neg_chop1 qec_ok
print gain_mv_per_deg gain_chop1_mv_per_deg
print offset_chop0_deg offset_chop1_deg offset_chopped_deg
print phase_pos_deg phase_neg_deg
set kept_offset_chopped = $&offset_chopped_deg

* ------------------------------------------------------------------------------
* Skew cases
* ------------------------------------------------------------------------------
* Each case sets a 3 fF load in place of a wire load inside the detector and
* finds the null in both chop states. A load on xor_q slows one XOR only, which
* the chop must cancel in the mean. A load on i_sel and ib_sel delays the I-type
* inputs of both XORs, which reads as a true phase error in both states.
* Each alter follows its reset, because reset restores the netlist's values.
foreach skew 1 2
  foreach state 0 1
    alterparam chop_on = $state
    alterparam phi = 2
    reset
    if $skew = 1
      alter c.xqec.cxor_q = 3f
    else
      alter c.xqec.ci_sel = 3f
      alter c.xqec.cib_sel = 3f
    end
    run
    let vhalf  = 0.5*v(vdd)[0]
    let period = 1/3.5e9
    meas tran mean_q AVG v(xqec.average_q) FROM=15.05n TO=19.05n
    meas tran mean_qb AVG v(xqec.average_qb) FROM=15.05n TO=19.05n
    meas tran edge_i WHEN v(i)=$&vhalf RISE=60
    meas tran edge_q WHEN v(q)=$&vhalf RISE=60
    let diff = mean_q - mean_qb
    let phase = ((edge_q - edge_i)/period - 0.25)*360
    set kept_diff = $&diff
    set kept_phase = $&phase
    alterparam phi = -2
    reset
    if $skew = 1
      alter c.xqec.cxor_q = 3f
    else
      alter c.xqec.ci_sel = 3f
      alter c.xqec.cib_sel = 3f
    end
    run
    let vhalf  = 0.5*v(vdd)[0]
    let period = 1/3.5e9
    meas tran mean_q AVG v(xqec.average_q) FROM=15.05n TO=19.05n
    meas tran mean_qb AVG v(xqec.average_qb) FROM=15.05n TO=19.05n
    meas tran edge_i WHEN v(i)=$&vhalf RISE=60
    meas tran edge_q WHEN v(q)=$&vhalf RISE=60
    let diff = mean_q - mean_qb
    let phase = ((edge_q - edge_i)/period - 0.25)*360
    let diff_pos = $kept_diff
    let phase_pos = $kept_phase
    let gain = (diff_pos - diff)/(phase_pos - phase)
    let offset = phase_pos - diff_pos/gain
    set kept_offset_{$skew}_{$state} = $&offset
  end
end

* offsets of each case, and their shift from the unloaded detector
let offset_xor_q_chop0_deg = $kept_offset_1_0
let offset_xor_q_chop1_deg = $kept_offset_1_1
let offset_xor_q_chopped_deg = (offset_xor_q_chop0_deg + offset_xor_q_chop1_deg)/2
let offset_i_sel_chop0_deg = $kept_offset_2_0
let offset_i_sel_chop1_deg = $kept_offset_2_1
let offset_i_sel_chopped_deg = (offset_i_sel_chop0_deg + offset_i_sel_chop1_deg)/2
let shift_xor_q_chopped_deg = offset_xor_q_chopped_deg - $kept_offset_chopped
let shift_i_sel_chopped_deg = offset_i_sel_chopped_deg - $kept_offset_chopped
print offset_xor_q_chop0_deg offset_xor_q_chop1_deg offset_xor_q_chopped_deg shift_xor_q_chopped_deg
print offset_i_sel_chop0_deg offset_i_sel_chop1_deg offset_i_sel_chopped_deg shift_i_sel_chopped_deg
.endc

.end
