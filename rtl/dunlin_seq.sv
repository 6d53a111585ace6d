// Test-charge sequencer of the Dunlin channel.
`timescale 1ns / 1ps

module dunlin_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST_EN,
    input  logic       RST_IN,
    input  logic       PD,
    output logic       RST,
    output logic [2:0] PLATE,
    output logic       SAMPLE,
    output logic       BUSY
);

    // FRAME TIMING
    localparam logic [6:0] LAST_CYCLE     = 7'd99;
    localparam logic [6:0] RESET_CYCLES   = 7'd10;
    localparam logic [6:0] BASELINE_CYCLE = 7'd25;
    localparam logic [6:0] INJECT_CYCLE   = 7'd30;
    localparam logic [6:0] SIGNAL_CYCLE   = 7'd50;
    localparam logic [2:0] LAST_CODE      = 3'd7;

    // The counter leaves reset three cycles before a boundary, which is the
    // first one at which the synchroniser can present a TEST_EN held through
    // reset. A sweep can then start within 0.5 us of RST_N release.
    localparam logic [6:0] START_CYCLE    = 7'd97;

    // The channel's bias needs up to 20 us to return after PD falls
    localparam logic [7:0] WAKE_CYCLES    = 8'd200;

    logic [1:0] reset_pipe;
    logic       reset_n;
    logic [1:0] test_pipe;
    logic       test_request;
    logic [6:0] cycle, cycle_next;
    logic [2:0] code, code_next;
    logic       busy, busy_next;
    logic       done, done_next;  // sweep finished, waiting for TEST_EN low
    logic       frame_end;
    logic [1:0] pd_pipe;
    logic       pd_request;
    logic [7:0] wake;
    logic       asleep;
    logic       rst_q, sample_q;
    logic [2:0] plate_q;

    // RESET RELEASE
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // TEST_EN SYNCHRONISER
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)
            test_pipe <= '0;
        else
            test_pipe <= {test_pipe[0], TEST_EN};

    assign test_request = test_pipe[1];

    // POWER-DOWN HOLD
    // PD reaches the outputs at once. Its fall is synchronised, and the hold
    // lasts WAKE_CYCLES more, so it ends 201 or 202 cycles after PD falls.
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)
            pd_pipe <= '0;
        else
            pd_pipe <= {pd_pipe[0], PD};

    assign pd_request = pd_pipe[1];

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)
            wake <= '0;
        else if (pd_request)
            wake <= WAKE_CYCLES;
        else if (wake != '0)
            wake <= wake - 1'b1;

    assign asleep = PD || pd_request || wake != '0;

    // MODE AND CODE
    // Both entry and exit of test mode happen only at a frame boundary, so a
    // TEST_EN that falls during a sweep ends it after the current frame.
    always_comb begin
        frame_end  = (cycle == LAST_CYCLE);
        cycle_next = frame_end ? '0 : cycle + 1'b1;
        code_next  = code;
        busy_next  = busy;
        done_next  = done && test_request;

        if (frame_end) begin
            if (busy) begin
                if (!test_request || code == LAST_CODE) begin
                    busy_next = 1'b0;
                    done_next = test_request;
                end else begin
                    code_next = code + 1'b1;
                end
            end else if (test_request && !done) begin
                busy_next = 1'b1;
                code_next = '0;
            end
        end
    end

    // STATE AND OUTPUT REGISTERS
    // A power-down abandons a sweep. Once the hold ends the sequencer starts
    // as it does after reset, so a TEST_EN still high opens a new sweep.
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            cycle    <= START_CYCLE;
            code     <= '0;
            busy     <= 1'b0;
            done     <= 1'b0;
            rst_q    <= 1'b0;
            plate_q  <= '0;
            sample_q <= 1'b0;
        end else if (pd_request || wake != '0) begin
            cycle    <= START_CYCLE;
            code     <= '0;
            busy     <= 1'b0;
            done     <= 1'b0;
            rst_q    <= 1'b1;
            plate_q  <= '0;
            sample_q <= 1'b0;
        end else begin
            cycle    <= cycle_next;
            code     <= code_next;
            busy     <= busy_next;
            done     <= done_next;
            rst_q    <= busy_next ? (cycle_next < RESET_CYCLES) : RST_IN;
            plate_q  <= (busy_next && cycle_next >= INJECT_CYCLE) ? code_next : '0;
            sample_q <= busy_next && (cycle_next == BASELINE_CYCLE || cycle_next == SIGNAL_CYCLE);
        end

    // OUTPUTS
    assign RST    = rst_q || asleep;
    assign PLATE  = asleep ? '0 : plate_q;
    assign SAMPLE = sample_q && !asleep;
    assign BUSY   = busy && !asleep;

endmodule
