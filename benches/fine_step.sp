* ==============================================================================
* fine_step.sp        Fine-bank frequency step on the DCO
* ==============================================================================
.include header.spice
.include cells.spice
.include $ROOT/spice/dco.sp

.param bias   = 7
.param medium = 16
.param tstep  = 2p
.param tstop  = 10n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* ngspice reads a node past the 99th of an instance line as a parameter when
* the names match, so the supply net is not called vdd here.
Vdd  vdd_dco  0  {vdd}
Vss  vss      0  0

* ------------------------------------------------------------------------------
* Static codes
* ------------------------------------------------------------------------------
Vbias0  bias0  vss  {vdd*(floor(bias/1) - 2*floor(bias/2))}
Vbias1  bias1  vss  {vdd*(floor(bias/2) - 2*floor(bias/4))}
Vbias2  bias2  vss  {vdd*(floor(bias/4) - 2*floor(bias/8))}
Vbias3  bias3  vss  {vdd*(floor(bias/8) - 2*floor(bias/16))}

Vm0  m0  vss  {vdd*(floor(medium/1) - 2*floor(medium/2))}
Vm1  m1  vss  {vdd*(floor(medium/2) - 2*floor(medium/4))}
Vm2  m2  vss  {vdd*(floor(medium/4) - 2*floor(medium/8))}
Vm3  m3  vss  {vdd*(floor(medium/8) - 2*floor(medium/16))}
Vm4  m4  vss  {vdd*(floor(medium/16) - 2*floor(medium/32))}

* bias settle switches open, as in a locked loop
Vsettle  settle  vss  0

* ------------------------------------------------------------------------------
* Fine controls
* ------------------------------------------------------------------------------
* Cells 0 to 7 load the eight nodes in turn and are driven through kit-sized
* inverters like the decoder's latches. Cells 8 to 63 stay off, tied to the
* rails, and the trim sits at its mid code.
.subckt fine_driver in out vdd vss
Nn  out in vss vss nmos_lvt l=20n nfin=2   $ decoder latch output strength
Np  out in vdd vdd pmos_lvt l=20n nfin=2   $ decoder latch output strength
.ends fine_driver

Vset0   set0  vss  0
Vset1   set1  vss  0
Vset2   set2  vss  0
Vset3   set3  vss  0
Vset4   set4  vss  0
Vset5   set5  vss  0
Vset6   set6  vss  0
Vset7   set7  vss  0

Xdrive_b0  set0  enb0  vdd_dco vss fine_driver
Xdrive0    enb0  en0   vdd_dco vss fine_driver
Xdrive_b1  set1  enb1  vdd_dco vss fine_driver
Xdrive1    enb1  en1   vdd_dco vss fine_driver
Xdrive_b2  set2  enb2  vdd_dco vss fine_driver
Xdrive2    enb2  en2   vdd_dco vss fine_driver
Xdrive_b3  set3  enb3  vdd_dco vss fine_driver
Xdrive3    enb3  en3   vdd_dco vss fine_driver
Xdrive_b4  set4  enb4  vdd_dco vss fine_driver
Xdrive4    enb4  en4   vdd_dco vss fine_driver
Xdrive_b5  set5  enb5  vdd_dco vss fine_driver
Xdrive5    enb5  en5   vdd_dco vss fine_driver
Xdrive_b6  set6  enb6  vdd_dco vss fine_driver
Xdrive6    enb6  en6   vdd_dco vss fine_driver
Xdrive_b7  set7  enb7  vdd_dco vss fine_driver
Xdrive7    enb7  en7   vdd_dco vss fine_driver

* ------------------------------------------------------------------------------
* Oscillator and loads
* ------------------------------------------------------------------------------
Xdco bias0 bias1 bias2 bias3 m0 m1 m2 m3 m4 en0 en1 en2 en3 en4 en5 en6 en7 vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss enb0 enb1
+ enb2 enb3 enb4 enb5 enb6 enb7 vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco
+ vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco
+ vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco
+ vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco
+ vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco
+ vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco
+ vdd_dco vdd_dco vdd_dco vdd_dco vdd_dco vss vss vss vss vdd_dco vdd_dco
+ vdd_dco vdd_dco vdd_dco vss p0 p1 p2 p3 n0 n1 n2 n3 vring settle vdd_dco vss dco

Cbuf_p0  p0  vss  3f
Cbuf_p1  p1  vss  3f
Cbuf_p2  p2  vss  3f
Cbuf_p3  p3  vss  3f
Cbuf_n0  n0  vss  3f
Cbuf_n1  n1  vss  3f
Cbuf_n2  n2  vss  3f
Cbuf_n3  n3  vss  3f

* The reference capacitor is set to 0.3 fF in the last run only, so that its
* step checks the sign and scale of the measurement on the same ring.
Cref     p0  vss  1e-21

.ic v(p0)=0 v(n0)=0.45 v(p2)=0 v(n2)=0.45
.ic v(p1)=0.45 v(n1)=0 v(p3)=0.45 v(n3)=0

.csparam vhigh        = {vdd}
.csparam tstep_value  = {tstep}
.csparam tstop_value  = {tstop}
.options method=trap

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Each code is a separate transient from the same start, so that the period
* difference holds only the load step. The period is taken over 16 cycles.
* Every run measures into its own names, because a failed measurement would
* leave the previous run's value in place.
.control
let period = vector(4)

* no cell on
tran $&tstep_value $&tstop_value
meas tran t_start0 when v(p0)=v(n0) rise=8
meas tran t_stop0  when v(p0)=v(n0) rise=24
let period[0] = (t_stop0 - t_start0)/16

* cell 0 on, node p0
alter vset0 dc = $&vhigh
tran $&tstep_value $&tstop_value
meas tran t_start1 when v(p0)=v(n0) rise=8
meas tran t_stop1  when v(p0)=v(n0) rise=24
let period[1] = (t_stop1 - t_start1)/16

* cells 0 to 7 on, one a node
alter vset1 dc = $&vhigh
alter vset2 dc = $&vhigh
alter vset3 dc = $&vhigh
alter vset4 dc = $&vhigh
alter vset5 dc = $&vhigh
alter vset6 dc = $&vhigh
alter vset7 dc = $&vhigh
tran $&tstep_value $&tstop_value
meas tran t_start2 when v(p0)=v(n0) rise=8
meas tran t_stop2  when v(p0)=v(n0) rise=24
let period[2] = (t_stop2 - t_start2)/16

* no cell on, 0.3 fF ideal on p0
alter vset0 dc = 0
alter vset1 dc = 0
alter vset2 dc = 0
alter vset3 dc = 0
alter vset4 dc = 0
alter vset5 dc = 0
alter vset6 dc = 0
alter vset7 dc = 0
alter cref = 0.3e-15
tran $&tstep_value $&tstop_value
meas tran t_start3 when v(p0)=v(n0) rise=8
meas tran t_stop3  when v(p0)=v(n0) rise=24
let period[3] = (t_stop3 - t_start3)/16

* results, positive when the frequency falls
let freq_ghz       = 1e-9/period[0]
let step_pct       = 100*(period[1]/period[0] - 1)
let step8_pct      = 100*(period[2]/period[0] - 1)
let step8_cell_pct = step8_pct/8
let ref_step_pct   = 100*(period[3]/period[0] - 1)
let cell_dc_ff     = 0.3*step_pct/ref_step_pct
print freq_ghz step_pct step8_pct step8_cell_pct ref_step_pct cell_dc_ff
.endc

.end
