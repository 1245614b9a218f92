dco tuning: ring frequency at a list of band and fine codes, every tap on its real next stage

.include @HEADER@
.include @NETLIST@
.include @CELLS@/echlock_analog.sp

* SUPPLY AND ENABLE
* The TSPC nodes of the sampler and counter float at DC, so the run starts from uic
* with the supply ramped from 0 V.
vsupply vdd 0 pwl(0 0 20p {vdd})
ven en_src 0 pwl(0 0 50p 0 70p {vdd})
ren en_src en {100*rscale}
cw_en en 0 {cwire}

* REFERENCE HELD LOW
vref ref_src 0 0
rref ref_src ref {100*rscale}
cw_ref ref 0 {cwire}

* BAND CODE
vband0 band0_src 0 pwl(@BAND0@)
vband1 band1_src 0 pwl(@BAND1@)
vband2 band2_src 0 pwl(@BAND2@)
vband3 band3_src 0 pwl(@BAND3@)
vband4 band4_src 0 pwl(@BAND4@)
vband5 band5_src 0 pwl(@BAND5@)
vband6 band6_src 0 pwl(@BAND6@)
rband0 band0_src band0 {100*rscale}
rband1 band1_src band1 {100*rscale}
rband2 band2_src band2 {100*rscale}
rband3 band3_src band3 {100*rscale}
rband4 band4_src band4 {100*rscale}
rband5 band5_src band5 {100*rscale}
rband6 band6_src band6 {100*rscale}
cw_band0 band0 0 {cwire}
cw_band1 band1 0 {cwire}
cw_band2 band2 0 {cwire}
cw_band3 band3 0 {cwire}
cw_band4 band4 0 {cwire}
cw_band5 band5 0 {cwire}
cw_band6 band6 0 {cwire}

* FINE CODE
* Group g drives the thermometer bits from one sweep code to the next (0 to 3, 4 to 8,
* 9 to 13, and so on, 59 to 62 last), so every sweep code needs one source a group.
vfine0 fine0_src 0 pwl(@FINE0@)
vfine1 fine1_src 0 pwl(@FINE1@)
vfine2 fine2_src 0 pwl(@FINE2@)
vfine3 fine3_src 0 pwl(@FINE3@)
vfine4 fine4_src 0 pwl(@FINE4@)
vfine5 fine5_src 0 pwl(@FINE5@)
vfine6 fine6_src 0 pwl(@FINE6@)
vfine7 fine7_src 0 pwl(@FINE7@)
vfine8 fine8_src 0 pwl(@FINE8@)
vfine9 fine9_src 0 pwl(@FINE9@)
vfine10 fine10_src 0 pwl(@FINE10@)
vfine11 fine11_src 0 pwl(@FINE11@)
vfine12 fine12_src 0 pwl(@FINE12@)
rfine0 fine0_src g0 {100*rscale}
rfine1 fine1_src g1 {100*rscale}
rfine2 fine2_src g2 {100*rscale}
rfine3 fine3_src g3 {100*rscale}
rfine4 fine4_src g4 {100*rscale}
rfine5 fine5_src g5 {100*rscale}
rfine6 fine6_src g6 {100*rscale}
rfine7 fine7_src g7 {100*rscale}
rfine8 fine8_src g8 {100*rscale}
rfine9 fine9_src g9 {100*rscale}
rfine10 fine10_src g10 {100*rscale}
rfine11 fine11_src g11 {100*rscale}
rfine12 fine12_src g12 {100*rscale}
cw_g0 g0 0 {cwire}
cw_g1 g1 0 {cwire}
cw_g2 g2 0 {cwire}
cw_g3 g3 0 {cwire}
cw_g4 g4 0 {cwire}
cw_g5 g5 0 {cwire}
cw_g6 g6 0 {cwire}
cw_g7 g7 0 {cwire}
cw_g8 g8 0 {cwire}
cw_g9 g9 0 {cwire}
cw_g10 g10 0 {cwire}
cw_g11 g11 0 {cwire}
cw_g12 g12 0 {cwire}

* ANALOG
* The taps drive the output buffer, the sampler's clock and the counter's clock.
xanalog vdd 0 ref en band0 band1 band2 band3 band4 band5 band6
+ g0 g0 g0 g0 g1 g1 g1 g1 g1 g2 g2 g2 g2 g2 g3 g3 g3 g3 g3 g4 g4 g4 g4 g4
+ g5 g5 g5 g5 g5 g6 g6 g6 g6 g6 g7 g7 g7 g7 g7 g8 g8 g8 g8 g8 g9 g9 g9 g9 g9
+ g10 g10 g10 g10 g10 g11 g11 g11 g11 g11 g12 g12 g12 g12
+ ref_clk early count0 count1 count2 count3 count4 count5 clk_out echlock_analog

* LOADS
* clk_out drives the specified 20 fF, ref_clk and early the logic.
cload clk_out 0 {20f*cscale}
cl_ref_clk ref_clk 0 {1f*cscale}
cl_early early 0 {1f*cscale}
cl_count0 count0 0 {1f*cscale}
cl_count1 count1 0 {1f*cscale}
cl_count2 count2 0 {1f*cscale}
cl_count3 count3 0 {1f*cscale}
cl_count4 count4 0 {1f*cscale}
cl_count5 count5 0 {1f*cscale}
cw_clk_out clk_out 0 {cwire}
cw_ref_clk ref_clk 0 {cwire}
cw_early early 0 {cwire}
cw_count0 count0 0 {cwire}
cw_count1 count1 0 {cwire}
cw_count2 count2 0 {cwire}
cw_count3 count3 0 {cwire}
cw_count4 count4 0 {cwire}
cw_count5 count5 0 {cwire}

.save v(xanalog.xdco.n1) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6)
+ v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12)
.options method=trap klu
.tran @STEP@ @STOP@ 0 @STEP@ uic

* Switched-off band capacitors start at vdd, where their keepers hold them, because a
* one-fin keeper needs about a nanosecond to charge the largest from 0 V.
.ic
+ v(xanalog.xdco.mb0n1)={vdd} v(xanalog.xdco.mb0n2)={vdd} v(xanalog.xdco.mb0n3)={vdd}
+ v(xanalog.xdco.mb1n1)={vdd} v(xanalog.xdco.mb1n2)={vdd} v(xanalog.xdco.mb1n3)={vdd}
+ v(xanalog.xdco.mb2n1)={vdd} v(xanalog.xdco.mb2n2)={vdd} v(xanalog.xdco.mb2n3)={vdd}
+ v(xanalog.xdco.mb3n1)={vdd} v(xanalog.xdco.mb3n2)={vdd} v(xanalog.xdco.mb3n3)={vdd}
+ v(xanalog.xdco.mb4n1)={vdd} v(xanalog.xdco.mb4n2)={vdd} v(xanalog.xdco.mb4n3)={vdd}
+ v(xanalog.xdco.mb5n1)={vdd} v(xanalog.xdco.mb5n2)={vdd} v(xanalog.xdco.mb5n3)={vdd}
+ v(xanalog.xdco.mb6n1)={vdd} v(xanalog.xdco.mb6n2)={vdd} v(xanalog.xdco.mb6n3)={vdd}

.control
run
* Print 17 significant digits. The solver can cut its step below 1e-20 s, and at the
* 10 digits of .spiceinit two such times print alike (36.3 ns at ss, passives at 0.8).
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata dco.txt v(xanalog.xdco.n1) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12)
echo dco_done
.endc
.end
