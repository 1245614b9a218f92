* Positive-edge TSPC flip-flop, output inverted
.subckt counter_dff d ck qb vdd vss
* Every source and drain carries its junction, nfin fin pitches of 27 nm wide and half a
* 54 nm gate pitch long. Without it a node between devices has no diode to the substrate and
* only {cwire}, and at ff the Newton iterates there ran far past the rails until the gate
* current overflowed and the matrix went singular.
* stage 1, transparent while ck is low
Nd1 a d vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n         $ two fins against the series clock device
Nc1 x ck a vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n          $ next to x so the held x never shares charge with a
Nd2 x d vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n         $ one fin keeps the load on d low
* stage 2, precharged while ck is low
Nc2 y ck vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n        $ precharge has half a period
Nx1 y x b vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nc3 b ck vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
* stage 3
Ny1 qb y vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nc4 qb ck c vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n         $ clock device next to qb so the held qb never shares charge with c
Ny2 c y vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Cw_a a vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
.ends counter_dff

* Inverter
.subckt counter_inv in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nn out in vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
.ends counter_inv

* Two-input NAND
.subckt counter_nand a b out vdd vss
Npa out a vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Npb out b vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nna out a s vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nnb s b vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Cw_s s vss {cwire}
.ends counter_nand

* Toggle flip-flop with enable: toggles on the rising edge of ck while t is high
* The first stage holds the select logic as gates only. A pass-gate select would share
* charge with qb, which floats while ck is low.
.subckt counter_tff t tb ck qb q vdd vss
Npt p1 t vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n        $ three in series with the clock device: two fins each
Npqb p1 qb vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nptb p2 tb p1 vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Npq p2 q p1 vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nc1 x ck p2 vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nnt x t m1 vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nnqb m1 qb vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nntb x tb m2 vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nnq m2 q vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nc2 y ck vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n
Nx1 y x b vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nc3 b ck vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Ny1 qb y vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nc4 qb ck c vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n         $ clock device next to qb, as in counter_dff
Ny2 c y vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nqp q qb vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nqn q qb vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
.ends counter_tff

* Three-input NAND
.subckt counter_nand3 a b c out vdd vss
Npa out a vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Npb out b vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Npc out c vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nna out a s1 vss nmos_rvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=216n pdej=216n        $ three fins for the three-high stack
Nnb s1 b s2 vss nmos_rvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=216n pdej=216n
Nnc s2 c vss vss nmos_rvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=216n pdej=216n
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
.ends counter_nand3

.subckt counter vdd vss ck_cnt ref_dly count0 count1 count2 count3 count4 count5

* CLOCK
* ckb clocks the retimer on the falling edge of ck_cnt, ck clocks the counter on the rising edge.
Nckb_p ckb ck_cnt vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n   $ two fins: small load on the DCO tap
Nckb_n ckb ck_cnt vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nck_p ck ckb vdd vdd pmos_rvt l=20n nfin=6 asej=4.37e-15 adej=4.37e-15 psej=378n pdej=378n        $ six fins drive the 42 clock fins of the counter
Nck_n ck ckb vss vss nmos_rvt l=20n nfin=6 asej=4.37e-15 adej=4.37e-15 psej=378n pdej=378n

* REFERENCE BUFFER
* The capture's reference is the DTC's output, as the sampling flop's, so every count is
* N plus the code accumulator's carry. Two small inverters keep the load on the DTC low.
Nrdb_p ref_dly_b ref_dly vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nrdb_n ref_dly_b ref_dly vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nrcap_p ref_cap ref_dly_b vdd vdd pmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n   $ four fins into the retimer, as the reference buffer before
Nrcap_n ref_cap ref_dly_b vss vss nmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n

* RETIMER
xretime ref_cap ckb refr_b vdd vss counter_dff
Ncap_p cap refr_b vdd vdd pmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n   $ four fins drive the 42 clock fins of the capture register
Ncap_n cap refr_b vss vss nmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n

* COUNTER
xbit0 qb0 ck qb0 vdd vss counter_dff
xq0 qb0 q0 vdd vss counter_inv
xbit1 q0 qb0 ck qb1 q1 vdd vss counter_tff
xbit2 t2 tb2 ck qb2 q2 vdd vss counter_tff
xbit3 t3 tb3 ck qb3 q3 vdd vss counter_tff
xbit4 t4 tb4 ck qb4 q4 vdd vss counter_tff
xbit5 t5 tb5 ck qb5 q5 vdd vss counter_tff

* CARRY
* At most four gates from q0 to any enable, for the period at 6.1 GHz at ss.
xcarry2 q0 q1 tb2 vdd vss counter_nand
xt2 tb2 t2 vdd vss counter_inv
xcarry3 q0 q1 q2 tb3 vdd vss counter_nand3
xt3 tb3 t3 vdd vss counter_inv
xcarry4 t2 q2 q3 tb4 vdd vss counter_nand3
xt4 tb4 t4 vdd vss counter_inv
xcarry5 t3 q3 q4 tb5 vdd vss counter_nand3
xt5 tb5 t5 vdd vss counter_inv

* CAPTURE
* The inverted counter outputs feed the capture flops, so count is true.
xcap0 qb0 cap count0 vdd vss counter_dff
xcap1 qb1 cap count1 vdd vss counter_dff
xcap2 qb2 cap count2 vdd vss counter_dff
xcap3 qb3 cap count3 vdd vss counter_dff
xcap4 qb4 cap count4 vdd vss counter_dff
xcap5 qb5 cap count5 vdd vss counter_dff

* WIRES
Cw_ref_dly_b ref_dly_b vss {cwire}
Cw_ref_cap ref_cap vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_ck ck vss {cwire}
Cw_refr_b refr_b vss {cwire}
Cw_cap cap vss {cwire}
Cw_qb0 qb0 vss {cwire}
Cw_qb1 qb1 vss {cwire}
Cw_qb2 qb2 vss {cwire}
Cw_qb3 qb3 vss {cwire}
Cw_qb4 qb4 vss {cwire}
Cw_qb5 qb5 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_tb2 tb2 vss {cwire}
Cw_tb3 tb3 vss {cwire}
Cw_tb4 tb4 vss {cwire}
Cw_tb5 tb5 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
.ends counter
