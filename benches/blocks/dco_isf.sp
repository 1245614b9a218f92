dco isf: phase shift of the free-running ring after small charge kicks on each ring node

.include @HEADER@
.include @NETLIST@

* SUPPLY AND ENABLE
vsupply vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en {100*rscale} noisy=0

* CODES
* Every code input is a driver gate, so one source a level feeds them all.
vcode_hi hi_src 0 {vdd}
rcode_hi hi_src code_hi {100*rscale} noisy=0
vcode_lo lo_src 0 0
rcode_lo lo_src code_lo {100*rscale} noisy=0

* DUT
xbias vdd 0 en vbp bias
xdco vdd 0 vbp en @BAND_PINS@ @FINE_PINS@ ck_out ck_smp ck_cnt dco
cw_vbp vbp 0 {cwire}

* TAP LOADS
* The output buffer as built, and the input stages of the sampling flop (data) and of
* the counter's clock inverter, each with the sizes of the real cell.
xoutbuf vdd 0 ck_out clk_out outbuf
cload clk_out 0 {20f*cscale}
nsmp_p smp_x ck_smp vdd vdd pmos_rvt l=20n nfin=2
nsmp_n smp_x ck_smp 0 0 nmos_rvt l=20n nfin=2
ncnt_p cnt_x ck_cnt vdd vdd pmos_rvt l=20n nfin=2
ncnt_n cnt_x ck_cnt 0 0 nmos_rvt l=20n nfin=2
cw_ck_out ck_out 0 {cwire}
cw_ck_smp ck_smp 0 {cwire}
cw_ck_cnt ck_cnt 0 {cwire}
cw_smp_x smp_x 0 {cwire}
cw_cnt_x cnt_x 0 {cwire}

* KICKS
* Triangular current pulses into each ring node, @CHARGE@ C each.
ikick1 0 xdco.n1 pwl(@KICK1@)
ikick2 0 xdco.n2 pwl(@KICK2@)
ikick3 0 xdco.n3 pwl(@KICK3@)

* Start the ring from a forced node, as the dco bench does.
.ic v(xdco.n1)=0
.options method=trap klu
.tran @STEP@ @STOP@ 0 @STEP@

.control
run
set wr_singlescale
set wr_vecnames
wrdata dco_isf.txt v(xdco.n1) v(xdco.n2) v(xdco.n3) i(vsupply)
echo dco_isf_done
quit 0
.endc
.end
