* The closed channel, with a reset at the start of every frame

.include harness.spice
.include plates.spice

.param wrst=1u frame=100u

* Reset is high from time zero, so the operating point is the reset state
vrst rst_src 0 pulse({vddd} 0 {wrst} 1n 1n {frame-wrst-2n} {frame})
xbrst rst rst_src vddd 0 sg13g2_buf_1

xdut in out vdda 0 rst plate0 plate1 plate2 testh testl trim0 trim1 trim2 pd dunlin_channel

* No .nodeset: with the drawn core, the starting guesses at the reset levels lost the operating
* point of the stability bench at ff, 1.32 V, 85 C, and the transient fallback then landed on a
* wrong state. From a zero guess every run of the sign-off configurations converges, but that
* corner's operating point is fragile (design notes, Open findings).
