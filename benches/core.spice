* The channel core held in one state, with loop probes and the integrating-state scaffolding

.include harness.spice
.include plates.spice

* rst=1 holds the reset state, rst=0 the integrating state
.param rst=0
.param csa_v=0 csa_i=0 deb_v=0 deb_i=0

* trel releases reset during a run, for the power-up that seeds the integrating state
.param trel=1
vrst rst_src 0 pwl(0 {rst*vddd} {trel} {rst*vddd} {trel+1n} 0)
xbrst rst rst_src vddd 0 sg13g2_buf_1

xdut in out vdda 0 rst plate0 plate1 plate2 testh testl trim0 trim1 trim2 csaout vz debout vref1 vref2 vref1t vref2t pd dunlin_core

* No .nodeset, as in channel.spice.

* LOOP PROBES
* Series voltage and shunt current injection on the load side of each amplifier's output.
* At rest (all amplitudes zero) each is a plain connection.
vcsa vz csaout dc 0 ac {csa_v}
icsa 0 vz dc 0 ac {csa_i}
vdeb out debout dc 0 ac {deb_v}
ideb 0 out dc 0 ac {deb_i}

* SCAFFOLDING
* With the switches open, IN and the holds connect only to capacitors, gates and off switches, whose
* pA leakage would move them tens of mV through any resistor weak enough to leave the band alone.
* Noiseless DC servos hold the state just after reset instead: each feeds its node 1 uA/V of the error
* through a 0.01 Hz low-pass, which is below 1e-11 S at 1 kHz.
.param servo_in=1u
.subckt dc_servo plus minus drive gm=1u
gsense 0 lowpass plus minus 1
rlowpass lowpass 0 1 noisy=0
clowpass lowpass 0 16
gdrive 0 drive lowpass 0 {gm}
.ends dc_servo
xservo_in vz vref1 in dc_servo gm={servo_in}
xservo_ref1 vref1t vref1 vref1 dc_servo
xservo_ref2 vref2t vref2 vref2 dc_servo
