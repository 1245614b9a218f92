* Positive-edge TSPC flip-flop, output inverted
.subckt sampler_dff d ck qb vdd vss
* Every source and drain carries its junction, nfin fin pitches of 27 nm wide and half a
* 54 nm gate pitch long. Without it a node between devices has no diode to the substrate and
* only {cwire}, and at ff the Newton iterates there ran far past the rails until the gate
* current overflowed and the matrix went singular.
* stage 1, transparent while ck is low
Nd1 a d vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n         $ two fins against the series clock device
Nc1 x ck a vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n          $ next to x so the held x never shares charge with a
Nd2 x d vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n         $ a fast fall of x sets how close a data edge can come
* stage 2, precharged while ck is low
Nc2 y ck vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=108n pdej=108n        $ precharge has half a period
Nx1 y x b vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nc3 b ck vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
* stage 3
Ny1 qb y vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nc4 qb ck c vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n         $ clock device next to qb so the held qb never shares charge with c
Ny2 c y vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Cw_a a vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
.ends sampler_dff

.subckt sampler vdd vss ref ck_smp ref_clk early ref_dtc ref_dly

* REFERENCE BUFFER
* refb clocks the retiming flop on the falling edge of ref. The DTC's input and ref_clk
* have separate drivers, so the load on ref_clk cannot move the sampling instant.
Nrefb_p refb ref vdd vdd pmos_rvt l=20n nfin=6 asej=4.37e-15 adej=4.37e-15 psej=378n pdej=378n      $ six fins drive the loads below and the retimer's clock
Nrefb_n refb ref vss vss nmos_rvt l=20n nfin=6 asej=4.37e-15 adej=4.37e-15 psej=378n pdej=378n
Ndtc_p ref_dtc refb vdd vdd pmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n  $ sharp edge into the DTC
Ndtc_n ref_dtc refb vss vss nmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n
Nclk_p ref_clk refb vdd vdd pmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n  $ drives the counter retimer and the logic
Nclk_n ref_clk refb vss vss nmos_rvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=270n pdej=270n

* SAMPLING FLOP
* Clocked by the DTC's output alone, which moves the sampling instant.
xsample ck_smp ref_dly sample_b vdd vss sampler_dff
Nsample_p sample sample_b vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nsample_n sample sample_b vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n

* RETIMING FLOP
* It samples half a reference period after the sampling flop, which still drives
* sample then because ref_dly falls after refb rises, through the DTC.
xretime sample refb early_b vdd vss sampler_dff
Nearly_p early early_b vdd vdd pmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n
Nearly_n early early_b vss vss nmos_rvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=162n pdej=162n

* WIRES
Cw_refb refb vss {cwire}
Cw_ref_dtc ref_dtc vss {cwire}
Cw_sample_b sample_b vss {cwire}
Cw_sample sample vss {cwire}
Cw_early_b early_b vss {cwire}
.ends sampler
