.subckt echlock_analog vdd vss ref en band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20
+ fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33
+ fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46
+ fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59
+ fine60 fine61 fine62
+ ref_clk early count0 count1 count2 count3 count4 count5 clk_out
+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9

* BLOCKS
xbias vdd vss en vbp bias
xdco vdd vss vbp en band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20
+ fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33
+ fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46
+ fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59
+ fine60 fine61 fine62
+ ck_out ck_smp ck_cnt dco
* The DTC's output clocks the sampling flop and, through the counter's own buffer, the
* counter's capture, so that every count holds at any code. ref_clk and the retiming flop
* stay on the undelayed reference.
xsampler vdd vss ref ck_smp ref_clk early ref_dtc ref_dly sampler
xdtc vdd vss ref_dtc dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 ref_dly dtc
xcounter vdd vss ck_cnt ref_dly count0 count1 count2 count3 count4 count5 counter
xoutbuf vdd vss ck_out clk_out outbuf

* WIRES
Cw_vbp vbp vss {cwire}
Cw_ck_out ck_out vss {cwire}
Cw_ck_smp ck_smp vss {cwire}
Cw_ck_cnt ck_cnt vss {cwire}
Cw_ref_dtc ref_dtc vss {cwire}
Cw_ref_dly ref_dly vss {cwire}
.ends echlock_analog
