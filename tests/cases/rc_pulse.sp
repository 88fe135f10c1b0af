rc pulse written with wrdata for the measure tests
vin in 0 pulse(0 1.8 0.5n 200p 200p 0.8n 2n)
rsource in out 50
cload out 0 2p
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 4n
wrdata tests/cases/rc_pulse.txt v(in) v(out)
.endc
.end
