bias_ref start-up and supply rejection
* ==============================================================================
* bias_ref.sp         Reference start-up and leg current against vdd
* ==============================================================================
.include header.spice
.include cells.spice

Vdd  vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Reference and a unit leg as its load
* ------------------------------------------------------------------------------
Vsettle  settle 0 0
Xref     vbias settle vdd 0 bias_ref
Nleg_top leg_mid vbias vdd     vdd pmos_lvt l=20n nfin=78
Nleg_bot leg     vbias leg_mid vdd pmos_lvt l=20n nfin=622
Vleg     leg 0 0.4

* ------------------------------------------------------------------------------
* Zero-current state
* ------------------------------------------------------------------------------
* The operating point is started from the state that both loops would hold
* without the start-up devices: pmos gates at vdd, nmos gates at vss. It must
* still land on the running state. A transient from that state stalls the
* kit's models at the sense node, so the start is shown this way.
.nodeset v(xref.diode)={vdd} v(xref.dio_mid)={vdd} v(xref.src_mid)={vdd}
.nodeset v(xref.pgate)={vdd} v(xref.pg_mid)={vdd} v(xref.ps_mid)={vdd}
.nodeset v(xref.sense)=0 v(xref.set)=0 v(xref.pdiode)=0 v(xref.ptail)=0
.nodeset v(xref.quiet)=0 v(xref.pquiet)=0 v(xref.kick)={vdd}

.control
op
let set_mv   = v(xref.set)*1e3
let leg_ua   = i(vleg)*1e6
let kick_mv  = v(xref.kick)*1e3
let vsg_mv   = (v(vdd) - v(vbias))*1e3
let ref_ma   = (-i(vdd) - i(vleg))*1e3
print set_mv leg_ua vsg_mv kick_mv ref_ma

* leg current against vdd, 10 mV either side
let vlow  = v(vdd) - 0.01
let vhigh = v(vdd) + 0.01
dc vdd $&vlow $&vhigh 0.01
let leg = i(vleg)
let leg_per_volt = (leg[2] - leg[0])/leg[1]/0.02
print leg_per_volt
.endc

.end
