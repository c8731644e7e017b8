* Early replica

.subckt early_replica in out vdd vss

* Slave gate and master pull-down of the resampler
* The resampler's two clock inverters, the TDC's Late drivers and its latch setup are left out. Together they
* come within a fraction of a stage of the TDC's own two Early input inverters, so both sides keep the same
* mix of RVT inverters over corners.
Nmn1 c in x vss nmos_rvt l=20n nfin=2      $ as the slave gate's NMOS
Nmn2 x vdd vss vss nmos_rvt l=20n nfin=2   $ as the master inverter's NMOS, always on
Nmp1 c in vdd vdd pmos_rvt l=20n nfin=2    $ returns c high when the reference falls

* Slave feedback load
Nmn3 load c vss vss nmos_rvt l=20n nfin=1  $ same gate as the slave's feedback inverter
Nmp3 load c vdd vdd pmos_rvt l=20n nfin=1

* Output driver
Nmn4 out c vss vss nmos_rvt l=20n nfin=3   $ as the resampler's output driver
Nmp4 out c vdd vdd pmos_rvt l=20n nfin=3

* Local net load
Cc c vss {wire_cap}
Cx x vss {wire_cap}
Cload load vss {wire_cap}

.ends early_replica
