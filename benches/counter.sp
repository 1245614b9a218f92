counter: DCO cycles per reference period against the edges of ck_cnt, captured on the DTC's output

.param fck=4.5e9 fref=250e6 tedge=25p tref=0.6n code=0

* SEARCH CHECK
* The band search measures trial bands at fine code 32, far above the target at times.
* For N = 12 to 18 the highest of them lies at 4.69 GHz at tt, 5.15 GHz at ss and
* 6.39 GHz at ff (dco bench tuning tables of the DCO at three times the first width,
* taken at fine 63 as a bound), and the counter must count right up to 1.2 times that.
* The supply tells the three corners apart.
.param fsearch={vdd > 0.72 ? 7.7e9 : (vdd > 0.68 ? 5.65e9 : 6.2e9)}

* SUPPLY
* The supply ramps from zero, so the first point is the trivial one. The TSPC nodes
* float at DC and the operating point with a running clock does not converge.
vsup vdd 0 pwl(0 0 50p {vdd})
vgnd vss 0 0

* CLOCK, A DCO TAP STAND-IN
* Sources drive gates through 100 Ohm, a driver's output resistance.
vck ck_pulse 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5/fck-tedge} {1/fck})
rck ck_pulse ck_src {100*rscale}
Nck_p ck_cnt ck_src vdd vdd pmos_rvt l=20n nfin=4
Nck_n ck_cnt ck_src vss vss nmos_rvt l=20n nfin=4
Cw_ck_cnt ck_cnt vss {cwire}

* REFERENCE, THE SAMPLER'S TWO OUTPUTS
* ref_clk stands in for the logic's clock, and ref_dtc for the sampler's driver of the DTC.
vref ref_pulse 0 pulse({vdd} 0 {tref} 20p 20p {0.5/fref-20p} {1/fref})
rref ref_pulse ref_src {100*rscale}
Nref_p ref_clk ref_src vdd vdd pmos_rvt l=20n nfin=4
Nref_n ref_clk ref_src vss vss nmos_rvt l=20n nfin=4
Cw_ref_clk ref_clk vss {cwire}
Ndtc_p ref_dtc ref_src vdd vdd pmos_rvt l=20n nfin=4
Ndtc_n ref_dtc ref_src vss vss nmos_rvt l=20n nfin=4
Cw_ref_dtc ref_dtc vss {cwire}

* DTC
* Every code bit on one source, so that code 0 and 1 give the DTC's shortest and longest delay.
vcode code_pin 0 {code*vdd}
xdtc vdd vss ref_dtc code_pin code_pin code_pin code_pin code_pin code_pin code_pin code_pin code_pin code_pin
+ ref_dly dtc
Cw_ref_dly ref_dly vss {cwire}

* SAMPLING FLOP CLOCK LOAD
* The flop's seven clock fins, as the gates of an inverter of four fins a side.
Nsl_p sl ref_dly vdd vdd pmos_rvt l=20n nfin=4
Nsl_n sl ref_dly vss vss nmos_rvt l=20n nfin=4
Cw_sl sl vss {cwire}

xdut vdd vss ck_cnt ref_dly count0 count1 count2 count3 count4 count5 counter

* LOGIC INPUT LOAD
Cl0 count0 vss {1f*cscale}
Cl1 count1 vss {1f*cscale}
Cl2 count2 vss {1f*cscale}
Cl3 count3 vss {1f*cscale}
Cl4 count4 vss {1f*cscale}
Cl5 count5 vss {1f*cscale}

* Plain trap stopped with a time step too small at ff; xmu=0.4 damps its ringing.
.options method=trap xmu=0.4
.csparam vsupply={vdd}
.csparam tref_c={tref}
.csparam fref_c={fref}
.csparam fsearch_c={fsearch}

.control
* Values that must outlast a run are kept in variables: each tran opens a new plot,
* and a vector made there is gone after the next one.
let half = vsupply/2
let margin = 0.4*vsupply
* One step limit for every frequency, 1/100 of the 6.1 GHz period. At 3.3 ps the runs at ff
* stopped with a time step too small where the DTC's output fired.
let maxstep = 1.5p
set errors = 0
set fmax_ok = 0
set search_errors = 0
set point = 0

* POINTS
* 4.5 GHz is the lock point at N = 18. At 4.55 GHz the reference edge moves 0.2 of a
* DCO period a reference period, so the five captures walk the retimer through the
* whole DCO period. The last point is the search check. A point runs for the reference
* periods in point_periods and checks the count of each after the second. The two
* highest points check 3 counts, at least 66 DCO edges, so every carry of the 6-bit
* counter comes at least once at the highest frequency.
* Each point runs at the DTC's shortest and longest delay, code 0 and code 1023.
set point_periods = ( 4 4 6 5 5 )
set capture_setup = 1e9
set capture_hold = 1e9
foreach freq 2.6e9 4.5e9 4.55e9 6.1e9 $&fsearch_c
  let bad = 0
  foreach code 0 1
  alterparam fck = $freq
  alterparam code = $code
  reset
  let slot = $point + 1
  set slot = $&slot
  set periods = $point_periods[$slot]
  * the run ends 0.1 ns after the last rising edge of ref_clk
  let run_end = tref_c + $periods/fref_c + 0.1n
  set tstop = $&run_end
  tran $&maxstep $tstop 0 $&maxstep
  let last = time[length(time)-1]
  if last lt $tstop - 1p
    echo counter run at $freq stopped at $&last
    let bad = bad + 1000
  end

  * the first falling edge of ck_cnt is the origin of the edge index
  let tck = 1/$freq
  let tfall0 = -1
  meas tran tfall0 when v(ck_cnt)=half fall=1
  if tfall0 lt 0
    let bad = bad + 1000
  end
  let previous = -1
  let previous_edge = -1
  let k = 2
  while k le $periods
    * read count 50 ps before the rising edge of ref_clk where the logic registers it
    let tsample = tref_c + k/fref_c - 50p
    let tcapture = -1
    let tsearch = tsample - 0.99/fref_c
    meas tran tcapture when v(xdut.cap)=half rise=1 td=$&tsearch
    if tcapture lt tsearch or tcapture gt tsample
      echo counter at $freq has no capture in period $&k
      let bad = bad + 1
    end
    meas tran b0 find v(count0) at=$&tsample
    meas tran b1 find v(count1) at=$&tsample
    meas tran b2 find v(count2) at=$&tsample
    meas tran b3 find v(count3) at=$&tsample
    meas tran b4 find v(count4) at=$&tsample
    meas tran b5 find v(count5) at=$&tsample
    let value = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half)
    let weak = (abs(b0 - half) lt margin) + (abs(b1 - half) lt margin) + (abs(b2 - half) lt margin)
    let weak = weak + (abs(b3 - half) lt margin) + (abs(b4 - half) lt margin) + (abs(b5 - half) lt margin)
    if weak gt 0
      echo counter at $freq period $&k has $&weak bits more than 10 percent from the rails
      let bad = bad + 1
    end
    * index of the ck_cnt falling edge on which the retimer sampled
    let edge = floor((tcapture - tfall0 - 5p)/tck)
    if previous ge 0
      let counted = value - previous
      if counted lt 0
        let counted = counted + 64
      end
      let expected = edge - previous_edge
      echo counter at $freq code $code period $&k counted $&counted expected $&expected
      if counted ne expected
        let bad = bad + 1
      end
    end
    let previous = value
    let previous_edge = edge
    let k = k + 1
  end

  * capture timing against the earliest counter output, at the last capture
  let tprev = -1
  let tnext = -1
  let tbefore = tcapture - tck
  meas tran tprev when v(xdut.qb0)=half cross=1 td=$&tbefore
  meas tran tnext when v(xdut.qb0)=half cross=1 td=$&tcapture
  if tprev lt 0 or tnext lt 0
    let bad = bad + 1
  end
  let setup_ps = (tcapture - tprev)*1e12
  let hold_ps = (tnext - tcapture)*1e12
  echo counter at $freq code $code captures $&setup_ps ps after a counter change and $&hold_ps ps before the next
  if setup_ps lt $capture_setup
    set capture_setup = $&setup_ps
  end
  if hold_ps lt $capture_hold
    set capture_hold = $&hold_ps
  end
  end

  if bad eq 0 and $freq gt $fmax_ok
    set fmax_ok = $freq
  end
  if $point eq 4
    set search_errors = $&bad
  end
  let next = $point + 1
  set point = $&next
  let sum = $errors + bad
  set errors = $&sum
end

let count_ok = $errors eq 0
let fmax_ok_ghz = $fmax_ok/1e9
echo count_ok = $&count_ok
echo count_errors = $errors
echo fmax_ok_ghz = $&fmax_ok_ghz
echo capture_setup_ps = $capture_setup
echo capture_hold_ps = $capture_hold
let search_check_ghz = fsearch_c/1e9
let search_count_ok = $search_errors eq 0
echo search_check_ghz = $&search_check_ghz
echo search_count_ok = $&search_count_ok
.endc

.end
