// Frame bench of the channel model: detector hits in 10 us frames, sampled as the sequencer does.
`timescale 1ns / 1ps

module model_tb;

    localparam real FRAME = 10000.0;   // ns
    localparam real RESET_END = 1000.0;
    localparam real BASELINE = 2500.0;
    localparam real INJECT = 3000.0;
    localparam real SIGNAL = 5000.0;
    localparam real SETTLED = 9000.0;  // 6 us after injection, as the gain bench reads
    localparam real EDGE = 5.0;        // detector pulse: 5 ns edges and 5 ns flat, as the transistor benches

    logic       rst, pd;
    logic [2:0] trim;
    real        idet, out;

    dunlin_model channel (
        .RST(rst), .PD(pd), .PLATE(3'd0), .TRIM(trim), .TESTH(0.7), .TESTL(0.3), .IDET(idet), .OUT(out)
    );

    // Each frame's charge in fC: +charge_fc=X in every frame, or +sweep=M for 0 to 40 fC in M
    // amplitudes, repeated. +pd_frame=K holds PD high through frame K.
    real charge_fc, charge, amplitude, baseline_out, signal_out;
    int  frames, sweep, code, pd_frame;

    initial begin
        if (!$value$plusargs("frames=%d", frames)) $fatal(1, "model_tb: no +frames=N");
        if (!$value$plusargs("trim=%d", code)) $fatal(1, "model_tb: no +trim=CODE");
        if (!$value$plusargs("charge_fc=%f", charge_fc)) charge_fc = 0;
        if (!$value$plusargs("sweep=%d", sweep)) sweep = 0;
        if (!$value$plusargs("pd_frame=%d", pd_frame)) pd_frame = -1;
        trim = code[2:0];
        idet = 0;
        rst = 1;
        pd = 0;

        for (int frame = 0; frame < frames; frame++) begin
            charge = sweep > 1 ? 40.0 * (frame % sweep) / (sweep - 1) : charge_fc;
            amplitude = charge * 1e-15 / (2.0 * EDGE * 1e-9);

            pd = frame == pd_frame;
            rst = 1;
            #(RESET_END);
            rst = 0;
            #(BASELINE - RESET_END);
            baseline_out = out;
            #(INJECT - BASELINE);
            for (int step = 0; step < 3 * EDGE; step++) begin
                idet = amplitude * (step < EDGE ? (step + 0.5) / EDGE : step < 2 * EDGE ? 1.0 : (3 * EDGE - step - 0.5) / EDGE);
                #1;
            end
            idet = 0;
            #(SIGNAL - INJECT - 3 * EDGE);
            signal_out = out;
            #(SETTLED - SIGNAL);
            $display("frame %0d charge_fc %.6f baseline %.9f signal %.9f settled %.9f", frame, charge, baseline_out, signal_out, out);
            #(FRAME - SETTLED);
        end
        $finish;
    end

endmodule
