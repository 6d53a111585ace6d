Dunlin bias start-up from an all-zero state with a slow supply ramp
.include channel.spice

* reset held for the whole run, so that only the bias moves the supply current
.param wrst=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* WORKING CURRENT, FROM AN OPERATING POINT THAT THE POST CHECKS IS LIVE
op
let working_ua = -i(vdda)*1e6
wrdata ramp_op.txt working_ua

* FROM ZERO, VDDA RAMPED IN 100 US
alterparam vstart=0
alterparam tramp=100u
reset
save vdda#branch
tran 10n 140u uic
let supply_ua = -i(vdda)*1e6
wrdata ramp_tran.txt supply_ua
.endc
.end
