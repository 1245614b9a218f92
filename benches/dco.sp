DCO tuning table, every band at fine 0 and fine 63

* Point j (0..255) holds band j/2 at fine 0 (j even) or fine 63 (j odd). Points are
* tpoint long after a warm-up of tstart. benches/dco_post.py reads the same timing.
.param tstart=0.6n tpoint=2.4n tedge=20p

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en {100*rscale}

* DUT
xbias vdd 0 en vbp bias
xd vdd 0 vbp en band0 band1 band2 band3 band4 band5 band6 fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine ck_out ck_smp ck_cnt dco

* TAP LOADS
* Stand-ins for the buffer, sampler and counter inputs until those benches load the taps.
Cl_out ck_out 0 {0.5e-15*cscale+cwire}
Cl_smp ck_smp 0 {0.5e-15*cscale+cwire}
Cl_cnt ck_cnt 0 {0.5e-15*cscale+cwire}

* CODES
* Band bit b toggles every 2^(b+1) points. Every fine input is a driver gate, so one
* source behind one resistor feeds all 63.
Vband0 band0_src 0 pulse(0 {vdd} {tstart+2*tpoint-tedge/2} {tedge} {tedge} {2*tpoint-tedge} {4*tpoint})
Rband0 band0_src band0 {100*rscale}
Vband1 band1_src 0 pulse(0 {vdd} {tstart+4*tpoint-tedge/2} {tedge} {tedge} {4*tpoint-tedge} {8*tpoint})
Rband1 band1_src band1 {100*rscale}
Vband2 band2_src 0 pulse(0 {vdd} {tstart+8*tpoint-tedge/2} {tedge} {tedge} {8*tpoint-tedge} {16*tpoint})
Rband2 band2_src band2 {100*rscale}
Vband3 band3_src 0 pulse(0 {vdd} {tstart+16*tpoint-tedge/2} {tedge} {tedge} {16*tpoint-tedge} {32*tpoint})
Rband3 band3_src band3 {100*rscale}
Vband4 band4_src 0 pulse(0 {vdd} {tstart+32*tpoint-tedge/2} {tedge} {tedge} {32*tpoint-tedge} {64*tpoint})
Rband4 band4_src band4 {100*rscale}
Vband5 band5_src 0 pulse(0 {vdd} {tstart+64*tpoint-tedge/2} {tedge} {tedge} {64*tpoint-tedge} {128*tpoint})
Rband5 band5_src band5 {100*rscale}
Vband6 band6_src 0 pulse(0 {vdd} {tstart+128*tpoint-tedge/2} {tedge} {tedge} {128*tpoint-tedge} {256*tpoint})
Rband6 band6_src band6 {100*rscale}
Vfine fine_src 0 pulse(0 {vdd} {tstart+tpoint-tedge/2} {tedge} {tedge} {tpoint-tedge} {2*tpoint})
Rfine fine_src fine {100*rscale}

* Start the ring from a forced node. From the balanced operating point it takes up to
* 2 ns to break away, and an operating point with en low does not converge at ff.
.ic v(xd.n1)=0
.options method=trap klu
.tran 1p {tstart+256*tpoint} 0 4p

.control
set wr_singlescale
set wr_vecnames
run
wrdata dco_tuning.txt v(ck_out) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6) v(fine)
.endc
.end
