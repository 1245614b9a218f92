rc step written with wrdata as rc_step.txt, the reference input of tests/test_waves.py
V1 in 0 PULSE(0 0.7 0.1n 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 50p 2n
set wr_singlescale
set wr_vecnames
wrdata rc_step.txt v(in) v(out)
quit
.endc
.end
