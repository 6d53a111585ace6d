* The closed channel, with a reset at the start of every frame

.include harness.spice
.include plates.spice

.param wrst=1u frame=100u

* Reset is high from time zero, so the operating point is the reset state
vrst rst_src 0 pulse({vddd} 0 {wrst} 1n 1n {frame-wrst-2n} {frame})
xbrst rst rst_src vddd 0 sg13g2_buf_1

xdut in out vdda 0 rst plate0 plate1 plate2 testh testl trim0 trim1 trim2 dunlin_channel

* Starting guesses at the reset levels. From a zero guess ngspice finds no operating point at some
* fast, hot corners, where the long strings of rhigh units in zp_network stall its iteration.
.nodeset v(in)=0.28 v(xdut.vz)=0.28 v(xdut.xcore.mid)=0.28 v(xdut.xcore.vg)=0.4 v(out)=0.6
.nodeset v(xdut.vref1)=0.28 v(xdut.vref2)=0.4 v(xdut.xcore.sh1)=0.4 v(xdut.xcore.sh2)=0.4
