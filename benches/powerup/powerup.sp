bias_ref power-up, bias step and settle release
* ==============================================================================
* powerup.sp          Ring bias from vdd ramp to switch release
* ==============================================================================
.include header.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* settle stays high from the ramp through the bias steps, as reset, the
* bias-settle step and the bias half of the band search hold it, and falls
* before the medium search would start.
.param t_ramp  = 100n
.param t_up    = 4u
.param t_down  = 5u
.param t_open  = 6u
.param t_stop  = 10u
.param edge    = 20p
.param vring_v = {0.55*vdd}

Vdd     vdd     0 PWL(0 0 {t_ramp} {vdd})
Vsettle settle  0 PWL(0 0 {t_ramp} {vdd} {t_open} {vdd} {t_open + edge} 0)

* bias code 0 to 15 and back, every switched leg at once
Vbias0  bias0   0 PWL(0 0 {t_up} 0 {t_up + edge} {vdd} {t_down} {vdd} {t_down + edge} 0)
Vbias1  bias1   0 PWL(0 0 {t_up} 0 {t_up + edge} {vdd} {t_down} {vdd} {t_down + edge} 0)
Vbias2  bias2   0 PWL(0 0 {t_up} 0 {t_up + edge} {vdd} {t_down} {vdd} {t_down + edge} 0)
Vbias3  bias3   0 PWL(0 0 {t_up} 0 {t_up + edge} {vdd} {t_down} {vdd} {t_down + edge} 0)

* ------------------------------------------------------------------------------
* Reference and the whole array as its load
* ------------------------------------------------------------------------------
* The ring is replaced by a source at its running vring, so the array's
* current is the legs' own.
Xref    vbias settle vdd 0 bias_ref
Xbias   vbias bias0 bias1 bias2 bias3 vring vdd 0 bias_array
Vring   vring   0 PWL(0 0 {t_ramp} {vring_v})

.options method=gear
.tran 1n {t_stop} 0 2n

.control
set wr_singlescale
set wr_vecnames
run
let leg = i(vring)
wrdata powerup.txt v(vdd) v(settle) v(bias0) leg v(xref.quiet) v(xref.pquiet)
rusage tranpoints
.endc

.end
