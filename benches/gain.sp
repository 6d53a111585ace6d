Dunlin conversion gain before trim
.include channel.spice
.param q=20f tinj=3u
idet det 0 pulse(0 {q/10n} {tinj} 5n 5n 5n 1)

* Cf's twin, to read the capacitance of this corner
vcf cf_probe 0 dc 0 ac 1
xcf cf_probe 0 cap_cmim w=3.035u l=3.035u m=14

.control
set num_threads=1
ac lin 1 1meg 1meg
let cf_ff = abs(imag(i(vcf)))/(2*pi*1e6)*1e15

tran 2n 9u
meas tran out_base find v(out) at=2.9u
meas tran out_signal find v(out) at=8.9u
meas tran vz_base find v(xdut.vz) at=2.9u
meas tran vz_signal find v(xdut.vz) at=8.9u

* 20 fC in; OUT must fall, so a rising OUT gives a negative gain
let mv_per_fc = (out_base - out_signal)*1e3/20
let vz_mv_per_fc = (vz_signal - vz_base)*1e3/20
let cf_ff = ac1.cf_ff
let ideal_mv_per_fc = (29/14)/cf_ff*1e3
let loss_pct = 100*(1 - mv_per_fc/ideal_mv_per_fc)
print mv_per_fc vz_mv_per_fc ideal_mv_per_fc loss_pct cf_ff out_base
.endc
.end
