* ==============================================================================
* rhoquad.sp          Rhoquad top level, analog blocks
* ==============================================================================
* Needs dco.sp and every leaf block. Controls come from rhoquad_ctrl.
* The supply is avdd, because ngspice reads a node past the 99th of an
* instance line as a parameter when the names match, and vdd is one.

.subckt rhoquad
+ ref_in bias0 bias1 bias2 bias3 m0 m1 m2 m3 m4 en0 en1 en2 en3 en4 en5 en6
+ en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21
+ en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36
+ en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51
+ en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 enb0 enb1 enb2
+ enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16
+ enb17 enb18 enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28
+ enb29 enb30 enb31 enb32 enb33 enb34 enb35 enb36 enb37 enb38 enb39 enb40
+ enb41 enb42 enb43 enb44 enb45 enb46 enb47 enb48 enb49 enb50 enb51 enb52
+ enb53 enb54 enb55 enb56 enb57 enb58 enb59 enb60 enb61 enb62 enb63 t0 t1
+ t2 t3 t4 tb0 tb1 tb2 tb3 tb4 div_restart sel0 sel1 cnt_enable cnt_clear
+ chop ref_clk pd_early pd_late clk_i clk_q clk_ib clk_qb dclk c0 c1 c2 c3
+ c4 c5 c6 c7 c8 c9 c10 c11 qec_out settle avdd vss

* ------------------------------------------------------------------------------
* Reference path
* ------------------------------------------------------------------------------
Xrx    ref_in ref_clk avdd vss refrx
Xpd    ref_clk div div_b pd_early pd_late avdd vss bbpd

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
Xdco
+ bias0 bias1 bias2 bias3 m0 m1 m2 m3 m4 en0 en1 en2 en3 en4 en5 en6 en7 en8
+ en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23
+ en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38
+ en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53
+ en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 enb0 enb1 enb2 enb3 enb4
+ enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16 enb17
+ enb18 enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28 enb29
+ enb30 enb31 enb32 enb33 enb34 enb35 enb36 enb37 enb38 enb39 enb40 enb41
+ enb42 enb43 enb44 enb45 enb46 enb47 enb48 enb49 enb50 enb51 enb52 enb53
+ enb54 enb55 enb56 enb57 enb58 enb59 enb60 enb61 enb62 enb63 t0 t1 t2 t3
+ t4 tb0 tb1 tb2 tb3 tb4 p0 p1 p2 p3 n0 n1 n2 n3 vring settle avdd vss
+ dco

* ------------------------------------------------------------------------------
* Clock buffers
* ------------------------------------------------------------------------------
* Every node sees one buffer input, so the ring stays balanced. The buffer on
* p1 feeds the divider and the three on n1, p3 and n3 are dummies.
Xbuf_i  p0 clk_i  avdd vss clkbuf
Xbuf_q  p2 clk_q  avdd vss clkbuf
Xbuf_ib n0 clk_ib avdd vss clkbuf
Xbuf_qb n2 clk_qb avdd vss clkbuf
Xbuf_dv p1 dclk   avdd vss clkbuf
Xbuf_d1 n1 dummy1 avdd vss clkbuf
Xbuf_d2 p3 dummy2 avdd vss clkbuf
Xbuf_d3 n3 dummy3 avdd vss clkbuf

* spine loads
Cspine_i  clk_i  vss {25f*cfac}
Cspine_q  clk_q  vss {25f*cfac}
Cspine_ib clk_ib vss {25f*cfac}
Cspine_qb clk_qb vss {25f*cfac}
Cdummy1   dummy1 vss {0.5f*wire*cfac}
Cdummy2   dummy2 vss {0.5f*wire*cfac}
Cdummy3   dummy3 vss {0.5f*wire*cfac}

* ------------------------------------------------------------------------------
* Dividers and counter
* ------------------------------------------------------------------------------
Xdiv2  dclk div_restart half half_b avdd vss div2
Xdiv   half sel0 sel1 div_restart div div_b avdd vss div678
Xcount half cnt_enable cnt_clear c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 avdd vss
+ edge_counter

* ------------------------------------------------------------------------------
* Quadrature detector
* ------------------------------------------------------------------------------
Xqec   clk_i clk_q clk_ib clk_qb ref_clk chop qec_out avdd vss qec_detect

.ends rhoquad
