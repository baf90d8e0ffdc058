* ==============================================================================
* fine_cv.sp          Kit varactor C-V and fine cell capacitance
* ==============================================================================
.include header.spice
.include cells.spice

.param slope  = 0.1e9   $ gate ramp, V/s
.param period = 286p    $ 3.5 GHz
.param tedge  = 90p     $ ring-like edges

Vdd  vdd  0  {vdd}
Vhi  hi   0  {vdd}

* ------------------------------------------------------------------------------
* Kit devices
* ------------------------------------------------------------------------------
* The gate is ramped from -0.8 V to +0.8 V against a grounded channel, so the
* gate current reads C dV/dt. Ten fins keep the current well above solver noise.
Vgate_n  gate_n  0  pwl(0 -0.8 16n 0.8)
Vgate_p  gate_p  0  pwl(0 -0.8 16n 0.8)
Nkit_n   0  gate_n  0  0    nmos_lvt l=20n nfin=10   $ ten fins, read a fin
Nkit_p   0  gate_p  0  vdd  pmos_lvt l=20n nfin=10   $ ten fins, read a fin

* ------------------------------------------------------------------------------
* Whole cell, static C-V
* ------------------------------------------------------------------------------
* The node is ramped like the kit gates with the controls held, so the source
* current reads the cell's capacitance at each node voltage, on and off. Every
* cell here has drivers of its own, because a control line shared with the
* swing probes carried their kicks into the ramp's current.
Vcell_on   node_on   0  pwl(0 -0.8 16n 0.8)
Vcell_off  node_off  0  pwl(0 -0.8 16n 0.8)
Xcell_on   node_on   cv_on   cv_on_b   0  fine_cell
Xcell_off  node_off  cv_off  cv_off_b  0  fine_cell

* ------------------------------------------------------------------------------
* Control drivers
* ------------------------------------------------------------------------------
.subckt fine_driver in out vdd vss
Nn  out in vss vss nmos_lvt l=20n nfin=2   $ decoder latch output strength
Np  out in vdd vdd pmos_lvt l=20n nfin=2   $ decoder latch output strength
.ends fine_driver

Xcv_on_b   hi        cv_on_b   vdd 0 fine_driver
Xcv_on     cv_on_b   cv_on     vdd 0 fine_driver
Xcv_off_b  0         cv_off_b  vdd 0 fine_driver
Xcv_off    cv_off_b  cv_off    vdd 0 fine_driver

* driver output resistance at half swing
Vhalf_n  half_n  0  {vdd/2}
Vhalf_p  half_p  0  {vdd/2}
Nron_n   half_n  hi  0    0    nmos_lvt l=20n nfin=2
Nron_p   half_p  0   vdd  vdd  pmos_lvt l=20n nfin=2

* ------------------------------------------------------------------------------
* Cells at the node swing
* ------------------------------------------------------------------------------
* Each node follows a ring-like trapezoid at 3.5 GHz through 50 ohm, and the
* charge of one rising edge over the swing gives the effective capacitance.
* An ideal 1 fF goes through the same measurement as a reference. Each probe
* drives its own control lines, as each cell has its own decoder output.
* Probes that shared one pair of lines read a negative step at a 0.3 V swing
* (-0.09 fF at tt), which the ring does not show.
.subckt swing_probe state vdd vss swing=0.5
Vsrc     src   vss  pulse(0 {swing} 50p {tedge} {tedge} {period/2-tedge} {period})
Rsrc     src   node 50
Xdrive_b state en_b vdd vss fine_driver
Xdrive   en_b  en   vdd vss fine_driver
Xcell    node  en   en_b vss fine_cell
.ends swing_probe

* The same probe with ideal control levels, for the cell's drive dependence.
.subckt ideal_probe state state_b vss swing=0.5
Vsrc     src   vss  pulse(0 {swing} 50p {tedge} {tedge} {period/2-tedge} {period})
Rsrc     src   node 50
Xcell    node  state state_b vss fine_cell
.ends ideal_probe

.subckt reference_probe vss swing=0.5
Vsrc  src   vss  pulse(0 {swing} 50p {tedge} {tedge} {period/2-tedge} {period})
Rsrc  src   node 50
Cref  node  vss  1f
.ends reference_probe

* The ring nodes swing from 0 to about vring, which the fine bench saw between
* 0.32 V (ff_hot) and 0.42 V (ss_cold) at 3.5 GHz, so the swings span that.
Xon30   hi  vdd  0  swing_probe  swing=0.3
Xoff30  0   vdd  0  swing_probe  swing=0.3
Xon40   hi  vdd  0  swing_probe  swing=0.4
Xoff40  0   vdd  0  swing_probe  swing=0.4
Xon50   hi  vdd  0  swing_probe  swing=0.5
Xoff50  0   vdd  0  swing_probe  swing=0.5
Xon60   hi  vdd  0  swing_probe  swing=0.6
Xoff60  0   vdd  0  swing_probe  swing=0.6
Xref50  0  reference_probe  swing=0.5
Xion40   hi  0   0  ideal_probe  swing=0.4
Xioff40  0   hi  0  ideal_probe  swing=0.4

.csparam slope  = {slope}
.csparam period = {period}
.csparam tedge  = {tedge}

.options method=trap
.tran 1p 16n

.control
run

* kit C-V, fF a fin
let scale = -1e15/slope/10
meas tran in_m040 find i(Vgate_n) at=4n
meas tran in_p000 find i(Vgate_n) at=8n
meas tran in_p025 find i(Vgate_n) at=10.5n
meas tran in_p050 find i(Vgate_n) at=13n
meas tran ip_m050 find i(Vgate_p) at=3n
meas tran ip_m025 find i(Vgate_p) at=5.5n
meas tran ip_p000 find i(Vgate_p) at=8n
meas tran ip_p040 find i(Vgate_p) at=12n
let nmos_m040_ff = in_m040*scale
let nmos_p000_ff = in_p000*scale
let nmos_p025_ff = in_p025*scale
let nmos_p050_ff = in_p050*scale
let pmos_m050_ff = ip_m050*scale
let pmos_m025_ff = ip_m025*scale
let pmos_p000_ff = ip_p000*scale
let pmos_p040_ff = ip_p040*scale
print nmos_m040_ff nmos_p000_ff nmos_p025_ff nmos_p050_ff
print pmos_m050_ff pmos_m025_ff pmos_p000_ff pmos_p040_ff

* cell C-V, fF, at node voltages 0 to 0.6 V
let cell_scale = -1e15/slope
meas tran ion_000  find i(Vcell_on)  at=8n
meas tran ion_010  find i(Vcell_on)  at=9n
meas tran ion_020  find i(Vcell_on)  at=10n
meas tran ion_030  find i(Vcell_on)  at=11n
meas tran ion_040  find i(Vcell_on)  at=12n
meas tran ion_050  find i(Vcell_on)  at=13n
meas tran ion_060  find i(Vcell_on)  at=14n
meas tran ioff_000 find i(Vcell_off) at=8n
meas tran ioff_010 find i(Vcell_off) at=9n
meas tran ioff_020 find i(Vcell_off) at=10n
meas tran ioff_030 find i(Vcell_off) at=11n
meas tran ioff_040 find i(Vcell_off) at=12n
meas tran ioff_050 find i(Vcell_off) at=13n
meas tran ioff_060 find i(Vcell_off) at=14n
let cv_step_000_ff = (ion_000 - ioff_000)*cell_scale
let cv_step_010_ff = (ion_010 - ioff_010)*cell_scale
let cv_step_020_ff = (ion_020 - ioff_020)*cell_scale
let cv_step_030_ff = (ion_030 - ioff_030)*cell_scale
let cv_step_040_ff = (ion_040 - ioff_040)*cell_scale
let cv_step_050_ff = (ion_050 - ioff_050)*cell_scale
let cv_step_060_ff = (ion_060 - ioff_060)*cell_scale
let cv_off_030_ff  = ioff_030*cell_scale
print cv_step_000_ff cv_step_010_ff cv_step_020_ff cv_step_030_ff
print cv_step_040_ff cv_step_050_ff cv_step_060_ff cv_off_030_ff

* drivers
meas tran id_ron_n find i(Vhalf_n) at=8n
meas tran id_ron_p find i(Vhalf_p) at=8n
let r_drive_n_kohm = abs(v(half_n)[0]/id_ron_n)/1e3
let r_drive_p_kohm = abs(v(half_p)[0]/id_ron_p)/1e3
print r_drive_n_kohm r_drive_p_kohm

* one rising edge, after twenty start-up cycles
let tstart = 50p + 20*period - 20p
let tstop  = tstart + tedge + 40p
meas tran q_ref   integ i(v.xref50.vsrc) from=$&tstart to=$&tstop
meas tran q_on30  integ i(v.xon30.vsrc)  from=$&tstart to=$&tstop
meas tran q_off30 integ i(v.xoff30.vsrc) from=$&tstart to=$&tstop
meas tran q_on40  integ i(v.xon40.vsrc)  from=$&tstart to=$&tstop
meas tran q_off40 integ i(v.xoff40.vsrc) from=$&tstart to=$&tstop
meas tran q_on50  integ i(v.xon50.vsrc)  from=$&tstart to=$&tstop
meas tran q_off50 integ i(v.xoff50.vsrc) from=$&tstart to=$&tstop
meas tran q_on60  integ i(v.xon60.vsrc)  from=$&tstart to=$&tstop
meas tran q_off60 integ i(v.xoff60.vsrc) from=$&tstart to=$&tstop

let cref_ff       = -q_ref/0.5*1e15
let on_swing30_ff  = -q_on30/0.3*1e15
let off_swing30_ff = -q_off30/0.3*1e15
let step_swing30_ff = on_swing30_ff - off_swing30_ff
let on_swing40_ff  = -q_on40/0.4*1e15
let off_swing40_ff = -q_off40/0.4*1e15
let on_swing50_ff  = -q_on50/0.5*1e15
let off_swing50_ff = -q_off50/0.5*1e15
let on_swing60_ff  = -q_on60/0.6*1e15
let off_swing60_ff = -q_off60/0.6*1e15
let step_swing40_ff = on_swing40_ff - off_swing40_ff
let step_swing50_ff = on_swing50_ff - off_swing50_ff
let step_swing60_ff = on_swing60_ff - off_swing60_ff
print cref_ff
print on_swing30_ff off_swing30_ff step_swing30_ff
print on_swing40_ff off_swing40_ff step_swing40_ff
print on_swing50_ff off_swing50_ff step_swing50_ff
print on_swing60_ff off_swing60_ff step_swing60_ff

* ideal control levels against the driven cell at 0.4 V
meas tran q_ion40  integ i(v.xion40.vsrc)  from=$&tstart to=$&tstop
meas tran q_ioff40 integ i(v.xioff40.vsrc) from=$&tstart to=$&tstop
let step_ideal40_ff = (q_ioff40 - q_ion40)/0.4*1e15
let drive_ratio40   = step_swing40_ff/step_ideal40_ff
print step_ideal40_ff drive_ratio40

* en_b ripple over one cycle of the 0.4 V swing, on and off
let tcycle = tstart + period
meas tran enb_on_max  max v(xon40.en_b)  from=$&tstart to=$&tcycle
meas tran enb_on_min  min v(xon40.en_b)  from=$&tstart to=$&tcycle
meas tran enb_off_max max v(xoff40.en_b) from=$&tstart to=$&tcycle
meas tran enb_off_min min v(xoff40.en_b) from=$&tstart to=$&tcycle
let enb_on_ripple_mv  = (enb_on_max - enb_on_min)*1e3
let enb_off_ripple_mv = (enb_off_max - enb_off_min)*1e3
print enb_on_ripple_mv enb_off_ripple_mv

* step growth from one swing to the next, negative if not monotonic
let rise_30_40_ff = step_swing40_ff - step_swing30_ff
let rise_40_50_ff = step_swing50_ff - step_swing40_ff
let rise_50_60_ff = step_swing60_ff - step_swing50_ff
print rise_30_40_ff rise_40_50_ff rise_50_60_ff
.endc
.end
