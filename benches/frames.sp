Dunlin eight-code test sweep run by dunlin_seq in d_cosim
.include harness.spice

* POWER-UP AND TESTER SIDE OF THE SEQUENCER
* The run starts from zero with VDDA ramped in 1 us, so there is no operating point to find. The
* tester requests reset for the first 10.6 us, while the bias starts and the holds charge to their
* taps, and raises TEST_EN at 5 us: the sweep starts at the frame boundary at 10.7 us and runs once.
* RST_IN then resets the empty frame after code 7, which gives the lag. The sources are 50 Ohm into
* 1 pF of pad and wire.
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
rclk clk_src clk 50
cclk clk 0 1p
vrstn rstn_src 0 pwl(0 0 250n 0 251n {vddd})
rrstn rstn_src rst_n 50
crstn rst_n 0 1p
vtesten testen_src 0 pwl(0 0 5u 0 5.001u {vddd})
rtesten testen_src test_en 50
ctesten test_en 0 1p
vrstin rstin_src 0 pwl(0 {vddd} 10.6u {vddd} 10.601u 0 90.7u 0 90.701u {vddd} 91.7u {vddd} 91.701u 0)
rrstin rstin_src rst_in 50
crstin rst_in 0 1p

* SEQUENCER
* Both thresholds of the input bridge sit at half supply: with a gap it gives X on each edge,
* which Verilog sees as two rising edges. Vector ports go bit by bit, MSB first.
abridge_in [clk rst_n test_en rst_in pd] [clk_d rst_n_d test_en_d rst_in_d pd_d] bridge_in
.model bridge_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
aseq [clk_d rst_n_d test_en_d rst_in_d pd_d] [rst_d plate2_d plate1_d plate0_d sample_d busy_d] dunlin_seq
.model dunlin_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dunlin_seq.vvp"] delay=200p
abridge_out [rst_d plate2_d plate1_d plate0_d sample_d busy_d] [rst_a plate2_a plate1_a plate0_a sample_a busy_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n

* OUTPUT DRIVERS ON VDDD
xbrst rst rst_a vddd 0 sg13g2_buf_1
xbplate2 plate2 plate2_a vddd 0 sg13g2_buf_1
xbplate1 plate1 plate1_a vddd 0 sg13g2_buf_1
xbplate0 plate0 plate0_a vddd 0 sg13g2_buf_1
xbsample sample sample_a vddd 0 sg13g2_buf_1
xbbusy busy busy_a vddd 0 sg13g2_buf_1
csample sample 0 20f
cbusy busy 0 20f

xdut in out vdda 0 rst plate0 plate1 plate2 testh testl trim0 trim1 trim2 pd dunlin_channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out sample busy
alterparam vstart=0
alterparam tramp=1u
reset
tran 5n 96u uic
wrdata frames.txt v(out) v(sample) v(busy)
.endc
.end
