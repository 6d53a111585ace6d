// Reset testbench of the sequencer: no output bit may be unknown from the logic reset on.
`timescale 1ns / 1ps

module dunlin_seq_reset_tb;

    // CLOCK AND INPUTS
    // Rising edges at 50 ns + k x 100 ns. Every register of the sequencer starts unknown, and
    // RST_N starts high so that its fall at 20 ns is a real edge for the asynchronous reset.
    logic CLK = 1'b0;
    always #50 CLK = ~CLK;

    logic       RST_N = 1'b1;
    logic       TEST_EN = 1'b0;
    logic       RST_IN = 1'b0;
    logic       PD = 1'b0;
    logic       RST, SAMPLE, BUSY;
    logic [2:0] PLATE;

    dunlin_seq sequencer (
        .CLK(CLK), .RST_N(RST_N), .TEST_EN(TEST_EN), .RST_IN(RST_IN), .PD(PD),
        .RST(RST), .PLATE(PLATE), .SAMPLE(SAMPLE), .BUSY(BUSY)
    );

    // OUTPUT CHECK
    // Outputs are read 1 ns after every clock edge, and once 1 ns after RST_N falls
    int unknown = 0;
    int checks = 0;
    int strobes = 0;
    bit checking = 0;
    bit busy_seen = 0;

    task automatic check();
        logic [5:0] bits = {RST, PLATE, SAMPLE, BUSY};
        for (int index = 0; index < 6; index++)
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1) unknown++;
        checks++;
        if (BUSY === 1'b1) busy_seen = 1;
    endtask

    always @(CLK) if (checking) #1 check();
    always @(posedge SAMPLE) strobes++;

    initial begin
        #20 RST_N = 1'b0;
        checking = 1;
        #1 check();

        repeat (4) @(negedge CLK);
        RST_N = 1'b1;
        repeat (20) @(negedge CLK);

        // Sweep with RST_IN moving, so outputs are also read while they change
        TEST_EN = 1'b1;
        repeat (9 * 100 + 10) begin
            @(negedge CLK);
            RST_IN = ~RST_IN;
        end
        TEST_EN = 1'b0;
        repeat (10) @(negedge CLK);

        // A run in which the sweep never moved the outputs tests nothing
        if (!busy_seen || strobes != 16)
            $fatal(1, "dunlin_seq_reset_tb: the sweep did not run as planned (BUSY seen %0d, %0d SAMPLE strobes)", busy_seen, strobes);
        $display("edges_checked = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
