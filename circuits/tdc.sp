* TDC, 32-stage inverter chain

.subckt tdc early late q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss

* Early input buffer
* The second inverter is a chain stage with a tap's trim, so stage 0 sees the same input edge as the rest.
Nmn_early0 early_b early vss vss nmos_rvt l=20n nfin=1
Nmp_early0 early_b early vdd vdd pmos_rvt l=20n nfin=1
Nmn_early1 tap_in early_b vss vss nmos_rvt l=20n nfin=2
Nmp_early1 tap_in early_b vdd vdd pmos_rvt l=20n nfin=2
Cearly_b early_b vss {wire_cap}
Ctap_in tap_in vss {wire_cap}
Ctrim_in tap_in vss {0.22f*cap_scale}

* Late distribution
* Odd-tap latches close on clock_b falling and even-tap latches on clock rising. Each net carries 32 clocked gates.
Nmn_late0 clock_b late vss vss nmos_rvt l=20n nfin=4
Nmp_late0 clock_b late vdd vdd pmos_rvt l=20n nfin=4
Nmn_late1 clock clock_b vss vss nmos_rvt l=20n nfin=6
Nmp_late1 clock clock_b vdd vdd pmos_rvt l=20n nfin=6
Cclock_b clock_b vss {wire_cap}
Cclock clock vss {wire_cap}

* Delay chain
* Every tap carries the next stage, one latch input, its wire and a 0.22 fF trim, which set about 11 ps a stage at the
* slow corner. The trim follows cap_scale, so the fast corner spans about half a period. Stage 32 is a dummy load.
Nmn_stage0 tap0 tap_in vss vss nmos_rvt l=20n nfin=2
Nmp_stage0 tap0 tap_in vdd vdd pmos_rvt l=20n nfin=2
Ctap0 tap0 vss {wire_cap}
Ctrim0 tap0 vss {0.22f*cap_scale}
Nmn_stage1 tap1 tap0 vss vss nmos_rvt l=20n nfin=2
Nmp_stage1 tap1 tap0 vdd vdd pmos_rvt l=20n nfin=2
Ctap1 tap1 vss {wire_cap}
Ctrim1 tap1 vss {0.22f*cap_scale}
Nmn_stage2 tap2 tap1 vss vss nmos_rvt l=20n nfin=2
Nmp_stage2 tap2 tap1 vdd vdd pmos_rvt l=20n nfin=2
Ctap2 tap2 vss {wire_cap}
Ctrim2 tap2 vss {0.22f*cap_scale}
Nmn_stage3 tap3 tap2 vss vss nmos_rvt l=20n nfin=2
Nmp_stage3 tap3 tap2 vdd vdd pmos_rvt l=20n nfin=2
Ctap3 tap3 vss {wire_cap}
Ctrim3 tap3 vss {0.22f*cap_scale}
Nmn_stage4 tap4 tap3 vss vss nmos_rvt l=20n nfin=2
Nmp_stage4 tap4 tap3 vdd vdd pmos_rvt l=20n nfin=2
Ctap4 tap4 vss {wire_cap}
Ctrim4 tap4 vss {0.22f*cap_scale}
Nmn_stage5 tap5 tap4 vss vss nmos_rvt l=20n nfin=2
Nmp_stage5 tap5 tap4 vdd vdd pmos_rvt l=20n nfin=2
Ctap5 tap5 vss {wire_cap}
Ctrim5 tap5 vss {0.22f*cap_scale}
Nmn_stage6 tap6 tap5 vss vss nmos_rvt l=20n nfin=2
Nmp_stage6 tap6 tap5 vdd vdd pmos_rvt l=20n nfin=2
Ctap6 tap6 vss {wire_cap}
Ctrim6 tap6 vss {0.22f*cap_scale}
Nmn_stage7 tap7 tap6 vss vss nmos_rvt l=20n nfin=2
Nmp_stage7 tap7 tap6 vdd vdd pmos_rvt l=20n nfin=2
Ctap7 tap7 vss {wire_cap}
Ctrim7 tap7 vss {0.22f*cap_scale}
Nmn_stage8 tap8 tap7 vss vss nmos_rvt l=20n nfin=2
Nmp_stage8 tap8 tap7 vdd vdd pmos_rvt l=20n nfin=2
Ctap8 tap8 vss {wire_cap}
Ctrim8 tap8 vss {0.22f*cap_scale}
Nmn_stage9 tap9 tap8 vss vss nmos_rvt l=20n nfin=2
Nmp_stage9 tap9 tap8 vdd vdd pmos_rvt l=20n nfin=2
Ctap9 tap9 vss {wire_cap}
Ctrim9 tap9 vss {0.22f*cap_scale}
Nmn_stage10 tap10 tap9 vss vss nmos_rvt l=20n nfin=2
Nmp_stage10 tap10 tap9 vdd vdd pmos_rvt l=20n nfin=2
Ctap10 tap10 vss {wire_cap}
Ctrim10 tap10 vss {0.22f*cap_scale}
Nmn_stage11 tap11 tap10 vss vss nmos_rvt l=20n nfin=2
Nmp_stage11 tap11 tap10 vdd vdd pmos_rvt l=20n nfin=2
Ctap11 tap11 vss {wire_cap}
Ctrim11 tap11 vss {0.22f*cap_scale}
Nmn_stage12 tap12 tap11 vss vss nmos_rvt l=20n nfin=2
Nmp_stage12 tap12 tap11 vdd vdd pmos_rvt l=20n nfin=2
Ctap12 tap12 vss {wire_cap}
Ctrim12 tap12 vss {0.22f*cap_scale}
Nmn_stage13 tap13 tap12 vss vss nmos_rvt l=20n nfin=2
Nmp_stage13 tap13 tap12 vdd vdd pmos_rvt l=20n nfin=2
Ctap13 tap13 vss {wire_cap}
Ctrim13 tap13 vss {0.22f*cap_scale}
Nmn_stage14 tap14 tap13 vss vss nmos_rvt l=20n nfin=2
Nmp_stage14 tap14 tap13 vdd vdd pmos_rvt l=20n nfin=2
Ctap14 tap14 vss {wire_cap}
Ctrim14 tap14 vss {0.22f*cap_scale}
Nmn_stage15 tap15 tap14 vss vss nmos_rvt l=20n nfin=2
Nmp_stage15 tap15 tap14 vdd vdd pmos_rvt l=20n nfin=2
Ctap15 tap15 vss {wire_cap}
Ctrim15 tap15 vss {0.22f*cap_scale}
Nmn_stage16 tap16 tap15 vss vss nmos_rvt l=20n nfin=2
Nmp_stage16 tap16 tap15 vdd vdd pmos_rvt l=20n nfin=2
Ctap16 tap16 vss {wire_cap}
Ctrim16 tap16 vss {0.22f*cap_scale}
Nmn_stage17 tap17 tap16 vss vss nmos_rvt l=20n nfin=2
Nmp_stage17 tap17 tap16 vdd vdd pmos_rvt l=20n nfin=2
Ctap17 tap17 vss {wire_cap}
Ctrim17 tap17 vss {0.22f*cap_scale}
Nmn_stage18 tap18 tap17 vss vss nmos_rvt l=20n nfin=2
Nmp_stage18 tap18 tap17 vdd vdd pmos_rvt l=20n nfin=2
Ctap18 tap18 vss {wire_cap}
Ctrim18 tap18 vss {0.22f*cap_scale}
Nmn_stage19 tap19 tap18 vss vss nmos_rvt l=20n nfin=2
Nmp_stage19 tap19 tap18 vdd vdd pmos_rvt l=20n nfin=2
Ctap19 tap19 vss {wire_cap}
Ctrim19 tap19 vss {0.22f*cap_scale}
Nmn_stage20 tap20 tap19 vss vss nmos_rvt l=20n nfin=2
Nmp_stage20 tap20 tap19 vdd vdd pmos_rvt l=20n nfin=2
Ctap20 tap20 vss {wire_cap}
Ctrim20 tap20 vss {0.22f*cap_scale}
Nmn_stage21 tap21 tap20 vss vss nmos_rvt l=20n nfin=2
Nmp_stage21 tap21 tap20 vdd vdd pmos_rvt l=20n nfin=2
Ctap21 tap21 vss {wire_cap}
Ctrim21 tap21 vss {0.22f*cap_scale}
Nmn_stage22 tap22 tap21 vss vss nmos_rvt l=20n nfin=2
Nmp_stage22 tap22 tap21 vdd vdd pmos_rvt l=20n nfin=2
Ctap22 tap22 vss {wire_cap}
Ctrim22 tap22 vss {0.22f*cap_scale}
Nmn_stage23 tap23 tap22 vss vss nmos_rvt l=20n nfin=2
Nmp_stage23 tap23 tap22 vdd vdd pmos_rvt l=20n nfin=2
Ctap23 tap23 vss {wire_cap}
Ctrim23 tap23 vss {0.22f*cap_scale}
Nmn_stage24 tap24 tap23 vss vss nmos_rvt l=20n nfin=2
Nmp_stage24 tap24 tap23 vdd vdd pmos_rvt l=20n nfin=2
Ctap24 tap24 vss {wire_cap}
Ctrim24 tap24 vss {0.22f*cap_scale}
Nmn_stage25 tap25 tap24 vss vss nmos_rvt l=20n nfin=2
Nmp_stage25 tap25 tap24 vdd vdd pmos_rvt l=20n nfin=2
Ctap25 tap25 vss {wire_cap}
Ctrim25 tap25 vss {0.22f*cap_scale}
Nmn_stage26 tap26 tap25 vss vss nmos_rvt l=20n nfin=2
Nmp_stage26 tap26 tap25 vdd vdd pmos_rvt l=20n nfin=2
Ctap26 tap26 vss {wire_cap}
Ctrim26 tap26 vss {0.22f*cap_scale}
Nmn_stage27 tap27 tap26 vss vss nmos_rvt l=20n nfin=2
Nmp_stage27 tap27 tap26 vdd vdd pmos_rvt l=20n nfin=2
Ctap27 tap27 vss {wire_cap}
Ctrim27 tap27 vss {0.22f*cap_scale}
Nmn_stage28 tap28 tap27 vss vss nmos_rvt l=20n nfin=2
Nmp_stage28 tap28 tap27 vdd vdd pmos_rvt l=20n nfin=2
Ctap28 tap28 vss {wire_cap}
Ctrim28 tap28 vss {0.22f*cap_scale}
Nmn_stage29 tap29 tap28 vss vss nmos_rvt l=20n nfin=2
Nmp_stage29 tap29 tap28 vdd vdd pmos_rvt l=20n nfin=2
Ctap29 tap29 vss {wire_cap}
Ctrim29 tap29 vss {0.22f*cap_scale}
Nmn_stage30 tap30 tap29 vss vss nmos_rvt l=20n nfin=2
Nmp_stage30 tap30 tap29 vdd vdd pmos_rvt l=20n nfin=2
Ctap30 tap30 vss {wire_cap}
Ctrim30 tap30 vss {0.22f*cap_scale}
Nmn_stage31 tap31 tap30 vss vss nmos_rvt l=20n nfin=2
Nmp_stage31 tap31 tap30 vdd vdd pmos_rvt l=20n nfin=2
Ctap31 tap31 vss {wire_cap}
Ctrim31 tap31 vss {0.22f*cap_scale}

* Dummy stage
Nmn_stage32 tap32 tap31 vss vss nmos_rvt l=20n nfin=2
Nmp_stage32 tap32 tap31 vdd vdd pmos_rvt l=20n nfin=2
Ctap32 tap32 vss {wire_cap}
Ctrim32 tap32 vss {0.22f*cap_scale}

* Latches
* Two single-phase stages, transparent while Late is low. A falling tap gets a latch with clocked PMOS and a rising
* tap one with clocked NMOS, so the tap's move decides the first stage through its stack and the second stage
* finishes the swing after the clock closes. Outputs reach the rails instead of holding a partial level.
* Even taps fall as the edge passes, so their latches add an output inverter to undo the chain's inversion.
* The sample holds dynamically until Late falls, past the read at the reference's falling edge.
* Single-fin devices keep the tap load and the clock load small.

* Latch 0, falling tap, clocked PMOS, inverted
Nmp_data0 data_stack0 tap0 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock0 held0 clock data_stack0 vdd pmos_rvt l=20n nfin=1
Nmn_data0 held0 tap0 vss vss nmos_rvt l=20n nfin=1
Nmp_held0 held_stack0 held0 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store0 stored0 clock held_stack0 vdd pmos_rvt l=20n nfin=1
Nmn_held0 stored0 held0 vss vss nmos_rvt l=20n nfin=1
Nmn_out0 q0 stored0 vss vss nmos_rvt l=20n nfin=1
Nmp_out0 q0 stored0 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack0 data_stack0 vss {wire_cap}
Cheld0 held0 vss {wire_cap}
Cheld_stack0 held_stack0 vss {wire_cap}
Cstored0 stored0 vss {wire_cap}

* Latch 1, rising tap, clocked NMOS
Nmp_data1 held1 tap1 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock1 held1 clock_b data_stack1 vss nmos_rvt l=20n nfin=1
Nmn_data1 data_stack1 tap1 vss vss nmos_rvt l=20n nfin=1
Nmp_held1 q1 held1 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store1 q1 clock_b held_stack1 vss nmos_rvt l=20n nfin=1
Nmn_held1 held_stack1 held1 vss vss nmos_rvt l=20n nfin=1
Cdata_stack1 data_stack1 vss {wire_cap}
Cheld1 held1 vss {wire_cap}
Cheld_stack1 held_stack1 vss {wire_cap}

* Latch 2, falling tap, clocked PMOS, inverted
Nmp_data2 data_stack2 tap2 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock2 held2 clock data_stack2 vdd pmos_rvt l=20n nfin=1
Nmn_data2 held2 tap2 vss vss nmos_rvt l=20n nfin=1
Nmp_held2 held_stack2 held2 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store2 stored2 clock held_stack2 vdd pmos_rvt l=20n nfin=1
Nmn_held2 stored2 held2 vss vss nmos_rvt l=20n nfin=1
Nmn_out2 q2 stored2 vss vss nmos_rvt l=20n nfin=1
Nmp_out2 q2 stored2 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack2 data_stack2 vss {wire_cap}
Cheld2 held2 vss {wire_cap}
Cheld_stack2 held_stack2 vss {wire_cap}
Cstored2 stored2 vss {wire_cap}

* Latch 3, rising tap, clocked NMOS
Nmp_data3 held3 tap3 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock3 held3 clock_b data_stack3 vss nmos_rvt l=20n nfin=1
Nmn_data3 data_stack3 tap3 vss vss nmos_rvt l=20n nfin=1
Nmp_held3 q3 held3 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store3 q3 clock_b held_stack3 vss nmos_rvt l=20n nfin=1
Nmn_held3 held_stack3 held3 vss vss nmos_rvt l=20n nfin=1
Cdata_stack3 data_stack3 vss {wire_cap}
Cheld3 held3 vss {wire_cap}
Cheld_stack3 held_stack3 vss {wire_cap}

* Latch 4, falling tap, clocked PMOS, inverted
Nmp_data4 data_stack4 tap4 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock4 held4 clock data_stack4 vdd pmos_rvt l=20n nfin=1
Nmn_data4 held4 tap4 vss vss nmos_rvt l=20n nfin=1
Nmp_held4 held_stack4 held4 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store4 stored4 clock held_stack4 vdd pmos_rvt l=20n nfin=1
Nmn_held4 stored4 held4 vss vss nmos_rvt l=20n nfin=1
Nmn_out4 q4 stored4 vss vss nmos_rvt l=20n nfin=1
Nmp_out4 q4 stored4 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack4 data_stack4 vss {wire_cap}
Cheld4 held4 vss {wire_cap}
Cheld_stack4 held_stack4 vss {wire_cap}
Cstored4 stored4 vss {wire_cap}

* Latch 5, rising tap, clocked NMOS
Nmp_data5 held5 tap5 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock5 held5 clock_b data_stack5 vss nmos_rvt l=20n nfin=1
Nmn_data5 data_stack5 tap5 vss vss nmos_rvt l=20n nfin=1
Nmp_held5 q5 held5 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store5 q5 clock_b held_stack5 vss nmos_rvt l=20n nfin=1
Nmn_held5 held_stack5 held5 vss vss nmos_rvt l=20n nfin=1
Cdata_stack5 data_stack5 vss {wire_cap}
Cheld5 held5 vss {wire_cap}
Cheld_stack5 held_stack5 vss {wire_cap}

* Latch 6, falling tap, clocked PMOS, inverted
Nmp_data6 data_stack6 tap6 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock6 held6 clock data_stack6 vdd pmos_rvt l=20n nfin=1
Nmn_data6 held6 tap6 vss vss nmos_rvt l=20n nfin=1
Nmp_held6 held_stack6 held6 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store6 stored6 clock held_stack6 vdd pmos_rvt l=20n nfin=1
Nmn_held6 stored6 held6 vss vss nmos_rvt l=20n nfin=1
Nmn_out6 q6 stored6 vss vss nmos_rvt l=20n nfin=1
Nmp_out6 q6 stored6 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack6 data_stack6 vss {wire_cap}
Cheld6 held6 vss {wire_cap}
Cheld_stack6 held_stack6 vss {wire_cap}
Cstored6 stored6 vss {wire_cap}

* Latch 7, rising tap, clocked NMOS
Nmp_data7 held7 tap7 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock7 held7 clock_b data_stack7 vss nmos_rvt l=20n nfin=1
Nmn_data7 data_stack7 tap7 vss vss nmos_rvt l=20n nfin=1
Nmp_held7 q7 held7 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store7 q7 clock_b held_stack7 vss nmos_rvt l=20n nfin=1
Nmn_held7 held_stack7 held7 vss vss nmos_rvt l=20n nfin=1
Cdata_stack7 data_stack7 vss {wire_cap}
Cheld7 held7 vss {wire_cap}
Cheld_stack7 held_stack7 vss {wire_cap}

* Latch 8, falling tap, clocked PMOS, inverted
Nmp_data8 data_stack8 tap8 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock8 held8 clock data_stack8 vdd pmos_rvt l=20n nfin=1
Nmn_data8 held8 tap8 vss vss nmos_rvt l=20n nfin=1
Nmp_held8 held_stack8 held8 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store8 stored8 clock held_stack8 vdd pmos_rvt l=20n nfin=1
Nmn_held8 stored8 held8 vss vss nmos_rvt l=20n nfin=1
Nmn_out8 q8 stored8 vss vss nmos_rvt l=20n nfin=1
Nmp_out8 q8 stored8 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack8 data_stack8 vss {wire_cap}
Cheld8 held8 vss {wire_cap}
Cheld_stack8 held_stack8 vss {wire_cap}
Cstored8 stored8 vss {wire_cap}

* Latch 9, rising tap, clocked NMOS
Nmp_data9 held9 tap9 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock9 held9 clock_b data_stack9 vss nmos_rvt l=20n nfin=1
Nmn_data9 data_stack9 tap9 vss vss nmos_rvt l=20n nfin=1
Nmp_held9 q9 held9 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store9 q9 clock_b held_stack9 vss nmos_rvt l=20n nfin=1
Nmn_held9 held_stack9 held9 vss vss nmos_rvt l=20n nfin=1
Cdata_stack9 data_stack9 vss {wire_cap}
Cheld9 held9 vss {wire_cap}
Cheld_stack9 held_stack9 vss {wire_cap}

* Latch 10, falling tap, clocked PMOS, inverted
Nmp_data10 data_stack10 tap10 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock10 held10 clock data_stack10 vdd pmos_rvt l=20n nfin=1
Nmn_data10 held10 tap10 vss vss nmos_rvt l=20n nfin=1
Nmp_held10 held_stack10 held10 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store10 stored10 clock held_stack10 vdd pmos_rvt l=20n nfin=1
Nmn_held10 stored10 held10 vss vss nmos_rvt l=20n nfin=1
Nmn_out10 q10 stored10 vss vss nmos_rvt l=20n nfin=1
Nmp_out10 q10 stored10 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack10 data_stack10 vss {wire_cap}
Cheld10 held10 vss {wire_cap}
Cheld_stack10 held_stack10 vss {wire_cap}
Cstored10 stored10 vss {wire_cap}

* Latch 11, rising tap, clocked NMOS
Nmp_data11 held11 tap11 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock11 held11 clock_b data_stack11 vss nmos_rvt l=20n nfin=1
Nmn_data11 data_stack11 tap11 vss vss nmos_rvt l=20n nfin=1
Nmp_held11 q11 held11 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store11 q11 clock_b held_stack11 vss nmos_rvt l=20n nfin=1
Nmn_held11 held_stack11 held11 vss vss nmos_rvt l=20n nfin=1
Cdata_stack11 data_stack11 vss {wire_cap}
Cheld11 held11 vss {wire_cap}
Cheld_stack11 held_stack11 vss {wire_cap}

* Latch 12, falling tap, clocked PMOS, inverted
Nmp_data12 data_stack12 tap12 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock12 held12 clock data_stack12 vdd pmos_rvt l=20n nfin=1
Nmn_data12 held12 tap12 vss vss nmos_rvt l=20n nfin=1
Nmp_held12 held_stack12 held12 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store12 stored12 clock held_stack12 vdd pmos_rvt l=20n nfin=1
Nmn_held12 stored12 held12 vss vss nmos_rvt l=20n nfin=1
Nmn_out12 q12 stored12 vss vss nmos_rvt l=20n nfin=1
Nmp_out12 q12 stored12 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack12 data_stack12 vss {wire_cap}
Cheld12 held12 vss {wire_cap}
Cheld_stack12 held_stack12 vss {wire_cap}
Cstored12 stored12 vss {wire_cap}

* Latch 13, rising tap, clocked NMOS
Nmp_data13 held13 tap13 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock13 held13 clock_b data_stack13 vss nmos_rvt l=20n nfin=1
Nmn_data13 data_stack13 tap13 vss vss nmos_rvt l=20n nfin=1
Nmp_held13 q13 held13 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store13 q13 clock_b held_stack13 vss nmos_rvt l=20n nfin=1
Nmn_held13 held_stack13 held13 vss vss nmos_rvt l=20n nfin=1
Cdata_stack13 data_stack13 vss {wire_cap}
Cheld13 held13 vss {wire_cap}
Cheld_stack13 held_stack13 vss {wire_cap}

* Latch 14, falling tap, clocked PMOS, inverted
Nmp_data14 data_stack14 tap14 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock14 held14 clock data_stack14 vdd pmos_rvt l=20n nfin=1
Nmn_data14 held14 tap14 vss vss nmos_rvt l=20n nfin=1
Nmp_held14 held_stack14 held14 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store14 stored14 clock held_stack14 vdd pmos_rvt l=20n nfin=1
Nmn_held14 stored14 held14 vss vss nmos_rvt l=20n nfin=1
Nmn_out14 q14 stored14 vss vss nmos_rvt l=20n nfin=1
Nmp_out14 q14 stored14 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack14 data_stack14 vss {wire_cap}
Cheld14 held14 vss {wire_cap}
Cheld_stack14 held_stack14 vss {wire_cap}
Cstored14 stored14 vss {wire_cap}

* Latch 15, rising tap, clocked NMOS
Nmp_data15 held15 tap15 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock15 held15 clock_b data_stack15 vss nmos_rvt l=20n nfin=1
Nmn_data15 data_stack15 tap15 vss vss nmos_rvt l=20n nfin=1
Nmp_held15 q15 held15 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store15 q15 clock_b held_stack15 vss nmos_rvt l=20n nfin=1
Nmn_held15 held_stack15 held15 vss vss nmos_rvt l=20n nfin=1
Cdata_stack15 data_stack15 vss {wire_cap}
Cheld15 held15 vss {wire_cap}
Cheld_stack15 held_stack15 vss {wire_cap}

* Latch 16, falling tap, clocked PMOS, inverted
Nmp_data16 data_stack16 tap16 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock16 held16 clock data_stack16 vdd pmos_rvt l=20n nfin=1
Nmn_data16 held16 tap16 vss vss nmos_rvt l=20n nfin=1
Nmp_held16 held_stack16 held16 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store16 stored16 clock held_stack16 vdd pmos_rvt l=20n nfin=1
Nmn_held16 stored16 held16 vss vss nmos_rvt l=20n nfin=1
Nmn_out16 q16 stored16 vss vss nmos_rvt l=20n nfin=1
Nmp_out16 q16 stored16 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack16 data_stack16 vss {wire_cap}
Cheld16 held16 vss {wire_cap}
Cheld_stack16 held_stack16 vss {wire_cap}
Cstored16 stored16 vss {wire_cap}

* Latch 17, rising tap, clocked NMOS
Nmp_data17 held17 tap17 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock17 held17 clock_b data_stack17 vss nmos_rvt l=20n nfin=1
Nmn_data17 data_stack17 tap17 vss vss nmos_rvt l=20n nfin=1
Nmp_held17 q17 held17 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store17 q17 clock_b held_stack17 vss nmos_rvt l=20n nfin=1
Nmn_held17 held_stack17 held17 vss vss nmos_rvt l=20n nfin=1
Cdata_stack17 data_stack17 vss {wire_cap}
Cheld17 held17 vss {wire_cap}
Cheld_stack17 held_stack17 vss {wire_cap}

* Latch 18, falling tap, clocked PMOS, inverted
Nmp_data18 data_stack18 tap18 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock18 held18 clock data_stack18 vdd pmos_rvt l=20n nfin=1
Nmn_data18 held18 tap18 vss vss nmos_rvt l=20n nfin=1
Nmp_held18 held_stack18 held18 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store18 stored18 clock held_stack18 vdd pmos_rvt l=20n nfin=1
Nmn_held18 stored18 held18 vss vss nmos_rvt l=20n nfin=1
Nmn_out18 q18 stored18 vss vss nmos_rvt l=20n nfin=1
Nmp_out18 q18 stored18 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack18 data_stack18 vss {wire_cap}
Cheld18 held18 vss {wire_cap}
Cheld_stack18 held_stack18 vss {wire_cap}
Cstored18 stored18 vss {wire_cap}

* Latch 19, rising tap, clocked NMOS
Nmp_data19 held19 tap19 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock19 held19 clock_b data_stack19 vss nmos_rvt l=20n nfin=1
Nmn_data19 data_stack19 tap19 vss vss nmos_rvt l=20n nfin=1
Nmp_held19 q19 held19 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store19 q19 clock_b held_stack19 vss nmos_rvt l=20n nfin=1
Nmn_held19 held_stack19 held19 vss vss nmos_rvt l=20n nfin=1
Cdata_stack19 data_stack19 vss {wire_cap}
Cheld19 held19 vss {wire_cap}
Cheld_stack19 held_stack19 vss {wire_cap}

* Latch 20, falling tap, clocked PMOS, inverted
Nmp_data20 data_stack20 tap20 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock20 held20 clock data_stack20 vdd pmos_rvt l=20n nfin=1
Nmn_data20 held20 tap20 vss vss nmos_rvt l=20n nfin=1
Nmp_held20 held_stack20 held20 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store20 stored20 clock held_stack20 vdd pmos_rvt l=20n nfin=1
Nmn_held20 stored20 held20 vss vss nmos_rvt l=20n nfin=1
Nmn_out20 q20 stored20 vss vss nmos_rvt l=20n nfin=1
Nmp_out20 q20 stored20 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack20 data_stack20 vss {wire_cap}
Cheld20 held20 vss {wire_cap}
Cheld_stack20 held_stack20 vss {wire_cap}
Cstored20 stored20 vss {wire_cap}

* Latch 21, rising tap, clocked NMOS
Nmp_data21 held21 tap21 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock21 held21 clock_b data_stack21 vss nmos_rvt l=20n nfin=1
Nmn_data21 data_stack21 tap21 vss vss nmos_rvt l=20n nfin=1
Nmp_held21 q21 held21 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store21 q21 clock_b held_stack21 vss nmos_rvt l=20n nfin=1
Nmn_held21 held_stack21 held21 vss vss nmos_rvt l=20n nfin=1
Cdata_stack21 data_stack21 vss {wire_cap}
Cheld21 held21 vss {wire_cap}
Cheld_stack21 held_stack21 vss {wire_cap}

* Latch 22, falling tap, clocked PMOS, inverted
Nmp_data22 data_stack22 tap22 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock22 held22 clock data_stack22 vdd pmos_rvt l=20n nfin=1
Nmn_data22 held22 tap22 vss vss nmos_rvt l=20n nfin=1
Nmp_held22 held_stack22 held22 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store22 stored22 clock held_stack22 vdd pmos_rvt l=20n nfin=1
Nmn_held22 stored22 held22 vss vss nmos_rvt l=20n nfin=1
Nmn_out22 q22 stored22 vss vss nmos_rvt l=20n nfin=1
Nmp_out22 q22 stored22 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack22 data_stack22 vss {wire_cap}
Cheld22 held22 vss {wire_cap}
Cheld_stack22 held_stack22 vss {wire_cap}
Cstored22 stored22 vss {wire_cap}

* Latch 23, rising tap, clocked NMOS
Nmp_data23 held23 tap23 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock23 held23 clock_b data_stack23 vss nmos_rvt l=20n nfin=1
Nmn_data23 data_stack23 tap23 vss vss nmos_rvt l=20n nfin=1
Nmp_held23 q23 held23 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store23 q23 clock_b held_stack23 vss nmos_rvt l=20n nfin=1
Nmn_held23 held_stack23 held23 vss vss nmos_rvt l=20n nfin=1
Cdata_stack23 data_stack23 vss {wire_cap}
Cheld23 held23 vss {wire_cap}
Cheld_stack23 held_stack23 vss {wire_cap}

* Latch 24, falling tap, clocked PMOS, inverted
Nmp_data24 data_stack24 tap24 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock24 held24 clock data_stack24 vdd pmos_rvt l=20n nfin=1
Nmn_data24 held24 tap24 vss vss nmos_rvt l=20n nfin=1
Nmp_held24 held_stack24 held24 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store24 stored24 clock held_stack24 vdd pmos_rvt l=20n nfin=1
Nmn_held24 stored24 held24 vss vss nmos_rvt l=20n nfin=1
Nmn_out24 q24 stored24 vss vss nmos_rvt l=20n nfin=1
Nmp_out24 q24 stored24 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack24 data_stack24 vss {wire_cap}
Cheld24 held24 vss {wire_cap}
Cheld_stack24 held_stack24 vss {wire_cap}
Cstored24 stored24 vss {wire_cap}

* Latch 25, rising tap, clocked NMOS
Nmp_data25 held25 tap25 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock25 held25 clock_b data_stack25 vss nmos_rvt l=20n nfin=1
Nmn_data25 data_stack25 tap25 vss vss nmos_rvt l=20n nfin=1
Nmp_held25 q25 held25 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store25 q25 clock_b held_stack25 vss nmos_rvt l=20n nfin=1
Nmn_held25 held_stack25 held25 vss vss nmos_rvt l=20n nfin=1
Cdata_stack25 data_stack25 vss {wire_cap}
Cheld25 held25 vss {wire_cap}
Cheld_stack25 held_stack25 vss {wire_cap}

* Latch 26, falling tap, clocked PMOS, inverted
Nmp_data26 data_stack26 tap26 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock26 held26 clock data_stack26 vdd pmos_rvt l=20n nfin=1
Nmn_data26 held26 tap26 vss vss nmos_rvt l=20n nfin=1
Nmp_held26 held_stack26 held26 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store26 stored26 clock held_stack26 vdd pmos_rvt l=20n nfin=1
Nmn_held26 stored26 held26 vss vss nmos_rvt l=20n nfin=1
Nmn_out26 q26 stored26 vss vss nmos_rvt l=20n nfin=1
Nmp_out26 q26 stored26 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack26 data_stack26 vss {wire_cap}
Cheld26 held26 vss {wire_cap}
Cheld_stack26 held_stack26 vss {wire_cap}
Cstored26 stored26 vss {wire_cap}

* Latch 27, rising tap, clocked NMOS
Nmp_data27 held27 tap27 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock27 held27 clock_b data_stack27 vss nmos_rvt l=20n nfin=1
Nmn_data27 data_stack27 tap27 vss vss nmos_rvt l=20n nfin=1
Nmp_held27 q27 held27 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store27 q27 clock_b held_stack27 vss nmos_rvt l=20n nfin=1
Nmn_held27 held_stack27 held27 vss vss nmos_rvt l=20n nfin=1
Cdata_stack27 data_stack27 vss {wire_cap}
Cheld27 held27 vss {wire_cap}
Cheld_stack27 held_stack27 vss {wire_cap}

* Latch 28, falling tap, clocked PMOS, inverted
Nmp_data28 data_stack28 tap28 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock28 held28 clock data_stack28 vdd pmos_rvt l=20n nfin=1
Nmn_data28 held28 tap28 vss vss nmos_rvt l=20n nfin=1
Nmp_held28 held_stack28 held28 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store28 stored28 clock held_stack28 vdd pmos_rvt l=20n nfin=1
Nmn_held28 stored28 held28 vss vss nmos_rvt l=20n nfin=1
Nmn_out28 q28 stored28 vss vss nmos_rvt l=20n nfin=1
Nmp_out28 q28 stored28 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack28 data_stack28 vss {wire_cap}
Cheld28 held28 vss {wire_cap}
Cheld_stack28 held_stack28 vss {wire_cap}
Cstored28 stored28 vss {wire_cap}

* Latch 29, rising tap, clocked NMOS
Nmp_data29 held29 tap29 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock29 held29 clock_b data_stack29 vss nmos_rvt l=20n nfin=1
Nmn_data29 data_stack29 tap29 vss vss nmos_rvt l=20n nfin=1
Nmp_held29 q29 held29 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store29 q29 clock_b held_stack29 vss nmos_rvt l=20n nfin=1
Nmn_held29 held_stack29 held29 vss vss nmos_rvt l=20n nfin=1
Cdata_stack29 data_stack29 vss {wire_cap}
Cheld29 held29 vss {wire_cap}
Cheld_stack29 held_stack29 vss {wire_cap}

* Latch 30, falling tap, clocked PMOS, inverted
Nmp_data30 data_stack30 tap30 vdd vdd pmos_rvt l=20n nfin=1
Nmp_clock30 held30 clock data_stack30 vdd pmos_rvt l=20n nfin=1
Nmn_data30 held30 tap30 vss vss nmos_rvt l=20n nfin=1
Nmp_held30 held_stack30 held30 vdd vdd pmos_rvt l=20n nfin=1
Nmp_store30 stored30 clock held_stack30 vdd pmos_rvt l=20n nfin=1
Nmn_held30 stored30 held30 vss vss nmos_rvt l=20n nfin=1
Nmn_out30 q30 stored30 vss vss nmos_rvt l=20n nfin=1
Nmp_out30 q30 stored30 vdd vdd pmos_rvt l=20n nfin=1
Cdata_stack30 data_stack30 vss {wire_cap}
Cheld30 held30 vss {wire_cap}
Cheld_stack30 held_stack30 vss {wire_cap}
Cstored30 stored30 vss {wire_cap}

* Latch 31, rising tap, clocked NMOS
Nmp_data31 held31 tap31 vdd vdd pmos_rvt l=20n nfin=1
Nmn_clock31 held31 clock_b data_stack31 vss nmos_rvt l=20n nfin=1
Nmn_data31 data_stack31 tap31 vss vss nmos_rvt l=20n nfin=1
Nmp_held31 q31 held31 vdd vdd pmos_rvt l=20n nfin=1
Nmn_store31 q31 clock_b held_stack31 vss nmos_rvt l=20n nfin=1
Nmn_held31 held_stack31 held31 vss vss nmos_rvt l=20n nfin=1
Cdata_stack31 data_stack31 vss {wire_cap}
Cheld31 held31 vss {wire_cap}
Cheld_stack31 held_stack31 vss {wire_cap}

.ends tdc
