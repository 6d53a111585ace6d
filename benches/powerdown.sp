Dunlin power-down: supply current with PD high, and the bias waking after PD falls
.include channel.spice

* Reset is held, as the sequencer holds it around power-down. PD is high from 2 to 22 us.
.param wrst=1 tpdon=2u tpdoff=22u

* Gear integration: trapezoidal ringing in the nearly idle circuit swings the supply current by
* several uA from one point to the next in power-down
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* WORKING CURRENT, FROM AN OPERATING POINT THAT THE POST CHECKS IS LIVE
op
let working_ua = -i(vdda)*1e6
wrdata powerdown_op.txt working_ua

* LIVE, POWERED DOWN, THEN AWAKE
save vdda#branch in xdut.vz xdut.vref1 xdut.vref2
tran 10n 52u
let supply_ua = -i(vdda)*1e6
wrdata powerdown_tran.txt supply_ua v(in) v(xdut.vz) v(xdut.vref1) v(xdut.vref2)
.endc
.end
