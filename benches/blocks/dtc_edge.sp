dtc edge: the DTC's delay at code 0 from its input to its output, loaded as in the analog top

.include @HEADER@
.include @NETLIST@

* SUPPLY
* The ramp from 0 V gives the transient a trivial first point.
vsupply vdd 0 pwl(0 0 50p {vdd})
vgnd vss 0 0

* REFERENCE
* Two edges a reference period apart, the first after the line has settled from the
* supply ramp. The second is measured.
vref ref_src 0 pulse(0 {vdd} 1n 20p 20p 2n 4n)
rref ref_src ref {100*rscale}
nrefb_p refb ref vdd vdd pmos_rvt l=20n nfin=6
nrefb_n refb ref vss vss nmos_rvt l=20n nfin=6
ndtc_p ref_dtc refb vdd vdd pmos_rvt l=20n nfin=4
ndtc_n ref_dtc refb vss vss nmos_rvt l=20n nfin=4
cw_ref ref vss {cwire}
cw_refb refb vss {cwire}
cw_ref_dtc ref_dtc vss {cwire}

* DTC AT CODE 0, THE INTEGER MODE'S RESET VALUE
xdtc vdd vss ref_dtc vss vss vss vss vss vss vss vss vss vss ref_dly dtc
cw_ref_dly ref_dly vss {cwire}

* LOADS
* the sampling flop's clock and the counter's reference buffer
xflop vss ref_dly flop_b vdd vss sampler_dff
nload_p load_b ref_dly vdd vdd pmos_rvt l=20n nfin=2
nload_n load_b ref_dly vss vss nmos_rvt l=20n nfin=2
cw_flop_b flop_b vss {cwire}
cw_load_b load_b vss {cwire}

.options method=trap
.csparam vsupply_c={vdd}

.control
let half = vsupply_c/2
tran @STEP@ 6.5n 0 @STEP@
let last = time[length(time)-1]
let t_in = -1
let t_out = -1
meas tran t_in when v(ref_dtc)=half rise=1 td=4.9n
meas tran t_out when v(ref_dly)=half rise=1 td=4.9n
let delay = t_out - t_in
echo dtc_edge_delay = $&delay
echo dtc_edge_last = $&last
echo dtc_edge_done
quit 0
.endc

.end
