Dunlin bias start-up from an all-zero state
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
wrdata startup_op.txt working_ua

* BIAS CURRENT INTO CSA_OTA, WHICH THE CORNERS SPREAD
let ib_csa_ua = @n.xdut.xcore.xbias.xmc1.nsg13_lv_nmos[ids]*1e6
print ib_csa_ua

* FROM ZERO, VDDA RAMPED IN 1 US
alterparam vstart=0
alterparam tramp=1u
reset
tran 10n 30u uic
let supply_ua = -i(vdda)*1e6
wrdata startup_tran.txt supply_ua
.endc
.end
