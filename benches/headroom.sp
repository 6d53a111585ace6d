Dunlin first-stage swing at DC with its real loads
.include core.spice

* Integrating state with IN driven from the VREF1 tap, so VZ follows the open-loop gain of csa_ota
* loaded by R1 and the de-boost input. The servo on IN is off because the source drives it.
.param rst=0 servo_in=0
vsweep in vref1t dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep 10m -20m -2u
wrdata headroom.txt v(vz) v(in) v(vref1)
.endc
.end
