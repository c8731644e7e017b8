* jujube-strobe analog top

.subckt jujube_strobe_analog ref_in ref_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 presc_en count_clk clk0 clk90 vdda vdd vss

* Reference path
Xrefbuf ref_in ref_clk vdd vss refbuf
Xresampler ref_clk clk0 late vdd vss resampler
Xreplica ref_clk early vdd vss early_replica
Xtdc early late q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss tdc

* Oscillator
Xdco band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdda vss dco

* Phase buffers
Xbuf0 ph0 clk0 vdda vss clkbuf
Xbuf1 ph1 dummy1 vdda vss clkbuf
Xbuf2 ph2 clk90 vdda vss clkbuf
Xbuf3 ph3 dummy3 vdda vss clkbuf
Xbuf4 ph4 clk180 vdda vss clkbuf
Xbuf5 ph5 dummy5 vdda vss clkbuf
Xbuf6 ph6 dummy6 vdda vss clkbuf
Xbuf7 ph7 dummy7 vdda vss clkbuf

* Dummy loads
* The six spare phases carry the PHY's 20 fF unscaled, so every ring node sees the same load at every corner.
Cdummy1 dummy1 vss 20f
Cdummy3 dummy3 vss 20f
Cdummy4 clk180 vss 20f
Cdummy5 dummy5 vss 20f
Cdummy6 dummy6 vss 20f
Cdummy7 dummy7 vss 20f
* clk90 carries a second resampler clock input, matching the one on clk0
Xckdummy vss clk90 ckdummy vdd vss resampler

* Count clock
* The prescaler takes its clock from the buffer of ph4 rather than from a ring node, so every ring node still
* carries exactly one buffer input. Its input adds about 1 fF to that buffer's 20 fF, which no ring node sees.
Xpresc clk180 presc_en count_clk vdd vss prescaler

* Local nets
Cw_ref_clk ref_clk vss {wire_cap}
Cw_late late vss {wire_cap}
Cw_early early vss {wire_cap}
Cw_clk0 clk0 vss {wire_cap}
Cw_clk90 clk90 vss {wire_cap}
Cw_ckdummy ckdummy vss {wire_cap}
Cw_dummy1 dummy1 vss {wire_cap}
Cw_dummy3 dummy3 vss {wire_cap}
Cw_clk180 clk180 vss {wire_cap}
Cw_dummy5 dummy5 vss {wire_cap}
Cw_dummy6 dummy6 vss {wire_cap}
Cw_dummy7 dummy7 vss {wire_cap}
Cw_presc_en presc_en vss {wire_cap}
Cw_count_clk count_clk vss {wire_cap}

.ends jujube_strobe_analog
