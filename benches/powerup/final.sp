bias_ref settled leg current, settle switches closed and open
* ==============================================================================
* final.sp            Settled array current at bias code 0
* ==============================================================================
.include header.spice
.include cells.spice

Vdd     vdd     0 {vdd}
Vsettle settle  0 {vdd}
Vbias0  bias0   0 0
Vbias1  bias1   0 0
Vbias2  bias2   0 0
Vbias3  bias3   0 0
Xref    vbias settle vdd 0 bias_ref
Xbias   vbias bias0 bias1 bias2 bias3 vring vdd 0 bias_array
Vring   vring   0 {0.55*vdd}

* from the state that both loops would hold without the start-up devices, as
* in the bias_ref bench
.nodeset v(xref.diode)={vdd} v(xref.dio_mid)={vdd} v(xref.src_mid)={vdd}
.nodeset v(xref.pgate)={vdd} v(xref.pg_mid)={vdd} v(xref.ps_mid)={vdd}
.nodeset v(xref.sense)=0 v(xref.set)=0 v(xref.pdiode)=0 v(xref.ptail)=0
.nodeset v(xref.quiet)=0 v(xref.pquiet)=0 v(xref.kick)={vdd}

.control
op
let closed = i(vring)
print closed
alter vsettle dc=0
op
let open = i(vring)
print open
.endc

.end
