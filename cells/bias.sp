.subckt bias vdd vss en vbp
* Reference branch, about 60 uA at tt. The header carries this branch's relative current
* noise into the ring, and that share falls as one over the branch current: four times
* the earlier branch (2 fins, 20 kOhm) puts it 6 dB lower for about 0.03 mW more.
Ndiode vbp vbp vdd vdd pmos_lvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=486n pdej=486n    ; header reference, the header is 45 times this device
Rref vbp nr {5e3*rscale}    ; sets the current with the diode's drop, 0.3 V across it at tt
Nen nr en vss vss nmos_rvt l=20n nfin=16 asej=1.17e-14 adej=1.17e-14 psej=918n pdej=918n    ; cuts the reference current while disabled, a few mV across it when on
Cw_nr nr vss {cwire}

* disable
Noff vbp en vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n    ; pulls vbp to vdd so the header turns off
Cvbp vbp vss {40e-15*cscale}                    ; holds vbp against the header gate kick
.ends
