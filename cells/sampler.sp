* Positive-edge TSPC flip-flop, output inverted
.subckt sampler_dff d ck qb vdd vss
* stage 1, transparent while ck is low
Nd1 a d vdd vdd pmos_rvt l=20n nfin=2         $ two fins against the series clock device
Nc1 x ck a vdd pmos_rvt l=20n nfin=2          $ next to x so the held x never shares charge with a
Nd2 x d vss vss nmos_rvt l=20n nfin=2         $ a fast fall of x sets how close a data edge can come
* stage 2, precharged while ck is low
Nc2 y ck vdd vdd pmos_rvt l=20n nfin=1        $ precharge has half a period
Nx1 y x b vss nmos_rvt l=20n nfin=2
Nc3 b ck vss vss nmos_rvt l=20n nfin=2
* stage 3
Ny1 qb y vdd vdd pmos_rvt l=20n nfin=2
Nc4 qb ck c vss nmos_rvt l=20n nfin=2         $ clock device next to qb so the held qb never shares charge with c
Ny2 c y vss vss nmos_rvt l=20n nfin=2
Cw_a a vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
.ends sampler_dff

.subckt sampler vdd vss ref ck_smp ref_clk early

* REFERENCE BUFFER
* refb clocks the retiming flop on the falling edge of ref. The sampling flop and
* ref_clk have separate drivers, so the load on ref_clk cannot move the sampling instant.
Nrefb_p refb ref vdd vdd pmos_rvt l=20n nfin=6      $ six fins drive 23 fins of the three loads below
Nrefb_n refb ref vss vss nmos_rvt l=20n nfin=6
Nsmp_p ref_smp refb vdd vdd pmos_rvt l=20n nfin=4  $ sharp sampling edge into 7 clock fins
Nsmp_n ref_smp refb vss vss nmos_rvt l=20n nfin=4
Nclk_p ref_clk refb vdd vdd pmos_rvt l=20n nfin=4  $ drives the counter retimer and the logic
Nclk_n ref_clk refb vss vss nmos_rvt l=20n nfin=4

* SAMPLING FLOP
xsample ck_smp ref_smp sample_b vdd vss sampler_dff
Nsample_p sample sample_b vdd vdd pmos_rvt l=20n nfin=2
Nsample_n sample sample_b vss vss nmos_rvt l=20n nfin=2

* RETIMING FLOP
* It samples half a reference period after the sampling flop, which still drives
* sample then because ref_smp falls one inverter after refb rises.
xretime sample refb early_b vdd vss sampler_dff
Nearly_p early early_b vdd vdd pmos_rvt l=20n nfin=2
Nearly_n early early_b vss vss nmos_rvt l=20n nfin=2

* WIRES
Cw_refb refb vss {cwire}
Cw_ref_smp ref_smp vss {cwire}
Cw_sample_b sample_b vss {cwire}
Cw_sample sample vss {cwire}
Cw_early_b early_b vss {cwire}
.ends sampler
