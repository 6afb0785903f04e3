`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 1.0e9 / 1.544e6;   // ns
    localparam int  FRAME  = 193;
    localparam int  LOAD   = 176;               // first clock with the frame's octet on PCM
    localparam int  SHOWN  = 20;                // failure messages printed

    // SEQUENCER AND MODEL
    `include "seq_model.svh"

    // IDEAL CODER
    // Inputs are in units u = VR/8160.
    function automatic int level(int k, int v);
        return (k == 0 && v == 0) ? 0 : (1 << (k + 5)) + (1 << (k + 1)) * v - 33;
    endfunction

    function automatic real midpoint(int k, int v);
        return (k == 0 && v == 0) ? 0.5 : real'(level(k, v) + (1 << k));
    endfunction

    function automatic logic [7:0] ideal_octet(real x);
        real magnitude;
        int  k, v;

        magnitude = (x >= 0.0) ? x : -x;
        k = 0;
        v = 0;
        for (int kk = 0; kk < 8; kk++)
            for (int vv = 0; vv < 16; vv++)
                if (real'(level(kk, vv)) <= magnitude) begin
                    k = kk;
                    v = vv;
                end
        return {x >= 0.0, ~3'(k), ~4'(v)};
    endfunction

    // INPUTS
    real inputs[$];

    task automatic add_near(int k, int v);
        real step;

        step = real'(2 << k);
        inputs.push_back(real'(level(k, v)) - 0.1 * step);
        inputs.push_back(real'(level(k, v)) + 0.1 * step);
        inputs.push_back(-real'(level(k, v)) + 0.1 * step);
        inputs.push_back(-real'(level(k, v)) - 0.1 * step);
    endtask

    // CHECKS
    int failures = 0;
    int shown = 0;

    task automatic fail(int frame, int count, string text);
        failures++;
        if (shown < SHOWN)
            $display("FAIL frame %0d, clock %0d: %s", frame, count, text);
        shown++;
    endtask

    // CLOCK COUNT
    int clocks = -1;               // since the reset release, the first being slot 0, clock 0

    always @(posedge clk)
        if (rst_n)
            clocks <= clocks + 1;

    // Outputs are compared once a clock, at the falling edge, and each kind of
    // check counts once a frame.
    logic [7:0] expected[$];
    bit         code_failed, valid_failed, serial_failed;
    int         frames_checked = 0;

    always @(negedge clk) begin
        int frame, count;
        logic [7:0] word;

        if (rst_n && clocks >= 0) begin
            frame = clocks / FRAME;
            count = clocks % FRAME;

            if (count == 0) begin
                code_failed = 1'b0;
                valid_failed = 1'b0;
                serial_failed = 1'b0;
                if (frame < inputs.size()) begin
                    vin = model.vcm + inputs[frame] * model.vr / 8160.0;
                    expected.push_back(ideal_octet(inputs[frame]));
                end
            end

            // Word
            if (count >= LOAD && frame < inputs.size()) begin
                if (pcm !== expected[frame] && !code_failed) begin
                    code_failed = 1'b1;
                    fail(frame, count, $sformatf("x = %0.2f u: PCM %b, expected %b",
                                                 inputs[frame], pcm, expected[frame]));
                end
            end else if (count < LOAD && frame > 0) begin
                if (pcm !== expected[frame - 1] && !code_failed) begin
                    code_failed = 1'b1;
                    fail(frame, count, $sformatf("PCM %b does not hold the last frame's %b",
                                                 pcm, expected[frame - 1]));
                end
            end

            if (pcm_valid !== (frame > 0 || count >= LOAD) && !valid_failed) begin
                valid_failed = 1'b1;
                fail(frame, count, $sformatf("PCM_VALID is %b", pcm_valid));
            end

            // Serial word, MSB first in the first eight clocks of the next frame
            if (frame > 0 && count < 8) begin
                word = expected[frame - 1];
                if ((fsx !== 1'b1 || dout !== word[7 - count]) && !serial_failed) begin
                    serial_failed = 1'b1;
                    fail(frame, count, $sformatf("FSX %b DOUT %b, expected 1 %b of %b",
                                                 fsx, dout, word[7 - count], word));
                end
            end else if ((fsx !== 1'b0 || dout !== 1'b0) && !serial_failed) begin
                serial_failed = 1'b1;
                fail(frame, count, $sformatf("FSX %b DOUT %b outside the first eight clocks", fsx, dout));
            end

            if (count == 7 && frame > 0)
                frames_checked++;
        end
    end

    // RUN
    initial begin
        // Mid-steps of every code, both signs
        for (int k = 0; k < 8; k++)
            for (int v = 0; v < 16; v++) begin
                inputs.push_back(midpoint(k, v));
                inputs.push_back(-midpoint(k, v));
            end

        // A tenth of a step either side of the sign level, the segment
        // starts, the middle of each segment and the last level
        inputs.push_back(0.2);
        inputs.push_back(-0.2);
        for (int k = 1; k < 8; k++)
            add_near(k, 0);
        for (int k = 0; k < 8; k++)
            add_near(k, 8);
        add_near(7, 15);

        // Near full scale
        inputs.push_back(8100.0);
        inputs.push_back(-8100.0);

        // The flip-flops need a falling RST_N edge, which a level low from time 0 does not give.
        #(PERIOD / 8.0) rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        // Every frame, then the next frame's serial word
        wait (clocks == inputs.size() * FRAME + 8);
        @(negedge clk);

        if (frames_checked != inputs.size())
            fail(-1, -1, $sformatf("%0d of %0d frames checked", frames_checked, inputs.size()));

        $display("frames = %0d", inputs.size());
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
