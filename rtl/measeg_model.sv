// Real-number model of the Measeg core: segment array, step array, step buffer and comparator.

`timescale 1ns / 1ps

module measeg_model (
    input  logic [8:0] SIN,        // CX groups, bit 8 is CXH
    input  logic [8:0] SCM,
    input  logic [8:0] SRP,
    input  logic [8:0] SRN,
    input  logic [7:0] SBF,
    input  logic [3:0] YC,         // CY1, CY2, CY4, CY8
    input  logic [3:0] YP,
    input  logic [3:0] YN,
    input  logic       BRST,
    input  logic       AZ,
    input  logic       GSR,        // folded into comp_offset with the gain stage
    input  logic       STROBE,
    input  real        VIN,        // volts, absolute

    output logic       DEC         // 1 when TOP is below its stored threshold
);

    // PARAMETERS
    real    vcm, vr;
    real    cx[9];                 // cx1 to cx128, then cxh
    real    ctop;
    real    cy[4];
    real    cyt;                   // sets only the loop's feedback factor, which buf_gain carries
    real    cf;
    real    buf_offset, buf_gain;
    // TOP is counted from its level just before the autozero opens. comp_offset
    // is the stored threshold and az_pedestal TOP's step at the release, both
    // from that level, so the pedestal moves the residue but not the decision.
    real    comp_offset, comp_noise;
    integer noise_seed;
    real    hold_tau;              // seconds, leak toward TOP's level after the release
    real    az_pedestal;           // volts
    real    hold_drift;            // volts a second, while TOP holds

    // STATE
    real    top = 0.0;             // TOP in volts from its level before the release
    real    bufo;
    real    plate[9];              // CX bottom plates
    real    y_plate[4];            // CY bottom plates
    real    ctotal;
    real    last_time = 0.0;       // seconds
    bit     loaded = 1'b0;
    bit     holding = 1'b0;        // AZ open since the last settle

    initial DEC = 1'b0;

    // PARAMETER FILE
    localparam int NAMES = 26;

    string  names[NAMES] = '{"vcm", "vr", "cx1", "cx2", "cx4", "cx8", "cx16", "cx32", "cx64", "cx128",
                             "cxh", "ctop", "cy1", "cy2", "cy4", "cy8", "cyt", "cf", "buf_offset",
                             "buf_gain", "comp_offset", "comp_noise", "noise_seed", "hold_tau",
                             "az_pedestal", "hold_drift"};
    real    values[NAMES];
    bit     given[NAMES];

    function automatic bit has_digit(string text);
        for (int i = 0; i < text.len(); i++)
            if (text[i] >= "0" && text[i] <= "9")
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic load(string path);
        integer file, count, index, line_number, whole;
        string  line, name, value, extra;
        real    number;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "measeg_model: cannot open the parameter file %s", path);

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end

            name = "";
            value = "";
            extra = "";
            count = $sscanf(line, "%s %s %s", name, value, extra);
            if (count <= 0 || name == "")
                continue;
            if (count != 2)
                $fatal(1, "measeg_model: %s line %0d is not 'name value': %s", path, line_number, line);

            index = -1;
            for (int i = 0; i < NAMES; i++)
                if (names[i] == name)
                    index = i;
            if (index < 0)
                $fatal(1, "measeg_model: %s line %0d: unknown parameter %s", path, line_number, name);
            if (given[index])
                $fatal(1, "measeg_model: %s line %0d: %s given twice", path, line_number, name);

            extra = "";
            if (name == "noise_seed") begin
                if ($sscanf(value, "%d%s", whole, extra) != 1 || !has_digit(value))
                    $fatal(1, "measeg_model: %s line %0d: noise_seed '%s' is not an integer",
                           path, line_number, value);
                number = whole;
            end else if ($sscanf(value, "%f%s", number, extra) != 1 || !has_digit(value)) begin
                $fatal(1, "measeg_model: %s line %0d: %s '%s' is not a number", path, line_number, name, value);
            end
            values[index] = number;
            given[index] = 1'b1;
        end
        $fclose(file);

        for (int i = 0; i < NAMES; i++)
            if (!given[i])
                $fatal(1, "measeg_model: %s has no %s", path, names[i]);

        vcm = values[0];
        vr  = values[1];
        for (int g = 0; g < 9; g++)
            cx[g] = values[2 + g];
        ctop = values[11];
        for (int b = 0; b < 4; b++)
            cy[b] = values[12 + b];
        cyt         = values[16];
        cf          = values[17];
        buf_offset  = values[18];
        buf_gain    = values[19];
        comp_offset = values[20];
        comp_noise  = values[21];
        noise_seed  = $rtoi(values[22]);
        hold_tau    = values[23];
        az_pedestal = values[24];
        hold_drift  = values[25];

        ctotal = ctop;
        for (int g = 0; g < 9; g++)
            ctotal += cx[g];
        if (ctotal <= 0.0 || cf <= 0.0 || vr <= 0.0 || comp_noise < 0.0 || hold_tau < 0.0)
            $fatal(1, "measeg_model: %s gives a capacitance, vr, comp_noise or hold_tau out of range", path);
    endtask

    initial begin
        string path;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "measeg_model: no +model_params=FILE");
        load(path);

        bufo = vcm + buf_offset;
        for (int g = 0; g < 9; g++)
            plate[g] = vcm;
        for (int b = 0; b < 4; b++)
            y_plate[b] = vcm;
        loaded = 1'b1;
    end

    // BOTTOM PLATES
    // A plate with no switch closed keeps its last voltage.
    function automatic real cx_plate(int g, real held);
        if (SIN[g])                 return VIN;
        if (SCM[g])                 return vcm;
        if (SRP[g])                 return vcm + vr;
        if (SRN[g])                 return vcm - vr;
        if (g < 8 && SBF[g])        return bufo;
        return held;
    endfunction

    function automatic real cy_plate(int b, real held);
        if (YC[b]) return vcm;
        if (YP[b]) return vcm + vr;
        if (YN[b]) return vcm - vr;
        return held;
    endfunction

    // STEP BUFFER
    // Inverting loop from the CY bottom plates to BUFO, reset to its offset.
    function automatic real buffer_output();
        real charge;

        if (BRST)
            return vcm + buf_offset;
        charge = 0.0;
        for (int b = 0; b < 4; b++)
            charge += cy[b] * (y_plate[b] - vcm);
        return vcm + buf_offset - buf_gain * charge / cf;
    endfunction

    // TOP PLATE
    // Each plate's move couples onto TOP by its share of the total. While TOP
    // holds it leaks toward its level after the release with hold_tau and
    // moves at hold_drift besides.
    task automatic settle();
        real now, moved;

        if (!loaded)
            return;

        now = $realtime * 1e-9;
        if (holding) begin
            if (hold_tau > 0.0)
                top = az_pedestal + (top - az_pedestal) * $exp(-(now - last_time) / hold_tau);
            top += hold_drift * (now - last_time);
        end
        last_time = now;

        for (int b = 0; b < 4; b++)
            y_plate[b] = cy_plate(b, y_plate[b]);
        bufo = buffer_output();

        for (int g = 0; g < 9; g++) begin
            moved = cx_plate(g, plate[g]);
            top += cx[g] * (moved - plate[g]) / ctotal;
            plate[g] = moved;
        end

        // autozero and its release
        if (AZ === 1'b0) begin
            if (!holding)
                top += az_pedestal;
        end else begin
            top = 0.0;
        end
        holding = (AZ === 1'b0);
    endtask

    always @(SIN or SCM or SRP or SRN or SBF or YC or YP or YN or BRST or AZ or VIN or loaded)
        settle();

    // COMPARATOR
    // A plate with two switches closed shorts two sources, so the latch reads
    // unknown rather than a made-up level.
    function automatic bit shorted();
        int closed;

        for (int g = 0; g < 9; g++) begin
            closed = int'(SIN[g]) + int'(SCM[g]) + int'(SRP[g]) + int'(SRN[g]) + (g < 8 ? int'(SBF[g]) : 0);
            if (closed > 1)
                return 1'b1;
        end
        for (int b = 0; b < 4; b++) begin
            closed = int'(YC[b]) + int'(YP[b]) + int'(YN[b]);
            if (closed > 1)
                return 1'b1;
        end
        return 1'b0;
    endfunction

    // Icarus 13 misreads $isunknown of a wide concatenation here, so each
    // port is tested on its own.
    function automatic bit unknown();
        return $isunknown(SIN) || $isunknown(SCM) || $isunknown(SRP) || $isunknown(SRN)
            || $isunknown(SBF) || $isunknown(YC) || $isunknown(YP) || $isunknown(YN)
            || $isunknown(BRST) || $isunknown(AZ);
    endfunction

    function automatic real gaussian();
        real first, second;

        first  = ($unsigned($random(noise_seed)) + 0.5) / 4294967296.0;
        second = ($unsigned($random(noise_seed)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    always @(posedge STROBE) begin
        real noise;

        settle();
        noise = (comp_noise > 0.0) ? comp_noise * gaussian() : 0.0;
        if (unknown() || shorted())
            DEC = 1'bx;
        else
            DEC = (top < comp_offset + noise);
    end

endmodule
