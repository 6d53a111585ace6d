Dunlin loop stability, Tian probes at each amplifier output
.include core.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT OF THE INTEGRATING STATE
op
wrdata op_integrating.txt v(in) v(vz) v(vref1) v(vref1t) v(vref2) v(vref2t) v(out)

* FIRST STAGE, INTEGRATING THEN RESET
* From 1 kHz: below about 100 Hz the DC servo on IN closes a loop of its own with Cf.
alterparam rst=0
alterparam csa_v=1
reset
ac dec 40 1k 1g
wrdata csa_0_v.txt v(csaout) v(vz)
alterparam csa_v=0
alterparam csa_i=1
reset
ac dec 40 1k 1g
wrdata csa_0_i.txt i(vcsa)
alterparam csa_i=0

alterparam rst=1
alterparam csa_v=1
reset
ac dec 40 1k 1g
wrdata csa_1_v.txt v(csaout) v(vz)
alterparam csa_v=0
alterparam csa_i=1
reset
ac dec 40 1k 1g
wrdata csa_1_i.txt i(vcsa)
alterparam csa_i=0

* DE-BOOST STAGE, INTEGRATING THEN WITH THE RESET SHUNTS
alterparam rst=0
alterparam deb_v=1
reset
ac dec 40 10 1g
wrdata deb_0_v.txt v(debout) v(out)
alterparam deb_v=0
alterparam deb_i=1
reset
ac dec 40 10 1g
wrdata deb_0_i.txt i(vdeb)
alterparam deb_i=0

alterparam rst=1
alterparam deb_v=1
reset
ac dec 40 10 1g
wrdata deb_1_v.txt v(debout) v(out)
alterparam deb_v=0
alterparam deb_i=1
reset
ac dec 40 10 1g
wrdata deb_1_i.txt i(vdeb)
alterparam deb_i=0
.endc
.end
