* Clock buffer

.subckt clkbuf in out vdda vss

* Input stage
* Eight and ten fins load the ring with about 1 fF. A smaller stage raises the delay spread from threshold
* mismatch on the slow ring edge, which goes straight into the quadrature error.
Nmn1 n1 in vss vss nmos_rvt l=20n nfin=8
Nmp1 n1 in vdda vdda pmos_rvt l=20n nfin=10

* Taper by two
* The extra PMOS fins on the stages that pull out high balance rise and fall delay at ss.
Nmn2 n2 n1 vss vss nmos_rvt l=20n nfin=12
Nmp2 n2 n1 vdda vdda pmos_rvt l=20n nfin=18
Nmn3 n3 n2 vss vss nmos_rvt l=20n nfin=24
Nmp3 n3 n2 vdda vdda pmos_rvt l=20n nfin=32

* Output stage for 20 fF
Nmn4 out n3 vss vss nmos_rvt l=20n nfin=40
Nmp4 out n3 vdda vdda pmos_rvt l=20n nfin=56

* Local net load
C1 n1 vss {wire_cap}
C2 n2 vss {wire_cap}
C3 n3 vss {wire_cap}

.ends clkbuf
