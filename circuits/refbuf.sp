* Reference buffer

.subckt refbuf in out vdd vss

* Input stage
* Six and eight fins pull n1 through fast once the slow input crosses the threshold, which sets most
* of the delay. The load on the pad stays under 1 fF.
Nmn1 n1 in vss vss nmos_rvt l=20n nfin=6
Nmp1 n1 in vdd vdd pmos_rvt l=20n nfin=8

* Output stage for about 3 fF
Nmn2 out n1 vss vss nmos_rvt l=20n nfin=12
Nmp2 out n1 vdd vdd pmos_rvt l=20n nfin=16

* Local net load
C1 n1 vss {wire_cap}

.ends refbuf
