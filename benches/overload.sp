Dunlin recovery of the frame after an overload
.include channel.spice
.param frame=10u qclean=20f qover=400f qnext=20f

* THREE FRAMES
* A clean 20 fC frame, ten times full scale in the next, then 20 fC again. The first frame starts
* from the operating point in reset, so it is the reference that needs no idle run.
idet det 0 pwl(0 0 3u 0 3.005u {qclean/10n} 3.01u {qclean/10n} 3.015u 0
+ 13u 0 13.005u {qover/10n} 13.01u {qover/10n} 13.015u 0
+ 23u 0 23.005u {qnext/10n} 23.01u {qnext/10n} 23.015u 0)

.control
set num_threads=1
save out xdut.vz xdut.xcore.xdeb.x1
tran 2n 25.1u

* Samples of the sequencer: baseline 2.5 us into the frame, signal 2 us after the charge
meas tran out_rest_v find v(out) at=2.5u
meas tran vz_rest_v find v(xdut.vz) at=2.5u
meas tran clean_signal_v find v(out) at=5u
meas tran vz_peak_v max v(xdut.vz) from=13u to=20u
meas tran out_floor_v min v(out) from=13u to=20u
meas tran x1_peak_v max v(xdut.xcore.xdeb.x1) from=13u to=20u
meas tran out_early_v find v(out) at=21.5u
meas tran out_base_v find v(out) at=22.5u
meas tran vz_base_v find v(xdut.vz) at=22.5u
meas tran next_signal_v find v(out) at=25u

let clean_step_mv = (out_rest_v - clean_signal_v)*1e3
let next_step_mv = (out_base_v - next_signal_v)*1e3
* Full scale is 400 mV at OUT
let error_pct_fs = abs(next_step_mv - clean_step_mv)/400*100
let base_shift_mv = (out_base_v - out_rest_v)*1e3
print error_pct_fs clean_step_mv next_step_mv base_shift_mv out_rest_v vz_rest_v out_early_v out_base_v vz_base_v vz_peak_v out_floor_v x1_peak_v
.endc
.end
