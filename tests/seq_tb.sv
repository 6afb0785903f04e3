`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD = 648.0;
    localparam int  FRAME  = 193;
    localparam int  CASES  = 740;
    localparam int  OTHER  = CASES + 2;       // frames past the list
    localparam real NUDGE  = 1.0 / 1024.0;   // units, see comparator

    // DUT
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic dec = 1'b0;
    wire [70:64] out_high;
    wire [63:32] out_mid;
    wire [31:0]  out_low;
    wire [70:0]  out = {out_high, out_mid, out_low};

    measeg_seq_cosim dut (
        .in       ({dec, rst_n, clk}),
        .out_high (out_high),
        .out_mid  (out_mid),
        .out_low  (out_low)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // OUTPUT FIELDS
    function automatic logic [8:0] sin_of(logic [70:0] o);
        for (int g = 0; g < 9; g++) sin_of[g] = o[4 * g];
    endfunction
    function automatic logic [8:0] scm_of(logic [70:0] o);
        for (int g = 0; g < 9; g++) scm_of[g] = o[4 * g + 1];
    endfunction
    function automatic logic [8:0] srp_of(logic [70:0] o);
        for (int g = 0; g < 9; g++) srp_of[g] = o[4 * g + 2];
    endfunction
    function automatic logic [8:0] srn_of(logic [70:0] o);
        for (int g = 0; g < 9; g++) srn_of[g] = o[4 * g + 3];
    endfunction
    function automatic logic [8:0] sbf_of(logic [70:0] o);
        sbf_of = {1'b0, o[43:36]};
    endfunction
    function automatic logic [3:0] yc_of(logic [70:0] o);
        for (int b = 0; b < 4; b++) yc_of[b] = o[44 + 3 * b];
    endfunction
    function automatic logic [3:0] yp_of(logic [70:0] o);
        for (int b = 0; b < 4; b++) yp_of[b] = o[45 + 3 * b];
    endfunction
    function automatic logic [3:0] yn_of(logic [70:0] o);
        for (int b = 0; b < 4; b++) yn_of[b] = o[46 + 3 * b];
    endfunction

    // Switches of one bottom plate: nine CX groups, then four CY bits
    function automatic logic [4:0] plate(logic [70:0] o, int p);
        if (p < 9)
            plate = {p < 8 ? o[36 + p] : 1'b0, o[4 * p + 3], o[4 * p + 2], o[4 * p + 1], o[4 * p]};
        else
            plate = {2'b00, o[44 + 3 * (p - 9) + 2], o[44 + 3 * (p - 9) + 1], o[44 + 3 * (p - 9)]};
    endfunction

    // IDEAL CODER
    function automatic int level(int k, int v);
        level = (k == 0 && v == 0) ? 0 : (1 << (k + 5)) + (1 << (k + 1)) * v - 33;
    endfunction

    function automatic logic [7:0] ideal_octet(real x);
        real magnitude;
        int  k, v;

        magnitude = (x >= 0.0) ? x : -x;
        k = 0;
        v = 0;
        for (int kk = 0; kk < 8; kk++)
            for (int vv = 0; vv < 16; vv++)
                if (level(kk, vv) <= magnitude) begin
                    k = kk;
                    v = vv;
                end
        ideal_octet = {x >= 0.0, ~3'(k), ~4'(v)};
    endfunction

    // COMPARATOR
    // The level that the thrown bottom plates set, in units u = VR/8160, from
    // the switch states alone. A CY bit on VRN raises BUFO through the
    // inverting loop, and a group on BUFO moves TOP by its weight times
    // (BUFO - VCM)/VR.
    function automatic real trial_level(logic [70:0] o);
        logic [8:0] srp, srn, sbf;
        logic [3:0] yp, yn;
        real        buffer;

        srp = srp_of(o);
        srn = srn_of(o);
        sbf = sbf_of(o);
        yp  = yp_of(o);
        yn  = yn_of(o);

        buffer = 0.0;
        for (int b = 0; b < 4; b++)
            buffer += real'(1 << b) * (real'(yn[b]) - real'(yp[b])) / 16.0;

        trial_level = real'(srp[8]) - real'(srn[8]);
        for (int g = 0; g < 8; g++)
            trial_level += real'(32 << g) * (real'(srp[g]) - real'(srn[g]) + buffer * real'(sbf[g]));
    endfunction

    // TOP sits at -x plus the trial level. The input is nudged a fraction of a
    // unit away from zero so that an input exactly on a level reaches it, as
    // D(k,v) <= |x| has it.
    function automatic logic decide(real x, logic [70:0] o);
        real nudged;

        nudged = (x >= 0.0) ? x + NUDGE : x - NUDGE;
        decide = (trial_level(o) - nudged) < 0.0;
    endfunction

    // INPUTS
    real inputs[CASES];
    logic [7:0] expected[CASES];
    int  case_count = 0;

    task automatic add(real x);
        inputs[case_count] = x;
        expected[case_count] = ideal_octet(x);
        case_count++;
    endtask

    // The test inputs in mV from VCM, with the codes typed from the table
    real  table_mv[14] = '{0.6618, -1.8015, 7.4632, -9.6691, 31.1397, -51.7279, 147.0221,
                           -210.5515, 35.8456, 37.0221, -72.9044, -75.2574, 147.0221, 151.7279};
    int   table_k[14]  = '{0, 1, 2, 3, 4, 5, 6, 7, 4, 5, 5, 6, 6, 7};
    int   table_v[14]  = '{9, 4, 13, 2, 11, 6, 15, 6, 15, 0, 15, 0, 15, 0};

    // CHECK BOOKKEEPING
    int   errors[OTHER + 1];
    int   messages = 0;
    int   frame = -1;              // frame since the last reset release
    int   case_index = -1;         // case under conversion in this frame
    int   count = -1;              // clock of the frame, counted here
    bit   running = 1'b0;

    task automatic fail(int index, string text);
        errors[index < 0 ? OTHER : index]++;
        if (messages < 20)
            $display("FAIL case %0d, frame %0d, slot %0d clock %0d: %s",
                     index, frame, count / 16, count % 16, text);
        messages++;
    endtask

    // CLOCK COUNT
    always @(posedge clk)
        if (!rst_n) begin
            count   <= -1;
            running <= 1'b0;
        end else begin
            running <= 1'b1;
            count   <= (count == FRAME - 1 || !running) ? 0 : count + 1;
        end

    // PER-CLOCK CHECKS
    // Outputs are sampled once a clock, at the falling edge.
    logic [70:0] previous;
    logic        latched = 1'b0;
    real         x_now = 0.0;
    int          last_octet_case = -1;
    logic [7:0]  last_octet;
    int          strobes;

    always @(negedge clk) begin
        int slot, cycle;
        logic [4:0] now_plate, before_plate;

        if (rst_n && running) begin
            slot  = count / 16;
            cycle = count % 16;

            if (count == 0) begin
                frame++;
                case_index = (frame < case_count) ? frame : -1;
                x_now = (case_index >= 0) ? inputs[case_index] : 0.0;
                strobes = 0;
            end

            if ($isunknown(out))
                fail(case_index, "unknown output");

            // Plates
            for (int p = 0; p < 13; p++) begin
                now_plate = plate(out, p);
                before_plate = plate(previous, p);
                if ($countones(now_plate) > 1)
                    fail(case_index, $sformatf("plate %0d has switches %b closed at once", p, now_plate));
                if ((now_plate & ~before_plate) != 0 && before_plate != 0)
                    fail(case_index, $sformatf("plate %0d closes %b one clock after %b", p, now_plate, before_plate));
                if (slot >= 3 && slot <= 10 && cycle >= 2 && now_plate != before_plate)
                    fail(case_index, $sformatf("plate %0d moves after clock 1 of a decision slot", p));
            end

            // Buffer
            if (out[56] && out[43:36] != 0)
                fail(case_index, "a CX group is on BUFO while BRST is closed");
            if (out[56] && !previous[56] && previous[43:36] != 0)
                fail(case_index, "BRST closes in the clock that a CX group leaves BUFO");
            if (out[43:36] != 0 && out[43:36] != previous[43:36] && previous[56])
                fail(case_index, "a CX group reaches BUFO in the clock that BRST opens");

            // Acquisition
            if (out[57] != (slot < 2 || (slot == 2 && cycle < 14)))
                fail(case_index, "AZ out of place");
            if (out[58] != (slot < 2 || (slot == 2 && cycle < 13)))
                fail(case_index, "GSR out of place");

            // Release order: GSR, then AZ, then VIN, one clock apart
            if (!out[58] && previous[58] && !(out[57] && sin_of(out) != 0))
                fail(case_index, "GSR opens after AZ or VIN");
            if (!out[57] && previous[57] && (out[58] || sin_of(out) == 0))
                fail(case_index, "AZ opens out of order with GSR and VIN");
            if (sin_of(out) == 0 && sin_of(previous) != 0 && (out[57] || out[58]))
                fail(case_index, "VIN opens before AZ or GSR");
            if ((sin_of(out) != 0) != ((slot == 0 && cycle >= 3) || slot == 1 || (slot == 2 && cycle < 15)))
                fail(case_index, "SIN out of place");
            if (sin_of(out) != 0 && sin_of(out) != 9'h1ff)
                fail(case_index, "SIN not on all nine groups at once");
            if (slot <= 6 && count > 0 && yc_of(out) != 4'hf)
                fail(case_index, "a CY bit leaves VCM before the step slots");
            if (slot <= 6 && count > 0 && !out[56])
                fail(case_index, "BRST open before the step slots");

            // Load slot
            if (slot == 11 && cycle == 0) begin
                if (out[43:36] != 0 || out[56] || srp_of(out) != 0 || srn_of(out) != 0
                        || yp_of(out) != 0 || yn_of(out) != 0)
                    fail(case_index, "clock 0 of slot 11 leaves a switch to open closed");
            end
            if (count >= 177) begin
                if (scm_of(out) != 9'h1ff || !out[56] || yc_of(out) != 4'hf
                        || out[43:36] != 0 || srp_of(out) != 0 || srn_of(out) != 0
                        || yp_of(out) != 0 || yn_of(out) != 0)
                    fail(case_index, "slot 11 from clock 1 is not all on VCM with BRST closed");
            end

            // Strobe and the latch
            if (out[59] != (slot >= 3 && slot <= 10 && (cycle == 13 || cycle == 14)))
                fail(case_index, "STROBE out of place");
            if (out[59] && !previous[59]) begin
                for (int p = 0; p < 13; p++)
                    if (plate(out, p) == 0 || (p < 9 && out[4 * p]))
                        fail(case_index, $sformatf("plate %0d not on a reference at the strobe", p));
                latched = decide(x_now, out);
                strobes++;
            end
            // Off the strobe the latch output reads the opposite decision, so
            // that a sample taken at the wrong clock gives a wrong code.
            dec <= out[59] ? latched : ~latched;

            // Word
            if (count >= 176 && case_index >= 0) begin
                if (!out[60])
                    fail(case_index, "PCM_VALID low after the load");
                if (out[68:61] != expected[case_index])
                    fail(case_index, $sformatf("x = %0.4f u: PCM %b, expected %b",
                                               x_now, out[68:61], expected[case_index]));
            end
            if (count < 176 && frame == 0 && out[60])
                fail(case_index, "PCM_VALID high before the first load");
            if (count == FRAME - 1) begin
                last_octet_case = case_index;
                last_octet = ideal_octet(x_now);
            end
            if (count == FRAME - 1 && strobes != 8)
                fail(case_index, $sformatf("%0d strobes in a frame", strobes));

            // Serial output of the last frame's octet
            if (count < 8 && frame > 0) begin
                if (!out[70] || out[69] != last_octet[7 - count])
                    fail(last_octet_case, $sformatf("DOUT/FSX wrong at clock %0d", count));
            end else if (out[70] || out[69]) begin
                fail(case_index, "DOUT or FSX outside the first eight clocks after a load");
            end
        end

        previous = out;
    end

    // RESET CHECK
    // Parked: SCM on all nine groups, YC on all four bits, BRST, AZ and GSR closed
    localparam logic [70:0] PARKED = (71'h7 << 56) | (71'h249 << 44)
                                   | 71'h222222222;

    task automatic check_reset(int index, string when);
        if ($isunknown(out) || out != PARKED)
            fail(index, $sformatf("outputs %h %s", out, when));
    endtask

    // RUN
    int passed = 0;
    int failed = 0;

    initial begin
        int seed;
        logic [31:0] random;
        real x;
        int reset_cases[2];

        // Test inputs of the table
        for (int i = 0; i < 14; i++) begin
            x = table_mv[i] * 8160.0 / 300.0;
            add(x);
            if (expected[i] != {x >= 0.0, ~3'(table_k[i]), ~4'(table_v[i])})
                $display("FAIL bench: the ideal coder gives %b for %0.4f mV", expected[i], table_mv[i]);
        end

        // Every level and one unit below it, both signs
        for (int k = 0; k < 8; k++)
            for (int v = 0; v < 16; v++)
                if (k > 0 || v > 0) begin
                    add(real'(level(k, v)));
                    add(real'(level(k, v) - 1));
                    add(-real'(level(k, v)));
                    add(-real'(level(k, v) - 1));
                end

        // Zero, full scale and beyond
        add(0.0);
        add(0.5);
        add(-0.5);
        add(-1.0);
        add(8159.0);
        add(-8159.0);
        add(9000.0);
        add(-9000.0);

        // Random half units over the range
        seed = 20;
        while (case_count < CASES) begin
            random = $random(seed);
            x = real'((random & 32'h7fffffff) % 16801) / 2.0 - 4200.0;
            x = x * real'(1 << (random[31] ? 1 : 0));
            add(x);
        end

        for (int i = 0; i <= OTHER; i++)
            errors[i] = 0;

        // Reset asserted before the first clock edge
        // An RST_N that is low from time 0 gives the flip-flops no edge in
        // simulation, so it falls here.
        #(PERIOD / 8.0) rst_n = 1'b0;
        reset_cases[0] = case_count;
        #1 check_reset(reset_cases[0], "right after RST_N falls at start-up");
        repeat (3) @(posedge clk);
        #1 check_reset(reset_cases[0], "in reset with the clock running");
        @(negedge clk) rst_n = 1'b1;

        repeat (case_count + 1) repeat (FRAME) @(posedge clk);

        // Reset in the middle of a step slot, then two frames
        repeat (8 * 16 + 5) @(posedge clk);
        reset_cases[1] = case_count + 1;
        #(PERIOD / 4.0) rst_n = 1'b0;
        #1 check_reset(reset_cases[1], "right after RST_N falls mid-frame");
        repeat (2) @(posedge clk);
        #1 check_reset(reset_cases[1], "in reset mid-frame");
        frame = -1;
        @(negedge clk) rst_n = 1'b1;
        repeat (2 * FRAME + 8) @(posedge clk);
        @(negedge clk);

        for (int i = 0; i <= OTHER; i++)
            if (errors[i] == 0) passed++;
            else failed++;

        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        if (failed != 0)
            $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
