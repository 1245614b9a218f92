.subckt outbuf vdd vss in out

* TAPER
* A fanout near three a stage takes two input fins to 20 fF. Junctions as in the counter.
N1p n1 in vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n       $ two fins: small load on the DCO tap
N1n n1 in vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
N2p n2 n1 vdd vdd pmos_rvt l=20n nfin=6 asej=4.37e-15 adej=4.37e-15 psej=378n pdej=378n
N2n n2 n1 vss vss nmos_rvt l=20n nfin=6 asej=4.37e-15 adej=4.37e-15 psej=378n pdej=378n
N3p n3 n2 vdd vdd pmos_rvt l=20n nfin=18 asej=1.31e-14 adej=1.31e-14 psej=1026n pdej=1026n
N3n n3 n2 vss vss nmos_rvt l=20n nfin=18 asej=1.31e-14 adej=1.31e-14 psej=1026n pdej=1026n
N4p out n3 vdd vdd pmos_rvt l=20n nfin=48 asej=3.5e-14 adej=3.5e-14 psej=2646n pdej=2646n     $ 96 fins, about 5 fF of gate, against the 20 fF load
N4n out n3 vss vss nmos_rvt l=20n nfin=48 asej=3.5e-14 adej=3.5e-14 psej=2646n pdej=2646n

* WIRES
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
.ends outbuf
