.subckt outbuf vdd vss in out

* TAPER
* A fanout near three a stage takes two input fins to 20 fF.
N1p n1 in vdd vdd pmos_rvt l=20n nfin=2       $ two fins: small load on the DCO tap
N1n n1 in vss vss nmos_rvt l=20n nfin=2
N2p n2 n1 vdd vdd pmos_rvt l=20n nfin=6
N2n n2 n1 vss vss nmos_rvt l=20n nfin=6
N3p n3 n2 vdd vdd pmos_rvt l=20n nfin=18
N3n n3 n2 vss vss nmos_rvt l=20n nfin=18
N4p out n3 vdd vdd pmos_rvt l=20n nfin=48     $ 96 fins, about 5 fF of gate, against the 20 fF load
N4n out n3 vss vss nmos_rvt l=20n nfin=48

* WIRES
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
.ends outbuf
