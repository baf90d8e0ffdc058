* ==============================================================================
* supply_split_dco.sp Resistor stand-in for the dco level
* ==============================================================================
* The instance names are those of dco.sp and every block is a resistor load
* of its own value, so each block's power is known exactly.

.subckt load vdd vss r=1k
R1 vdd vss {r}
.ends load

.subckt array vring vdd vss
Rdrop  vdd vring 50
Rbleed vdd vss   4.9k
.ends array

.subckt stage vring vss
R1 vring vss 1k
.ends stage

.subckt trim node vdd vss
C1 node vdd 1f
.ends trim

.subckt dco p1 vring vdd vss
Xref  vdd vss load r=70k
Xbias vring vdd vss array
Xstage0 vring vss stage
Xstage1 vring vss stage
Xstage2 vring vss stage
Xstage3 vring vss stage
* dummies, the last one's supply pin after a comment
Xtrim_d1 p1 vdd vss trim
Xtrim_d2 p1 vdd vss trim
Xtrim_d3 p1 vdd vss trim
Xtrim_d4 p1
* supply
+ vdd vss trim
.ends dco
