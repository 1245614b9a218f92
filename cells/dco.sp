* Three-stage ring behind a PMOS header. Band and fine loads are split equally over
* the three ring nodes so that every code keeps the stage delays balanced. A node that
* carries most of the load alone stops swinging rail to rail.
*
* Ring, header, fixed loads and varactors are three times the width of the first
* unit-cell design, and the band unit cells four times. The ring's own noise then falls
* as one over its current, 4.8 dB for three times the current. At three times, the units
* put the range 20 % higher at its bottom, because the wire and keeper on each unit's
* inner node did not grow with it; at four times the range sits where it was, and a wire
* load on a unit's inner node is a quarter of the share of the unit that it was. The taps
* keep their sizes.
.subckt dco vdd vss vbp en band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 ck_out ck_smp ck_cnt

* Every device carries source and drain junctions of nfin fin pitches (27 nm) by half a
* gate pitch (27 nm), per unit where m > 1. Without them the Newton iterates ran away on
* lightly loaded nodes and ended in a singular matrix.

* HEADER
Nhead vtop vbp vdd vdd pmos_lvt l=20n nfin=360 asej=2.62e-13 adej=2.62e-13 psej=19494n pdej=19494n    ; 45x the bias diode, so the ring is only lightly starved
Cdec vtop vss {300e-15*cscale}    ; carries the ring's edge currents
Cw_vtop vtop vss {cwire}

* RING
Np1a n1 n3 vtop vdd pmos_lvt l=40n nfin=72 asej=5.25e-14 adej=5.25e-14 psej=3942n pdej=3942n    ; 2x length against flicker noise
Np1b n1 en vtop vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n    ; holds n1 high while disabled
Nn1a n1 n3 s1 vss nmos_lvt l=40n nfin=120 asej=8.75e-14 adej=8.75e-14 psej=6534n pdej=6534n    ; stacked pair doubled to match the inverter pull-down
Nn1b s1 en vss vss nmos_lvt l=20n nfin=120 asej=8.75e-14 adej=8.75e-14 psej=6534n pdej=6534n
Cw_s1 s1 vss {cwire}
Np2 n2 n1 vtop vdd pmos_lvt l=40n nfin=72 asej=5.25e-14 adej=5.25e-14 psej=3942n pdej=3942n
Nn2 n2 n1 vss vss nmos_lvt l=40n nfin=60 asej=4.37e-14 adej=4.37e-14 psej=3294n pdej=3294n    ; P/N ratio for a mid-rail threshold
Np3 n3 n2 vtop vdd pmos_lvt l=40n nfin=72 asej=5.25e-14 adej=5.25e-14 psej=3942n pdej=3942n
Nn3 n3 n2 vss vss nmos_lvt l=40n nfin=60 asej=4.37e-14 adej=4.37e-14 psej=3294n pdej=3294n
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}

* fixed MOS loads
Nfix1 vdd n1 vdd vdd pmos_lvt l=20n nfin=180 asej=1.31e-13 adej=1.31e-13 psej=9774n pdej=9774n    ; sets the top of the range, about 5.8 GHz at ss
Nfix2 vdd n2 vdd vdd pmos_lvt l=20n nfin=180 asej=1.31e-13 adej=1.31e-13 psej=9774n pdej=9774n
Nfix3 vdd n3 vdd vdd pmos_lvt l=20n nfin=180 asej=1.31e-13 adej=1.31e-13 psej=9774n pdej=9774n

* TAPS
* Three equal two-inverter buffers on n1, the ring node with the sharpest edges.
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
* Bit b switches 2^b unit cells on each ring node. A unit cell is a 24-fin PMOS MOS
* capacitor behind a 4-fin slvt NMOS switch, with its own keeper and its own local
* net. Each bit is written as one device of m = 2^b for each unit device, with 2^b wire
* loads on the shared inner node, which is the same circuit as 2^b separate cells.
* Switch, junction and wire capacitance then scale with the bit weight, so the band
* carries stay in order at any wire load. MOS capacitors are used because their
* capacitance tracks the ring's own gate load over the corners, which an ideal
* capacitor with a 20 % spread does not.
*
* A bit at 1 turns its switches off, and the keepers then hold the capacitor nodes at
* vdd. Left floating at ss and 125 C, such a node leaked down by 0.3 V in 34 ns and the
* ring drifted faster than the loop's integral path.
Nbdp0 xb0 band0 vdd vdd pmos_rvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=216n pdej=216n    ; input driver, sized to the switch and keeper gates
Nbdn0 xb0 band0 vss vss nmos_rvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=216n pdej=216n
Cw_xb0 xb0 vss {cwire}
Nbs0n1 n1 xb0 mb0n1 vss nmos_slvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n    ; four fins a unit for the 24-fin capacitor, the RC of the earlier 1.8-fin switch on 8.5 fins
Nbk0n1 mb0n1 xb0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc0n1 vdd mb0n1 vdd vdd pmos_lvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n    ; unit capacitor, puts the bottom of the range near 2.5 GHz at ff
Cw_mb0n1 mb0n1 vss {cwire}
Nbs0n2 n2 xb0 mb0n2 vss nmos_slvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk0n2 mb0n2 xb0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc0n2 vdd mb0n2 vdd vdd pmos_lvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb0n2 mb0n2 vss {cwire}
Nbs0n3 n3 xb0 mb0n3 vss nmos_slvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk0n3 mb0n3 xb0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc0n3 vdd mb0n3 vdd vdd pmos_lvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb0n3 mb0n3 vss {cwire}
Nbdp1 xb1 band1 vdd vdd pmos_rvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=216n pdej=216n
Nbdn1 xb1 band1 vss vss nmos_rvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=216n pdej=216n
Cw_xb1 xb1 vss {cwire}
Nbs1n1 n1 xb1 mb1n1 vss nmos_slvt l=20n nfin=4 m=2 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk1n1 mb1n1 xb1 vdd vdd pmos_rvt l=20n nfin=1 m=2 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc1n1 vdd mb1n1 vdd vdd pmos_lvt l=20n nfin=24 m=2 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb1n1 mb1n1 vss {2*cwire}    ; one wire load per unit cell
Nbs1n2 n2 xb1 mb1n2 vss nmos_slvt l=20n nfin=4 m=2 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk1n2 mb1n2 xb1 vdd vdd pmos_rvt l=20n nfin=1 m=2 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc1n2 vdd mb1n2 vdd vdd pmos_lvt l=20n nfin=24 m=2 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb1n2 mb1n2 vss {2*cwire}
Nbs1n3 n3 xb1 mb1n3 vss nmos_slvt l=20n nfin=4 m=2 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk1n3 mb1n3 xb1 vdd vdd pmos_rvt l=20n nfin=1 m=2 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc1n3 vdd mb1n3 vdd vdd pmos_lvt l=20n nfin=24 m=2 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb1n3 mb1n3 vss {2*cwire}
Nbdp2 xb2 band2 vdd vdd pmos_rvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=216n pdej=216n
Nbdn2 xb2 band2 vss vss nmos_rvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=216n pdej=216n
Cw_xb2 xb2 vss {cwire}
Nbs2n1 n1 xb2 mb2n1 vss nmos_slvt l=20n nfin=4 m=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk2n1 mb2n1 xb2 vdd vdd pmos_rvt l=20n nfin=1 m=4 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc2n1 vdd mb2n1 vdd vdd pmos_lvt l=20n nfin=24 m=4 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb2n1 mb2n1 vss {4*cwire}
Nbs2n2 n2 xb2 mb2n2 vss nmos_slvt l=20n nfin=4 m=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk2n2 mb2n2 xb2 vdd vdd pmos_rvt l=20n nfin=1 m=4 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc2n2 vdd mb2n2 vdd vdd pmos_lvt l=20n nfin=24 m=4 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb2n2 mb2n2 vss {4*cwire}
Nbs2n3 n3 xb2 mb2n3 vss nmos_slvt l=20n nfin=4 m=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk2n3 mb2n3 xb2 vdd vdd pmos_rvt l=20n nfin=1 m=4 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc2n3 vdd mb2n3 vdd vdd pmos_lvt l=20n nfin=24 m=4 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb2n3 mb2n3 vss {4*cwire}
Nbdp3 xb3 band3 vdd vdd pmos_rvt l=20n nfin=6 asej=4.37e-15 adej=4.37e-15 psej=378n pdej=378n
Nbdn3 xb3 band3 vss vss nmos_rvt l=20n nfin=6 asej=4.37e-15 adej=4.37e-15 psej=378n pdej=378n
Cw_xb3 xb3 vss {cwire}
Nbs3n1 n1 xb3 mb3n1 vss nmos_slvt l=20n nfin=4 m=8 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk3n1 mb3n1 xb3 vdd vdd pmos_rvt l=20n nfin=1 m=8 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc3n1 vdd mb3n1 vdd vdd pmos_lvt l=20n nfin=24 m=8 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb3n1 mb3n1 vss {8*cwire}
Nbs3n2 n2 xb3 mb3n2 vss nmos_slvt l=20n nfin=4 m=8 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk3n2 mb3n2 xb3 vdd vdd pmos_rvt l=20n nfin=1 m=8 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc3n2 vdd mb3n2 vdd vdd pmos_lvt l=20n nfin=24 m=8 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb3n2 mb3n2 vss {8*cwire}
Nbs3n3 n3 xb3 mb3n3 vss nmos_slvt l=20n nfin=4 m=8 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk3n3 mb3n3 xb3 vdd vdd pmos_rvt l=20n nfin=1 m=8 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc3n3 vdd mb3n3 vdd vdd pmos_lvt l=20n nfin=24 m=8 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb3n3 mb3n3 vss {8*cwire}
Nbdp4 xb4 band4 vdd vdd pmos_rvt l=20n nfin=12 asej=8.75e-15 adej=8.75e-15 psej=702n pdej=702n
Nbdn4 xb4 band4 vss vss nmos_rvt l=20n nfin=12 asej=8.75e-15 adej=8.75e-15 psej=702n pdej=702n
Cw_xb4 xb4 vss {cwire}
Nbs4n1 n1 xb4 mb4n1 vss nmos_slvt l=20n nfin=4 m=16 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk4n1 mb4n1 xb4 vdd vdd pmos_rvt l=20n nfin=1 m=16 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc4n1 vdd mb4n1 vdd vdd pmos_lvt l=20n nfin=24 m=16 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb4n1 mb4n1 vss {16*cwire}
Nbs4n2 n2 xb4 mb4n2 vss nmos_slvt l=20n nfin=4 m=16 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk4n2 mb4n2 xb4 vdd vdd pmos_rvt l=20n nfin=1 m=16 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc4n2 vdd mb4n2 vdd vdd pmos_lvt l=20n nfin=24 m=16 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb4n2 mb4n2 vss {16*cwire}
Nbs4n3 n3 xb4 mb4n3 vss nmos_slvt l=20n nfin=4 m=16 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk4n3 mb4n3 xb4 vdd vdd pmos_rvt l=20n nfin=1 m=16 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc4n3 vdd mb4n3 vdd vdd pmos_lvt l=20n nfin=24 m=16 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb4n3 mb4n3 vss {16*cwire}
Nbdp5 xb5 band5 vdd vdd pmos_rvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Nbdn5 xb5 band5 vss vss nmos_rvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_xb5 xb5 vss {cwire}
Nbs5n1 n1 xb5 mb5n1 vss nmos_slvt l=20n nfin=4 m=32 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk5n1 mb5n1 xb5 vdd vdd pmos_rvt l=20n nfin=1 m=32 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc5n1 vdd mb5n1 vdd vdd pmos_lvt l=20n nfin=24 m=32 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb5n1 mb5n1 vss {32*cwire}
Nbs5n2 n2 xb5 mb5n2 vss nmos_slvt l=20n nfin=4 m=32 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk5n2 mb5n2 xb5 vdd vdd pmos_rvt l=20n nfin=1 m=32 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc5n2 vdd mb5n2 vdd vdd pmos_lvt l=20n nfin=24 m=32 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb5n2 mb5n2 vss {32*cwire}
Nbs5n3 n3 xb5 mb5n3 vss nmos_slvt l=20n nfin=4 m=32 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk5n3 mb5n3 xb5 vdd vdd pmos_rvt l=20n nfin=1 m=32 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc5n3 vdd mb5n3 vdd vdd pmos_lvt l=20n nfin=24 m=32 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb5n3 mb5n3 vss {32*cwire}
Nbdp6 xb6 band6 vdd vdd pmos_rvt l=20n nfin=48 asej=3.5e-14 adej=3.5e-14 psej=2646n pdej=2646n
Nbdn6 xb6 band6 vss vss nmos_rvt l=20n nfin=48 asej=3.5e-14 adej=3.5e-14 psej=2646n pdej=2646n
Cw_xb6 xb6 vss {cwire}
Nbs6n1 n1 xb6 mb6n1 vss nmos_slvt l=20n nfin=4 m=64 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk6n1 mb6n1 xb6 vdd vdd pmos_rvt l=20n nfin=1 m=64 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc6n1 vdd mb6n1 vdd vdd pmos_lvt l=20n nfin=24 m=64 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb6n1 mb6n1 vss {64*cwire}
Nbs6n2 n2 xb6 mb6n2 vss nmos_slvt l=20n nfin=4 m=64 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk6n2 mb6n2 xb6 vdd vdd pmos_rvt l=20n nfin=1 m=64 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc6n2 vdd mb6n2 vdd vdd pmos_lvt l=20n nfin=24 m=64 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb6n2 mb6n2 vss {64*cwire}
Nbs6n3 n3 xb6 mb6n3 vss nmos_slvt l=20n nfin=4 m=64 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nbk6n3 mb6n3 xb6 vdd vdd pmos_rvt l=20n nfin=1 m=64 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n    ; minimum size, only has to beat the off switch's leakage at ss and 125 C
Nbc6n3 vdd mb6n3 vdd vdd pmos_lvt l=20n nfin=24 m=64 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Cw_mb6n3 mb6n3 vss {64*cwire}

* FINE BANK
* Each thermometer bit drives one resistor of a summing DAC, so that three varactors
* serve all 63 bits. Every driver ties its resistor to a rail, so vf sees a fixed total
* conductance and falls by vdd * G_i / G_total when bit i turns on. The varactors
* flatten as vf falls, so the resistors peak at 165 kOhm around bit 20 and fall to
* 65.5 kOhm at bit 62. This keeps the fine slope within 1.1 to 1 over codes 4 to 59 at
* every corner. The values include a trim for the drivers' on-resistance, which is
* worth about one code at code 63.
Ru vdd vf {4120*rscale}    ; puts vf at 0.36 vdd at code 63, above the varactors' dead zone
Cvf vf vss {60e-15*cscale}    ; filters the ring's kick through the varactors
Cw_vf vf vss {cwire}
Nfv1 n1 vf n1 vss nmos_slvt l=20n nfin=102 asej=7.44e-14 adej=7.44e-14 psej=5562n pdej=5562n    ; inverted channel on the ring node, more capacitance at higher vf, sets the fine span
Nfv2 n2 vf n2 vss nmos_slvt l=20n nfin=102 asej=7.44e-14 adej=7.44e-14 psej=5562n pdej=5562n
Nfv3 n3 vf n3 vss nmos_slvt l=20n nfin=102 asej=7.44e-14 adej=7.44e-14 psej=5562n pdej=5562n
Nfdp0 xf0 fine0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn0 xf0 fine0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf0 xf0 vf {155e3*rscale}
Cw_xf0 xf0 vss {cwire}
Nfdp1 xf1 fine1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn1 xf1 fine1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf1 xf1 vf {157e3*rscale}
Cw_xf1 xf1 vss {cwire}
Nfdp2 xf2 fine2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn2 xf2 fine2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf2 xf2 vf {157e3*rscale}
Cw_xf2 xf2 vss {cwire}
Nfdp3 xf3 fine3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn3 xf3 fine3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf3 xf3 vf {158e3*rscale}
Cw_xf3 xf3 vss {cwire}
Nfdp4 xf4 fine4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn4 xf4 fine4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf4 xf4 vf {159e3*rscale}
Cw_xf4 xf4 vss {cwire}
Nfdp5 xf5 fine5 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn5 xf5 fine5 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf5 xf5 vf {160e3*rscale}
Cw_xf5 xf5 vss {cwire}
Nfdp6 xf6 fine6 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn6 xf6 fine6 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf6 xf6 vf {161e3*rscale}
Cw_xf6 xf6 vss {cwire}
Nfdp7 xf7 fine7 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn7 xf7 fine7 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf7 xf7 vf {161e3*rscale}
Cw_xf7 xf7 vss {cwire}
Nfdp8 xf8 fine8 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn8 xf8 fine8 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf8 xf8 vf {161e3*rscale}
Cw_xf8 xf8 vss {cwire}
Nfdp9 xf9 fine9 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn9 xf9 fine9 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf9 xf9 vf {162e3*rscale}
Cw_xf9 xf9 vss {cwire}
Nfdp10 xf10 fine10 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn10 xf10 fine10 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf10 xf10 vf {163e3*rscale}
Cw_xf10 xf10 vss {cwire}
Nfdp11 xf11 fine11 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn11 xf11 fine11 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf11 xf11 vf {163e3*rscale}
Cw_xf11 xf11 vss {cwire}
Nfdp12 xf12 fine12 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn12 xf12 fine12 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf12 xf12 vf {164e3*rscale}
Cw_xf12 xf12 vss {cwire}
Nfdp13 xf13 fine13 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn13 xf13 fine13 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf13 xf13 vf {164e3*rscale}
Cw_xf13 xf13 vss {cwire}
Nfdp14 xf14 fine14 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn14 xf14 fine14 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf14 xf14 vf {164e3*rscale}
Cw_xf14 xf14 vss {cwire}
Nfdp15 xf15 fine15 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn15 xf15 fine15 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf15 xf15 vf {164e3*rscale}
Cw_xf15 xf15 vss {cwire}
Nfdp16 xf16 fine16 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn16 xf16 fine16 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf16 xf16 vf {165e3*rscale}
Cw_xf16 xf16 vss {cwire}
Nfdp17 xf17 fine17 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn17 xf17 fine17 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf17 xf17 vf {165e3*rscale}
Cw_xf17 xf17 vss {cwire}
Nfdp18 xf18 fine18 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn18 xf18 fine18 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf18 xf18 vf {165e3*rscale}
Cw_xf18 xf18 vss {cwire}
Nfdp19 xf19 fine19 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn19 xf19 fine19 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf19 xf19 vf {165e3*rscale}
Cw_xf19 xf19 vss {cwire}
Nfdp20 xf20 fine20 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn20 xf20 fine20 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf20 xf20 vf {165e3*rscale}
Cw_xf20 xf20 vss {cwire}
Nfdp21 xf21 fine21 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn21 xf21 fine21 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf21 xf21 vf {165e3*rscale}
Cw_xf21 xf21 vss {cwire}
Nfdp22 xf22 fine22 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn22 xf22 fine22 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf22 xf22 vf {165e3*rscale}
Cw_xf22 xf22 vss {cwire}
Nfdp23 xf23 fine23 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn23 xf23 fine23 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf23 xf23 vf {165e3*rscale}
Cw_xf23 xf23 vss {cwire}
Nfdp24 xf24 fine24 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn24 xf24 fine24 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf24 xf24 vf {164e3*rscale}
Cw_xf24 xf24 vss {cwire}
Nfdp25 xf25 fine25 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn25 xf25 fine25 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf25 xf25 vf {164e3*rscale}
Cw_xf25 xf25 vss {cwire}
Nfdp26 xf26 fine26 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn26 xf26 fine26 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf26 xf26 vf {164e3*rscale}
Cw_xf26 xf26 vss {cwire}
Nfdp27 xf27 fine27 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn27 xf27 fine27 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf27 xf27 vf {163e3*rscale}
Cw_xf27 xf27 vss {cwire}
Nfdp28 xf28 fine28 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn28 xf28 fine28 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf28 xf28 vf {162e3*rscale}
Cw_xf28 xf28 vss {cwire}
Nfdp29 xf29 fine29 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn29 xf29 fine29 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf29 xf29 vf {161e3*rscale}
Cw_xf29 xf29 vss {cwire}
Nfdp30 xf30 fine30 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn30 xf30 fine30 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf30 xf30 vf {160e3*rscale}
Cw_xf30 xf30 vss {cwire}
Nfdp31 xf31 fine31 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn31 xf31 fine31 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf31 xf31 vf {159e3*rscale}
Cw_xf31 xf31 vss {cwire}
Nfdp32 xf32 fine32 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn32 xf32 fine32 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf32 xf32 vf {158e3*rscale}
Cw_xf32 xf32 vss {cwire}
Nfdp33 xf33 fine33 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn33 xf33 fine33 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf33 xf33 vf {157e3*rscale}
Cw_xf33 xf33 vss {cwire}
Nfdp34 xf34 fine34 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn34 xf34 fine34 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf34 xf34 vf {156e3*rscale}
Cw_xf34 xf34 vss {cwire}
Nfdp35 xf35 fine35 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn35 xf35 fine35 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf35 xf35 vf {155e3*rscale}
Cw_xf35 xf35 vss {cwire}
Nfdp36 xf36 fine36 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn36 xf36 fine36 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf36 xf36 vf {153e3*rscale}
Cw_xf36 xf36 vss {cwire}
Nfdp37 xf37 fine37 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn37 xf37 fine37 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf37 xf37 vf {152e3*rscale}
Cw_xf37 xf37 vss {cwire}
Nfdp38 xf38 fine38 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn38 xf38 fine38 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf38 xf38 vf {150e3*rscale}
Cw_xf38 xf38 vss {cwire}
Nfdp39 xf39 fine39 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn39 xf39 fine39 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf39 xf39 vf {149e3*rscale}
Cw_xf39 xf39 vss {cwire}
Nfdp40 xf40 fine40 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn40 xf40 fine40 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf40 xf40 vf {147e3*rscale}
Cw_xf40 xf40 vss {cwire}
Nfdp41 xf41 fine41 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn41 xf41 fine41 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf41 xf41 vf {145e3*rscale}
Cw_xf41 xf41 vss {cwire}
Nfdp42 xf42 fine42 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn42 xf42 fine42 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf42 xf42 vf {143e3*rscale}
Cw_xf42 xf42 vss {cwire}
Nfdp43 xf43 fine43 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn43 xf43 fine43 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf43 xf43 vf {141e3*rscale}
Cw_xf43 xf43 vss {cwire}
Nfdp44 xf44 fine44 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn44 xf44 fine44 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf44 xf44 vf {139e3*rscale}
Cw_xf44 xf44 vss {cwire}
Nfdp45 xf45 fine45 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn45 xf45 fine45 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf45 xf45 vf {137e3*rscale}
Cw_xf45 xf45 vss {cwire}
Nfdp46 xf46 fine46 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn46 xf46 fine46 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf46 xf46 vf {135e3*rscale}
Cw_xf46 xf46 vss {cwire}
Nfdp47 xf47 fine47 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn47 xf47 fine47 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf47 xf47 vf {131e3*rscale}
Cw_xf47 xf47 vss {cwire}
Nfdp48 xf48 fine48 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn48 xf48 fine48 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf48 xf48 vf {130e3*rscale}
Cw_xf48 xf48 vss {cwire}
Nfdp49 xf49 fine49 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn49 xf49 fine49 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf49 xf49 vf {126e3*rscale}
Cw_xf49 xf49 vss {cwire}
Nfdp50 xf50 fine50 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn50 xf50 fine50 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf50 xf50 vf {124e3*rscale}
Cw_xf50 xf50 vss {cwire}
Nfdp51 xf51 fine51 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn51 xf51 fine51 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf51 xf51 vf {121e3*rscale}
Cw_xf51 xf51 vss {cwire}
Nfdp52 xf52 fine52 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn52 xf52 fine52 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf52 xf52 vf {118e3*rscale}
Cw_xf52 xf52 vss {cwire}
Nfdp53 xf53 fine53 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn53 xf53 fine53 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf53 xf53 vf {115e3*rscale}
Cw_xf53 xf53 vss {cwire}
Nfdp54 xf54 fine54 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn54 xf54 fine54 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf54 xf54 vf {111e3*rscale}
Cw_xf54 xf54 vss {cwire}
Nfdp55 xf55 fine55 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn55 xf55 fine55 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf55 xf55 vf {107e3*rscale}
Cw_xf55 xf55 vss {cwire}
Nfdp56 xf56 fine56 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn56 xf56 fine56 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf56 xf56 vf {103e3*rscale}
Cw_xf56 xf56 vss {cwire}
Nfdp57 xf57 fine57 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn57 xf57 fine57 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf57 xf57 vf {98.1e3*rscale}
Cw_xf57 xf57 vss {cwire}
Nfdp58 xf58 fine58 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn58 xf58 fine58 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf58 xf58 vf {93.1e3*rscale}
Cw_xf58 xf58 vss {cwire}
Nfdp59 xf59 fine59 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn59 xf59 fine59 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf59 xf59 vf {87.7e3*rscale}
Cw_xf59 xf59 vss {cwire}
Nfdp60 xf60 fine60 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn60 xf60 fine60 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf60 xf60 vf {81.1e3*rscale}
Cw_xf60 xf60 vss {cwire}
Nfdp61 xf61 fine61 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn61 xf61 fine61 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf61 xf61 vf {73.8e3*rscale}
Cw_xf61 xf61 vss {cwire}
Nfdp62 xf62 fine62 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nfdn62 xf62 fine62 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Rf62 xf62 vf {65.5e3*rscale}
Cw_xf62 xf62 vss {cwire}
.ends
