* Resampling flop

.subckt resampler d ck q vdd vss

* Local clock phases
Nmn1 ckn ck vss vss nmos_rvt l=20n nfin=2   $ drives four gates, keeps the ck load to about 0.3 fF
Nmp1 ckn ck vdd vdd pmos_rvt l=20n nfin=2
Nmn2 ckp ckn vss vss nmos_rvt l=20n nfin=2  $ same strength, so both phases switch within one stage
Nmp2 ckp ckn vdd vdd pmos_rvt l=20n nfin=2

* Master, transparent while ck is low
* Both latches close their loops through a gate, not a clocked inverter, because the clocked
* stack's middle node floats and the operating point then fails at ff and -40 C.
Nmn3 m1 ckn d vss nmos_rvt l=20n nfin=2     $ input gate, light load on the reference buffer
Nmp3 m1 ckp d vdd pmos_rvt l=20n nfin=2
Nmn4 m2 m1 vss vss nmos_rvt l=20n nfin=2    $ drives the slave gate and its own feedback
Nmp4 m2 m1 vdd vdd pmos_rvt l=20n nfin=2
Nmn5 mf m2 vss vss nmos_rvt l=20n nfin=1    $ feedback, one fin so the input gate overrides it
Nmp5 mf m2 vdd vdd pmos_rvt l=20n nfin=1
Nmn6 m1 ckp mf vss nmos_rvt l=20n nfin=1    $ closes the loop while ck is high
Nmp6 m1 ckn mf vdd pmos_rvt l=20n nfin=1

* Slave, transparent while ck is high
Nmn7 s1 ckp m2 vss nmos_rvt l=20n nfin=2    $ two fins, sets most of clock-to-output
Nmp7 s1 ckn m2 vdd pmos_rvt l=20n nfin=2
Nmn8 s2 s1 vss vss nmos_rvt l=20n nfin=1    $ one fin keeps s1 light
Nmp8 s2 s1 vdd vdd pmos_rvt l=20n nfin=1
Nmn9 sf s2 vss vss nmos_rvt l=20n nfin=1    $ feedback, one fin so the slave gate overrides it
Nmp9 sf s2 vdd vdd pmos_rvt l=20n nfin=1
Nmn10 s1 ckn sf vss nmos_rvt l=20n nfin=1   $ closes the loop while ck is low
Nmp10 s1 ckp sf vdd pmos_rvt l=20n nfin=1

* Output driver
Nmn11 q s1 vss vss nmos_rvt l=20n nfin=3    $ drives the TDC late input and its wire
Nmp11 q s1 vdd vdd pmos_rvt l=20n nfin=3

* Local net load
Cckn ckn vss {wire_cap}
Cckp ckp vss {wire_cap}
Cm1 m1 vss {wire_cap}
Cm2 m2 vss {wire_cap}
Cmf mf vss {wire_cap}
Cs1 s1 vss {wire_cap}
Cs2 s2 vss {wire_cap}
Csf sf vss {wire_cap}

.ends resampler
