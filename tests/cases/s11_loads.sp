s11 of two known loads
* 1 V ac source behind 50 ohm into rfin, loaded by R parallel C in two states

vs src 0 dc 0 ac 1
rs src rfin 50
rload rfin 0 100
cload rfin 0 0.5p

.control
set wr_singlescale
set wr_vecnames
ac lin 31 2.3g 2.6g
wrdata s11_state_a.txt v(rfin) v(src)
alter rload 60
alter cload 0.2p
ac lin 31 2.3g 2.6g
wrdata s11_state_b.txt v(rfin) v(src)
.endc
.end
