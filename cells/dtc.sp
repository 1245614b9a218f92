* Ramp DTC: one node falls from vdd under a fixed current, loaded by binary groups of
* identical switched MOS capacitors, and a comparator turns its crossing into ref_out's
* rising edge. A unit is 8 fins of rvt capacitor with 1 fin of on switch and an eighth
* of a fin of follower; bit k is exactly 2^k units except for the follower of bits 0 to 2,
* which cannot go below 1 fin.
.subckt dtc vdd vss ref_in code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ref_out

* RAMP DRIVER
* The NMOS sets the ramp's current and so the gain (about 0.6 ps a unit at tt). The PMOS
* must bring the ramp back to vdd from 0 V within the reference's low half at ss, at
* code 1023 and after a code change has pulled it down, so it is three times the NMOS.
Nramp_p ramp ref_in vdd vdd pmos_rvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1350n pdej=1350n
Nramp_n ramp ref_in vss vss nmos_rvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=486n pdej=486n
Cw_ramp ramp vss {cwire}

* CAPACITOR BANK
* On (sel high): y is held at vss and the inverted capacitor loads the ramp. Off (sel
* low): the PMOS ties y to the ramp, so y follows it and the capacitor carries no charge.
* What an off unit leaves on the ramp is its switches' gate and junction capacitance
* through the follower, about a tenth of an on unit. The on switch is 1 fin a unit so that
* every group's time constant through it is the same (about 3 ps). The follower only
* moves y's own parasitics, so an eighth of a fin a unit is enough. Capacitors and
* switches are rvt because slvt switches leaked from the ramp at ss (125 C) through the
* off groups, which bent the gain upwards at high codes.
* Cc_y matches y's wire load with a coupling to the ramp of the same size. An off group
* then loses exactly what an on group gains, so the wire does not break the binary
* weights at the carries.
* bit 0, 1 unit
Ncap0 y0 ramp y0 y0 nmos_rvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=486n pdej=486n
Non0 y0 sel0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Noff0 y0 sel0 ramp ramp pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Cw_y0 y0 vss {cwire}
Cc_y0 ramp y0 {cwire}

* bit 1, 2 units
Ncap1 y1 ramp y1 y1 nmos_rvt l=20n nfin=16 asej=1.17e-14 adej=1.17e-14 psej=918n pdej=918n
Non1 y1 sel1 vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Noff1 y1 sel1 ramp ramp pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Cw_y1 y1 vss {cwire}
Cc_y1 ramp y1 {cwire}

* bit 2, 4 units
Ncap2 y2 ramp y2 y2 nmos_rvt l=20n nfin=32 asej=2.33e-14 adej=2.33e-14 psej=1782n pdej=1782n
Non2 y2 sel2 vss vss nmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Noff2 y2 sel2 ramp ramp pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Cw_y2 y2 vss {cwire}
Cc_y2 ramp y2 {cwire}

* bit 3, 8 units
Ncap3 y3 ramp y3 y3 nmos_rvt l=20n nfin=64 asej=4.67e-14 adej=4.67e-14 psej=3510n pdej=3510n
Non3 y3 sel3 vss vss nmos_rvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=486n pdej=486n
Noff3 y3 sel3 ramp ramp pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Cw_y3 y3 vss {cwire}
Cc_y3 ramp y3 {cwire}

* bit 4, 16 units
Ncap4 y4 ramp y4 y4 nmos_rvt l=20n nfin=128 asej=9.33e-14 adej=9.33e-14 psej=6966n pdej=6966n
Non4 y4 sel4 vss vss nmos_rvt l=20n nfin=16 asej=1.17e-14 adej=1.17e-14 psej=918n pdej=918n
Noff4 y4 sel4 ramp ramp pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Cw_y4 y4 vss {cwire}
Cc_y4 ramp y4 {cwire}

* bit 5, 32 units
Ncap5 y5 ramp y5 y5 nmos_rvt l=20n nfin=256 asej=1.87e-13 adej=1.87e-13 psej=13878n pdej=13878n
Non5 y5 sel5 vss vss nmos_rvt l=20n nfin=32 asej=2.33e-14 adej=2.33e-14 psej=1782n pdej=1782n
Noff5 y5 sel5 ramp ramp pmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Cw_y5 y5 vss {cwire}
Cc_y5 ramp y5 {cwire}

* bit 6, 64 units
Ncap6 y6 ramp y6 y6 nmos_rvt l=20n nfin=512 asej=3.73e-13 adej=3.73e-13 psej=27702n pdej=27702n
Non6 y6 sel6 vss vss nmos_rvt l=20n nfin=64 asej=4.67e-14 adej=4.67e-14 psej=3510n pdej=3510n
Noff6 y6 sel6 ramp ramp pmos_rvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=486n pdej=486n
Cw_y6 y6 vss {cwire}
Cc_y6 ramp y6 {cwire}

* bit 7, 128 units
Ncap7 y7 ramp y7 y7 nmos_rvt l=20n nfin=1024 asej=7.46e-13 adej=7.46e-13 psej=55350n pdej=55350n
Non7 y7 sel7 vss vss nmos_rvt l=20n nfin=128 asej=9.33e-14 adej=9.33e-14 psej=6966n pdej=6966n
Noff7 y7 sel7 ramp ramp pmos_rvt l=20n nfin=16 asej=1.17e-14 adej=1.17e-14 psej=918n pdej=918n
Cw_y7 y7 vss {cwire}
Cc_y7 ramp y7 {cwire}

* bit 8, 256 units
Ncap8 y8 ramp y8 y8 nmos_rvt l=20n nfin=2048 asej=1.49e-12 adej=1.49e-12 psej=110646n pdej=110646n
Non8 y8 sel8 vss vss nmos_rvt l=20n nfin=256 asej=1.87e-13 adej=1.87e-13 psej=13878n pdej=13878n
Noff8 y8 sel8 ramp ramp pmos_rvt l=20n nfin=32 asej=2.33e-14 adej=2.33e-14 psej=1782n pdej=1782n
Cw_y8 y8 vss {cwire}
Cc_y8 ramp y8 {cwire}

* bit 9, 512 units
Ncap9 y9 ramp y9 y9 nmos_rvt l=20n nfin=4096 asej=2.99e-12 adej=2.99e-12 psej=221238n pdej=221238n
Non9 y9 sel9 vss vss nmos_rvt l=20n nfin=512 asej=3.73e-13 adej=3.73e-13 psej=27702n pdej=27702n
Noff9 y9 sel9 ramp ramp pmos_rvt l=20n nfin=64 asej=4.67e-14 adej=4.67e-14 psej=3510n pdej=3510n
Cw_y9 y9 vss {cwire}
Cc_y9 ramp y9 {cwire}

* CODE BUFFERS
* Two inverters a bit keep the code pins' load at 2 fins. Only their static level matters,
* so the second inverter is sized for settling within the reference's low half.
Nb0p code_b0 code0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nb0n code_b0 code0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Ns0p sel0 code_b0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Ns0n sel0 code_b0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Cw_code_b0 code_b0 vss {cwire}
Cw_sel0 sel0 vss {cwire}
Nb1p code_b1 code1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nb1n code_b1 code1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Ns1p sel1 code_b1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Ns1n sel1 code_b1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Cw_code_b1 code_b1 vss {cwire}
Cw_sel1 sel1 vss {cwire}
Nb2p code_b2 code2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nb2n code_b2 code2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Ns2p sel2 code_b2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Ns2n sel2 code_b2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Cw_code_b2 code_b2 vss {cwire}
Cw_sel2 sel2 vss {cwire}
Nb3p code_b3 code3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nb3n code_b3 code3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Ns3p sel3 code_b3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Ns3n sel3 code_b3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Cw_code_b3 code_b3 vss {cwire}
Cw_sel3 sel3 vss {cwire}
Nb4p code_b4 code4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nb4n code_b4 code4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Ns4p sel4 code_b4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Ns4n sel4 code_b4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Cw_code_b4 code_b4 vss {cwire}
Cw_sel4 sel4 vss {cwire}
Nb5p code_b5 code5 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nb5n code_b5 code5 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Ns5p sel5 code_b5 vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Ns5n sel5 code_b5 vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Cw_code_b5 code_b5 vss {cwire}
Cw_sel5 sel5 vss {cwire}
Nb6p code_b6 code6 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nb6n code_b6 code6 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Ns6p sel6 code_b6 vdd vdd pmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Ns6n sel6 code_b6 vss vss nmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Cw_code_b6 code_b6 vss {cwire}
Cw_sel6 sel6 vss {cwire}
Nb7p code_b7 code7 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nb7n code_b7 code7 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Ns7p sel7 code_b7 vdd vdd pmos_rvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=486n pdej=486n
Ns7n sel7 code_b7 vss vss nmos_rvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=486n pdej=486n
Cw_code_b7 code_b7 vss {cwire}
Cw_sel7 sel7 vss {cwire}
Nb8p code_b8 code8 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nb8n code_b8 code8 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Ns8p sel8 code_b8 vdd vdd pmos_rvt l=20n nfin=16 asej=1.17e-14 adej=1.17e-14 psej=918n pdej=918n
Ns8n sel8 code_b8 vss vss nmos_rvt l=20n nfin=16 asej=1.17e-14 adej=1.17e-14 psej=918n pdej=918n
Cw_code_b8 code_b8 vss {cwire}
Cw_sel8 sel8 vss {cwire}
Nb9p code_b9 code9 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nb9n code_b9 code9 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Ns9p sel9 code_b9 vdd vdd pmos_rvt l=20n nfin=32 asej=2.33e-14 adej=2.33e-14 psej=1782n pdej=1782n
Ns9n sel9 code_b9 vss vss nmos_rvt l=20n nfin=32 asej=2.33e-14 adej=2.33e-14 psej=1782n pdej=1782n
Cw_code_b9 code_b9 vss {cwire}
Cw_sel9 sel9 vss {cwire}

* EARLY CURRENT
* A capacitor held at vss while the reference is low is connected to the ramp on its
* rising edge through a 1-fin NMOS. It draws a fixed charge with a time constant of about
* 100 ps, so it speeds a short ramp more per unit than a long one. This cancels the
* comparator's delay, which grows as the square root of the ramp's duration, and holds
* the gain within segment 0 to that of the whole range.
Nrefbp ref_b ref_in vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nrefbn ref_b ref_in vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nearly ramp ref_in early vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nearly_rs early ref_b vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nearly_c early vdd early early nmos_lvt l=20n nfin=200 asej=1.46e-13 adej=1.46e-13 psej=10854n pdej=10854n    ; gate on vdd keeps it inverted over 0 to 0.4 V
Cw_ref_b ref_b vss {cwire}
Cw_early early vss {cwire}

* COMPARATOR
* slvt at 4 fins trips near mid-rail and is the fastest first stage on a slow ramp. The
* NAND holds ref_out low while the reference is low, so a dip of the ramp from a code
* change can never make an edge. The output inverter drives the sampling flop's clock,
* the counter's buffer and the wire.
Ncmp0p a0 ramp vdd vdd pmos_slvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Ncmp0n a0 ramp vss vss nmos_slvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Ncmp1pa a1 a0 vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Ncmp1pb a1 ref_in vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Ncmp1na a1 a0 stack vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n    ; a0 arrives last, so it is at the output
Ncmp1nb stack ref_in vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nout_p ref_out a1 vdd vdd pmos_rvt l=20n nfin=6 asej=4.37e-15 adej=4.37e-15 psej=378n pdej=378n
Nout_n ref_out a1 vss vss nmos_rvt l=20n nfin=6 asej=4.37e-15 adej=4.37e-15 psej=378n pdej=378n
Cw_a0 a0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_stack stack vss {cwire}
Cw_ref_out ref_out vss {cwire}

.ends dtc
