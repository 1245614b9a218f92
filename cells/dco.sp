* Three-stage ring behind a PMOS header. Band and fine loads are split equally over
* the three ring nodes so that every code keeps the stage delays balanced. A node that
* carries most of the load alone stops swinging rail to rail.
.subckt dco vdd vss vbp en band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 ck_out ck_smp ck_cnt

* HEADER
Nhead vtop vbp vdd vdd pmos_lvt l=20n nfin=120    ; 60x the bias diode, drops about 40 mV at tt, so the ring is only lightly starved
Cdec vtop vss {100e-15*cscale}                    ; carries the ring's edge currents
Cw_vtop vtop vss {cwire}

* RING
Np1a n1 n3 vtop vdd pmos_lvt l=40n nfin=24        ; 2x length against flicker noise
Np1b n1 en vtop vdd pmos_lvt l=20n nfin=2         ; holds n1 high while disabled
Nn1a n1 n3 s1 vss nmos_lvt l=40n nfin=40          ; stacked pair doubled to match the inverter pull-down
Nn1b s1 en vss vss nmos_lvt l=20n nfin=40
Cw_s1 s1 vss {cwire}
Np2 n2 n1 vtop vdd pmos_lvt l=40n nfin=24
Nn2 n2 n1 vss vss nmos_lvt l=40n nfin=20         ; P/N ratio for a mid-rail threshold
Np3 n3 n2 vtop vdd pmos_lvt l=40n nfin=24
Nn3 n3 n2 vss vss nmos_lvt l=40n nfin=20
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}

* fixed MOS loads, set the top band and the fine step
Nfix1 vdd n1 vdd vdd pmos_lvt l=20n nfin=240
Nfix2 vdd n2 vdd vdd pmos_lvt l=20n nfin=240
Nfix3 vdd n3 vdd vdd pmos_lvt l=20n nfin=240

* TAPS
* Three equal two-inverter buffers on n1, the ring node with the sharpest edges.
* Their sources and drains carry junctions as in the counter. The lightly loaded tap outputs
* stopped the ff start-up without them. The ring and the banks carry none, because their
* junctions would move the tuning table.
Nt1po u_ck_out n1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n    ; small, loads the ring lightly
Nt1no u_ck_out n1 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Cw_u_ck_out u_ck_out vss {cwire}
Nt2po ck_out u_ck_out vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n    ; drives a flop or counter clock
Nt2no ck_out u_ck_out vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nt1ps u_ck_smp n1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nt1ns u_ck_smp n1 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Cw_u_ck_smp u_ck_smp vss {cwire}
Nt2ps ck_smp u_ck_smp vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nt2ns ck_smp u_ck_smp vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nt1pc u_ck_cnt n1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nt1nc u_ck_cnt n1 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Cw_u_ck_cnt u_ck_cnt vss {cwire}
Nt2pc ck_cnt u_ck_cnt vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nt2nc ck_cnt u_ck_cnt vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n

* BAND BANK
* Bit b switches 2^b units on each ring node. A unit is a PMOS MOS capacitor of 8.5 fins
* behind an NMOS switch of 1.8 fins, which keeps RC equal over the bits. Every bit also
* carries a fixed 0.23 units of switch and wire capacitance, so each bit has 2.4 capacitor
* fins fewer than its binary share, which keeps the major carries monotonic. MOS capacitors
* are used because their capacitance tracks the ring's own gate load over the corners,
* which an ideal capacitor with a 20 % spread does not. A bit at 1 turns its switches off.
* A keeper then holds the capacitor's node at vdd. Left floating at ss and 125 C, the
* node leaked down by 0.3 V in 34 ns and the ring drifted faster than the loop's integral path.
Nbdp0 xb0 band0 vdd vdd pmos_rvt l=20n nfin=1    ; input driver, sized to the switch gates
Nbdn0 xb0 band0 vss vss nmos_rvt l=20n nfin=1
Cw_xb0 xb0 vss {cwire}
Nbs0n1 n1 xb0 mb0n1 vss nmos_slvt l=20n nfin=2
Nbk0n1 mb0n1 xb0 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc0n1 vdd mb0n1 vdd vdd pmos_lvt l=20n nfin=6
Cw_mb0n1 mb0n1 vss {cwire}
Nbs0n2 n2 xb0 mb0n2 vss nmos_slvt l=20n nfin=2
Nbk0n2 mb0n2 xb0 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc0n2 vdd mb0n2 vdd vdd pmos_lvt l=20n nfin=6
Cw_mb0n2 mb0n2 vss {cwire}
Nbs0n3 n3 xb0 mb0n3 vss nmos_slvt l=20n nfin=2
Nbk0n3 mb0n3 xb0 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc0n3 vdd mb0n3 vdd vdd pmos_lvt l=20n nfin=6
Cw_mb0n3 mb0n3 vss {cwire}
Nbdp1 xb1 band1 vdd vdd pmos_rvt l=20n nfin=1
Nbdn1 xb1 band1 vss vss nmos_rvt l=20n nfin=1
Cw_xb1 xb1 vss {cwire}
Nbs1n1 n1 xb1 mb1n1 vss nmos_slvt l=20n nfin=4
Nbk1n1 mb1n1 xb1 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc1n1 vdd mb1n1 vdd vdd pmos_lvt l=20n nfin=15
Cw_mb1n1 mb1n1 vss {cwire}
Nbs1n2 n2 xb1 mb1n2 vss nmos_slvt l=20n nfin=4
Nbk1n2 mb1n2 xb1 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc1n2 vdd mb1n2 vdd vdd pmos_lvt l=20n nfin=15
Cw_mb1n2 mb1n2 vss {cwire}
Nbs1n3 n3 xb1 mb1n3 vss nmos_slvt l=20n nfin=4
Nbk1n3 mb1n3 xb1 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc1n3 vdd mb1n3 vdd vdd pmos_lvt l=20n nfin=15
Cw_mb1n3 mb1n3 vss {cwire}
Nbdp2 xb2 band2 vdd vdd pmos_rvt l=20n nfin=1
Nbdn2 xb2 band2 vss vss nmos_rvt l=20n nfin=1
Cw_xb2 xb2 vss {cwire}
Nbs2n1 n1 xb2 mb2n1 vss nmos_slvt l=20n nfin=7
Nbk2n1 mb2n1 xb2 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc2n1 vdd mb2n1 vdd vdd pmos_lvt l=20n nfin=32
Cw_mb2n1 mb2n1 vss {cwire}
Nbs2n2 n2 xb2 mb2n2 vss nmos_slvt l=20n nfin=7
Nbk2n2 mb2n2 xb2 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc2n2 vdd mb2n2 vdd vdd pmos_lvt l=20n nfin=32
Cw_mb2n2 mb2n2 vss {cwire}
Nbs2n3 n3 xb2 mb2n3 vss nmos_slvt l=20n nfin=7
Nbk2n3 mb2n3 xb2 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc2n3 vdd mb2n3 vdd vdd pmos_lvt l=20n nfin=32
Cw_mb2n3 mb2n3 vss {cwire}
Nbdp3 xb3 band3 vdd vdd pmos_rvt l=20n nfin=2
Nbdn3 xb3 band3 vss vss nmos_rvt l=20n nfin=2
Cw_xb3 xb3 vss {cwire}
Nbs3n1 n1 xb3 mb3n1 vss nmos_slvt l=20n nfin=14
Nbk3n1 mb3n1 xb3 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc3n1 vdd mb3n1 vdd vdd pmos_lvt l=20n nfin=66
Cw_mb3n1 mb3n1 vss {cwire}
Nbs3n2 n2 xb3 mb3n2 vss nmos_slvt l=20n nfin=14
Nbk3n2 mb3n2 xb3 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc3n2 vdd mb3n2 vdd vdd pmos_lvt l=20n nfin=66
Cw_mb3n2 mb3n2 vss {cwire}
Nbs3n3 n3 xb3 mb3n3 vss nmos_slvt l=20n nfin=14
Nbk3n3 mb3n3 xb3 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc3n3 vdd mb3n3 vdd vdd pmos_lvt l=20n nfin=66
Cw_mb3n3 mb3n3 vss {cwire}
Nbdp4 xb4 band4 vdd vdd pmos_rvt l=20n nfin=4
Nbdn4 xb4 band4 vss vss nmos_rvt l=20n nfin=4
Cw_xb4 xb4 vss {cwire}
Nbs4n1 n1 xb4 mb4n1 vss nmos_slvt l=20n nfin=29
Nbk4n1 mb4n1 xb4 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc4n1 vdd mb4n1 vdd vdd pmos_lvt l=20n nfin=134
Cw_mb4n1 mb4n1 vss {cwire}
Nbs4n2 n2 xb4 mb4n2 vss nmos_slvt l=20n nfin=29
Nbk4n2 mb4n2 xb4 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc4n2 vdd mb4n2 vdd vdd pmos_lvt l=20n nfin=134
Cw_mb4n2 mb4n2 vss {cwire}
Nbs4n3 n3 xb4 mb4n3 vss nmos_slvt l=20n nfin=29
Nbk4n3 mb4n3 xb4 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc4n3 vdd mb4n3 vdd vdd pmos_lvt l=20n nfin=134
Cw_mb4n3 mb4n3 vss {cwire}
Nbdp5 xb5 band5 vdd vdd pmos_rvt l=20n nfin=8
Nbdn5 xb5 band5 vss vss nmos_rvt l=20n nfin=8
Cw_xb5 xb5 vss {cwire}
Nbs5n1 n1 xb5 mb5n1 vss nmos_slvt l=20n nfin=58
Nbk5n1 mb5n1 xb5 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc5n1 vdd mb5n1 vdd vdd pmos_lvt l=20n nfin=271
Cw_mb5n1 mb5n1 vss {cwire}
Nbs5n2 n2 xb5 mb5n2 vss nmos_slvt l=20n nfin=58
Nbk5n2 mb5n2 xb5 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc5n2 vdd mb5n2 vdd vdd pmos_lvt l=20n nfin=271
Cw_mb5n2 mb5n2 vss {cwire}
Nbs5n3 n3 xb5 mb5n3 vss nmos_slvt l=20n nfin=58
Nbk5n3 mb5n3 xb5 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc5n3 vdd mb5n3 vdd vdd pmos_lvt l=20n nfin=271
Cw_mb5n3 mb5n3 vss {cwire}
Nbdp6 xb6 band6 vdd vdd pmos_rvt l=20n nfin=16
Nbdn6 xb6 band6 vss vss nmos_rvt l=20n nfin=16
Cw_xb6 xb6 vss {cwire}
Nbs6n1 n1 xb6 mb6n1 vss nmos_slvt l=20n nfin=115
Nbk6n1 mb6n1 xb6 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc6n1 vdd mb6n1 vdd vdd pmos_lvt l=20n nfin=544
Cw_mb6n1 mb6n1 vss {cwire}
Nbs6n2 n2 xb6 mb6n2 vss nmos_slvt l=20n nfin=115
Nbk6n2 mb6n2 xb6 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc6n2 vdd mb6n2 vdd vdd pmos_lvt l=20n nfin=544
Cw_mb6n2 mb6n2 vss {cwire}
Nbs6n3 n3 xb6 mb6n3 vss nmos_slvt l=20n nfin=115
Nbk6n3 mb6n3 xb6 vdd vdd pmos_rvt l=20n nfin=1    ; holds the node at vdd while the switch is off
Nbc6n3 vdd mb6n3 vdd vdd pmos_lvt l=20n nfin=544
Cw_mb6n3 mb6n3 vss {cwire}

* FINE BANK
* Each thermometer bit drives one resistor of a summing DAC, so that three varactors
* serve all 63 bits. vf runs from 0.7 V at code 0 down to 0.2 V at code 63, where the
* pull-up keeps it out of the varactors' dead zone below threshold.
Ru vdd vf {5e3*rscale}
Cvf vf vss {20e-15*cscale}                       ; filters the ring's kick through the varactors
Cw_vf vf vss {cwire}
Nfv1 n1 vf n1 vss nmos_slvt l=20n nfin=30    ; inverted channel on the ring node, more capacitance at higher vf
Nfv2 n2 vf n2 vss nmos_slvt l=20n nfin=30
Nfv3 n3 vf n3 vss nmos_slvt l=20n nfin=30
Nfdp0 xf0 fine0 vdd vdd pmos_rvt l=20n nfin=1
Nfdn0 xf0 fine0 vss vss nmos_rvt l=20n nfin=1
Rf0 xf0 vf {126e3*rscale}
Cw_xf0 xf0 vss {cwire}
Nfdp1 xf1 fine1 vdd vdd pmos_rvt l=20n nfin=1
Nfdn1 xf1 fine1 vss vss nmos_rvt l=20n nfin=1
Rf1 xf1 vf {126e3*rscale}
Cw_xf1 xf1 vss {cwire}
Nfdp2 xf2 fine2 vdd vdd pmos_rvt l=20n nfin=1
Nfdn2 xf2 fine2 vss vss nmos_rvt l=20n nfin=1
Rf2 xf2 vf {126e3*rscale}
Cw_xf2 xf2 vss {cwire}
Nfdp3 xf3 fine3 vdd vdd pmos_rvt l=20n nfin=1
Nfdn3 xf3 fine3 vss vss nmos_rvt l=20n nfin=1
Rf3 xf3 vf {126e3*rscale}
Cw_xf3 xf3 vss {cwire}
Nfdp4 xf4 fine4 vdd vdd pmos_rvt l=20n nfin=1
Nfdn4 xf4 fine4 vss vss nmos_rvt l=20n nfin=1
Rf4 xf4 vf {126e3*rscale}
Cw_xf4 xf4 vss {cwire}
Nfdp5 xf5 fine5 vdd vdd pmos_rvt l=20n nfin=1
Nfdn5 xf5 fine5 vss vss nmos_rvt l=20n nfin=1
Rf5 xf5 vf {126e3*rscale}
Cw_xf5 xf5 vss {cwire}
Nfdp6 xf6 fine6 vdd vdd pmos_rvt l=20n nfin=1
Nfdn6 xf6 fine6 vss vss nmos_rvt l=20n nfin=1
Rf6 xf6 vf {126e3*rscale}
Cw_xf6 xf6 vss {cwire}
Nfdp7 xf7 fine7 vdd vdd pmos_rvt l=20n nfin=1
Nfdn7 xf7 fine7 vss vss nmos_rvt l=20n nfin=1
Rf7 xf7 vf {126e3*rscale}
Cw_xf7 xf7 vss {cwire}
Nfdp8 xf8 fine8 vdd vdd pmos_rvt l=20n nfin=1
Nfdn8 xf8 fine8 vss vss nmos_rvt l=20n nfin=1
Rf8 xf8 vf {126e3*rscale}
Cw_xf8 xf8 vss {cwire}
Nfdp9 xf9 fine9 vdd vdd pmos_rvt l=20n nfin=1
Nfdn9 xf9 fine9 vss vss nmos_rvt l=20n nfin=1
Rf9 xf9 vf {126e3*rscale}
Cw_xf9 xf9 vss {cwire}
Nfdp10 xf10 fine10 vdd vdd pmos_rvt l=20n nfin=1
Nfdn10 xf10 fine10 vss vss nmos_rvt l=20n nfin=1
Rf10 xf10 vf {126e3*rscale}
Cw_xf10 xf10 vss {cwire}
Nfdp11 xf11 fine11 vdd vdd pmos_rvt l=20n nfin=1
Nfdn11 xf11 fine11 vss vss nmos_rvt l=20n nfin=1
Rf11 xf11 vf {126e3*rscale}
Cw_xf11 xf11 vss {cwire}
Nfdp12 xf12 fine12 vdd vdd pmos_rvt l=20n nfin=1
Nfdn12 xf12 fine12 vss vss nmos_rvt l=20n nfin=1
Rf12 xf12 vf {126e3*rscale}
Cw_xf12 xf12 vss {cwire}
Nfdp13 xf13 fine13 vdd vdd pmos_rvt l=20n nfin=1
Nfdn13 xf13 fine13 vss vss nmos_rvt l=20n nfin=1
Rf13 xf13 vf {126e3*rscale}
Cw_xf13 xf13 vss {cwire}
Nfdp14 xf14 fine14 vdd vdd pmos_rvt l=20n nfin=1
Nfdn14 xf14 fine14 vss vss nmos_rvt l=20n nfin=1
Rf14 xf14 vf {126e3*rscale}
Cw_xf14 xf14 vss {cwire}
Nfdp15 xf15 fine15 vdd vdd pmos_rvt l=20n nfin=1
Nfdn15 xf15 fine15 vss vss nmos_rvt l=20n nfin=1
Rf15 xf15 vf {126e3*rscale}
Cw_xf15 xf15 vss {cwire}
Nfdp16 xf16 fine16 vdd vdd pmos_rvt l=20n nfin=1
Nfdn16 xf16 fine16 vss vss nmos_rvt l=20n nfin=1
Rf16 xf16 vf {126e3*rscale}
Cw_xf16 xf16 vss {cwire}
Nfdp17 xf17 fine17 vdd vdd pmos_rvt l=20n nfin=1
Nfdn17 xf17 fine17 vss vss nmos_rvt l=20n nfin=1
Rf17 xf17 vf {126e3*rscale}
Cw_xf17 xf17 vss {cwire}
Nfdp18 xf18 fine18 vdd vdd pmos_rvt l=20n nfin=1
Nfdn18 xf18 fine18 vss vss nmos_rvt l=20n nfin=1
Rf18 xf18 vf {126e3*rscale}
Cw_xf18 xf18 vss {cwire}
Nfdp19 xf19 fine19 vdd vdd pmos_rvt l=20n nfin=1
Nfdn19 xf19 fine19 vss vss nmos_rvt l=20n nfin=1
Rf19 xf19 vf {126e3*rscale}
Cw_xf19 xf19 vss {cwire}
Nfdp20 xf20 fine20 vdd vdd pmos_rvt l=20n nfin=1
Nfdn20 xf20 fine20 vss vss nmos_rvt l=20n nfin=1
Rf20 xf20 vf {126e3*rscale}
Cw_xf20 xf20 vss {cwire}
Nfdp21 xf21 fine21 vdd vdd pmos_rvt l=20n nfin=1
Nfdn21 xf21 fine21 vss vss nmos_rvt l=20n nfin=1
Rf21 xf21 vf {126e3*rscale}
Cw_xf21 xf21 vss {cwire}
Nfdp22 xf22 fine22 vdd vdd pmos_rvt l=20n nfin=1
Nfdn22 xf22 fine22 vss vss nmos_rvt l=20n nfin=1
Rf22 xf22 vf {126e3*rscale}
Cw_xf22 xf22 vss {cwire}
Nfdp23 xf23 fine23 vdd vdd pmos_rvt l=20n nfin=1
Nfdn23 xf23 fine23 vss vss nmos_rvt l=20n nfin=1
Rf23 xf23 vf {126e3*rscale}
Cw_xf23 xf23 vss {cwire}
Nfdp24 xf24 fine24 vdd vdd pmos_rvt l=20n nfin=1
Nfdn24 xf24 fine24 vss vss nmos_rvt l=20n nfin=1
Rf24 xf24 vf {126e3*rscale}
Cw_xf24 xf24 vss {cwire}
Nfdp25 xf25 fine25 vdd vdd pmos_rvt l=20n nfin=1
Nfdn25 xf25 fine25 vss vss nmos_rvt l=20n nfin=1
Rf25 xf25 vf {126e3*rscale}
Cw_xf25 xf25 vss {cwire}
Nfdp26 xf26 fine26 vdd vdd pmos_rvt l=20n nfin=1
Nfdn26 xf26 fine26 vss vss nmos_rvt l=20n nfin=1
Rf26 xf26 vf {126e3*rscale}
Cw_xf26 xf26 vss {cwire}
Nfdp27 xf27 fine27 vdd vdd pmos_rvt l=20n nfin=1
Nfdn27 xf27 fine27 vss vss nmos_rvt l=20n nfin=1
Rf27 xf27 vf {126e3*rscale}
Cw_xf27 xf27 vss {cwire}
Nfdp28 xf28 fine28 vdd vdd pmos_rvt l=20n nfin=1
Nfdn28 xf28 fine28 vss vss nmos_rvt l=20n nfin=1
Rf28 xf28 vf {126e3*rscale}
Cw_xf28 xf28 vss {cwire}
Nfdp29 xf29 fine29 vdd vdd pmos_rvt l=20n nfin=1
Nfdn29 xf29 fine29 vss vss nmos_rvt l=20n nfin=1
Rf29 xf29 vf {126e3*rscale}
Cw_xf29 xf29 vss {cwire}
Nfdp30 xf30 fine30 vdd vdd pmos_rvt l=20n nfin=1
Nfdn30 xf30 fine30 vss vss nmos_rvt l=20n nfin=1
Rf30 xf30 vf {126e3*rscale}
Cw_xf30 xf30 vss {cwire}
Nfdp31 xf31 fine31 vdd vdd pmos_rvt l=20n nfin=1
Nfdn31 xf31 fine31 vss vss nmos_rvt l=20n nfin=1
Rf31 xf31 vf {126e3*rscale}
Cw_xf31 xf31 vss {cwire}
Nfdp32 xf32 fine32 vdd vdd pmos_rvt l=20n nfin=1
Nfdn32 xf32 fine32 vss vss nmos_rvt l=20n nfin=1
Rf32 xf32 vf {126e3*rscale}
Cw_xf32 xf32 vss {cwire}
Nfdp33 xf33 fine33 vdd vdd pmos_rvt l=20n nfin=1
Nfdn33 xf33 fine33 vss vss nmos_rvt l=20n nfin=1
Rf33 xf33 vf {126e3*rscale}
Cw_xf33 xf33 vss {cwire}
Nfdp34 xf34 fine34 vdd vdd pmos_rvt l=20n nfin=1
Nfdn34 xf34 fine34 vss vss nmos_rvt l=20n nfin=1
Rf34 xf34 vf {126e3*rscale}
Cw_xf34 xf34 vss {cwire}
Nfdp35 xf35 fine35 vdd vdd pmos_rvt l=20n nfin=1
Nfdn35 xf35 fine35 vss vss nmos_rvt l=20n nfin=1
Rf35 xf35 vf {126e3*rscale}
Cw_xf35 xf35 vss {cwire}
Nfdp36 xf36 fine36 vdd vdd pmos_rvt l=20n nfin=1
Nfdn36 xf36 fine36 vss vss nmos_rvt l=20n nfin=1
Rf36 xf36 vf {126e3*rscale}
Cw_xf36 xf36 vss {cwire}
Nfdp37 xf37 fine37 vdd vdd pmos_rvt l=20n nfin=1
Nfdn37 xf37 fine37 vss vss nmos_rvt l=20n nfin=1
Rf37 xf37 vf {126e3*rscale}
Cw_xf37 xf37 vss {cwire}
Nfdp38 xf38 fine38 vdd vdd pmos_rvt l=20n nfin=1
Nfdn38 xf38 fine38 vss vss nmos_rvt l=20n nfin=1
Rf38 xf38 vf {126e3*rscale}
Cw_xf38 xf38 vss {cwire}
Nfdp39 xf39 fine39 vdd vdd pmos_rvt l=20n nfin=1
Nfdn39 xf39 fine39 vss vss nmos_rvt l=20n nfin=1
Rf39 xf39 vf {126e3*rscale}
Cw_xf39 xf39 vss {cwire}
Nfdp40 xf40 fine40 vdd vdd pmos_rvt l=20n nfin=1
Nfdn40 xf40 fine40 vss vss nmos_rvt l=20n nfin=1
Rf40 xf40 vf {126e3*rscale}
Cw_xf40 xf40 vss {cwire}
Nfdp41 xf41 fine41 vdd vdd pmos_rvt l=20n nfin=1
Nfdn41 xf41 fine41 vss vss nmos_rvt l=20n nfin=1
Rf41 xf41 vf {126e3*rscale}
Cw_xf41 xf41 vss {cwire}
Nfdp42 xf42 fine42 vdd vdd pmos_rvt l=20n nfin=1
Nfdn42 xf42 fine42 vss vss nmos_rvt l=20n nfin=1
Rf42 xf42 vf {126e3*rscale}
Cw_xf42 xf42 vss {cwire}
Nfdp43 xf43 fine43 vdd vdd pmos_rvt l=20n nfin=1
Nfdn43 xf43 fine43 vss vss nmos_rvt l=20n nfin=1
Rf43 xf43 vf {126e3*rscale}
Cw_xf43 xf43 vss {cwire}
Nfdp44 xf44 fine44 vdd vdd pmos_rvt l=20n nfin=1
Nfdn44 xf44 fine44 vss vss nmos_rvt l=20n nfin=1
Rf44 xf44 vf {126e3*rscale}
Cw_xf44 xf44 vss {cwire}
Nfdp45 xf45 fine45 vdd vdd pmos_rvt l=20n nfin=1
Nfdn45 xf45 fine45 vss vss nmos_rvt l=20n nfin=1
Rf45 xf45 vf {126e3*rscale}
Cw_xf45 xf45 vss {cwire}
Nfdp46 xf46 fine46 vdd vdd pmos_rvt l=20n nfin=1
Nfdn46 xf46 fine46 vss vss nmos_rvt l=20n nfin=1
Rf46 xf46 vf {126e3*rscale}
Cw_xf46 xf46 vss {cwire}
Nfdp47 xf47 fine47 vdd vdd pmos_rvt l=20n nfin=1
Nfdn47 xf47 fine47 vss vss nmos_rvt l=20n nfin=1
Rf47 xf47 vf {126e3*rscale}
Cw_xf47 xf47 vss {cwire}
Nfdp48 xf48 fine48 vdd vdd pmos_rvt l=20n nfin=1
Nfdn48 xf48 fine48 vss vss nmos_rvt l=20n nfin=1
Rf48 xf48 vf {126e3*rscale}
Cw_xf48 xf48 vss {cwire}
Nfdp49 xf49 fine49 vdd vdd pmos_rvt l=20n nfin=1
Nfdn49 xf49 fine49 vss vss nmos_rvt l=20n nfin=1
Rf49 xf49 vf {126e3*rscale}
Cw_xf49 xf49 vss {cwire}
Nfdp50 xf50 fine50 vdd vdd pmos_rvt l=20n nfin=1
Nfdn50 xf50 fine50 vss vss nmos_rvt l=20n nfin=1
Rf50 xf50 vf {126e3*rscale}
Cw_xf50 xf50 vss {cwire}
Nfdp51 xf51 fine51 vdd vdd pmos_rvt l=20n nfin=1
Nfdn51 xf51 fine51 vss vss nmos_rvt l=20n nfin=1
Rf51 xf51 vf {126e3*rscale}
Cw_xf51 xf51 vss {cwire}
Nfdp52 xf52 fine52 vdd vdd pmos_rvt l=20n nfin=1
Nfdn52 xf52 fine52 vss vss nmos_rvt l=20n nfin=1
Rf52 xf52 vf {126e3*rscale}
Cw_xf52 xf52 vss {cwire}
Nfdp53 xf53 fine53 vdd vdd pmos_rvt l=20n nfin=1
Nfdn53 xf53 fine53 vss vss nmos_rvt l=20n nfin=1
Rf53 xf53 vf {126e3*rscale}
Cw_xf53 xf53 vss {cwire}
Nfdp54 xf54 fine54 vdd vdd pmos_rvt l=20n nfin=1
Nfdn54 xf54 fine54 vss vss nmos_rvt l=20n nfin=1
Rf54 xf54 vf {126e3*rscale}
Cw_xf54 xf54 vss {cwire}
Nfdp55 xf55 fine55 vdd vdd pmos_rvt l=20n nfin=1
Nfdn55 xf55 fine55 vss vss nmos_rvt l=20n nfin=1
Rf55 xf55 vf {126e3*rscale}
Cw_xf55 xf55 vss {cwire}
Nfdp56 xf56 fine56 vdd vdd pmos_rvt l=20n nfin=1
Nfdn56 xf56 fine56 vss vss nmos_rvt l=20n nfin=1
Rf56 xf56 vf {126e3*rscale}
Cw_xf56 xf56 vss {cwire}
Nfdp57 xf57 fine57 vdd vdd pmos_rvt l=20n nfin=1
Nfdn57 xf57 fine57 vss vss nmos_rvt l=20n nfin=1
Rf57 xf57 vf {126e3*rscale}
Cw_xf57 xf57 vss {cwire}
Nfdp58 xf58 fine58 vdd vdd pmos_rvt l=20n nfin=1
Nfdn58 xf58 fine58 vss vss nmos_rvt l=20n nfin=1
Rf58 xf58 vf {126e3*rscale}
Cw_xf58 xf58 vss {cwire}
Nfdp59 xf59 fine59 vdd vdd pmos_rvt l=20n nfin=1
Nfdn59 xf59 fine59 vss vss nmos_rvt l=20n nfin=1
Rf59 xf59 vf {126e3*rscale}
Cw_xf59 xf59 vss {cwire}
Nfdp60 xf60 fine60 vdd vdd pmos_rvt l=20n nfin=1
Nfdn60 xf60 fine60 vss vss nmos_rvt l=20n nfin=1
Rf60 xf60 vf {126e3*rscale}
Cw_xf60 xf60 vss {cwire}
Nfdp61 xf61 fine61 vdd vdd pmos_rvt l=20n nfin=1
Nfdn61 xf61 fine61 vss vss nmos_rvt l=20n nfin=1
Rf61 xf61 vf {126e3*rscale}
Cw_xf61 xf61 vss {cwire}
Nfdp62 xf62 fine62 vdd vdd pmos_rvt l=20n nfin=1
Nfdn62 xf62 fine62 vss vss nmos_rvt l=20n nfin=1
Rf62 xf62 vf {126e3*rscale}
Cw_xf62 xf62 vss {cwire}
.ends
