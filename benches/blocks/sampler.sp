sampler timing: sampling instant after each previous decision, slews and noise at the switching points

.include @HEADER@
.include @NETLIST@

.param fck=4.5e9 tedge=25p tref=1n shift=0 prior=0.25
.param tgap={3/fck - prior/fck}

* SUPPLY
* The ramp from 0 V gives the transient a trivial first point, because the TSPC nodes
* float at DC. vsupply_dc is stepped to vdd for the operating points of the noise runs.
vsupply vdd_ramp 0 pwl(0 0 50p {vdd})
vsupply_dc vdd vdd_ramp 0
vgnd vss 0 0

* REFERENCE, 20 ps edges behind the source impedance
* The edge at tref - tgap sets the previous decision, with ck_smp a quarter period
* ahead of (prior = 0.25) or behind (prior = -0.25) its position at the edge at tref.
vref ref_pulse 0 pulse(0 {vdd} {tref - tgap} 20p 20p {tgap/2 - 20p} {tgap})
vref_dc ref_src ref_pulse dc 0 ac 1
rref ref_src ref {100*rscale} noisy=0
cw_ref ref vss {cwire}

* CLOCK, A DCO TAP STAND-IN
* The source falls at tref + shift, and ck_smp rises one inverter later.
vck ck_pulse 0 pulse({vdd} 0 {tref + shift - 4/fck} {tedge} {tedge} {0.5/fck - tedge} {1/fck})
nck_p ck_smp ck_pulse vdd vdd pmos_rvt l=20n nfin=4
nck_n ck_smp ck_pulse vss vss nmos_rvt l=20n nfin=4
cw_ck_smp ck_smp vss {cwire}

xdut vdd vss ref ck_smp ref_clk early ref_dtc ref_dly sampler

* DTC AT CODE 0
* Integer mode holds one code, so the sampling instant takes the DTC's delay at code 0.
xdtc vdd vss ref_dtc vss vss vss vss vss vss vss vss vss vss ref_dly dtc
cw_ref_dtc ref_dtc vss {cwire}
cw_ref_dly ref_dly vss {cwire}

* SETTLING RUN'S STAND-IN
* The settling run delays ref_dtc on an ideal line into two inverters that drive the flop.
* Their copy here, fed through an ideal buffer that leaves ref_dtc's load alone and loaded
* as ref_dly is, gives the line's delay: the DTC's less the copy's.
ecopy copy_in vss ref_dtc vss 1
ncopy1_p copy_b copy_in vdd vdd pmos_rvt l=20n nfin=4
ncopy1_n copy_b copy_in vss vss nmos_rvt l=20n nfin=4
ncopy2_p copy_out copy_b vdd vdd pmos_rvt l=20n nfin=4
ncopy2_n copy_out copy_b vss vss nmos_rvt l=20n nfin=4
ncopy_flop_p copy_flop copy_out vdd vdd pmos_rvt l=20n nfin=3
ncopy_flop_n copy_flop copy_out vss vss nmos_rvt l=20n nfin=4
ncopy_load_p copy_load copy_out vdd vdd pmos_rvt l=20n nfin=2
ncopy_load_n copy_load copy_out vss vss nmos_rvt l=20n nfin=2
cw_copy_b copy_b vss {cwire}
cw_copy_out copy_out vss {cwire}
cw_copy_flop copy_flop vss {cwire}
cw_copy_load copy_load vss {cwire}

* LOADS
* ref_clk drives a logic input, ref_dly a copy of the counter's reference buffer, early a
* logic input.
cref_clk ref_clk vss {1f*cscale}
cw_ref_clk ref_clk vss {cwire}
nload_p load_b ref_dly vdd vdd pmos_rvt l=20n nfin=2
nload_n load_b ref_dly vss vss nmos_rvt l=20n nfin=2
cw_load_b load_b vss {cwire}
cearly early vss {1f*cscale}

* HOLDS FOR THE NOISE RUNS
* Open in the transients. A noise run closes one of them to put a stage at its trip
* point: refb for the DTC's input buffer, ck_smp for the data stage of the flop.
vhold_refb hold_refb 0 dc 0 ac 1
rhold_refb hold_refb xdut.refb 1e12 noisy=0
vhold_ck hold_ck 0 dc 0 ac 1
rhold_ck hold_ck ck_smp 1e12 noisy=0

* The TSPC nodes float at DC, and the operating points of the noise runs do not
* converge at ff without a path to ground. rshunt adds 1 GOhm from every node, which
* moves a node by under 1 mV/ns and adds current noise far below every device's.
.options method=trap sparse rshunt=1e9
.csparam vsupply_c={vdd}
.csparam tref_c={tref}
.csparam tgap_c={tgap}

.control
let half = vsupply_c/2
let maxstep = @STEP@
set failures = 0

* CLOCK EDGE
* The stand-in DCO repeats every 222 ps, so the bracket below must lie within one of its
* periods. It is centred on the flop's clock edge, found first. The edge at tref - tgap
* must clear the DTC before tref - 100 ps, so the DTC's delay at code 0 must stay under
* about 500 ps.
alterparam shift = 0
reset
let tstop = tref_c + 600p
tran $&maxstep $&tstop 0 $&maxstep
let tlow = tref_c - 100p
let tref_first = -1
let tdly_first = -1
let tcopy_first = -1
meas tran tref_first when v(ref)=half rise=1 td=$&tlow
meas tran tdly_first when v(ref_dly)=half rise=1 td=$&tlow
meas tran tcopy_first when v(copy_out)=half rise=1 td=$&tlow
if tref_first lt 0 or tdly_first lt tref_first or tcopy_first lt tref_first
  let sum = $failures + 1
  set failures = $&sum
end
let clock_edge = tdly_first - tref_first
set clock_edge = $&clock_edge
let dtc_line = tdly_first - tcopy_first
echo sampler_dtc_line = $&dtc_line
* Vectors made in the constant plot outlast every later run.
setplot const

* SAMPLING INSTANT AFTER EACH PREVIOUS DECISION
* sample = 1 when ck_smp rises well before the sampling instant (DCO leads). It is read
* 100 ps after the bracket's end, the previous decision 100 ps before the reference edge.
foreach side 0.25 -0.25
  alterparam prior = $side
  let lead = $clock_edge - 35p
  let lag = $clock_edge + 35p
  set lead = $&lead
  set lag = $&lag
  repeat @ITERATIONS@
    let mid = ($lead + $lag)/2
    alterparam shift = $&mid
    reset
    let tstop = tref_c + $clock_edge + 135p
    tran $&maxstep $&tstop 0 $&maxstep
    let last = time[length(time)-1]
    let tread = tstop - 1p
    let tprevious = tref_c - 100p
    let vnow = -1
    let vprevious = -1
    meas tran vnow find v(xdut.sample) at=$&tread
    meas tran vprevious find v(xdut.sample) at=$&tprevious
    if last lt tstop - 1p or vnow lt -0.1 or vprevious lt -0.1
      let sum = $failures + 1
      set failures = $&sum
    end
    let want = $side gt 0
    if (want and vprevious lt 0.9*vsupply_c) or ((not want) and vprevious gt 0.1*vsupply_c)
      let sum = $failures + 1
      set failures = $&sum
    end
    if vnow gt half
      set lead = $&mid
    else
      set lag = $&mid
    end
  end
  let middle = ($lead + $lag)/2
  if $side gt 0
    set threshold_high = $&middle
  else
    set threshold_low = $&middle
  end
end

* INSTANT, SLEWS AND TRIP VOLTAGES AT THE THRESHOLD
* The trip voltages are read where each stage's output crosses mid-rail. The data
* stage of the flop is read on the DCO edge before, while ref_dly is still low.
alterparam prior = 0.25
alterparam shift = $threshold_high
reset
let tstop = tref_c + $clock_edge + 135p
tran $&maxstep $&tstop 0 $&maxstep
let tlow = tref_c - 100p
let tref_edge = -1
let tck_edge = -1
let refb_fall = -1
let smp_rise = -1
let x_cross = -1
meas tran tref_edge when v(ref)=half rise=1 td=$&tlow
* The stand-in DCO's edge before the sampling one lies 222 ps earlier.
let tck_low = tref_c + $clock_edge - 100p
meas tran tck_edge when v(ck_smp)=half rise=1 td=$&tck_low
meas tran refb_fall when v(xdut.refb)=half fall=1 td=$&tlow
meas tran smp_rise when v(ref_dtc)=half rise=1 td=$&tlow
let tx_low = tck_edge - 1/4.5e9 - 20p
meas tran x_cross when v(xdut.xsample.x)=half fall=1 td=$&tx_low
let drefb = deriv(v(xdut.refb))
let dsmp = deriv(v(ref_dtc))
let dx = deriv(v(xdut.xsample.x))
let slew_refb = 1
let slew_smp = -1
let slew_x = 1
let trip_ref = -1
let trip_refb = -1
let trip_ck = -1
meas tran slew_refb find drefb at=$&refb_fall
meas tran slew_smp find dsmp at=$&smp_rise
meas tran slew_x find dx at=$&x_cross
meas tran trip_ref find v(ref) at=$&refb_fall
meas tran trip_refb find v(xdut.refb) at=$&smp_rise
meas tran trip_ck find v(ck_smp) at=$&x_cross
if tref_edge lt 0 or tck_edge lt 0 or refb_fall lt 0 or smp_rise lt 0 or x_cross lt 0
  let sum = $failures + 1
  set failures = $&sum
end
if slew_refb ge 0 or slew_smp le 0 or slew_x ge 0 or trip_ref le 0 or trip_refb le 0 or trip_ck le 0
  let sum = $failures + 1
  set failures = $&sum
end
let delay = tck_edge - tref_edge
echo sampler_delay = $&delay
echo sampler_threshold_high = $threshold_high
echo sampler_threshold_low = $threshold_low
echo sampler_slew_refb = $&slew_refb
echo sampler_slew_ref_dtc = $&slew_smp
echo sampler_slew_x = $&slew_x
set trip_ref_v = $&trip_ref
set trip_refb_v = $&trip_refb
set trip_ck_v = $&trip_ck
set vsupply_v = $&vsupply_c

* NOISE AT THE SWITCHING POINTS
* Supply at vdd and one stage at its trip point in each. The integral runs from
* 10 kHz to 100 GHz, beyond every node's own pole. Both noise plots are destroyed
* after each run, so that a run that fails leaves no old total to be read.
alter vsupply_dc dc = $vsupply_v
alter vref_dc dc = $trip_ref_v
noise v(xdut.refb) vref_dc dec 10 1e4 1e11
echo sampler_noise_refb = $&onoise_total
destroy $curplot
destroy $curplot
alter vref_dc dc = 0
alter vhold_refb dc = $trip_refb_v
alter rhold_refb = 1e-3
noise v(ref_dtc) vhold_refb dec 10 1e4 1e11
echo sampler_noise_ref_dtc = $&onoise_total
destroy $curplot
destroy $curplot
alter rhold_refb = 1e12
alter vhold_ck dc = $trip_ck_v
alter rhold_ck = 1e-3
noise v(xdut.xsample.x) vhold_ck dec 10 1e4 1e11
echo sampler_noise_x = $&onoise_total
destroy $curplot
destroy $curplot

echo sampler_failures = $failures
echo sampler_done
quit 0
.endc

.end
