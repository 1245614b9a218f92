* Analog part of the settling run: behavioural DCO, counter and DTC, transistor sampler and
* output buffer. The DCO's frequency is the block bench's fit for the preset band, moved to
* what the transistor start-up runs measured there.
.subckt echlock_settle vdd vss ref en band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20
+ fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33
+ fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46
+ fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59
+ fine60 fine61 fine62
+ ref_clk early count0 count1 count2 count3 count4 count5 clk_out
+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9

* DCO
* Each thermometer bit of the fine bank adds its own step, so every code gets the fitted
* frequency. The phase is integrated as an offset from fnom * time, in output cycles, so
* that the integrator holds a few cycles and not thousands.
bfreq freq vss v = @FREQUENCY@
bphase vss phase_error i = v(freq) - @FNOM_GHZ@
cphase phase_error vss 1n
bsine sine vss v = sin(2 * pi * (@FNOM_GHZ@ * 1e9 * time + v(phase_error)))
bck ck vss v = {vdd} / 2 * (1 + tanh(8 * v(sine)))    ; 20-80 % in about 6 ps at 4.5 GHz, as the taps
rck_out ck ck_out {100*rscale}
rck_smp ck ck_smp {100*rscale}
rck_cnt ck ck_cnt {100*rscale}

* SAMPLER AND OUTPUT BUFFER
xsampler vdd vss ref ck_smp ref_clk early ref_dtc ref_dly sampler
xoutbuf vdd vss ck_out clk_out outbuf

* DTC AT CODE 0
* An ideal line and two inverters stand in for the DTC, whose 85 devices on transistors
* took the settling run from about 5 to over 20 CPU-minutes at tt. The line's delay is the
* DTC's at code 0 less the inverters' (sampler block deck). An inverter of the DTC's input
* fins loads ref_dtc.
Ndtc_load_p dtc_load ref_dtc vdd vdd pmos_rvt l=20n nfin=27
Ndtc_load_n dtc_load ref_dtc vss vss nmos_rvt l=20n nfin=12
Edtc_in dtc_line_in vss ref_dtc vss 1
Rdtc_in dtc_line_in dtc_line_a 50
Tdtc dtc_line_a vss dtc_line_b vss z0=50 td=@DTC_DELAY@
Rdtc_end dtc_line_b vss 50
Edtc_out dtc_delayed vss dtc_line_b vss 2
Ndtc_out1_p dtc_out_b dtc_delayed vdd vdd pmos_rvt l=20n nfin=4
Ndtc_out1_n dtc_out_b dtc_delayed vss vss nmos_rvt l=20n nfin=4
Ndtc_out2_p ref_dly dtc_out_b vdd vdd pmos_rvt l=20n nfin=4
Ndtc_out2_n ref_dly dtc_out_b vss vss nmos_rvt l=20n nfin=4
Cw_dtc_load dtc_load vss {cwire}
Cw_dtc_out_b dtc_out_b vss {cwire}

* COUNTER
* Ripple counter on the DCO's rising edges, the DTC's output retimed on the DCO's falling
* edge and captured on the retimed edge, as in the transistor counter. Only one Icarus co-simulation
* can run in an ngspice process, so it is built from XSPICE flops.
atoevent [ck_cnt ref_dly] [ck_d ref_d] settle_event
ainvck ck_d ck_n settle_inverter
adffbit0 count_n0 ck_d NULL NULL bit0 count_n0 settle_count_flop
adffbit1 count_n1 count_n0 NULL NULL bit1 count_n1 settle_count_flop
adffbit2 count_n2 count_n1 NULL NULL bit2 count_n2 settle_count_flop
adffbit3 count_n3 count_n2 NULL NULL bit3 count_n3 settle_count_flop
adffbit4 count_n4 count_n3 NULL NULL bit4 count_n4 settle_count_flop
adffbit5 count_n5 count_n4 NULL NULL bit5 count_n5 settle_count_flop
adffretime ref_d ck_n NULL NULL ref_retimed NULL settle_count_flop
adffcapture0 bit0 ref_retimed NULL NULL capture0 NULL settle_capture_flop
adffcapture1 bit1 ref_retimed NULL NULL capture1 NULL settle_capture_flop
adffcapture2 bit2 ref_retimed NULL NULL capture2 NULL settle_capture_flop
adffcapture3 bit3 ref_retimed NULL NULL capture3 NULL settle_capture_flop
adffcapture4 bit4 ref_retimed NULL NULL capture4 NULL settle_capture_flop
adffcapture5 bit5 ref_retimed NULL NULL capture5 NULL settle_capture_flop
atoanalog [capture0 capture1 capture2 capture3 capture4 capture5]
+ [count0 count1 count2 count3 count4 count5] settle_analog

* WIRES
Cw_ck_out ck_out vss {cwire}
Cw_ck_smp ck_smp vss {cwire}
Cw_ck_cnt ck_cnt vss {cwire}
Cw_ref_dtc ref_dtc vss {cwire}
Cw_ref_dly ref_dly vss {cwire}
.ends echlock_settle

* The event bridges have one threshold, so that a sample taken mid-edge is never unknown.
.model settle_event adc_bridge(in_low=@THRESHOLD@ in_high=@THRESHOLD@ rise_delay=1p fall_delay=1p)
.model settle_analog dac_bridge(out_low=0 out_high=@VDD@ out_undef=@MID@ t_rise=15p t_fall=15p)
.model settle_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model settle_count_flop d_dff(clk_delay=2p set_delay=2p reset_delay=2p rise_delay=1p fall_delay=1p ic=0)
.model settle_capture_flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0)
