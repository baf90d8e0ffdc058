* ==============================================================================
* blocks.sp           Behavioural DCO, divider and bang-bang detector
* ==============================================================================
* The DCO keeps its excess phase as a time in picoseconds on node excess, the
* integral of its relative frequency error against fnom. Integrating the small
* error instead of the whole phase keeps the 800 ns run within the solver's
* tolerances to well below a picosecond. The phase holds until run rises, so
* that the run starts from the preset code rather than the code the bridges
* show before the logic's first edge.

* ------------------------------------------------------------------------------
* DCO, f = f0 * (1 - step * cells)
* ------------------------------------------------------------------------------
.subckt dco_model
+ en0 en1 en2 en3 en4 en5 en6 en7
+ en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23
+ en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39
+ en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55
+ en56 en57 en58 en59 en60 en61 en62 en63
+ out excess run vdd
+ params: fnom=3.5g step=2e-4 lock_code=32

* active cells
Bcells cells 0 V = (
+ v(en0) + v(en1) + v(en2) + v(en3) + v(en4) + v(en5) + v(en6) + v(en7) +
+ v(en8) + v(en9) + v(en10) + v(en11) + v(en12) + v(en13) + v(en14) + v(en15) +
+ v(en16) + v(en17) + v(en18) + v(en19) + v(en20) + v(en21) + v(en22) + v(en23) +
+ v(en24) + v(en25) + v(en26) + v(en27) + v(en28) + v(en29) + v(en30) + v(en31) +
+ v(en32) + v(en33) + v(en34) + v(en35) + v(en36) + v(en37) + v(en38) + v(en39) +
+ v(en40) + v(en41) + v(en42) + v(en43) + v(en44) + v(en45) + v(en46) + v(en47) +
+ v(en48) + v(en49) + v(en50) + v(en51) + v(en52) + v(en53) + v(en54) + v(en55) +
+ v(en56) + v(en57) + v(en58) + v(en59) + v(en60) + v(en61) + v(en62) + v(en63)
+ ) / max(v(vdd), 1e-3)

* excess phase integrator, 1 pF so that its voltage reads picoseconds
Bphase 0 excess I = (v(run) > v(vdd) / 2) * ((1 - step * v(cells)) / (1 - step * lock_code) - 1)
Cphase excess 0 1p
Rphase excess 0 1e18

* sine at the running phase
Bout out 0 V = v(vdd) / 2 * (1 + sin(2 * pi * fnom * (time + v(excess) * 1e-12)))
.ends dco_model

* ------------------------------------------------------------------------------
* Divider, rising edges where the divided phase is whole
* ------------------------------------------------------------------------------
* It counts the DCO phase held on excess rather than DCO edges, so its edges
* carry no time-step jitter. t0 aligns the edges with the locked reference.
.subckt divider_model excess div vdd params: fnom=3.5g ratio=14 t0=0
Bdiv div 0 V = v(vdd) / 2 * (1 + tanh(8 * sin(2 * pi * fnom / ratio * (time - t0 + v(excess) * 1e-12))))
.ends divider_model

* ------------------------------------------------------------------------------
* Bang-bang detector, early when div is high at the reference edge
* ------------------------------------------------------------------------------
* The reference bridge fires on a time point that lies on the reference edge's
* mid-swing breakpoint, and it is held 1 fs behind the data bridge. A divider
* edge up to that time point then reads early and a later one late, so the
* detector adds no jitter of its own.
.subckt bbpd_model ref div pd_early vdd
.model ref_bridge  adc_bridge in_low={0.4999*vdd} in_high={0.4999*vdd} rise_delay=1.001p fall_delay=1.001p
.model data_bridge adc_bridge in_low={0.5*vdd}    in_high={0.5*vdd}    rise_delay=1p     fall_delay=1p
.model sampler     d_dff      clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
Aref  [ref] [ref_digital] ref_bridge
Adata [div] [div_digital] data_bridge
Aflop div_digital ref_digital NULL NULL pd_early NULL sampler
.ends bbpd_model
