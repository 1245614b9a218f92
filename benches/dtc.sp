dtc: reference edges through the DTC with its code stepped at the loop's phase

.include @HEADER@
.include @NETLIST@

* SUPPLIES
* The DTC has a supply of its own, so that its current alone is read. The reference's
* driver and the loads sit on vdd_top. The operating point failed at ff on the
* varactors' internal nodes, so the run starts from uic with the supplies ramped from
* 0 V, and the first reference edge comes after the line has settled.
vdtc vdd 0 pwl(0 0 50p {vdd})
vtop vdd_top 0 pwl(0 0 50p {vdd})
vgnd vss 0 0

* REFERENCE
* A 4-fin inverter as in the analog top, so its source is the inverted reference.
vref ref_pulse 0 pwl(@REFERENCE@)
rref ref_pulse ref_src {100*rscale}
Nrefp ref_in ref_src vdd_top vdd_top pmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nrefn ref_in ref_src vss vss nmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Cw_ref_in ref_in vss {cwire}

* CODES
* Each bit through 100 Ohm, a logic output's drive. Ideal sources on the gates stopped the
* run with 'timestep too small' at code changes.
vcode0 code0_src 0 pwl(@CODE0@)
rcode0 code0_src code0 {100*rscale}
vcode1 code1_src 0 pwl(@CODE1@)
rcode1 code1_src code1 {100*rscale}
vcode2 code2_src 0 pwl(@CODE2@)
rcode2 code2_src code2 {100*rscale}
vcode3 code3_src 0 pwl(@CODE3@)
rcode3 code3_src code3 {100*rscale}
vcode4 code4_src 0 pwl(@CODE4@)
rcode4 code4_src code4 {100*rscale}
vcode5 code5_src 0 pwl(@CODE5@)
rcode5 code5_src code5 {100*rscale}
vcode6 code6_src 0 pwl(@CODE6@)
rcode6 code6_src code6 {100*rscale}
vcode7 code7_src 0 pwl(@CODE7@)
rcode7 code7_src code7 {100*rscale}
vcode8 code8_src 0 pwl(@CODE8@)
rcode8 code8_src code8 {100*rscale}
vcode9 code9_src 0 pwl(@CODE9@)
rcode9 code9_src code9 {100*rscale}

xdtc vdd vss ref_in code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ref_out dtc

* LOADS
* The sampling flop's clock gates (7 fins) and the counter's 2-fin capture buffer.
Nflop_p flop_x ref_out vdd_top vdd_top pmos_rvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=216n pdej=216n
Nflop_n flop_x ref_out vss vss nmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Ncap_p cap_x ref_out vdd_top vdd_top pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Ncap_n cap_x ref_out vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Cw_ref_out ref_out vss {2*cwire}    ; to the flop and to the capture buffer
Cw_flop_x flop_x vss {cwire}
Cw_cap_x cap_x vss {cwire}

.options method=trap
.csparam vdd_c={vdd}

.control
set filetype=binary
tran @STEP@ @STOP@ 0 @STEP@ uic
let last = time[length(time)-1]
echo @NAME@_last = $&last
let code = (v(code0_src) + 2*v(code1_src) + 4*v(code2_src) + 8*v(code3_src) + 16*v(code4_src) + 32*v(code5_src) + 64*v(code6_src) + 128*v(code7_src) + 256*v(code8_src) + 512*v(code9_src))/vdd_c
rusage all
write @NAME@.raw v(ref_in) v(ref_out) code i(vdtc)
echo @NAME@_done
quit 0
.endc

.end
