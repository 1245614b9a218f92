sampler: decision against the offset of the ck_smp edge from the reference edge

.param fck=4.5e9 tedge=25p tref=1n shift=0

* SUPPLY
* The supply ramps from zero, so the first point is the trivial one. The TSPC nodes
* float at DC and the operating point with a running clock does not converge.
vsup vdd 0 pwl(0 0 50p {vdd})
vgnd vss 0 0

* REFERENCE, 20 ps edges behind the source impedance
vref ref_src 0 pulse(0 {vdd} {tref} 20p 20p 2n 4n)
Rref ref_src ref {100*rscale}
Cw_ref ref vss {cwire}

* CLOCK, A DCO TAP STAND-IN
* The source falls at tref + shift, and ck_smp rises one inverter later. Three DCO
* periods run before that edge.
vck ck_src 0 pulse({vdd} 0 {tref + shift - 3/fck} {tedge} {tedge} {0.5/fck - tedge} {1/fck})
Nck_p ck_smp ck_src vdd vdd pmos_rvt l=20n nfin=4
Nck_n ck_smp ck_src vss vss nmos_rvt l=20n nfin=4
Cw_ck_smp ck_smp vss {cwire}

xdut vdd vss ref ck_smp ref_clk early ref_dtc ref_dly sampler

* DTC AT CODE 0
xdtc vdd vss ref_dtc vss vss vss vss vss vss vss vss vss vss ref_dly dtc
Cw_ref_dtc ref_dtc vss {cwire}
Cw_ref_dly ref_dly vss {cwire}

* LOADS
* ref_clk drives a logic input, ref_dly a copy of the counter's reference buffer, early a
* logic input.
Cref_clk ref_clk vss {1f*cscale}
Cw_ref_clk ref_clk vss {cwire}
Nload_p load_b ref_dly vdd vdd pmos_rvt l=20n nfin=2
Nload_n load_b ref_dly vss vss nmos_rvt l=20n nfin=2
Cw_load_b load_b vss {cwire}
Cearly early vss {1f*cscale}

.options method=trap
.csparam vsupply={vdd}
.csparam tref_c={tref}

.control
* Values that must outlast a run are kept in variables: each tran opens a new plot,
* and a vector made there is gone after the next one.
let half = vsupply/2
let tstop = tref_c + 3n
let tread = tstop - 0.2n
let tlow = tref_c - 0.1n
let maxstep = 0.5p
set failures = 0

* CLOCK EDGE
* The stand-in DCO repeats every 222 ps, so the bracket below must lie within one of its
* periods. It is centred on the flop's clock edge, found first.
alterparam shift = 0
reset
tran $&maxstep $&tstop 0 $&maxstep
let tref_first = -1
let tdly_first = -1
meas tran tref_first when v(ref)=half rise=1 td=$&tlow
meas tran tdly_first when v(ref_dly)=half rise=1 td=$&tlow
if tref_first lt 0 or tdly_first lt tref_first
  let sum = $failures + 1
  set failures = $&sum
end
let clock_edge = tdly_first - tref_first
set clock_edge = $&clock_edge
* Vectors made in the constant plot outlast every later run.
setplot const

* BISECTION FOR THE SAMPLING INSTANT
* early = 1 when ck_smp rises well before ref (DCO leads), 0 when well after. Ten steps
* leave the instant within 0.07 ps, under 4 % of the closest check below.
let lead_start = $clock_edge - 70p
let lag_start = $clock_edge + 70p
set lead = $&lead_start
set lag = $&lag_start
repeat 10
  let mid = ($lead + $lag)/2
  alterparam shift = $&mid
  reset
  tran $&maxstep $&tstop 0 $&maxstep
  let vearly = -1
  meas tran vearly find v(early) at=$&tread
  if vearly lt -0.1
    let sum = $failures + 1
    set failures = $&sum
  end
  if vearly gt half
    set lead = $&mid
  else
    set lag = $&mid
  end
end
let middle = ($lead + $lag)/2
set threshold = $&middle

* DECISIONS AROUND THE SAMPLING INSTANT
* Each offset is measured between the 50 % crossings at the sampler pins. The first
* run sits on the sampling instant and gives the lock point.
set early_ok = 1
set lock_offset = 0
set ref_clk_delay = 0
set names = ( lock resolves_lead_2ps resolves_lag_2ps resolves_lead_10ps resolves_lag_10ps )
set offsets = ( 0 -2e-12 2e-12 -10e-12 10e-12 )
set point = 1
foreach name $names
  set offset_step = $offsets[$point]
  let shifted = $threshold + $offset_step
  alterparam shift = $&shifted
  reset
  tran $&maxstep $&tstop 0 $&maxstep
  let last = time[length(time)-1]
  if last lt tstop - 1p
    echo sampler run $name stopped at $&last
    let sum = $failures + 1
    set failures = $&sum
  end
  let tref_edge = -1
  let tck_edge = -1
  let tclk_edge = -1
  let vearly = -1
  meas tran tref_edge when v(ref)=half rise=1
  meas tran tck_edge when v(ck_smp)=half rise=1 td=$&tlow
  meas tran tclk_edge when v(ref_clk)=half rise=1 td=$&tlow
  meas tran vearly find v(early) at=$&tread
  if tref_edge lt 0 or tck_edge lt 0 or tclk_edge lt 0 or vearly lt -0.1
    echo sampler measurement failed in run $name
    let sum = $failures + 1
    set failures = $&sum
  end
  let offset_ps = (tck_edge - tref_edge)*1e12
  if $point eq 1
    set lock_offset = $&offset_ps
    let delay_ps = (tclk_edge - tref_edge)*1e12
    set ref_clk_delay = $&delay_ps
  else
    * ck_smp rising before the sampling instant means the DCO leads, and early must be 1
    let want = $offset_step lt 0
    let resolved = (want and (vearly gt 0.9*vsupply)) or ((not want) and (vearly lt 0.1*vsupply))
    let relative_ps = offset_ps - $lock_offset
    echo sampler $name: ck_smp $&relative_ps ps from the sampling instant, early $&vearly V, resolved $&resolved
    set $name = $&resolved
    if not resolved
      set early_ok = 0
    end
  end
  let next = $point + 1
  set point = $&next
end

if $failures gt 0
  set early_ok = 0
end
echo early_ok = $early_ok
echo resolves_lead_2ps = $resolves_lead_2ps
echo resolves_lag_2ps = $resolves_lag_2ps
echo resolves_lead_10ps = $resolves_lead_10ps
echo resolves_lag_10ps = $resolves_lag_10ps
echo lock_offset_ps = $lock_offset
echo ref_clk_delay_ps = $ref_clk_delay
echo sampler_failures = $failures
.endc

.end
