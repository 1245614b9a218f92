.subckt bias vdd vss en vbp
* reference branch, about 20 uA at tt
Ndiode vbp vbp vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n    ; header reference, the header is 60 times this device
Rref vbp nr {20e3*rscale}
Nen nr en vss vss nmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n    ; cuts the reference current while disabled
Cw_nr nr vss {cwire}

* disable
Noff vbp en vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n    ; pulls vbp to vdd so the header turns off
Cvbp vbp vss {20e-15*cscale}                    ; holds vbp against the header gate kick
.ends
