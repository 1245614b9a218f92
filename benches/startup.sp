startup: bias and DCO from enable to the band search's first trial

* The sequencer waits 16 reference cycles (64 ns) after it raises en, and then measures
* band 64 at fine code 32 over 64-cycle count sums. By then vbp and the ring's frequency
* must have settled. The run goes on to 80 ns after en and writes en, ring node n1 and
* vbp; benches/startup.py reads the record and prints the figures.

* The run ends at 82.2 ns, 80 ns after en crosses mid-supply with some room (the tran
* line holds that sum).
.param ten=2n tafter=80n

* SUPPLY
* The supply ramps from zero with en low, so the first point is the trivial one; the
* switched-off band capacitor nodes have no DC path of their own.
vsup vdd 0 pwl(0 0 100p {vdd})
vgnd vss 0 0

* ENABLE, from the logic's output through a driver's source impedance
ven en_src 0 pwl(0 0 {ten} 0 {ten+20p} {vdd})
ren en_src en {100*rscale}

* CODES, band 64 and fine code 32, the search's first trial
vhi hi_src 0 {vdd}
rhi hi_src hi {100*rscale}
vlo lo_src 0 0
rlo lo_src lo {100*rscale}

* DUT
xbias vdd vss en vbp bias
xdco vdd vss vbp en lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo ck_out ck_smp ck_cnt dco
Cw_vbp vbp vss {cwire}
Cw_en en vss {cwire}

* TAP LOADS
* The output buffer into the datasheet's 20 fF, and the input stages of the sampling flop
* and of the counter's clock inverter with the sizes of the real cells.
xoutbuf vdd vss ck_out clk_out outbuf
Cload clk_out vss {20f*cscale}
Nsmp_p smp_x ck_smp vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nsmp_n smp_x ck_smp vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Ncnt_p cnt_x ck_cnt vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Ncnt_n cnt_x ck_cnt vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Cw_ck_out ck_out vss {cwire}
Cw_ck_smp ck_smp vss {cwire}
Cw_ck_cnt ck_cnt vss {cwire}
Cw_smp_x smp_x vss {cwire}
Cw_cnt_x cnt_x vss {cwire}

.options method=trap

.control
set num_threads=1
tran 4p 82.2n uic
* 17 significant digits, so that the solver's smallest steps still print as rising times
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(en) v(xdco.n1) v(vbp)
echo startup_done
.endc

.end
