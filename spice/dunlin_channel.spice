* Dunlin channel, top level

* The core brings out both sides of each amplifier's output, and the holds with their taps,
* so that loop-gain and noise benches can break or bias the same wiring. The channel closes them.
.subckt dunlin_channel IN OUT VDDA VSSA RST PLATE0 PLATE1 PLATE2 TESTH TESTL TRIM0 TRIM1 TRIM2 PD
xcore IN OUT VDDA VSSA RST PLATE0 PLATE1 PLATE2 TESTH TESTL TRIM0 TRIM1 TRIM2 VZ VZ OUT VREF1 VREF2 VREF1T VREF2T PD dunlin_core
.ends dunlin_channel

.subckt dunlin_core IN OUT VDDA VSSA RST PLATE0 PLATE1 PLATE2 TESTH TESTL TRIM0 TRIM1 TRIM2 CSAOUT VZ DEBOUT VREF1 VREF2 VREF1T VREF2T PD
xbias VDDA VSSA IBCSA IBDEB IBRST VREF1T VREF2T VL PD bias
xcsa VDDA VSSA VREF1 IN CSAOUT IBCSA csa_ota
xzp IN MID VZ VG OUT SH1 SH2 TRIM0 TRIM1 TRIM2 VDDA VSSA zp_network
xdeb VDDA VSSA VREF2 VG DEBOUT IBDEB deboost_ota
xrst VDDA VSSA RST IBRST VL IN MID VZ VG SH1 SH2 VREF1T VREF2T VREF1 VREF2 reset_switch
xtest IN TESTH TESTL PLATE0 PLATE1 PLATE2 VSSA test_array
.ends dunlin_core
