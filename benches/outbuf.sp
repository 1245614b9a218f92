outbuf: swing and duty cycle into 20 fF at 4.5 and 5.1 GHz

.param tedge=25p

vsup vdd 0 {vdd}
vgnd vss 0 0

* CLOCKS, DCO TAP STAND-INS
vck45 src45 0 pulse(0 {vdd} 0.1n {tedge} {tedge} {0.5/4.5e9 - tedge} {1/4.5e9})
Nt45p in45 src45 vdd vdd pmos_rvt l=20n nfin=4
Nt45n in45 src45 vss vss nmos_rvt l=20n nfin=4
Cw_in45 in45 vss {cwire}
vck51 src51 0 pulse(0 {vdd} 0.1n {tedge} {tedge} {0.5/5.1e9 - tedge} {1/5.1e9})
Nt51p in51 src51 vdd vdd pmos_rvt l=20n nfin=4
Nt51n in51 src51 vss vss nmos_rvt l=20n nfin=4
Cw_in51 in51 vss {cwire}

xbuf45 vdd vss in45 out45 outbuf
xbuf51 vdd vss in51 out51 outbuf
Cload45 out45 vss {20f*cscale}
Cload51 out51 vss {20f*cscale}

.options method=trap

.csparam vsupply={vdd}

.control
tran 1p 3n 0 1p
let half = vsupply/2
let low_mark = 0.2*vsupply
let high_mark = 0.8*vsupply
let failures = 0

* Levels are read in the middle of a late high and low phase, and the duty cycle is
* taken at the 50 % crossings of the same cycle.
foreach freq 45 51
  let trise = -1
  let tfall = -1
  let tnext = -1
  let tstart = -1
  let tend = -1
  meas tran trise when v(out$freq)=half rise=10
  meas tran tfall when v(out$freq)=half fall=1 td=$&trise
  meas tran tnext when v(out$freq)=half rise=1 td=$&tfall
  meas tran tstart when v(out$freq)=low_mark rise=10
  meas tran tend when v(out$freq)=high_mark rise=1 td=$&tstart
  if trise lt 0 or tfall lt trise or tnext lt tfall or tstart lt 0 or tend lt tstart
    echo outbuf measurement failed at $freq
    let failures = 1
  end
  let thigh = (trise + tfall)/2
  let tlow = (tfall + tnext)/2
  meas tran vhigh find v(out$freq) at=$&thigh
  meas tran vlow find v(out$freq) at=$&tlow
  let swing = 100*(vhigh - vlow)/vsupply
  let duty = 100*(tfall - trise)/(tnext - trise)
  let rise_ps = 1e12*(tend - tstart)
  echo swing_pct_$freq = $&swing
  echo duty_pct_$freq = $&duty
  echo rise_ps_$freq = $&rise_ps
end
echo outbuf_failures = $&failures
.endc

.end
