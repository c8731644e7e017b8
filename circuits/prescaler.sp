* Prescaler: clock gate and TSPC divide-by-8

.subckt prescaler in en out vdd vss

* Enable latch
* A two-stage TSPC latch, transparent while in is low and clocked by in alone, so that with en low no node
* of the block toggles. The held enable can only move while the gate's output is forced low, so a change of
* en inside a clock phase gives no runt pulse.
Nlatch_pen   latch_up   en         vdd        vdd  pmos_rvt l=20n nfin=2   $ en is slow, minimum stack
Nlatch_pin   latch_mid  in         latch_up   vdd  pmos_rvt l=20n nfin=2   $ light load on in
Nlatch_nen   latch_mid  en         vss        vss  nmos_rvt l=20n nfin=2   $ minimum
Nheld_pin    held_up    in         vdd        vdd  pmos_rvt l=20n nfin=2   $ light load on in
Nheld_pmid   held       latch_mid  held_up    vdd  pmos_rvt l=20n nfin=2   $ sets the latch setup time only
Nheld_nmid   held       latch_mid  vss        vss  nmos_rvt l=20n nfin=2   $ minimum

* Clock gate
Ngate_pin    gated_bar  in         vdd        vdd  pmos_rvt l=20n nfin=2   $ rising gated clock is the counted edge
Ngate_pheld  gated_bar  held       vdd        vdd  pmos_rvt l=20n nfin=2   $ static only
Ngate_nin    gated_bar  in         gate_low   vss  nmos_rvt l=20n nfin=4   $ stack of two, fast fall of gated_bar on the counted edge
Ngate_nheld  gate_low   held       vss        vss  nmos_rvt l=20n nfin=4   $ stack of two, fast fall of gated_bar on the counted edge
Ngated_p     gated      gated_bar  vdd        vdd  pmos_rvt l=20n nfin=5   $ counted edge drives eleven fins of stage 1 and a wire
Ngated_n     gated      gated_bar  vss        vss  nmos_rvt l=20n nfin=3   $ drives four clock gates of stage 1 at 10 GHz

* Reset from the held enable
Nreset_p     reset      held       vdd        vdd  pmos_rvt l=20n nfin=1   $ moves with en only
Nreset_n     reset      held       vss        vss  nmos_rvt l=20n nfin=1   $ moves with en only
Nrun_p       run        reset      vdd        vdd  pmos_rvt l=20n nfin=2   $ drives three reset gates
Nrun_n       run        reset      vss        vss  nmos_rvt l=20n nfin=2   $ drives three reset gates

* Stage 1, toggle on the gated clock
Ns1_pd       s1_up      q1         vdd        vdd  pmos_rvt l=20n nfin=3   $ stacked pull-up, must settle in half a 10 GHz period
Ns1_pc       a1         gated      s1_up      vdd  pmos_rvt l=20n nfin=3   $ stacked pull-up, must settle in half a 10 GHz period
Ns1_nd       a1         q1         vss        vss  nmos_rvt l=20n nfin=2   $ single device
Ns1_pre      b1         gated      vdd        vdd  pmos_rvt l=20n nfin=2   $ precharge has the whole low phase
Ns1_na       b1         a1         s1_mid     vss  nmos_rvt l=20n nfin=3   $ stacked evaluate, the fastest path
Ns1_nc       s1_mid     gated      vss        vss  nmos_rvt l=20n nfin=3   $ stacked evaluate, the fastest path
Ns1_pb       q1         b1         vdd        vdd  pmos_rvt l=20n nfin=3   $ drives own feedback and the next clock inverter
Ns1_nc2      q1         gated      s1_low     vss  nmos_rvt l=20n nfin=3   $ stacked pull-down
Ns1_nb       s1_low     b1         vss        vss  nmos_rvt l=20n nfin=3   $ stacked pull-down
* The clock idles low in reset, so q1 floats and one pull-down sets it without a fight.
Ns1_reset    q1         reset      vss        vss  nmos_rvt l=20n nfin=1   $ holds a floating node

* Clock of stages 2 to 4
* Stages 2 to 4 are clocked on the falling edge of the stage before, which makes an up counter. Their clocks
* idle high in reset, so the first edge of in does not ripple through the chain.
Nq1_bar_p    q1_bar     q1         vdd        vdd  pmos_rvt l=20n nfin=4   $ rising q1_bar clocks stage 2 on the eighth edge
Nq1_bar_n    q1_bar     q1         vss        vss  nmos_rvt l=20n nfin=2   $ 5 GHz clock of one stage
Nq2_bar_p    q2_bar     q2         vdd        vdd  pmos_rvt l=20n nfin=5   $ rising q2_bar clocks stages 3 and 4, sixteen fins
Nq2_bar_n    q2_bar     q2         vss        vss  nmos_rvt l=20n nfin=2   $ clock of stages 3 and 4

* Stage 2, toggle on q1 falling
Ns2_pd       s2_up      q2         vdd        vdd  pmos_rvt l=20n nfin=2   $ 5 GHz at most
Ns2_pc       a2         q1_bar     s2_up      vdd  pmos_rvt l=20n nfin=2   $ 5 GHz at most
Ns2_nd       a2         q2         vss        vss  nmos_rvt l=20n nfin=2   $ 5 GHz at most
Ns2_pre      b2         q1_bar     vdd        vdd  pmos_rvt l=20n nfin=2   $ 5 GHz at most
Ns2_na       b2         a2         s2_mid     vss  nmos_rvt l=20n nfin=2   $ 5 GHz at most
Ns2_nc       s2_mid     q1_bar     vss        vss  nmos_rvt l=20n nfin=2   $ 5 GHz at most
Ns2_pb       q2         b2         vdd        vdd  pmos_rvt l=20n nfin=2   $ 5 GHz at most
Ns2_nc2      q2         q1_bar     s2_low     vss  nmos_rvt l=20n nfin=3   $ stacked pull-down, q2 falls on the eighth edge
Ns2_nb       s2_low     b2         vss        vss  nmos_rvt l=20n nfin=3   $ stacked pull-down, q2 falls on the eighth edge
* The clock idles high in reset, so the latch node is pulled low and the precharge node high, and the
* stage drives its own output low.
Ns2_reset    a2         reset      vss        vss  nmos_rvt l=20n nfin=2   $ outweighs the data pull-up while the clock falls
Ns2_run      b2         run        vdd        vdd  pmos_rvt l=20n nfin=1   $ keeps a held node high

* Stage 3, toggle on q2 falling
Ns3_pd       s3_up      q3         vdd        vdd  pmos_rvt l=20n nfin=2   $ 2.5 GHz at most, two fins hold charge
Ns3_pc       a3         q2_bar     s3_up      vdd  pmos_rvt l=20n nfin=2   $ 2.5 GHz at most
Ns3_nd       a3         q3         vss        vss  nmos_rvt l=20n nfin=2   $ 2.5 GHz at most
Ns3_pre      b3         q2_bar     vdd        vdd  pmos_rvt l=20n nfin=2   $ 2.5 GHz at most
Ns3_na       b3         a3         s3_mid     vss  nmos_rvt l=20n nfin=2   $ 2.5 GHz at most
Ns3_nc       s3_mid     q2_bar     vss        vss  nmos_rvt l=20n nfin=2   $ 2.5 GHz at most
Ns3_pb       q3         b3         vdd        vdd  pmos_rvt l=20n nfin=2   $ 2.5 GHz at most
Ns3_nc2      q3         q2_bar     s3_low     vss  nmos_rvt l=20n nfin=2   $ 2.5 GHz at most
Ns3_nb       s3_low     b3         vss        vss  nmos_rvt l=20n nfin=2   $ 2.5 GHz at most
Ns3_reset    a3         reset      vss        vss  nmos_rvt l=20n nfin=2   $ outweighs the data pull-up while the clock falls
Ns3_run      b3         run        vdd        vdd  pmos_rvt l=20n nfin=1   $ keeps a held node high

* Stage 4, q3 delayed by one count of four
* Stage 4 samples q3 on the same clock as stage 3, so out rises on the eighth counted edge and not the
* fourth. Its data is the complement of q3 because a TSPC stage inverts. Edge 1 is the first rising edge
* of in that comes at least the latch setup time after en crosses half supply, and out rises on edges 8,
* 16, 24 and so on, each time before the next edge of in at 10 GHz.
* That edge ripples from in through the gate, stages 1, 2 and 4 and the output buffer, so the rising
* devices on that path are sized to reach out within one 10 GHz period at the slow corner with every
* wire load doubled.
Nq3_bar_p    q3_bar     q3         vdd        vdd  pmos_rvt l=20n nfin=1   $ weak on purpose, widens the hold margin of stage 4
Nq3_bar_n    q3_bar     q3         vss        vss  nmos_rvt l=20n nfin=1   $ weak on purpose, widens the hold margin of stage 4
Ns4_pd       s4_up      q3_bar     vdd        vdd  pmos_rvt l=20n nfin=2   $ 2.5 GHz at most
Ns4_pc       a4         q2_bar     s4_up      vdd  pmos_rvt l=20n nfin=2   $ 2.5 GHz at most
Ns4_nd       a4         q3_bar     vss        vss  nmos_rvt l=20n nfin=2   $ 2.5 GHz at most
Ns4_pre      b4         q2_bar     vdd        vdd  pmos_rvt l=20n nfin=2   $ 2.5 GHz at most
Ns4_na       b4         a4         s4_mid     vss  nmos_rvt l=20n nfin=3   $ evaluates before stage 3 moves the data, and fast on the eighth edge
Ns4_nc       s4_mid     q2_bar     vss        vss  nmos_rvt l=20n nfin=3   $ evaluates before stage 3 moves the data, and fast on the eighth edge
Ns4_pb       q4         b4         vdd        vdd  pmos_rvt l=20n nfin=4   $ rising q4 is on the eighth edge path
Ns4_nc2      q4         q2_bar     s4_low     vss  nmos_rvt l=20n nfin=2   $ drives the output buffer
Ns4_nb       s4_low     b4         vss        vss  nmos_rvt l=20n nfin=2   $ drives the output buffer
Ns4_reset    a4         reset      vss        vss  nmos_rvt l=20n nfin=2   $ outweighs the data pull-up while the clock falls
Ns4_run      b4         run        vdd        vdd  pmos_rvt l=20n nfin=1   $ keeps a held node high

* Output buffer
Nout_bar_p   out_bar    q4         vdd        vdd  pmos_rvt l=20n nfin=2   $ keeps the dynamic q4 lightly loaded
Nout_bar_n   out_bar    q4         vss        vss  nmos_rvt l=20n nfin=3   $ falling out_bar is on the eighth edge path
Nout_p       out        out_bar    vdd        vdd  pmos_rvt l=20n nfin=5   $ rising out drives the counter clock and its wire within one input period
Nout_n       out        out_bar    vss        vss  nmos_rvt l=20n nfin=3   $ drives the counter clock and its wire

* Wire load of each local net
Cw_latch_up  latch_up   vss {wire_cap}
Cw_latch_mid latch_mid  vss {wire_cap}
Cw_held_up   held_up    vss {wire_cap}
Cw_held      held       vss {wire_cap}
Cw_gated_bar gated_bar  vss {wire_cap}
Cw_gate_low  gate_low   vss {wire_cap}
Cw_gated     gated      vss {wire_cap}
Cw_reset     reset      vss {wire_cap}
Cw_run       run        vss {wire_cap}
Cw_s1_up     s1_up      vss {wire_cap}
Cw_a1        a1         vss {wire_cap}
Cw_b1        b1         vss {wire_cap}
Cw_s1_mid    s1_mid     vss {wire_cap}
Cw_s1_low    s1_low     vss {wire_cap}
Cw_q1        q1         vss {wire_cap}
Cw_q1_bar    q1_bar     vss {wire_cap}
Cw_s2_up     s2_up      vss {wire_cap}
Cw_a2        a2         vss {wire_cap}
Cw_b2        b2         vss {wire_cap}
Cw_s2_mid    s2_mid     vss {wire_cap}
Cw_s2_low    s2_low     vss {wire_cap}
Cw_q2        q2         vss {wire_cap}
Cw_q2_bar    q2_bar     vss {wire_cap}
Cw_s3_up     s3_up      vss {wire_cap}
Cw_a3        a3         vss {wire_cap}
Cw_b3        b3         vss {wire_cap}
Cw_s3_mid    s3_mid     vss {wire_cap}
Cw_s3_low    s3_low     vss {wire_cap}
Cw_q3        q3         vss {wire_cap}
Cw_q3_bar    q3_bar     vss {wire_cap}
Cw_s4_up     s4_up      vss {wire_cap}
Cw_a4        a4         vss {wire_cap}
Cw_b4        b4         vss {wire_cap}
Cw_s4_mid    s4_mid     vss {wire_cap}
Cw_s4_low    s4_low     vss {wire_cap}
Cw_q4        q4         vss {wire_cap}
Cw_out_bar   out_bar    vss {wire_cap}

.ends prescaler
