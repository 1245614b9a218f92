dco fit: ring period at a list of band and fine codes, every tap on its real load

.include @HEADER@
.include @NETLIST@
.include @CELLS@/echlock_analog.sp

* SUPPLY AND ENABLE
* The TSPC nodes of the sampler and counter float at DC, so the run starts from uic
* with the supply ramped from 0 V, as the chip does.
vsupply vdd 0 pwl(0 0 20p {vdd})
ven en_src 0 pwl(0 0 50p 0 70p {vdd})
ren en_src en {100*rscale}

* REFERENCE HELD LOW
vref ref_src 0 0
rref ref_src ref {100*rscale}

* CODES
* Fine bits move in groups of four (the last group holds three), so a thermometer code
* that is a multiple of four, or 63, needs one source a group.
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
vfine13 fine13_src 0 pwl(@FINE13@)
vfine14 fine14_src 0 pwl(@FINE14@)
vfine15 fine15_src 0 pwl(@FINE15@)
rfine0 fine0_src f0 {100*rscale}
rfine1 fine1_src f1 {100*rscale}
rfine2 fine2_src f2 {100*rscale}
rfine3 fine3_src f3 {100*rscale}
rfine4 fine4_src f4 {100*rscale}
rfine5 fine5_src f5 {100*rscale}
rfine6 fine6_src f6 {100*rscale}
rfine7 fine7_src f7 {100*rscale}
rfine8 fine8_src f8 {100*rscale}
rfine9 fine9_src f9 {100*rscale}
rfine10 fine10_src f10 {100*rscale}
rfine11 fine11_src f11 {100*rscale}
rfine12 fine12_src f12 {100*rscale}
rfine13 fine13_src f13 {100*rscale}
rfine14 fine14_src f14 {100*rscale}
rfine15 fine15_src f15 {100*rscale}

* ANALOG
xanalog vdd 0 ref en band0 band1 band2 band3 band4 band5 band6
+ f0 f0 f0 f0 f1 f1 f1 f1 f2 f2 f2 f2 f3 f3 f3 f3 f4 f4 f4 f4 f5 f5 f5 f5 f6 f6 f6 f6 f7 f7 f7 f7
+ f8 f8 f8 f8 f9 f9 f9 f9 f10 f10 f10 f10 f11 f11 f11 f11 f12 f12 f12 f12 f13 f13 f13 f13
+ f14 f14 f14 f14 f15 f15 f15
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
cw_ref ref 0 {cwire}
cw_clk_out clk_out 0 {cwire}

.save v(xanalog.xdco.n1) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6)
+ v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15)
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
set wr_singlescale
set wr_vecnames
wrdata dco_fit.txt v(xanalog.xdco.n1) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15)
echo dco_fit_done
.endc
.end
