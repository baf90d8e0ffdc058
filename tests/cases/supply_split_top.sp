* ==============================================================================
* supply_split_top.sp Resistor stand-in for the rhoquad level
* ==============================================================================
* The instance names are those of rhoquad.sp, with supply_split_dco.sp below.

.subckt rhoquad ref_in avdd vss
Xrx    avdd vss load r=7k           $ refrx
Xpd    avdd vss load r=3.5k
Xdco   p1 vring avdd vss dco
Xbuf_i  avdd vss load r=2k
Xbuf_q  avdd vss load r=2k
Xbuf_ib avdd vss load r=2k
Xbuf_qb avdd vss load r=2k
Xbuf_dv avdd vss load r=1.4k
Xbuf_d1 avdd vss load r=10k
Xbuf_d2 avdd vss load r=10k
Xbuf_d3 avdd vss load r=10k
Xdiv2  avdd vss load r=4.9k
Xdiv   avdd vss load r=2.45k
Xcount avdd
+ vss load r=1.75k
Xqec   avdd vss load r=1.225k
Cspine ref_in vss 25f
.ends rhoquad
