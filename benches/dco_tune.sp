DCO tuning bench
* ==============================================================================
* dco_tune.sp         DCO frequency and current at one code set
* ==============================================================================
.include header.spice
.include cells.spice
.include $ROOT/spice/dco.sp

.param bias   = 7
.param medium = 16
.param fine   = 32
.param trim   = 16
.param tstep  = 3p
.param tstop  = 20n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* ngspice turns a node past the 99th of an instance line into a parameter when
* the names match, so the supply net must not be called vdd here.
Vdd vdd_dco 0 {vdd}
Vss vss     0 0

* ------------------------------------------------------------------------------
* Static codes
* ------------------------------------------------------------------------------
Vbias0  bias0  vss {vdd*(floor(bias/1) - 2*floor(bias/2))}
Vbias1  bias1  vss {vdd*(floor(bias/2) - 2*floor(bias/4))}
Vbias2  bias2  vss {vdd*(floor(bias/4) - 2*floor(bias/8))}
Vbias3  bias3  vss {vdd*(floor(bias/8) - 2*floor(bias/16))}

Vm0  m0  vss {vdd*(floor(medium/1) - 2*floor(medium/2))}
Vm1  m1  vss {vdd*(floor(medium/2) - 2*floor(medium/4))}
Vm2  m2  vss {vdd*(floor(medium/4) - 2*floor(medium/8))}
Vm3  m3  vss {vdd*(floor(medium/8) - 2*floor(medium/16))}
Vm4  m4  vss {vdd*(floor(medium/16) - 2*floor(medium/32))}

* bias settle switches open, as in a locked loop
Vsettle settle vss 0

Vt0  t0  vss {vdd*(floor(trim/1) - 2*floor(trim/2))}
Vt1  t1  vss {vdd*(floor(trim/2) - 2*floor(trim/4))}
Vt2  t2  vss {vdd*(floor(trim/4) - 2*floor(trim/8))}
Vt3  t3  vss {vdd*(floor(trim/8) - 2*floor(trim/16))}
Vt4  t4  vss {vdd*(floor(trim/16) - 2*floor(trim/32))}
Vtb0  tb0  vss {vdd*(1 - (floor(trim/1) - 2*floor(trim/2)))}
Vtb1  tb1  vss {vdd*(1 - (floor(trim/2) - 2*floor(trim/4)))}
Vtb2  tb2  vss {vdd*(1 - (floor(trim/4) - 2*floor(trim/8)))}
Vtb3  tb3  vss {vdd*(1 - (floor(trim/8) - 2*floor(trim/16)))}
Vtb4  tb4  vss {vdd*(1 - (floor(trim/16) - 2*floor(trim/32)))}

* Cells below the fine code are on
Ven0   en0   vss {fine > 0 ? vdd : 0}
Venb0  enb0  vss {fine > 0 ? 0 : vdd}
Ven1   en1   vss {fine > 1 ? vdd : 0}
Venb1  enb1  vss {fine > 1 ? 0 : vdd}
Ven2   en2   vss {fine > 2 ? vdd : 0}
Venb2  enb2  vss {fine > 2 ? 0 : vdd}
Ven3   en3   vss {fine > 3 ? vdd : 0}
Venb3  enb3  vss {fine > 3 ? 0 : vdd}
Ven4   en4   vss {fine > 4 ? vdd : 0}
Venb4  enb4  vss {fine > 4 ? 0 : vdd}
Ven5   en5   vss {fine > 5 ? vdd : 0}
Venb5  enb5  vss {fine > 5 ? 0 : vdd}
Ven6   en6   vss {fine > 6 ? vdd : 0}
Venb6  enb6  vss {fine > 6 ? 0 : vdd}
Ven7   en7   vss {fine > 7 ? vdd : 0}
Venb7  enb7  vss {fine > 7 ? 0 : vdd}
Ven8   en8   vss {fine > 8 ? vdd : 0}
Venb8  enb8  vss {fine > 8 ? 0 : vdd}
Ven9   en9   vss {fine > 9 ? vdd : 0}
Venb9  enb9  vss {fine > 9 ? 0 : vdd}
Ven10  en10  vss {fine > 10 ? vdd : 0}
Venb10 enb10 vss {fine > 10 ? 0 : vdd}
Ven11  en11  vss {fine > 11 ? vdd : 0}
Venb11 enb11 vss {fine > 11 ? 0 : vdd}
Ven12  en12  vss {fine > 12 ? vdd : 0}
Venb12 enb12 vss {fine > 12 ? 0 : vdd}
Ven13  en13  vss {fine > 13 ? vdd : 0}
Venb13 enb13 vss {fine > 13 ? 0 : vdd}
Ven14  en14  vss {fine > 14 ? vdd : 0}
Venb14 enb14 vss {fine > 14 ? 0 : vdd}
Ven15  en15  vss {fine > 15 ? vdd : 0}
Venb15 enb15 vss {fine > 15 ? 0 : vdd}
Ven16  en16  vss {fine > 16 ? vdd : 0}
Venb16 enb16 vss {fine > 16 ? 0 : vdd}
Ven17  en17  vss {fine > 17 ? vdd : 0}
Venb17 enb17 vss {fine > 17 ? 0 : vdd}
Ven18  en18  vss {fine > 18 ? vdd : 0}
Venb18 enb18 vss {fine > 18 ? 0 : vdd}
Ven19  en19  vss {fine > 19 ? vdd : 0}
Venb19 enb19 vss {fine > 19 ? 0 : vdd}
Ven20  en20  vss {fine > 20 ? vdd : 0}
Venb20 enb20 vss {fine > 20 ? 0 : vdd}
Ven21  en21  vss {fine > 21 ? vdd : 0}
Venb21 enb21 vss {fine > 21 ? 0 : vdd}
Ven22  en22  vss {fine > 22 ? vdd : 0}
Venb22 enb22 vss {fine > 22 ? 0 : vdd}
Ven23  en23  vss {fine > 23 ? vdd : 0}
Venb23 enb23 vss {fine > 23 ? 0 : vdd}
Ven24  en24  vss {fine > 24 ? vdd : 0}
Venb24 enb24 vss {fine > 24 ? 0 : vdd}
Ven25  en25  vss {fine > 25 ? vdd : 0}
Venb25 enb25 vss {fine > 25 ? 0 : vdd}
Ven26  en26  vss {fine > 26 ? vdd : 0}
Venb26 enb26 vss {fine > 26 ? 0 : vdd}
Ven27  en27  vss {fine > 27 ? vdd : 0}
Venb27 enb27 vss {fine > 27 ? 0 : vdd}
Ven28  en28  vss {fine > 28 ? vdd : 0}
Venb28 enb28 vss {fine > 28 ? 0 : vdd}
Ven29  en29  vss {fine > 29 ? vdd : 0}
Venb29 enb29 vss {fine > 29 ? 0 : vdd}
Ven30  en30  vss {fine > 30 ? vdd : 0}
Venb30 enb30 vss {fine > 30 ? 0 : vdd}
Ven31  en31  vss {fine > 31 ? vdd : 0}
Venb31 enb31 vss {fine > 31 ? 0 : vdd}
Ven32  en32  vss {fine > 32 ? vdd : 0}
Venb32 enb32 vss {fine > 32 ? 0 : vdd}
Ven33  en33  vss {fine > 33 ? vdd : 0}
Venb33 enb33 vss {fine > 33 ? 0 : vdd}
Ven34  en34  vss {fine > 34 ? vdd : 0}
Venb34 enb34 vss {fine > 34 ? 0 : vdd}
Ven35  en35  vss {fine > 35 ? vdd : 0}
Venb35 enb35 vss {fine > 35 ? 0 : vdd}
Ven36  en36  vss {fine > 36 ? vdd : 0}
Venb36 enb36 vss {fine > 36 ? 0 : vdd}
Ven37  en37  vss {fine > 37 ? vdd : 0}
Venb37 enb37 vss {fine > 37 ? 0 : vdd}
Ven38  en38  vss {fine > 38 ? vdd : 0}
Venb38 enb38 vss {fine > 38 ? 0 : vdd}
Ven39  en39  vss {fine > 39 ? vdd : 0}
Venb39 enb39 vss {fine > 39 ? 0 : vdd}
Ven40  en40  vss {fine > 40 ? vdd : 0}
Venb40 enb40 vss {fine > 40 ? 0 : vdd}
Ven41  en41  vss {fine > 41 ? vdd : 0}
Venb41 enb41 vss {fine > 41 ? 0 : vdd}
Ven42  en42  vss {fine > 42 ? vdd : 0}
Venb42 enb42 vss {fine > 42 ? 0 : vdd}
Ven43  en43  vss {fine > 43 ? vdd : 0}
Venb43 enb43 vss {fine > 43 ? 0 : vdd}
Ven44  en44  vss {fine > 44 ? vdd : 0}
Venb44 enb44 vss {fine > 44 ? 0 : vdd}
Ven45  en45  vss {fine > 45 ? vdd : 0}
Venb45 enb45 vss {fine > 45 ? 0 : vdd}
Ven46  en46  vss {fine > 46 ? vdd : 0}
Venb46 enb46 vss {fine > 46 ? 0 : vdd}
Ven47  en47  vss {fine > 47 ? vdd : 0}
Venb47 enb47 vss {fine > 47 ? 0 : vdd}
Ven48  en48  vss {fine > 48 ? vdd : 0}
Venb48 enb48 vss {fine > 48 ? 0 : vdd}
Ven49  en49  vss {fine > 49 ? vdd : 0}
Venb49 enb49 vss {fine > 49 ? 0 : vdd}
Ven50  en50  vss {fine > 50 ? vdd : 0}
Venb50 enb50 vss {fine > 50 ? 0 : vdd}
Ven51  en51  vss {fine > 51 ? vdd : 0}
Venb51 enb51 vss {fine > 51 ? 0 : vdd}
Ven52  en52  vss {fine > 52 ? vdd : 0}
Venb52 enb52 vss {fine > 52 ? 0 : vdd}
Ven53  en53  vss {fine > 53 ? vdd : 0}
Venb53 enb53 vss {fine > 53 ? 0 : vdd}
Ven54  en54  vss {fine > 54 ? vdd : 0}
Venb54 enb54 vss {fine > 54 ? 0 : vdd}
Ven55  en55  vss {fine > 55 ? vdd : 0}
Venb55 enb55 vss {fine > 55 ? 0 : vdd}
Ven56  en56  vss {fine > 56 ? vdd : 0}
Venb56 enb56 vss {fine > 56 ? 0 : vdd}
Ven57  en57  vss {fine > 57 ? vdd : 0}
Venb57 enb57 vss {fine > 57 ? 0 : vdd}
Ven58  en58  vss {fine > 58 ? vdd : 0}
Venb58 enb58 vss {fine > 58 ? 0 : vdd}
Ven59  en59  vss {fine > 59 ? vdd : 0}
Venb59 enb59 vss {fine > 59 ? 0 : vdd}
Ven60  en60  vss {fine > 60 ? vdd : 0}
Venb60 enb60 vss {fine > 60 ? 0 : vdd}
Ven61  en61  vss {fine > 61 ? vdd : 0}
Venb61 enb61 vss {fine > 61 ? 0 : vdd}
Ven62  en62  vss {fine > 62 ? vdd : 0}
Venb62 enb62 vss {fine > 62 ? 0 : vdd}
Ven63  en63  vss {fine > 63 ? vdd : 0}
Venb63 enb63 vss {fine > 63 ? 0 : vdd}

* ------------------------------------------------------------------------------
* Oscillator and buffer loads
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
+ enb54 enb55 enb56 enb57 enb58 enb59 enb60 enb61 enb62 enb63 t0 t1 t2 t3 t4
+ tb0 tb1 tb2 tb3 tb4 p0 p1 p2 p3 n0 n1 n2 n3 vring settle vdd_dco vss dco

* Buffer input loads
Cbuf_p0 p0 vss 3f
Cbuf_p1 p1 vss 3f
Cbuf_p2 p2 vss 3f
Cbuf_p3 p3 vss 3f
Cbuf_n0 n0 vss 3f
Cbuf_n1 n1 vss 3f
Cbuf_n2 n2 vss 3f
Cbuf_n3 n3 vss 3f

* ------------------------------------------------------------------------------
* Latched start
* ------------------------------------------------------------------------------
* Each p node starts equal to its n node, in a static state of the loop of
* eight inverters, so the cross-coupled pairs alone must start the ring.
.ic v(p0)=0 v(n0)=0 v(p2)=0 v(n2)=0
.ic v(p1)=0.45 v(n1)=0.45 v(p3)=0.45 v(n3)=0.45

* ------------------------------------------------------------------------------
* Transient and measurements
* ------------------------------------------------------------------------------
* KLU settles the operating point under the latched start. The default solver
* left one leg gate above vdd at bias code 12.
.options method=trap klu
.tran {tstep} {tstop} 0 {tstep}

.control
run
meas tran t_start when v(p0)=v(n0) rise=8
meas tran t_stop  when v(p0)=v(n0) rise=24
meas tran idd     avg i(Vdd) from=t_start to=t_stop
meas tran vring_v avg v(vring) from=t_start to=t_stop
let freq_ghz = 16/(t_stop - t_start)/1e9
let idd_ma   = -idd*1e3
print freq_ghz idd_ma vring_v
.endc

.end
