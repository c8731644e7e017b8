* Ring DCO

* Ring stage, two main inverters and a cross-coupled keeper pair
.subckt dco_stage inp inn outp outn vdda vss
Nmn1 outp inp vss vss nmos_rvt l=20n nfin=16    $ 16 fins hold the quadrature error under 5 degrees at 3 sigma
Nmp1 outp inp vdda vdda pmos_rvt l=20n nfin=16
Nmn2 outn inn vss vss nmos_rvt l=20n nfin=16
Nmp2 outn inn vdda vdda pmos_rvt l=20n nfin=16
Nkn1 outp outn vss vss nmos_rvt l=20n nfin=8    $ half the main drive locks the pair in antiphase without stalling it
Nkp1 outp outn vdda vdda pmos_rvt l=20n nfin=8
Nkn2 outn outp vss vss nmos_rvt l=20n nfin=8
Nkp2 outn outp vdda vdda pmos_rvt l=20n nfin=8
.ends dco_stage

* Bank slice on one ring node
* Each coarse switch is a PMOS to vdda, gated low by its driver. An off switch leaves
* its local net (wire_cap plus 0.0113 fF junction a fin) in series with the capacitor,
* so each coarse capacitor is sized for an on/off step of exactly 2^k units of
* 0.68 fF, counting that net, which keeps every carry binary. Units, switches and
* drivers scale with the 16-fin ring stages, which keeps the bands where the 8-fin
* ring had them.
.subckt dco_slice node c0 c1 c2 c3 c4 c5
+ h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 h16 h17 h18 h19 h20 h21 h22 h23 h24 h25 h26 h27 h28 h29 h30 h31
+ vdda vss

* Coarse bits
Cb0 node x0 {0.8227f*cap_scale}    $ 1 unit
Nb0 x0 c0 vdda vdda pmos_rvt l=20n nfin=2    $ 2 fins keep the junction small on the LSB
Cxb0 x0 vss {wire_cap}
Cb1 node x1 {1.5149f*cap_scale}    $ 2 units
Nb1 x1 c1 vdda vdda pmos_rvt l=20n nfin=2
Cxb1 x1 vss {wire_cap}
Cb2 node x2 {2.9029f*cap_scale}    $ 4 units
Nb2 x2 c2 vdda vdda pmos_rvt l=20n nfin=4
Cxb2 x2 vss {wire_cap}
Cb3 node x3 {5.6706f*cap_scale}    $ 8 units
Nb3 x3 c3 vdda vdda pmos_rvt l=20n nfin=8
Cxb3 x3 vss {wire_cap}
Cb4 node x4 {11.2013f*cap_scale}    $ 16 units
Nb4 x4 c4 vdda vdda pmos_rvt l=20n nfin=16
Cxb4 x4 vss {wire_cap}
Cb5 node x5 {22.2601f*cap_scale}    $ 32 units
Nb5 x5 c5 vdda vdda pmos_rvt l=20n nfin=32    $ fins scale with weight for an equal RC, 6 ps at tt
Cxb5 x5 vss {wire_cap}

* Fine units
* Each unit is an NMOS capacitor with its gate on the ring node and its source and drain on
* the unit's driver. With the driver low the channel inverts over the top of the node's swing,
* and with it high the device keeps only its overlap, so the step is the device's own and no
* net of the unit floats.
Nf0 h0 node h0 vss nmos_rvt l=20n nfin=3    $ 2 fins leave ss 15% overlap with doubled wire, 4 put its step over 8 MHz
Nf1 h1 node h1 vss nmos_rvt l=20n nfin=3
Nf2 h2 node h2 vss nmos_rvt l=20n nfin=3
Nf3 h3 node h3 vss nmos_rvt l=20n nfin=3
Nf4 h4 node h4 vss nmos_rvt l=20n nfin=3
Nf5 h5 node h5 vss nmos_rvt l=20n nfin=3
Nf6 h6 node h6 vss nmos_rvt l=20n nfin=3
Nf7 h7 node h7 vss nmos_rvt l=20n nfin=3
Nf8 h8 node h8 vss nmos_rvt l=20n nfin=3
Nf9 h9 node h9 vss nmos_rvt l=20n nfin=3
Nf10 h10 node h10 vss nmos_rvt l=20n nfin=3
Nf11 h11 node h11 vss nmos_rvt l=20n nfin=3
Nf12 h12 node h12 vss nmos_rvt l=20n nfin=3
Nf13 h13 node h13 vss nmos_rvt l=20n nfin=3
Nf14 h14 node h14 vss nmos_rvt l=20n nfin=3
Nf15 h15 node h15 vss nmos_rvt l=20n nfin=3
Nf16 h16 node h16 vss nmos_rvt l=20n nfin=3
Nf17 h17 node h17 vss nmos_rvt l=20n nfin=3
Nf18 h18 node h18 vss nmos_rvt l=20n nfin=3
Nf19 h19 node h19 vss nmos_rvt l=20n nfin=3
Nf20 h20 node h20 vss nmos_rvt l=20n nfin=3
Nf21 h21 node h21 vss nmos_rvt l=20n nfin=3
Nf22 h22 node h22 vss nmos_rvt l=20n nfin=3
Nf23 h23 node h23 vss nmos_rvt l=20n nfin=3
Nf24 h24 node h24 vss nmos_rvt l=20n nfin=3
Nf25 h25 node h25 vss nmos_rvt l=20n nfin=3
Nf26 h26 node h26 vss nmos_rvt l=20n nfin=3
Nf27 h27 node h27 vss nmos_rvt l=20n nfin=3
Nf28 h28 node h28 vss nmos_rvt l=20n nfin=3
Nf29 h29 node h29 vss nmos_rvt l=20n nfin=3
Nf30 h30 node h30 vss nmos_rvt l=20n nfin=3
Nf31 h31 node h31 vss nmos_rvt l=20n nfin=3

* Floor
Cfix node vss {7.6f*cap_scale}    $ holds band 0 under 10 GHz and band 63 under 2.7 GHz at ff
.ends dco_slice

* Bank drivers
.subckt dco_driver4 a y vdda vss
Nn y a vss vss nmos_rvt l=20n nfin=4    $ eight 3-fin capacitor channels, toggled at the reference rate by the DSM
Np y a vdda vdda pmos_rvt l=20n nfin=4
Cw y vss {wire_cap}
.ends dco_driver4

.subckt dco_driver8 a y vdda vss
Nn y a vss vss nmos_rvt l=20n nfin=8    $ up to 256 switch fins, static once the band is chosen
Np y a vdda vdda pmos_rvt l=20n nfin=8
Cw y vss {wire_cap}
.ends dco_driver8

.subckt dco band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23
+ fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdda vss

* Ring
* Each inverter drives the node 225 degrees behind its input, so phase k sits
* k times 45 degrees behind ph0 and the twist closes the loop.
Xs0 ph3 ph7 ph0 ph4 vdda vss dco_stage
Xs1 ph0 ph4 ph5 ph1 vdda vss dco_stage
Xs2 ph5 ph1 ph2 ph6 vdda vss dco_stage
Xs3 ph2 ph6 ph7 ph3 vdda vss dco_stage
Cw0 ph0 vss {wire_cap}
Cw1 ph1 vss {wire_cap}
Cw2 ph2 vss {wire_cap}
Cw3 ph3 vss {wire_cap}
Cw4 ph4 vss {wire_cap}
Cw5 ph5 vss {wire_cap}
Cw6 ph6 vss {wire_cap}
Cw7 ph7 vss {wire_cap}

* Drivers
* Their outputs are active low, so a code bit at vdd turns its switches or capacitors on.
Xdb0 band0 bn0 vdda vss dco_driver4
Xdb1 band1 bn1 vdda vss dco_driver4
Xdb2 band2 bn2 vdda vss dco_driver4
Xdb3 band3 bn3 vdda vss dco_driver4
Xdb4 band4 bn4 vdda vss dco_driver8
Xdb5 band5 bn5 vdda vss dco_driver8
Xdf0 fine0 fn0 vdda vss dco_driver4
Xdf1 fine1 fn1 vdda vss dco_driver4
Xdf2 fine2 fn2 vdda vss dco_driver4
Xdf3 fine3 fn3 vdda vss dco_driver4
Xdf4 fine4 fn4 vdda vss dco_driver4
Xdf5 fine5 fn5 vdda vss dco_driver4
Xdf6 fine6 fn6 vdda vss dco_driver4
Xdf7 fine7 fn7 vdda vss dco_driver4
Xdf8 fine8 fn8 vdda vss dco_driver4
Xdf9 fine9 fn9 vdda vss dco_driver4
Xdf10 fine10 fn10 vdda vss dco_driver4
Xdf11 fine11 fn11 vdda vss dco_driver4
Xdf12 fine12 fn12 vdda vss dco_driver4
Xdf13 fine13 fn13 vdda vss dco_driver4
Xdf14 fine14 fn14 vdda vss dco_driver4
Xdf15 fine15 fn15 vdda vss dco_driver4
Xdf16 fine16 fn16 vdda vss dco_driver4
Xdf17 fine17 fn17 vdda vss dco_driver4
Xdf18 fine18 fn18 vdda vss dco_driver4
Xdf19 fine19 fn19 vdda vss dco_driver4
Xdf20 fine20 fn20 vdda vss dco_driver4
Xdf21 fine21 fn21 vdda vss dco_driver4
Xdf22 fine22 fn22 vdda vss dco_driver4
Xdf23 fine23 fn23 vdda vss dco_driver4
Xdf24 fine24 fn24 vdda vss dco_driver4
Xdf25 fine25 fn25 vdda vss dco_driver4
Xdf26 fine26 fn26 vdda vss dco_driver4
Xdf27 fine27 fn27 vdda vss dco_driver4
Xdf28 fine28 fn28 vdda vss dco_driver4
Xdf29 fine29 fn29 vdda vss dco_driver4
Xdf30 fine30 fn30 vdda vss dco_driver4
Xdf31 fine31 fn31 vdda vss dco_driver4

* Banks, one slice a node so that every phase carries the same load
Xk0 ph0 bn0 bn1 bn2 bn3 bn4 bn5
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fn16 fn17 fn18 fn19 fn20 fn21 fn22 fn23 fn24 fn25 fn26 fn27 fn28 fn29 fn30 fn31
+ vdda vss dco_slice
Xk1 ph1 bn0 bn1 bn2 bn3 bn4 bn5
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fn16 fn17 fn18 fn19 fn20 fn21 fn22 fn23 fn24 fn25 fn26 fn27 fn28 fn29 fn30 fn31
+ vdda vss dco_slice
Xk2 ph2 bn0 bn1 bn2 bn3 bn4 bn5
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fn16 fn17 fn18 fn19 fn20 fn21 fn22 fn23 fn24 fn25 fn26 fn27 fn28 fn29 fn30 fn31
+ vdda vss dco_slice
Xk3 ph3 bn0 bn1 bn2 bn3 bn4 bn5
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fn16 fn17 fn18 fn19 fn20 fn21 fn22 fn23 fn24 fn25 fn26 fn27 fn28 fn29 fn30 fn31
+ vdda vss dco_slice
Xk4 ph4 bn0 bn1 bn2 bn3 bn4 bn5
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fn16 fn17 fn18 fn19 fn20 fn21 fn22 fn23 fn24 fn25 fn26 fn27 fn28 fn29 fn30 fn31
+ vdda vss dco_slice
Xk5 ph5 bn0 bn1 bn2 bn3 bn4 bn5
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fn16 fn17 fn18 fn19 fn20 fn21 fn22 fn23 fn24 fn25 fn26 fn27 fn28 fn29 fn30 fn31
+ vdda vss dco_slice
Xk6 ph6 bn0 bn1 bn2 bn3 bn4 bn5
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fn16 fn17 fn18 fn19 fn20 fn21 fn22 fn23 fn24 fn25 fn26 fn27 fn28 fn29 fn30 fn31
+ vdda vss dco_slice
Xk7 ph7 bn0 bn1 bn2 bn3 bn4 bn5
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ fn16 fn17 fn18 fn19 fn20 fn21 fn22 fn23 fn24 fn25 fn26 fn27 fn28 fn29 fn30 fn31
+ vdda vss dco_slice
.ends dco
