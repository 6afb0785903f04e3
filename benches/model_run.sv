`timescale 1ns / 1ps

module model_run;

    localparam real CLOCK  = 1.544e6;
    localparam real PERIOD = 1.0e9 / CLOCK;   // ns
    localparam int  FRAME  = 193;
    localparam int  LOADED = 177;              // first clock with the frame's octet on PCM
    localparam real UNIT   = 1.0 / 8160.0;     // u over VR
    localparam real TWO_PI = 6.283185307179586;

    // VIN set on the falling edge of clock 45 is what the model holds when AZ
    // opens at the start of clock 46 (slot 2, clock 14).
    localparam int  SAMPLED = 45;

    // SEQUENCER AND MODEL
    `include "seq_model.svh"

    // CLOCK COUNT
    // Clocks since the reset release, the first one being slot 0, clock 0
    int clocks = -1;

    always @(posedge clk)
        if (rst_n)
            clocks <= clocks + 1;

    task automatic wait_clock(int target);
        do @(negedge clk); while (clocks < 0 || clocks % FRAME != target);
    endtask

    // RESIDUE
    // TOP at the latest strobe, read once the model has settled at that edge
    real strobe_top = 0.0;

    always @(posedge strobe) begin
        #1;
        strobe_top = model.top;
    end

    // ONE FRAME
    task automatic convert(input real x, output logic [7:0] octet, output real residue);
        wait_clock(0);
        vin = model.vcm + x;
        wait_clock(LOADED);
        octet = pcm;
        residue = strobe_top;
        if ($isunknown(octet) || !pcm_valid)
            $fatal(1, "model_run: no valid octet for x = %g V", x);
    endtask

    // CODES
    function automatic int segment_of(logic [7:0] octet);
        return 7 - octet[6:4];
    endfunction

    function automatic int step_of(logic [7:0] octet);
        return 15 - octet[3:0];
    endfunction

    // Index n, rising with x over 0..255
    function automatic int index_of(logic [7:0] octet);
        int k, v;

        k = segment_of(octet);
        v = step_of(octet);
        return octet[7] ? 128 + 16 * k + v : 127 - 16 * k - v;
    endfunction

    function automatic real level_units(int k, int v);
        return (k == 0 && v == 0) ? 0.0 : real'((1 << (k + 5)) + (1 << (k + 1)) * v - 33);
    endfunction

    // NUMBERS
    function automatic bit has_digit(string text);
        for (int i = 0; i < text.len(); i++)
            if (text[i] >= "0" && text[i] <= "9")
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic real number_arg(string name);
        string format, text, extra;
        real   number;

        format = {name, "=%s"};
        if (!$value$plusargs(format, text))
            $fatal(1, "model_run: no +%s=", name);
        extra = "";
        if ($sscanf(text, "%f%s", number, extra) != 1 || !has_digit(text))
            $fatal(1, "model_run: +%s=%s is not a number", name, text);
        return number;
    endfunction

    // MODES
    integer out;
    int     lines = 0;

    task automatic run_codes();
        string       path, line, word, extra;
        integer      file, count, line_number;
        real         x, residue;
        logic [7:0]  octet;

        if (!$value$plusargs("inputs=%s", path))
            $fatal(1, "model_run: codes needs +inputs=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_run: cannot open %s", path);

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            word = "";
            extra = "";
            count = $sscanf(line, "%s %s", word, extra);
            if (count <= 0 || word == "")
                continue;
            if (count != 1 || $sscanf(word, "%f%s", x, extra) != 1 || !has_digit(word))
                $fatal(1, "model_run: %s line %0d is not one number: %s", path, line_number, line);

            convert(x, octet, residue);
            $fdisplay(out, "%.9g %0d %0d %0d %0d %.9g", x, octet, octet[7], segment_of(octet),
                      step_of(octet), residue);
            lines++;
        end
        $fclose(file);
        if (lines == 0)
            $fatal(1, "model_run: %s holds no input", path);
    endtask

    // Level i lies between the codes of index i and i + 1. It is bisected from
    // three steps of its segment either side of ideal down to 0.004 step.
    task automatic run_levels();
        real        target, step, low, high, middle, residue;
        logic [7:0] octet;
        int         k, v, magnitude;

        model.comp_noise = 0.0;

        for (int i = 0; i < 255; i++) begin
            if (i == 127) begin
                k = 0;
                target = 0.0;
            end else begin
                magnitude = (i > 127) ? i - 127 : 127 - i;
                k = magnitude / 16;
                v = magnitude % 16;
                target = level_units(k, v) * UNIT * model.vr * (i > 127 ? 1.0 : -1.0);
            end
            step = real'(2 << k) * UNIT * model.vr;

            low = target - 3.0 * step;
            high = target + 3.0 * step;
            convert(low, octet, residue);
            if (index_of(octet) > i)
                $fatal(1, "model_run: level %0d is below %g V, three steps under its ideal %g V",
                       i, low, target);
            convert(high, octet, residue);
            if (index_of(octet) <= i)
                $fatal(1, "model_run: level %0d is above %g V, three steps over its ideal %g V",
                       i, high, target);

            while (high - low > 0.004 * step) begin
                middle = 0.5 * (low + high);
                convert(middle, octet, residue);
                if (index_of(octet) > i)
                    high = middle;
                else
                    low = middle;
            end

            $fdisplay(out, "%.9e", 0.5 * (low + high));
            lines++;
        end
    endtask

    // The tone moves on every falling edge of the acquisition slots, so the
    // model samples it where the circuit would, and sample n falls at n/8000 s.
    // VIN reaches no plate in the other slots, so it is left still there.
    localparam int ACQUIRED = 48;

    real tone_frequency, tone_amplitude, tone_phase;
    bit  tone_on = 1'b0;

    always @(negedge clk)
        if (tone_on && clocks >= 0 && clocks % FRAME < ACQUIRED)
            vin = model.vcm + tone_amplitude
                  * $sin(TWO_PI * tone_frequency * real'(clocks - SAMPLED) / CLOCK + tone_phase);

    task automatic run_tone();
        real frames;

        tone_frequency = number_arg("freq");
        tone_amplitude = number_arg("amp");
        tone_phase     = number_arg("phase");
        frames         = number_arg("frames");
        if (frames < 1.0 || frames != $floor(frames))
            $fatal(1, "model_run: +frames must be a positive whole number");

        tone_on = 1'b1;
        for (int frame = 0; frame < int'(frames); frame++) begin
            do @(negedge clk); while (clocks != FRAME * frame + LOADED);
            if ($isunknown(pcm) || !pcm_valid)
                $fatal(1, "model_run: no valid octet in frame %0d", frame);
            $fdisplay(out, "%0d", pcm);
            lines++;
        end
    endtask

    // RUN
    initial begin
        string mode, path;

        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model_run: no +mode=codes|levels|tone");
        if (mode != "codes" && mode != "levels" && mode != "tone")
            $fatal(1, "model_run: unknown mode %s", mode);
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "model_run: no +out=FILE");
        out = $fopen(path, "w");
        if (out == 0)
            $fatal(1, "model_run: cannot write %s", path);

        // The flip-flops need a falling RST_N edge, which a level low from time 0 does not give.
        #(PERIOD / 8.0) rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        if (mode == "codes")
            run_codes();
        else if (mode == "levels")
            run_levels();
        else
            run_tone();

        $fclose(out);
        $display("model_run: %s, %0d lines in %s", mode, lines, path);
        $finish;
    end

endmodule
