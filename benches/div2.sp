div2 bench: toggle at the top DCO frequency through the divider clkbuf
* ==============================================================================
* div2.sp             Divide-by-2 toggle and restart bench
* ==============================================================================
.include header.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Stimulus timing
* ------------------------------------------------------------------------------
* The second release falls half a clock period later in the cycle than the
* first, so restart is released once in each dclk phase.
.param fdco    = 8g
.param tclk    = {1/fdco}
.param swing   = 0.45
.param edge    = 20p
.param release = 1.0n
.param rehold  = {release + 24*tclk}
.param second  = {release + 32.5*tclk}
.param stop    = {second + 24*tclk}

* ------------------------------------------------------------------------------
* Supply and sources
* ------------------------------------------------------------------------------
Vsupply  vdd  0  {vdd}
Vground  vss  0  0

* Ring node p1 as a sine about the middle of its swing, so the coupled input
* of the clkbuf starts settled.
Vring    ring_drive vss  SIN({swing/2} {swing/2} {fdco})
Rring    ring_drive p1   300
Cp1      p1         vss  {0.5f*wire*cfac}

* restart source is the inverse of restart
Vrestart restart_drive vss PWL(0 0 {release} 0 {release+edge} {vdd} {rehold} {vdd}
+                              {rehold+edge} 0 {second} 0 {second+edge} {vdd})

* ------------------------------------------------------------------------------
* Clock buffer, restart driver
* ------------------------------------------------------------------------------
Xbuf       p1 dclk vdd vss  clkbuf
* The operating point failed at ss_cold with the self-biased input started
* at its trip point, so it starts below it and settles from there.
.ic v(xbuf.xin)={0.4*vdd} v(xbuf.slice)={0.4*vdd}
Nrst_n     restart  restart_drive  vss  vss  nmos_lvt l=20n nfin=1   $ logic output, one fin
Nrst_p     restart  restart_drive  vdd  vdd  pmos_lvt l=20n nfin=1   $ logic output, one fin
Crestart   restart  vss  {0.5f*wire*cfac}

* ------------------------------------------------------------------------------
* Divider and its loads
* ------------------------------------------------------------------------------
* q drives the divide-by-8 and the edge counter, both on the same restart as
* in the loop. The counter gate is open.
Xdut       dclk restart q q_b vdd vss  div2
Xload      q vss vdd restart div div_b vdd vss  div678
Xcount     q vdd restart c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 vdd vss  edge_counter

.options method=trap
.tran 1p {stop} 0 1p

.control
set noaskquit
run

let vhalf = v(vdd)[0]/2
meas tran t_first  WHEN v(restart)=$&vhalf FALL=1
meas tran t_second WHEN v(restart)=$&vhalf FALL=2
meas tran t_rehold WHEN v(restart)=$&vhalf RISE=1

* source period at dclk over 16 cycles
meas tran clk_a WHEN v(dclk)=$&vhalf RISE=4
meas tran clk_b WHEN v(dclk)=$&vhalf RISE=20
let clk_period = (clk_b - clk_a)/16

* held state
meas tran q_held_first  MAX v(q) FROM=0.5n TO=$&t_first
meas tran q_held_second MAX v(q) FROM=$&t_rehold+0.3n TO=$&t_second
meas tran clk_at_first  FIND v(dclk) AT=$&t_first
meas tran clk_at_second FIND v(dclk) AT=$&t_second

* first q edge and dclk edge after each release
meas tran first_q   WHEN v(q)=$&vhalf RISE=1 TD=$&t_first
meas tran first_clk WHEN v(dclk)=$&vhalf RISE=1 TD=$&t_first
meas tran second_q   WHEN v(q)=$&vhalf RISE=1 TD=$&t_second
meas tran second_clk WHEN v(dclk)=$&vhalf RISE=1 TD=$&t_second

* q period over 10 cycles after each release
meas tran first_qa  WHEN v(q)=$&vhalf RISE=2 TD=$&t_first
meas tran first_qb  WHEN v(q)=$&vhalf RISE=12 TD=$&t_first
meas tran second_qa WHEN v(q)=$&vhalf RISE=2 TD=$&t_second
meas tran second_qb WHEN v(q)=$&vhalf RISE=12 TD=$&t_second

* first div rise of the divide-by-8
meas tran first_div WHEN v(div)=$&vhalf RISE=1 TD=$&t_first

* figures
let fdco_ghz = 1e-9/clk_period
let q_held_max_mv = max(q_held_first, q_held_second)*1000
let phase_first  = clk_at_first gt vhalf
let phase_second = clk_at_second gt vhalf
let restart_edges_first  = floor((first_q - first_clk)/clk_period + 0.5) + 1
let restart_edges_second = floor((second_q - second_clk)/clk_period + 0.5) + 1
let clk_to_q_ps = (first_q - first_clk)*1e12
let chain_edges = floor((first_div - first_clk)/clk_period + 0.5) + 1
let period_ratio_first  = (first_qb - first_qa)/(10*clk_period)
let period_ratio_second = (second_qb - second_qa)/(10*clk_period)
print fdco_ghz q_held_max_mv phase_first phase_second
print restart_edges_first restart_edges_second clk_to_q_ps chain_edges
print period_ratio_first period_ratio_second
.endc

.end
