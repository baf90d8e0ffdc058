* ==============================================================================
* dco.sp              Four-stage ring oscillator with its tuning banks
* ==============================================================================

.subckt dco bias0 bias1 bias2 bias3 m0 m1 m2 m3 m4 en0 en1 en2 en3 en4 en5 en6
+ en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22
+ en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37
+ en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52
+ en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 enb0 enb1 enb2 enb3
+ enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16
+ enb17 enb18 enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28
+ enb29 enb30 enb31 enb32 enb33 enb34 enb35 enb36 enb37 enb38 enb39 enb40
+ enb41 enb42 enb43 enb44 enb45 enb46 enb47 enb48 enb49 enb50 enb51 enb52
+ enb53 enb54 enb55 enb56 enb57 enb58 enb59 enb60 enb61 enb62 enb63 t0 t1 t2
+ t3 t4 tb0 tb1 tb2 tb3 tb4 p0 p1 p2 p3 n0 n1 n2 n3 vring settle vdd vss

* ------------------------------------------------------------------------------
* Ring supply
* ------------------------------------------------------------------------------
Xref  vbias settle vdd vss bias_ref
Xbias vbias bias0 bias1 bias2 bias3 vring vdd vss bias_array

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
* Stage 3 returns crossed, so the ring has one net inversion. The wire loads of
* the eight nodes and of vring sit in ring_stage and bias_array, which drive
* them.
Xstage0 p0 n0 p1 n1 vring vss ring_stage
Xstage1 p1 n1 p2 n2 vring vss ring_stage
Xstage2 p2 n2 p3 n3 vring vss ring_stage
Xstage3 p3 n3 n0 p0 vring vss ring_stage

* ------------------------------------------------------------------------------
* Medium banks
* ------------------------------------------------------------------------------
Xmedium_p0 p0 m0 m1 m2 m3 m4 vss medium_bank
Xmedium_p1 p1 m0 m1 m2 m3 m4 vss medium_bank
Xmedium_p2 p2 m0 m1 m2 m3 m4 vss medium_bank
Xmedium_p3 p3 m0 m1 m2 m3 m4 vss medium_bank
Xmedium_n0 n0 m0 m1 m2 m3 m4 vss medium_bank
Xmedium_n1 n1 m0 m1 m2 m3 m4 vss medium_bank
Xmedium_n2 n2 m0 m1 m2 m3 m4 vss medium_bank
Xmedium_n3 n3 m0 m1 m2 m3 m4 vss medium_bank

* ------------------------------------------------------------------------------
* Fine bank
* ------------------------------------------------------------------------------
* Column k drives node k in phase order p0 p1 p2 p3 n0 n1 n2 n3, 45 degrees
* apart, so each fine code step loads the next node in turn and no two nodes
* differ by more than one cell.
Xfine0  p0 en0  enb0  vss fine_cell
Xfine1  p1 en1  enb1  vss fine_cell
Xfine2  p2 en2  enb2  vss fine_cell
Xfine3  p3 en3  enb3  vss fine_cell
Xfine4  n0 en4  enb4  vss fine_cell
Xfine5  n1 en5  enb5  vss fine_cell
Xfine6  n2 en6  enb6  vss fine_cell
Xfine7  n3 en7  enb7  vss fine_cell

Xfine8  p0 en8  enb8  vss fine_cell
Xfine9  p1 en9  enb9  vss fine_cell
Xfine10 p2 en10 enb10 vss fine_cell
Xfine11 p3 en11 enb11 vss fine_cell
Xfine12 n0 en12 enb12 vss fine_cell
Xfine13 n1 en13 enb13 vss fine_cell
Xfine14 n2 en14 enb14 vss fine_cell
Xfine15 n3 en15 enb15 vss fine_cell

Xfine16 p0 en16 enb16 vss fine_cell
Xfine17 p1 en17 enb17 vss fine_cell
Xfine18 p2 en18 enb18 vss fine_cell
Xfine19 p3 en19 enb19 vss fine_cell
Xfine20 n0 en20 enb20 vss fine_cell
Xfine21 n1 en21 enb21 vss fine_cell
Xfine22 n2 en22 enb22 vss fine_cell
Xfine23 n3 en23 enb23 vss fine_cell

Xfine24 p0 en24 enb24 vss fine_cell
Xfine25 p1 en25 enb25 vss fine_cell
Xfine26 p2 en26 enb26 vss fine_cell
Xfine27 p3 en27 enb27 vss fine_cell
Xfine28 n0 en28 enb28 vss fine_cell
Xfine29 n1 en29 enb29 vss fine_cell
Xfine30 n2 en30 enb30 vss fine_cell
Xfine31 n3 en31 enb31 vss fine_cell

Xfine32 p0 en32 enb32 vss fine_cell
Xfine33 p1 en33 enb33 vss fine_cell
Xfine34 p2 en34 enb34 vss fine_cell
Xfine35 p3 en35 enb35 vss fine_cell
Xfine36 n0 en36 enb36 vss fine_cell
Xfine37 n1 en37 enb37 vss fine_cell
Xfine38 n2 en38 enb38 vss fine_cell
Xfine39 n3 en39 enb39 vss fine_cell

Xfine40 p0 en40 enb40 vss fine_cell
Xfine41 p1 en41 enb41 vss fine_cell
Xfine42 p2 en42 enb42 vss fine_cell
Xfine43 p3 en43 enb43 vss fine_cell
Xfine44 n0 en44 enb44 vss fine_cell
Xfine45 n1 en45 enb45 vss fine_cell
Xfine46 n2 en46 enb46 vss fine_cell
Xfine47 n3 en47 enb47 vss fine_cell

Xfine48 p0 en48 enb48 vss fine_cell
Xfine49 p1 en49 enb49 vss fine_cell
Xfine50 p2 en50 enb50 vss fine_cell
Xfine51 p3 en51 enb51 vss fine_cell
Xfine52 n0 en52 enb52 vss fine_cell
Xfine53 n1 en53 enb53 vss fine_cell
Xfine54 n2 en54 enb54 vss fine_cell
Xfine55 n3 en55 enb55 vss fine_cell

Xfine56 p0 en56 enb56 vss fine_cell
Xfine57 p1 en57 enb57 vss fine_cell
Xfine58 p2 en58 enb58 vss fine_cell
Xfine59 p3 en59 enb59 vss fine_cell
Xfine60 n0 en60 enb60 vss fine_cell
Xfine61 n1 en61 enb61 vss fine_cell
Xfine62 n2 en62 enb62 vss fine_cell
Xfine63 n3 en63 enb63 vss fine_cell

* ------------------------------------------------------------------------------
* Quadrature trim
* ------------------------------------------------------------------------------
* I and IB take the code and Q and QB its complement, so the trim moves the
* phase of I against Q and leaves the total load unchanged.
Xtrim_i  p0 t0  t1  t2  t3  t4  vss trim_cell
Xtrim_ib n0 t0  t1  t2  t3  t4  vss trim_cell
Xtrim_q  p2 tb0 tb1 tb2 tb3 tb4 vss trim_cell
Xtrim_qb n2 tb0 tb1 tb2 tb3 tb4 vss trim_cell

* Matched dummies held at mid code
Xtrim_d1 p1 vss vss vss vss vdd vss trim_cell
Xtrim_d2 n1 vss vss vss vss vdd vss trim_cell
Xtrim_d3 p3 vss vss vss vss vdd vss trim_cell
Xtrim_d4 n3 vss vss vss vss vdd vss trim_cell

.ends dco
