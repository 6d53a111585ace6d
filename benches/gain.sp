Dunlin conversion gain before trim
.include channel.spice
.param q=20f tinj=3u
idet det 0 pulse(0 {q/10n} {tinj} 5n 5n 5n 1)

* Cf's twin on a 10 V/us ramp, to read the capacitance of this corner from its current
vcf cf_probe 0 pwl(0 0 100n 0 200n 1)
xcf cf_probe 0 cap_cmim w=3.035u l=3.035u m=14

.control
set num_threads=1

* IDLE RUN
* Gate current of the input pairs ramps the idle output, so the idle run is taken off the charge run
alterparam q=0
reset
tran 2n 9u
meas tran idle_reset find v(out) at=0.9u
meas tran idle_vz_reset find v(xdut.vz) at=0.9u
meas tran idle_base find v(out) at=2.9u
meas tran idle_signal find v(out) at=8.9u
meas tran idle_vz_base find v(xdut.vz) at=2.9u
meas tran idle_vz_signal find v(xdut.vz) at=8.9u

* CHARGE RUN, 20 fC
alterparam q=20f
reset
tran 2n 9u
meas tran cf_current find i(vcf) at=150n
meas tran out_base find v(out) at=2.9u
meas tran out_signal find v(out) at=8.9u
meas tran vz_base find v(xdut.vz) at=2.9u
meas tran vz_signal find v(xdut.vz) at=8.9u

* OUT must fall, so a rising OUT gives a negative gain
let mv_per_fc = ((out_base - out_signal) - (tran1.idle_base - tran1.idle_signal))*1e3/20
let vz_mv_per_fc = ((vz_signal - vz_base) - (tran1.idle_vz_signal - tran1.idle_vz_base))*1e3/20
let cf_ff = abs(cf_current)/1e7*1e15
let ideal_mv_per_fc = (34/16)/cf_ff*1e3
let loss_pct = 100*(1 - mv_per_fc/ideal_mv_per_fc)
let idle_drift_mv = (tran1.idle_signal - tran1.idle_base)*1e3

* Shift of the idle baseline across the end of reset, from the switches' charge
let pedestal_mv = (tran1.idle_base - tran1.idle_reset)*1e3
let vz_pedestal_mv = (tran1.idle_vz_base - tran1.idle_vz_reset)*1e3
print mv_per_fc vz_mv_per_fc ideal_mv_per_fc loss_pct cf_ff idle_drift_mv pedestal_mv vz_pedestal_mv
.endc
.end
