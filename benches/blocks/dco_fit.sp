dco fit: ring period at a list of band and fine codes, every tap on the gates it drives

.include @HEADER@
.include @NETLIST@

* SUPPLY AND ENABLE
* The run starts from uic with the supply ramped from 0 V, as the chip does.
vsupply vdd 0 pwl(0 0 20p {vdd})
ven en_src 0 pwl(0 0 50p 0 70p {vdd})
ren en_src en {100*rscale}

* CODES
* Fine bits move in groups of four (the last group holds three), so a thermometer code
* that is a multiple of four, or 63, needs one source a group.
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
vfine13 fine13_src 0 pwl(@FINE13@)
vfine14 fine14_src 0 pwl(@FINE14@)
vfine15 fine15_src 0 pwl(@FINE15@)
rfine0 fine0_src f0 {100*rscale}
rfine1 fine1_src f1 {100*rscale}
rfine2 fine2_src f2 {100*rscale}
rfine3 fine3_src f3 {100*rscale}
rfine4 fine4_src f4 {100*rscale}
rfine5 fine5_src f5 {100*rscale}
rfine6 fine6_src f6 {100*rscale}
rfine7 fine7_src f7 {100*rscale}
rfine8 fine8_src f8 {100*rscale}
rfine9 fine9_src f9 {100*rscale}
rfine10 fine10_src f10 {100*rscale}
rfine11 fine11_src f11 {100*rscale}
rfine12 fine12_src f12 {100*rscale}
rfine13 fine13_src f13 {100*rscale}
rfine14 fine14_src f14 {100*rscale}
rfine15 fine15_src f15 {100*rscale}

* TAP LOADS
* Each tap drives only the input stage of its next block, with the devices, sizes,
* junctions and wire loads of the cells. The stages further on move the period by far
* less than the fit's accuracy, and the whole counter alone, toggling at the ring
* frequency, cost most of the run. The sampling flop's first stage is transparent,
* as it is in the whole analog top with the reference held low.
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
* The instance keeps the analog top's name and wires, so that its nodes read as
* xanalog.xdco.* here too.
.subckt dco_loaded vdd vss en band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20
+ fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41
+ fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62
xbias vdd vss en vbp bias
xdco vdd vss vbp en band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20
+ fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41
+ fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62
+ ck_out ck_smp ck_cnt dco
xloads vdd vss ck_out ck_smp ck_cnt tap_loads
Cw_vbp vbp vss {cwire}
Cw_ck_out ck_out vss {cwire}
Cw_ck_smp ck_smp vss {cwire}
Cw_ck_cnt ck_cnt vss {cwire}
.ends dco_loaded

xanalog vdd 0 en band0 band1 band2 band3 band4 band5 band6
+ f0 f0 f0 f0 f1 f1 f1 f1 f2 f2 f2 f2 f3 f3 f3 f3 f4 f4 f4 f4 f5 f5 f5 f5 f6 f6 f6 f6 f7 f7 f7 f7
+ f8 f8 f8 f8 f9 f9 f9 f9 f10 f10 f10 f10 f11 f11 f11 f11 f12 f12 f12 f12 f13 f13 f13 f13
+ f14 f14 f14 f14 f15 f15 f15
+ dco_loaded

.save v(xanalog.xdco.n1) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6)
+ v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15)
.options method=trap klu
.tran @STEP@ @STOP@ 0 @STEP@ uic

* Switched-off band capacitors start at vdd, where their keepers hold them, because a
* one-fin keeper needs about a nanosecond to charge the largest from 0 V.
.ic
+ v(xanalog.xdco.mb0n1)={vdd} v(xanalog.xdco.mb0n2)={vdd} v(xanalog.xdco.mb0n3)={vdd}
+ v(xanalog.xdco.mb1n1)={vdd} v(xanalog.xdco.mb1n2)={vdd} v(xanalog.xdco.mb1n3)={vdd}
+ v(xanalog.xdco.mb2n1)={vdd} v(xanalog.xdco.mb2n2)={vdd} v(xanalog.xdco.mb2n3)={vdd}
+ v(xanalog.xdco.mb3n1)={vdd} v(xanalog.xdco.mb3n2)={vdd} v(xanalog.xdco.mb3n3)={vdd}
+ v(xanalog.xdco.mb4n1)={vdd} v(xanalog.xdco.mb4n2)={vdd} v(xanalog.xdco.mb4n3)={vdd}
+ v(xanalog.xdco.mb5n1)={vdd} v(xanalog.xdco.mb5n2)={vdd} v(xanalog.xdco.mb5n3)={vdd}
+ v(xanalog.xdco.mb6n1)={vdd} v(xanalog.xdco.mb6n2)={vdd} v(xanalog.xdco.mb6n3)={vdd}

.control
run
set wr_singlescale
set wr_vecnames
wrdata dco_fit.txt v(xanalog.xdco.n1) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15)
echo dco_fit_done
.endc
.end
