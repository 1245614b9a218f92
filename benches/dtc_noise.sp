dtc noise: current noise into each node of the delay line at bias points along its timed edge

.include @HEADER@
.include @NETLIST@

* SUPPLIES, REFERENCE AND CODE
* One rising edge with every code bit at @CODE@ (code 1023, the longest delay, or code 0,
* the integer mode's), from uic with the supplies ramped from 0 V as in the sweep deck.
* The ramps hold 0 V in an operating point, so the noise runs step vdtc_dc and vtop_dc
* to vdd.
vdtc vdd_ramp 0 pwl(0 0 50p {vdd})
vdtc_dc vdd vdd_ramp 0
vtop top_ramp 0 pwl(0 0 50p {vdd})
vtop_dc vdd_top top_ramp 0
vgnd vss 0 0
vref ref_pulse 0 pwl(@REFERENCE@)
rref ref_pulse ref_src {100*rscale} noisy=0
Nrefp ref_in ref_src vdd_top vdd_top pmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nrefn ref_in ref_src vss vss nmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Cw_ref_in ref_in vss {cwire}
vcode code_src 0 {@CODE@*vdd}
rcode code_src code {100*rscale} noisy=0

xdtc vdd vss ref_in code code code code code code code code code code ref_out dtc

* LOADS
Nflop_p flop_x ref_out vdd_top vdd_top pmos_rvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=216n pdej=216n
Nflop_n flop_x ref_out vss vss nmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Ncap_p cap_x ref_out vdd_top vdd_top pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Ncap_n cap_x ref_out vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Cw_ref_out ref_out vss {2*cwire}
Cw_flop_x flop_x vss {cwire}
Cw_cap_x cap_x vss {cwire}

* HOLDS
* Open in the transient.
@HOLDS@

* The noise runs need an input source, which sees no circuit.
vac ac_in 0 dc 0 ac 1
rac ac_in 0 1e3 noisy=0

* KLU gives wrong noise results, so the deck uses the sparse solver throughout. With
* the nodes held, the operating points failed at the varactors' internal nodes, as the
* DCO's noise deck did. rshunt adds 1 GOhm from every node, whose current noise lies
* far below every device's.
.options method=trap sparse rshunt=1e9

.control
tran @STEP@ @STOP@ 0 @STEP@ uic
set tran_plot = $curplot
let last = time[length(time)-1]
echo dtc_noise_last = $&last
@CONTROL@
echo dtc_noise_done
quit 0
.endc

.end
