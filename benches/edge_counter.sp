edge_counter bench: count at the top DCO frequency, hold through a restart
* ==============================================================================
* edge_counter.sp     Edge counter count and hold bench
* ==============================================================================
.include header.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Stimulus timing
* ------------------------------------------------------------------------------
* The counter runs on div2's output, fed through the divider clkbuf. enable
* changes near the middle of a high phase of q, where the gate latch is open,
* so exactly the q rising edges between the two changes are counted. The count
* is read 2 ns after the gate closes. restart then holds q low for the 16 ns
* read wait, the count is read again, and q runs again with the gate closed.
.param fdco     = 8g
.param tclk     = {1/fdco}
.param swing    = 0.45
.param edge     = 20p
.param release  = {0.8n + 0.25*tclk}
.param unclear  = {release - 0.2n}
.param open     = {release + 9.7*tclk}
.param close    = {open + 100*tclk}
.param hold     = {close + 2.5n}
.param rerun    = {hold + 16.5n}
.param stop     = {rerun + 2n}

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

* control sources are the inverses of their signals
Vrestart restart_drive vss PWL(0 0 {release} 0 {release+edge} {vdd} {hold} {vdd}
+                              {hold+edge} 0 {rerun} 0 {rerun+edge} {vdd})
Venable  enable_drive  vss PWL(0 {vdd} {open} {vdd} {open+edge} 0 {close} 0
+                              {close+edge} {vdd})
Vclear   clear_drive   vss PWL(0 0 {unclear} 0 {unclear+edge} {vdd})

* ------------------------------------------------------------------------------
* Clock buffer, divider and logic drivers
* ------------------------------------------------------------------------------
Xbuf       p1 dclk vdd vss  clkbuf
* The operating point failed at ss_cold with the self-biased input started
* at its trip point, so it starts below it and settles from there.
.ic v(xbuf.xin)={0.4*vdd} v(xbuf.slice)={0.4*vdd}
Xdiv2      dclk restart q q_b vdd vss  div2
Xload      q vss vdd restart div div_b vdd vss  div678
Nrst_n     restart  restart_drive  vss  vss  nmos_lvt l=20n nfin=1   $ logic output, one fin
Nrst_p     restart  restart_drive  vdd  vdd  pmos_lvt l=20n nfin=1   $ logic output, one fin
Nenable_n  enable   enable_drive   vss  vss  nmos_lvt l=20n nfin=1   $ logic output, one fin
Nenable_p  enable   enable_drive   vdd  vdd  pmos_lvt l=20n nfin=1   $ logic output, one fin
Nclear_n   clear    clear_drive    vss  vss  nmos_lvt l=20n nfin=1   $ logic output, one fin
Nclear_p   clear    clear_drive    vdd  vdd  pmos_lvt l=20n nfin=1   $ logic output, one fin
Crestart   restart  vss  {0.5f*wire*cfac}
Cenable    enable   vss  {0.5f*wire*cfac}
Cclear     clear    vss  {0.5f*wire*cfac}

* ------------------------------------------------------------------------------
* Counter and its logic load
* ------------------------------------------------------------------------------
Xcounter   q enable clear c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 vdd vss  edge_counter
Nload0_n   load0   c0   vss  vss  nmos_lvt l=20n nfin=1   $ logic input, one fin
Nload0_p   load0   c0   vdd  vdd  pmos_lvt l=20n nfin=1   $ logic input, one fin
Nload1_n   load1   c1   vss  vss  nmos_lvt l=20n nfin=1   $ logic input, one fin
Nload1_p   load1   c1   vdd  vdd  pmos_lvt l=20n nfin=1   $ logic input, one fin
Nload2_n   load2   c2   vss  vss  nmos_lvt l=20n nfin=1   $ logic input, one fin
Nload2_p   load2   c2   vdd  vdd  pmos_lvt l=20n nfin=1   $ logic input, one fin
Nload3_n   load3   c3   vss  vss  nmos_lvt l=20n nfin=1   $ logic input, one fin
Nload3_p   load3   c3   vdd  vdd  pmos_lvt l=20n nfin=1   $ logic input, one fin
Nload4_n   load4   c4   vss  vss  nmos_lvt l=20n nfin=1   $ logic input, one fin
Nload4_p   load4   c4   vdd  vdd  pmos_lvt l=20n nfin=1   $ logic input, one fin
Nload5_n   load5   c5   vss  vss  nmos_lvt l=20n nfin=1   $ logic input, one fin
Nload5_p   load5   c5   vdd  vdd  pmos_lvt l=20n nfin=1   $ logic input, one fin
Nload6_n   load6   c6   vss  vss  nmos_lvt l=20n nfin=1   $ logic input, one fin
Nload6_p   load6   c6   vdd  vdd  pmos_lvt l=20n nfin=1   $ logic input, one fin
Nload7_n   load7   c7   vss  vss  nmos_lvt l=20n nfin=1   $ logic input, one fin
Nload7_p   load7   c7   vdd  vdd  pmos_lvt l=20n nfin=1   $ logic input, one fin
Nload8_n   load8   c8   vss  vss  nmos_lvt l=20n nfin=1   $ logic input, one fin
Nload8_p   load8   c8   vdd  vdd  pmos_lvt l=20n nfin=1   $ logic input, one fin
Nload9_n   load9   c9   vss  vss  nmos_lvt l=20n nfin=1   $ logic input, one fin
Nload9_p   load9   c9   vdd  vdd  pmos_lvt l=20n nfin=1   $ logic input, one fin
Nload10_n  load10  c10  vss  vss  nmos_lvt l=20n nfin=1   $ logic input, one fin
Nload10_p  load10  c10  vdd  vdd  pmos_lvt l=20n nfin=1   $ logic input, one fin
Nload11_n  load11  c11  vss  vss  nmos_lvt l=20n nfin=1   $ logic input, one fin
Nload11_p  load11  c11  vdd  vdd  pmos_lvt l=20n nfin=1   $ logic input, one fin

.options method=trap
.tran 1p {stop} 0 1p

.control
set noaskquit
run

let vhalf = v(vdd)[0]/2
meas tran t_open  WHEN v(enable)=$&vhalf RISE=1
meas tran t_close WHEN v(enable)=$&vhalf FALL=1
meas tran t_hold  WHEN v(restart)=$&vhalf RISE=1
meas tran t_rerun WHEN v(restart)=$&vhalf FALL=2
let t_early = t_close + 2n
let t_late  = t_rerun - 0.1n
let t_after = t_rerun + 1.8n

* q edges inside the window
meas tran q_first WHEN v(q)=$&vhalf RISE=1 TD=$&t_open
meas tran q_a     WHEN v(q)=$&vhalf RISE=2
meas tran q_b     WHEN v(q)=$&vhalf RISE=12
let q_period = (q_b - q_a)/10
let expected = floor((t_close - q_first)/q_period) + 1
meas tran q_at_open  FIND v(q) AT=$&t_open
meas tran q_at_close FIND v(q) AT=$&t_close

* count 2 ns after the gate closes
meas tran e0 FIND v(c0) AT=$&t_early
meas tran e1 FIND v(c1) AT=$&t_early
meas tran e2 FIND v(c2) AT=$&t_early
meas tran e3 FIND v(c3) AT=$&t_early
meas tran e4 FIND v(c4) AT=$&t_early
meas tran e5 FIND v(c5) AT=$&t_early
meas tran e6 FIND v(c6) AT=$&t_early
meas tran e7 FIND v(c7) AT=$&t_early
meas tran e8 FIND v(c8) AT=$&t_early
meas tran e9 FIND v(c9) AT=$&t_early
meas tran e10 FIND v(c10) AT=$&t_early
meas tran e11 FIND v(c11) AT=$&t_early
let count_early = (e0 gt vhalf)*1 + (e1 gt vhalf)*2 + (e2 gt vhalf)*4 + (e3 gt vhalf)*8 + (e4 gt vhalf)*16 + (e5 gt vhalf)*32 + (e6 gt vhalf)*64 + (e7 gt vhalf)*128 + (e8 gt vhalf)*256 + (e9 gt vhalf)*512 + (e10 gt vhalf)*1024 + (e11 gt vhalf)*2048

* count at the end of the 16 ns restart hold
meas tran h0 FIND v(c0) AT=$&t_late
meas tran h1 FIND v(c1) AT=$&t_late
meas tran h2 FIND v(c2) AT=$&t_late
meas tran h3 FIND v(c3) AT=$&t_late
meas tran h4 FIND v(c4) AT=$&t_late
meas tran h5 FIND v(c5) AT=$&t_late
meas tran h6 FIND v(c6) AT=$&t_late
meas tran h7 FIND v(c7) AT=$&t_late
meas tran h8 FIND v(c8) AT=$&t_late
meas tran h9 FIND v(c9) AT=$&t_late
meas tran h10 FIND v(c10) AT=$&t_late
meas tran h11 FIND v(c11) AT=$&t_late
let count_held = (h0 gt vhalf)*1 + (h1 gt vhalf)*2 + (h2 gt vhalf)*4 + (h3 gt vhalf)*8 + (h4 gt vhalf)*16 + (h5 gt vhalf)*32 + (h6 gt vhalf)*64 + (h7 gt vhalf)*128 + (h8 gt vhalf)*256 + (h9 gt vhalf)*512 + (h10 gt vhalf)*1024 + (h11 gt vhalf)*2048

* count after q runs again with the gate closed
meas tran a0 FIND v(c0) AT=$&t_after
meas tran a1 FIND v(c1) AT=$&t_after
meas tran a2 FIND v(c2) AT=$&t_after
meas tran a3 FIND v(c3) AT=$&t_after
meas tran a4 FIND v(c4) AT=$&t_after
meas tran a5 FIND v(c5) AT=$&t_after
meas tran a6 FIND v(c6) AT=$&t_after
meas tran a7 FIND v(c7) AT=$&t_after
meas tran a8 FIND v(c8) AT=$&t_after
meas tran a9 FIND v(c9) AT=$&t_after
meas tran a10 FIND v(c10) AT=$&t_after
meas tran a11 FIND v(c11) AT=$&t_after
let count_after = (a0 gt vhalf)*1 + (a1 gt vhalf)*2 + (a2 gt vhalf)*4 + (a3 gt vhalf)*8 + (a4 gt vhalf)*16 + (a5 gt vhalf)*32 + (a6 gt vhalf)*64 + (a7 gt vhalf)*128 + (a8 gt vhalf)*256 + (a9 gt vhalf)*512 + (a10 gt vhalf)*1024 + (a11 gt vhalf)*2048

* worst distance of a held bit from the threshold
let margin = vhalf
let margin = min(margin, abs(h0 - vhalf))
let margin = min(margin, abs(h1 - vhalf))
let margin = min(margin, abs(h2 - vhalf))
let margin = min(margin, abs(h3 - vhalf))
let margin = min(margin, abs(h4 - vhalf))
let margin = min(margin, abs(h5 - vhalf))
let margin = min(margin, abs(h6 - vhalf))
let margin = min(margin, abs(h7 - vhalf))
let margin = min(margin, abs(h8 - vhalf))
let margin = min(margin, abs(h9 - vhalf))
let margin = min(margin, abs(h10 - vhalf))
let margin = min(margin, abs(h11 - vhalf))
let margin_mv = margin*1000

* latched enable and gated clock through the hold
meas tran enable_b_min MIN v(xcounter.enable_b) FROM=$&t_hold TO=$&t_rerun
meas tran gated_min    MIN v(xcounter.gated)    FROM=$&t_hold TO=$&t_rerun
meas tran enable_b_end FIND v(xcounter.enable_b) AT=$&t_late

* figures
meas tran clk_a WHEN v(dclk)=$&vhalf RISE=20
meas tran clk_b WHEN v(dclk)=$&vhalf RISE=60
let fdco_ghz = 40e-9/(clk_b - clk_a)
let q_open_high  = q_at_open gt vhalf
let q_close_high = q_at_close gt vhalf
let count_miss = count_early - expected
let hold_change  = count_held - count_early
let rerun_change = count_after - count_early
let enable_b_droop_mv = (v(vdd)[0] - enable_b_min)*1000
let gated_droop_mv    = (v(vdd)[0] - gated_min)*1000
let enable_b_end_mv   = (v(vdd)[0] - enable_b_end)*1000
print fdco_ghz expected count_early count_held count_after margin_mv
print q_open_high q_close_high count_miss hold_change rerun_change
print enable_b_droop_mv enable_b_end_mv gated_droop_mv
.endc

.end
