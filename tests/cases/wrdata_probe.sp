wrdata format probe
* RC low-pass driven by a sine, written as ngspice wrdata writes it

vs in 0 dc 0 sin(0 1 100meg) ac 1
r1 in out 1k
c1 out 0 1p

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 10n
wrdata probe_tran.txt v(in) v(out) i(vs)
ac dec 2 1meg 1g
wrdata probe_ac.txt v(in) v(out)
.endc
.end
