echlock behavioural closed loop

.include case.inc

* REFERENCE
* Rising edges cross mid-supply at 2 ns and every 4 ns after that.
vref ref 0 pulse(0 {vdd} 1.99n 20p 20p 1.98n 4n)
vrst rst_n 0 pwl(0 {vdd} 10p {vdd} 20p 0 500p 0 520p {vdd})

* DCO
* The phase is integrated as an offset from fnom * time, in output cycles, so
* that the integrator holds a few cycles and not thousands.
bfreq freq 0 v = {f0_ghz} + {band_step_ghz} * v(band_code) + {fine_step_ghz} * v(fine_code)
* The code bridges start at zero, so the integrator is held for the first
* 100 ps until every code has reached the DCO.
bphase 0 phase_error i = time < 1e-10 ? 0 : v(freq) - {fnom_ghz}
cphase phase_error 0 1n ic={phase0}
bsine dco_sine 0 v = sin(2 * pi * ({fnom_ghz} * 1e9 * time + v(phase_error)))
bck ck 0 v = {vdd} / 2 * (1 + tanh(8 * v(dco_sine)))

* SAMPLER
atoevent [ck ref rst_n] [ck_d ref_d rst_d] to_event
adffsample ck_d ref_d NULL NULL sample NULL sample_flop
ainvref ref_d ref_n inverter
adffretime sample ref_n NULL NULL early NULL sample_flop

* COUNTER
* Ripple counter on the DCO's rising edges, reference retimed on its falling
* edge, and a capture register on the retimed reference. Only one Icarus
* co-simulation can run in an ngspice process, so the counter is built from
* XSPICE flops.
ainvck ck_d ck_n inverter
adffbit0 count_n0 ck_d NULL NULL bit0 count_n0 count_flop
adffbit1 count_n1 count_n0 NULL NULL bit1 count_n1 count_flop
adffbit2 count_n2 count_n1 NULL NULL bit2 count_n2 count_flop
adffbit3 count_n3 count_n2 NULL NULL bit3 count_n3 count_flop
adffbit4 count_n4 count_n3 NULL NULL bit4 count_n4 count_flop
adffbit5 count_n5 count_n4 NULL NULL bit5 count_n5 count_flop
adffretimeref ref_d ck_n NULL NULL ref_retimed NULL count_flop
adffcapture0 bit0 ref_retimed NULL NULL count0 NULL capture_flop
adffcapture1 bit1 ref_retimed NULL NULL count1 NULL capture_flop
adffcapture2 bit2 ref_retimed NULL NULL count2 NULL capture_flop
adffcapture3 bit3 ref_retimed NULL NULL count3 NULL capture_flop
adffcapture4 bit4 ref_retimed NULL NULL count4 NULL capture_flop
adffcapture5 bit5 ref_retimed NULL NULL count5 NULL capture_flop

* LOOP FILTER
aloop [rst_d ref_d early count5 count4 count3 count2 count1 count0]
+ [w4 w3 w2 w1 w0 band6 band5 band4 band3 band2 band1 band0 fine62 fine61 fine60 fine59 fine58
+ fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45
+ fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19
+ fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5
+ fine4 fine3 fine2 fine1 fine0 lock en]
+ loop_model

* CODES
atoanalog
+ [w4 w3 w2 w1 w0 band6 band5 band4 band3 band2 band1 band0 fine62 fine61 fine60 fine59 fine58
+ fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45
+ fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19
+ fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5
+ fine4 fine3 fine2 fine1 fine0 early]
+ [w4_a w3_a w2_a w1_a w0_a band6_a band5_a band4_a band3_a band2_a band1_a band0_a fine62_a
+ fine61_a fine60_a fine59_a fine58_a fine57_a fine56_a fine55_a fine54_a fine53_a fine52_a
+ fine51_a fine50_a fine49_a fine48_a fine47_a fine46_a fine45_a fine44_a fine43_a fine42_a
+ fine41_a fine40_a fine39_a fine38_a fine37_a fine36_a fine35_a fine34_a fine33_a fine32_a
+ fine31_a fine30_a fine29_a fine28_a fine27_a fine26_a fine25_a fine24_a fine23_a fine22_a
+ fine21_a fine20_a fine19_a fine18_a fine17_a fine16_a fine15_a fine14_a fine13_a fine12_a
+ fine11_a fine10_a fine9_a fine8_a fine7_a fine6_a fine5_a fine4_a fine3_a fine2_a fine1_a
+ fine0_a early_a]
+ to_analog
bfine fine_code 0 v = (
+ v(fine0_a)+v(fine1_a)+v(fine2_a)+v(fine3_a)+v(fine4_a)+v(fine5_a)+v(fine6_a)+v(fine7_a)+v(fine8_a)+
+ v(fine9_a)+v(fine10_a)+v(fine11_a)+v(fine12_a)+v(fine13_a)+v(fine14_a)+v(fine15_a)+v(fine16_a)+
+ v(fine17_a)+v(fine18_a)+v(fine19_a)+v(fine20_a)+v(fine21_a)+v(fine22_a)+v(fine23_a)+v(fine24_a)+
+ v(fine25_a)+v(fine26_a)+v(fine27_a)+v(fine28_a)+v(fine29_a)+v(fine30_a)+v(fine31_a)+v(fine32_a)+
+ v(fine33_a)+v(fine34_a)+v(fine35_a)+v(fine36_a)+v(fine37_a)+v(fine38_a)+v(fine39_a)+v(fine40_a)+
+ v(fine41_a)+v(fine42_a)+v(fine43_a)+v(fine44_a)+v(fine45_a)+v(fine46_a)+v(fine47_a)+v(fine48_a)+
+ v(fine49_a)+v(fine50_a)+v(fine51_a)+v(fine52_a)+v(fine53_a)+v(fine54_a)+v(fine55_a)+v(fine56_a)+
+ v(fine57_a)+v(fine58_a)+v(fine59_a)+v(fine60_a)+v(fine61_a)+v(fine62_a)) / {vdd}
bband band_code 0 v = (
+ v(band0_a) + 2*v(band1_a) + 4*v(band2_a) + 8*v(band3_a) + 16*v(band4_a) + 32*v(band5_a) + 64*v(band6_a)
+ ) / {vdd}
bweight weight 0 v = (16*v(w4_a) + 8*v(w3_a) + 4*v(w2_a) + 2*v(w1_a) + v(w0_a)) / {vdd}

* MODELS
* The event bridges have equal thresholds, so that a sample taken mid-edge is
* never unknown. An unknown count or sign would latch X into F for good.
.model to_event adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model sample_flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model count_flop d_dff(clk_delay=2p set_delay=2p reset_delay=2p rise_delay=1p fall_delay=1p ic=0)
.model capture_flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0)
.model loop_model d_cosim simulation="ivlng" sim_args=["loop.vvp"] delay=5p

.options reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata waves.txt v(dco_sine) v(ref) v(early_a) v(fine_code) v(weight)
echo "behavioural loop run complete"
quit
.endc

.end
