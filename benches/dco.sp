dco tuning: ring frequency at a list of band and fine codes, every tap on the gates it drives

.include @HEADER@
.include @NETLIST@

* SUPPLY AND ENABLE
* The run starts from uic with the supply ramped from 0 V.
vsupply vdd 0 pwl(0 0 20p {vdd})
ven en_src 0 pwl(0 0 50p 0 70p {vdd})
ren en_src en {100*rscale}
cw_en en 0 {cwire}

* BAND CODE
vband0 band0_src 0 pwl(@BAND0@)
vband1 band1_src 0 pwl(@BAND1@)
vband2 band2_src 0 pwl(@BAND2@)
vband3 band3_src 0 pwl(@BAND3@)
vband4 band4_src 0 pwl(@BAND4@)
vband5 band5_src 0 pwl(@BAND5@)
vband6 band6_src 0 pwl(@BAND6@)
rband0 band0_src band0 {100*rscale}
rband1 band1_src band1 {100*rscale}
rband2 band2_src band2 {100*rscale}
rband3 band3_src band3 {100*rscale}
rband4 band4_src band4 {100*rscale}
rband5 band5_src band5 {100*rscale}
rband6 band6_src band6 {100*rscale}
cw_band0 band0 0 {cwire}
cw_band1 band1 0 {cwire}
cw_band2 band2 0 {cwire}
cw_band3 band3 0 {cwire}
cw_band4 band4 0 {cwire}
cw_band5 band5 0 {cwire}
cw_band6 band6 0 {cwire}

* FINE CODE
* Group g drives the thermometer bits from one sweep code to the next (0 to 3, 4 to 8,
* 9 to 13, and so on, 59 to 62 last), so every sweep code needs one source a group.
vfine0 fine0_src 0 pwl(@FINE0@)
vfine1 fine1_src 0 pwl(@FINE1@)
vfine2 fine2_src 0 pwl(@FINE2@)
vfine3 fine3_src 0 pwl(@FINE3@)
vfine4 fine4_src 0 pwl(@FINE4@)
vfine5 fine5_src 0 pwl(@FINE5@)
vfine6 fine6_src 0 pwl(@FINE6@)
vfine7 fine7_src 0 pwl(@FINE7@)
vfine8 fine8_src 0 pwl(@FINE8@)
vfine9 fine9_src 0 pwl(@FINE9@)
vfine10 fine10_src 0 pwl(@FINE10@)
vfine11 fine11_src 0 pwl(@FINE11@)
vfine12 fine12_src 0 pwl(@FINE12@)
rfine0 fine0_src g0 {100*rscale}
rfine1 fine1_src g1 {100*rscale}
rfine2 fine2_src g2 {100*rscale}
rfine3 fine3_src g3 {100*rscale}
rfine4 fine4_src g4 {100*rscale}
rfine5 fine5_src g5 {100*rscale}
rfine6 fine6_src g6 {100*rscale}
rfine7 fine7_src g7 {100*rscale}
rfine8 fine8_src g8 {100*rscale}
rfine9 fine9_src g9 {100*rscale}
rfine10 fine10_src g10 {100*rscale}
rfine11 fine11_src g11 {100*rscale}
rfine12 fine12_src g12 {100*rscale}
cw_g0 g0 0 {cwire}
cw_g1 g1 0 {cwire}
cw_g2 g2 0 {cwire}
cw_g3 g3 0 {cwire}
cw_g4 g4 0 {cwire}
cw_g5 g5 0 {cwire}
cw_g6 g6 0 {cwire}
cw_g7 g7 0 {cwire}
cw_g8 g8 0 {cwire}
cw_g9 g9 0 {cwire}
cw_g10 g10 0 {cwire}
cw_g11 g11 0 {cwire}
cw_g12 g12 0 {cwire}

* TAP LOADS
* Each tap drives only the input stage of its next block, with the cells' devices,
* sizes, junctions and wire loads. The stages further on reach the ring only through
* the tap's two inverters and moved no point of the table by more than 11 ppm at tt,
* while the counter, toggling at the ring frequency, doubled the bench's CPU time. The
* sampling flop's first stage is transparent, because ref held low keeps ref_smp low.
.subckt tap_loads vdd vss ck_out ck_smp ck_cnt
* output buffer, first stage
N1p n1 ck_out vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
N1n n1 ck_out vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Cw_n1 n1 vss {cwire}
* sampling flop, first stage with its clock low
Nd1 a ck_smp vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nc1 x vss a vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nd2 x ck_smp vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Cw_a a vss {cwire}
Cw_x x vss {cwire}
* counter clock inverter
Nckb_p ckb ck_cnt vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nckb_n ckb ck_cnt vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Cw_ckb ckb vss {cwire}
.ends tap_loads

* BIAS AND DCO
xbias vdd 0 en vbp bias
xdco vdd 0 vbp en band0 band1 band2 band3 band4 band5 band6
+ g0 g0 g0 g0 g1 g1 g1 g1 g1 g2 g2 g2 g2 g2 g3 g3 g3 g3 g3 g4 g4 g4 g4 g4
+ g5 g5 g5 g5 g5 g6 g6 g6 g6 g6 g7 g7 g7 g7 g7 g8 g8 g8 g8 g8 g9 g9 g9 g9 g9
+ g10 g10 g10 g10 g10 g11 g11 g11 g11 g11 g12 g12 g12 g12
+ ck_out ck_smp ck_cnt dco
xloads vdd 0 ck_out ck_smp ck_cnt tap_loads
cw_vbp vbp 0 {cwire}
cw_ck_out ck_out 0 {cwire}
cw_ck_smp ck_smp 0 {cwire}
cw_ck_cnt ck_cnt 0 {cwire}

.save v(xdco.n1) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6)
+ v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12)
.options method=trap klu
.tran @STEP@ @STOP@ 0 @STEP@ uic

* Switched-off band capacitors start at vdd, where their keepers hold them, because a
* one-fin keeper needs about a nanosecond to charge the largest from 0 V.
.ic
+ v(xdco.mb0n1)={vdd} v(xdco.mb0n2)={vdd} v(xdco.mb0n3)={vdd}
+ v(xdco.mb1n1)={vdd} v(xdco.mb1n2)={vdd} v(xdco.mb1n3)={vdd}
+ v(xdco.mb2n1)={vdd} v(xdco.mb2n2)={vdd} v(xdco.mb2n3)={vdd}
+ v(xdco.mb3n1)={vdd} v(xdco.mb3n2)={vdd} v(xdco.mb3n3)={vdd}
+ v(xdco.mb4n1)={vdd} v(xdco.mb4n2)={vdd} v(xdco.mb4n3)={vdd}
+ v(xdco.mb5n1)={vdd} v(xdco.mb5n2)={vdd} v(xdco.mb5n3)={vdd}
+ v(xdco.mb6n1)={vdd} v(xdco.mb6n2)={vdd} v(xdco.mb6n3)={vdd}

.control
run
* Print 17 significant digits. The solver can cut its step below 1e-20 s, and at the
* 10 digits of .spiceinit two such times print alike (36.3 ns at ss, passives at 0.8).
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata dco.txt v(xdco.n1) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12)
echo dco_done
.endc
.end
