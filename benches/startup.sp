startup: bias and DCO from enable to the band search's first trial

* The sequencer waits 16 reference cycles (64 ns) after it raises en, and then measures
* band 64 at fine code 32 over 64-cycle count sums. By then vbp and the ring's frequency
* must have settled. The run goes on to 80 ns after en, and the last 16-cycle window of
* the ring gives the final period and vbp.

* The run ends 80 ns after en, at 82 ns (the tran line holds that sum).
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
.csparam vsupply={vdd}
.csparam t_en={ten}
.csparam t_after={tafter}

.control
set num_threads=1
tran 4p 82n uic
let half = vsupply/2
let last = time[length(time)-1]
let t_stop = t_en + t_after
let failures = 0
if last lt t_stop - 1e-12
  echo startup: the transient stopped at $&last
  let failures = 1
end

* 16-CYCLE WINDOWS OF THE RING, from the first rising edge of n1 after en
* Window k runs from rise 1 + 16k to rise 17 + 16k. Its mean period and its mean vbp are
* kept, and the last whole window before the end of the run is the final one.
let window = 16
let starts = vector(200)
let periods = vector(200)
let levels = vector(200)
let count = 0
let k = 0
let t_a = -1
let t_b = -1
meas tran t_a when v(xdco.n1)=half rise=1 td=$&t_en
if t_a lt 0
  echo startup: the ring never started
  let failures = 1
end
let going = 1
if failures gt 0
  let going = 0
end
while going gt 0
  let t_b = -1
  let rise = 1 + window
  meas tran t_b when v(xdco.n1)=half rise=$&rise td=$&t_a
  if t_b lt 0 or t_b gt t_stop
    let going = 0
  else
    let level = -1
    meas tran level avg v(vbp) from=$&t_a to=$&t_b
    let starts[k] = t_a
    let periods[k] = (t_b - t_a)/window
    let levels[k] = level
    let k = k + 1
    let t_a = t_b
    if k ge 200
      let going = 0
    end
  end
end
let count = k
if count lt 4
  echo startup: only $&count whole windows after en
  let failures = 1
end

* SETTLING
* A window is off when its period is more than 50 ppm (a tenth of a fine step at
* 4.5 GHz) from the final window's, or its mean vbp more than 0.5 mV from the final
* window's. The settling time runs from en to the end of the last window that is off.
if failures eq 0
  let final_period = periods[count-1]
  let final_level = levels[count-1]
  let settled_at = starts[0]
  let worst_ppm = 0
  let k = 0
  while k lt count - 1
    let off_ppm = 1e6*abs(periods[k]/final_period - 1)
    let off_mv = 1e3*abs(levels[k] - final_level)
    if off_ppm gt 50 or off_mv gt 0.5
      let settled_at = starts[k+1]
    end
    let k = k + 1
  end
  * the window that holds the search's first count edge, 16 reference cycles after en
  let t_search = t_en + 64e-9
  let search_ppm = -1
  let k = 0
  while k lt count
    if starts[k] le t_search and starts[k] + window*periods[k] gt t_search
      let search_ppm = 1e6*abs(periods[k]/final_period - 1)
    end
    let k = k + 1
  end
  if search_ppm lt 0
    echo startup: no window holds the search's first count edge
    let failures = 1
  end
  let settle_ns = 1e9*(settled_at - t_en)
  let settle_cycles = settle_ns/4
  let final_ghz = 1e-9/final_period
  let final_vbp = final_level
  echo settle_ns = $&settle_ns
  echo settle_cycles = $&settle_cycles
  echo search_error_ppm = $&search_ppm
  echo final_ghz = $&final_ghz
  echo final_vbp = $&final_vbp
  echo windows = $&count
end
echo startup_failures = $&failures
.endc

.end
