Dunlin analog supply power over one frame with a full-scale hit
.include channel.spice
.param frame=10u tinj=3u
idet det 0 pulse(0 {40f/10n} {tinj} 5n 5n 5n 1)

.control
set num_threads=1
tran 2n 10u
let supply_w = -v(vdda_src)*i(vdda)
meas tran average_w avg supply_w from=0 to=10u
let total_uw = average_w*1e6
print total_uw
.endc
.end
