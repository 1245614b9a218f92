dco noise: current noise into each ring node at bias points across the cycle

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

* HOLDS
* Open in the transient. For a noise run all three ring nodes are held at their
* voltages at one instant of the cycle, and each hold's current is the short-circuit
* noise current into its node, read through a current-controlled source of 1 V/A.
vhold1 hold1 0 dc 0 ac 1
vhold2 hold2 0 dc 0
vhold3 hold3 0 dc 0
rhold1 hold1 xdco.n1 1e12 noisy=0
rhold2 hold2 xdco.n2 1e12 noisy=0
rhold3 hold3 xdco.n3 1e12 noisy=0
hsense1 sense1 0 vhold1 1
hsense2 sense2 0 vhold2 1
hsense3 sense3 0 vhold3 1

* KLU gives wrong noise results, so this deck uses the sparse solver throughout. With
* the ring nodes held, the internal nodes of the switched-off MOS capacitors have no
* DC path, and the operating point failed at ff. rshunt adds 1 GOhm from every node,
* whose current noise lies far below every device's.
.ic v(xdco.n1)=0
.options method=trap sparse rshunt=1e9
.csparam vsupply_c={vdd}

.control
set filetype=ascii
let half = vsupply_c/2

* FREE-RUNNING CYCLE
tran @STEP@ @STOP@ 0 @STEP@
let last = time[length(time)-1]
let tstart = @SETTLE@
let rise0 = -1
let rise1 = -1
meas tran rise0 when v(xdco.n1)=half rise=1 td=$&tstart
meas tran rise1 when v(xdco.n1)=half rise=2 td=$&tstart
let period = rise1 - rise0
echo dco_noise_rise = $&rise0
echo dco_noise_period = $&period
echo dco_noise_last = $&last

* BIAS POINTS
* Instants at equal steps of the cycle from the rising edge of n1.
set points = @POINTS@
let index = 0
while index lt $points
  let at = rise0 + index*period/$points
  let v1 = -1
  let v2 = -1
  let v3 = -1
  meas tran v1 find v(xdco.n1) at=$&at
  meas tran v2 find v(xdco.n2) at=$&at
  meas tran v3 find v(xdco.n3) at=$&at
  echo dco_noise_bias $&index $&at $&v1 $&v2 $&v3
  set hold1_v = $&v1
  set hold2_v = $&v2
  set hold3_v = $&v3
  set point = $&index
  set tran_plot = $curplot
  alter vhold1 dc = $hold1_v
  alter vhold2 dc = $hold2_v
  alter vhold3 dc = $hold3_v
  alter rhold1 = 1e-3
  alter rhold2 = 1e-3
  alter rhold3 = 1e-3
  foreach node 1 2 3
    noise v(sense$node) vhold1 dec 1 @FREQUENCY@ @FREQUENCY_HIGH@ 1
    * The integrated plot comes last, and the densities are current once it is gone.
    destroy $curplot
    write dco_noise_{$point}_{$node}.raw
    destroy $curplot
    setplot $tran_plot
  end
  alter rhold1 = 1e12
  alter rhold2 = 1e12
  alter rhold3 = 1e12
  setplot $tran_plot
  let index = index + 1
end
echo dco_noise_done
quit 0
.endc
.end
