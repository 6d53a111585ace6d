Dunlin power-down in the middle of the test sweep run by dunlin_seq
.include harness.spice

* POWER-UP AND TESTER SIDE OF THE SEQUENCER
* As in frames.sp: VDDA ramps from zero in 1 us, the tester requests reset until 10.6 us and raises
* TEST_EN at 5 us, so the sweep starts at 10.7 us with one 10 us frame per code. PD rises at 25 us,
* between the baseline and signal strobes of code 1, and falls at 35 us. The sequencer holds RST
* until 201 to 202 cycles after PD falls and then, with TEST_EN still high, opens a new sweep at the
* next frame boundary, near 55.4 us. Its frames of codes 0 and 1 are the next full frames.
.param tpdon=25u tpdoff=35u
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
rclk clk_src clk 50
cclk clk 0 1p
vrstn rstn_src 0 pwl(0 0 250n 0 251n {vddd})
rrstn rstn_src rst_n 50
crstn rst_n 0 1p
vtesten testen_src 0 pwl(0 0 5u 0 5.001u {vddd})
rtesten testen_src test_en 50
ctesten test_en 0 1p
vrstin rstin_src 0 pwl(0 {vddd} 10.6u {vddd} 10.601u 0)
rrstin rstin_src rst_in 50
crstin rst_in 0 1p

* SEQUENCER
* PD comes from the same control as the channel's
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
save out sample busy rst vdda#branch
alterparam vstart=0
alterparam tramp=1u
reset
tran 5n 71u uic
let supply_ua = -i(vdda)*1e6
wrdata pdsweep.txt v(out) v(sample) v(rst) supply_ua
.endc
.end
