// Self-checking testbench of the sequencer driving the channel model.
`timescale 1ns / 1ps

module dunlin_seq_tb;

    // FRAME AND TEST STEP
    localparam int  FRAME = 100;               // cycles
    localparam int  RESET_CYCLES = 10;
    localparam int  BASELINE_CYCLE = 25;
    localparam int  INJECT_CYCLE = 30;
    localparam int  SIGNAL_CYCLE = 50;
    localparam real TESTH = 0.7;
    localparam real TESTL = 0.3;
    localparam real FULL_SCALE = 0.4;          // V, code 7
    localparam real TOLERANCE = 0.02;          // of full scale
    localparam int  IDLE = -1;
    localparam int  FRAMES = 32;               // planned frames from the first sweep on
    localparam int  STEPS = 31;                // code frames in the plan
    localparam int  WAKE_CYCLES = 200;         // power-down hold after PD falls
    localparam real WATCHDOG = 1.0e6;          // ns

    // CLOCK
    // Rising edges at 50 ns + k x 100 ns. Inputs change on falling edges.
    logic CLK = 1'b0;
    always #50 CLK = ~CLK;

    logic       RST_N = 1'b1;
    logic       TEST_EN = 1'b0;
    logic       RST_IN = 1'b1;
    logic       PD = 1'b0;
    logic       RST, SAMPLE, BUSY;
    logic [2:0] PLATE;
    real        OUT;

    dunlin_seq sequencer (
        .CLK(CLK), .RST_N(RST_N), .TEST_EN(TEST_EN), .RST_IN(RST_IN), .PD(PD),
        .RST(RST), .PLATE(PLATE), .SAMPLE(SAMPLE), .BUSY(BUSY)
    );

    dunlin_model channel (
        .RST(RST), .PD(PD), .PLATE(PLATE), .TRIM(3'd4), .TESTH(TESTH), .TESTL(TESTL), .IDET(0.0), .OUT(OUT)
    );

    // BOOKKEEPING
    int  failures = 0;
    int  edges = 0;                            // rising edges since power-up
    int  lock_edge = -1;                       // rising edge that opened the first sweep
    int  raise_edge = -1;                      // last rising edge before the first TEST_EN rise
    int  plan [FRAMES];                        // code of each frame from the first sweep, or IDLE
    bit  checking = 0;
    bit  rst_in_sampled;
    int  frame, phase;
    int  steps_checked = 0;
    real worst_error = 0;
    bit  have_baseline = 0;
    int  baseline_frame;
    real baseline_out;
    bit  holding = 0;                          // PD high, or its hold after PD fell
    int  fall_edge;
    int  hold_checks = 0;

    task automatic fail(string reason);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, reason);
    endtask

    always @(posedge CLK) begin
        edges++;
        rst_in_sampled = RST_IN;
    end

    // CYCLE CHECK
    // Outputs are checked on every falling edge. OUT is read half a nanosecond later than the
    // edge so that it never races the model's integration step at the same instant.
    always @(negedge CLK) begin
        int  code, expect_plate;
        bit  busy, expect_rst, expect_sample;
        real step, ideal, error;
        string where;

        #0.5;
        if (checking) begin
            if (lock_edge < 0 && BUSY === 1'b1) begin
                lock_edge = edges;
                if (raise_edge < 0 || edges - raise_edge < 2 || edges - raise_edge > FRAME + 3)
                    fail($sformatf("the first sweep started %0d cycles after TEST_EN rose", edges - raise_edge));
            end

            code = IDLE;
            frame = -1;
            phase = -1;
            if (lock_edge >= 0) begin
                frame = (edges - lock_edge) / FRAME;
                phase = (edges - lock_edge) % FRAME;
                if (frame < FRAMES) code = plan[frame];
            end
            busy = code != IDLE;
            expect_rst = busy ? phase < RESET_CYCLES : rst_in_sampled;
            expect_plate = busy && phase >= INJECT_CYCLE ? code : 0;
            expect_sample = busy && (phase == BASELINE_CYCLE || phase == SIGNAL_CYCLE);

            if (lock_edge < 0) where = "before the first sweep";
            else where = $sformatf("frame %0d, cycle %0d", frame, phase);
            if (BUSY !== busy)
                fail($sformatf("BUSY is %b, expected %b (%s)", BUSY, busy, where));
            if (RST !== expect_rst)
                fail($sformatf("RST is %b, expected %b (%s)", RST, expect_rst, where));
            if (PLATE !== expect_plate[2:0])
                fail($sformatf("PLATE is %b, expected %b (%s)", PLATE, expect_plate[2:0], where));
            if (SAMPLE !== expect_sample)
                fail($sformatf("SAMPLE is %b, expected %b (%s)", SAMPLE, expect_sample, where));

            // Step between the two strobes of a frame
            if (SAMPLE === 1'b1) begin
                if (!have_baseline) begin
                    baseline_out = OUT;
                    baseline_frame = frame;
                    have_baseline = 1;
                end else begin
                    have_baseline = 0;
                    code = baseline_frame >= 0 && baseline_frame < FRAMES ? plan[baseline_frame] : IDLE;
                    if (code == IDLE || frame != baseline_frame) begin
                        fail($sformatf("strobe pair outside a test frame (frames %0d and %0d)", baseline_frame, frame));
                    end else begin
                        step = baseline_out - OUT;
                        ideal = 2.0 * code / 14.0 * (TESTH - TESTL);
                        error = (step - ideal) / FULL_SCALE;
                        if (error < 0) error = -error;
                        if (error > worst_error) worst_error = error;
                        steps_checked++;
                        if (error > TOLERANCE)
                            fail($sformatf("code %0d step is %.2f mV, expected %.2f mV within %.1f mV (frame %0d)",
                                           code, 1e3 * step, 1e3 * ideal, 1e3 * TOLERANCE * FULL_SCALE, frame));
                    end
                end
            end
        end
    end

    // POWER-DOWN CHECK
    // While PD is high and for WAKE_CYCLES after it falls the channel is held in reset and the
    // sequencer is idle
    always @(negedge CLK) begin
        #0.5;
        if (holding) begin
            string when;
            hold_checks++;
            if (PD) when = "PD high";
            else when = $sformatf("%0d cycles after PD fell", edges - fall_edge);
            if (RST !== 1'b1 || BUSY !== 1'b0 || PLATE !== 3'd0 || SAMPLE !== 1'b0)
                fail($sformatf("RST %b, BUSY %b, PLATE %b, SAMPLE %b in the power-down hold (%s)", RST, BUSY, PLATE, SAMPLE, when));
        end
    end

    // STIMULUS HELPERS
    task automatic cycles(int count);
        repeat (count) @(negedge CLK);
    endtask

    // Waits for the falling edge inside the given cycle of a planned frame
    task automatic reach(int target_frame, int target_cycle);
        while (lock_edge < 0 || edges - lock_edge < target_frame * FRAME + target_cycle)
            @(negedge CLK);
        if (edges - lock_edge != target_frame * FRAME + target_cycle)
            fail($sformatf("stimulus is late for frame %0d, cycle %0d", target_frame, target_cycle));
    endtask

    // RST_IN in normal mode, with pulses and gaps of one to three cycles
    task automatic wiggle_rst_in(int count);
        logic [15:0] pattern = 16'b0110_1000_1110_0101;
        for (int index = 0; index < count; index++) begin
            RST_IN = pattern[index % 16];
            @(negedge CLK);
        end
    endtask

    task automatic sweep(int first_frame, int last_code);
        for (int code = 0; code <= last_code; code++) plan[first_frame + code] = code;
    endtask

    // PD high for some cycles, then the hold. The frame checker stands aside from PD's rise until
    // the hold has surely ended, 203 cycles after the fall, and then waits for a new sweep, which
    // follows the given plan.
    task automatic power_down(int high_cycles, int last_code);
        checking = 0;
        have_baseline = 0;
        PD = 1'b1;
        holding = 1;
        cycles(high_cycles);
        PD = 1'b0;
        fall_edge = edges;
        cycles(WAKE_CYCLES);
        #1 holding = 0;
        cycles(3);
        foreach (plan[index]) plan[index] = IDLE;
        if (last_code >= 0) sweep(0, last_code);
        lock_edge = -1;
        raise_edge = edges;
        checking = 1;
    endtask

    // WATCHDOG
    initial begin
        #(WATCHDOG);
        fail("watchdog: the run did not finish");
        finish_run();
    end

    // SCENARIOS
    initial begin
        foreach (plan[index]) plan[index] = IDLE;
        sweep(0, 7);
        sweep(12, 7);
        sweep(22, 3);

        // Power-up and logic reset
        #20 RST_N = 1'b0;
        cycles(5);
        RST_N = 1'b1;
        cycles(5);
        checking = 1;

        // Normal mode, RST follows RST_IN
        wiggle_rst_in(150);

        // Full sweep. TEST_EN stays high after code 7, which must not start another sweep.
        // RST_IN is held high through baseline, injection and signal of code 5 and pulsed at the
        // signal strobe of code 6.
        RST_IN = 1'b0;
        raise_edge = edges;
        TEST_EN = 1'b1;
        cycles(FRAME + 5);
        if (lock_edge < 0) begin
            fail("BUSY never rose after TEST_EN");
            finish_run();
        end
        reach(5, 20);
        RST_IN = 1'b1;
        reach(5, 60);
        RST_IN = 1'b0;
        reach(6, SIGNAL_CYCLE - 1);
        RST_IN = 1'b1;
        reach(6, SIGNAL_CYCLE);
        RST_IN = 1'b0;
        reach(8, 0);
        wiggle_rst_in(150);
        reach(9, 50);
        TEST_EN = 1'b0;
        wiggle_rst_in(100);

        // TEST_EN raised mid-frame: frame 11 stays idle and the sweep opens frame 12. RST_IN is
        // held high through the whole sweep.
        reach(11, 40);
        TEST_EN = 1'b1;
        RST_IN = 1'b1;
        reach(20, 30);
        TEST_EN = 1'b0;
        wiggle_rst_in(100);

        // TEST_EN dropped mid-frame during code 3: that frame completes and the sweep ends
        reach(21, 70);
        TEST_EN = 1'b1;
        RST_IN = 1'b0;
        reach(25, 45);
        TEST_EN = 1'b0;
        reach(26, 0);
        wiggle_rst_in(2 * FRAME);

        // PD in normal mode, in the middle of a frame, with RST_IN low
        RST_IN = 1'b0;
        cycles(37);
        power_down(30, -1);
        wiggle_rst_in(150);

        // PD during code 3 of a sweep, after its baseline strobe and with its plates down. TEST_EN
        // stays high, so a whole new sweep opens once the hold ends.
        foreach (plan[index]) plan[index] = IDLE;
        sweep(0, 7);
        lock_edge = -1;
        RST_IN = 1'b0;
        raise_edge = edges;
        TEST_EN = 1'b1;
        reach(3, 40);
        power_down(50, 7);
        cycles(FRAME + 5);
        if (lock_edge < 0) begin
            fail("no sweep opened after the power-down hold");
            finish_run();
        end
        reach(8, 0);
        TEST_EN = 1'b0;
        wiggle_rst_in(2 * FRAME);

        if (hold_checks != 82 + 2 * WAKE_CYCLES)
            fail($sformatf("the power-down hold was checked at %0d edges, expected %0d", hold_checks, 82 + 2 * WAKE_CYCLES));
        if (steps_checked != STEPS)
            fail($sformatf("%0d of %0d test steps were checked", steps_checked, STEPS));
        finish_run();
    end

    task automatic finish_run();
        $display("worst_step_error_pct_fs = %.4f", 100.0 * worst_error);
        $display("failures = %0d", failures);
        if (failures == 0) $display("BENCH PASS");
        else $display("BENCH FAIL");
        $finish;
    endtask

endmodule
