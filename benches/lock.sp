closed loop with the logic co-simulated
.include @HEADER@
.include @NETLIST@
.include @ANALOG_FILE@

* SUPPLY AND START
* The DCO is enabled here rather than by the logic's en, because the start-up runs hold
* the reference low and the logic leaves reset only on its edges.
vsupply vdd 0 pwl(0 0 20p {vdd})
ven en_src 0 pwl(0 0 50p 0 70p {vdd})
ren en_src en {100*rscale}
vreset rst_src 0 pwl(0 0 200p 0 220p {vdd})

* REFERENCE
vref ref_src 0 @REFERENCE@
rref ref_src ref {100*rscale}

* ANALOG
* The whole analog part on transistors, or the settling run's part with a behavioural DCO
* and counter.
xanalog vdd 0 ref en band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62
+ ref_clk early count0 count1 count2 count3 count4 count5 clk_out
+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 @ANALOG@
cload clk_out 0 {20f*cscale}

* WIRE LOADS
cw_ref_clk ref_clk 0 {cwire}
cw_early early 0 {cwire}
cw_clk_out clk_out 0 {cwire}
cw_count5 count5 0 {cwire}
cw_count4 count4 0 {cwire}
cw_count3 count3 0 {cwire}
cw_count2 count2 0 {cwire}
cw_count1 count1 0 {cwire}
cw_count0 count0 0 {cwire}
cw_dtc9 dtc9 0 {cwire}
cw_dtc8 dtc8 0 {cwire}
cw_dtc7 dtc7 0 {cwire}
cw_dtc6 dtc6 0 {cwire}
cw_dtc5 dtc5 0 {cwire}
cw_dtc4 dtc4 0 {cwire}
cw_dtc3 dtc3 0 {cwire}
cw_dtc2 dtc2 0 {cwire}
cw_dtc1 dtc1 0 {cwire}
cw_dtc0 dtc0 0 {cwire}
cw_band6 band6 0 {cwire}
cw_band5 band5 0 {cwire}
cw_band4 band4 0 {cwire}
cw_band3 band3 0 {cwire}
cw_band2 band2 0 {cwire}
cw_band1 band1 0 {cwire}
cw_band0 band0 0 {cwire}
cw_fine62 fine62 0 {cwire}
cw_fine61 fine61 0 {cwire}
cw_fine60 fine60 0 {cwire}
cw_fine59 fine59 0 {cwire}
cw_fine58 fine58 0 {cwire}
cw_fine57 fine57 0 {cwire}
cw_fine56 fine56 0 {cwire}
cw_fine55 fine55 0 {cwire}
cw_fine54 fine54 0 {cwire}
cw_fine53 fine53 0 {cwire}
cw_fine52 fine52 0 {cwire}
cw_fine51 fine51 0 {cwire}
cw_fine50 fine50 0 {cwire}
cw_fine49 fine49 0 {cwire}
cw_fine48 fine48 0 {cwire}
cw_fine47 fine47 0 {cwire}
cw_fine46 fine46 0 {cwire}
cw_fine45 fine45 0 {cwire}
cw_fine44 fine44 0 {cwire}
cw_fine43 fine43 0 {cwire}
cw_fine42 fine42 0 {cwire}
cw_fine41 fine41 0 {cwire}
cw_fine40 fine40 0 {cwire}
cw_fine39 fine39 0 {cwire}
cw_fine38 fine38 0 {cwire}
cw_fine37 fine37 0 {cwire}
cw_fine36 fine36 0 {cwire}
cw_fine35 fine35 0 {cwire}
cw_fine34 fine34 0 {cwire}
cw_fine33 fine33 0 {cwire}
cw_fine32 fine32 0 {cwire}
cw_fine31 fine31 0 {cwire}
cw_fine30 fine30 0 {cwire}
cw_fine29 fine29 0 {cwire}
cw_fine28 fine28 0 {cwire}
cw_fine27 fine27 0 {cwire}
cw_fine26 fine26 0 {cwire}
cw_fine25 fine25 0 {cwire}
cw_fine24 fine24 0 {cwire}
cw_fine23 fine23 0 {cwire}
cw_fine22 fine22 0 {cwire}
cw_fine21 fine21 0 {cwire}
cw_fine20 fine20 0 {cwire}
cw_fine19 fine19 0 {cwire}
cw_fine18 fine18 0 {cwire}
cw_fine17 fine17 0 {cwire}
cw_fine16 fine16 0 {cwire}
cw_fine15 fine15 0 {cwire}
cw_fine14 fine14 0 {cwire}
cw_fine13 fine13 0 {cwire}
cw_fine12 fine12 0 {cwire}
cw_fine11 fine11 0 {cwire}
cw_fine10 fine10 0 {cwire}
cw_fine9 fine9 0 {cwire}
cw_fine8 fine8 0 {cwire}
cw_fine7 fine7 0 {cwire}
cw_fine6 fine6 0 {cwire}
cw_fine5 fine5 0 {cwire}
cw_fine4 fine4 0 {cwire}
cw_fine3 fine3 0 {cwire}
cw_fine2 fine2 0 {cwire}
cw_fine1 fine1 0 {cwire}
cw_fine0 fine0 0 {cwire}

* LOGIC
* The bridges switch at one threshold, mid-supply, so that no edge is sampled as unknown.
aadc [rst_src ref_clk early count5 count4 count3 count2 count1 count0]
+ [d_rst_src d_ref_clk d_early d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] to_logic
.model to_logic adc_bridge(in_low=@THRESHOLD@ in_high=@THRESHOLD@ rise_delay=1p fall_delay=1p)
alogic [d_rst_src d_ref_clk d_early d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ [@LOGIC_OUT_DIGITAL@] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["loop.vvp"] delay=5e-12
adac [@LOGIC_OUT_DIGITAL@]
+ [@LOGIC_OUT@] from_logic
.model from_logic dac_bridge(out_low=0 out_high=@VDD@ out_undef=@MID@ t_rise=15p t_fall=15p)

* OBSERVED LOGIC OUTPUTS
r_w4 w4 0 {1e6*rscale}
r_w3 w3 0 {1e6*rscale}
r_w2 w2 0 {1e6*rscale}
r_w1 w1 0 {1e6*rscale}
r_w0 w0 0 {1e6*rscale}
r_lock lock 0 {1e6*rscale}
r_en_logic en_logic 0 {1e6*rscale}

.options method=trap klu
.tran @STEP@ @STOP@ 0 @STEP@ uic

.control
run
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk_out) v(ref) v(early) v(xanalog.ck_smp) @PROBES@
echo lock_run_done
.endc
.end
