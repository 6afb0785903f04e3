// Sequencer ports packed for an ngspice d_cosim instance.

`timescale 1ns / 1ps

// Icarus's d_cosim shim carries each port in one 32-bit word and aborts on a
// wider one, so out[70:0] is split in three. Declared high part first, the
// three ports take the instance's connections in the order of one vector,
// out[70] first.
module measeg_seq_cosim (
    input  wire [2:0]   in,        // DEC, RST_N, CLK
    output wire [70:64] out_high,
    output wire [63:32] out_mid,
    output wire [31:0]  out_low
);

    wire [8:0] sin, scm, srp, srn;
    wire [7:0] sbf;
    wire [3:0] yc, yp, yn;
    wire [7:0] pcm;
    wire       brst, az, gsr, strobe, pcm_valid, dout, fsx;

    measeg_seq sequencer (
        .CLK       (in[0]),
        .RST_N     (in[1]),
        .DEC       (in[2]),
        .SIN       (sin),
        .SCM       (scm),
        .SRP       (srp),
        .SRN       (srn),
        .SBF       (sbf),
        .YC        (yc),
        .YP        (yp),
        .YN        (yn),
        .BRST      (brst),
        .AZ        (az),
        .GSR       (gsr),
        .STROBE    (strobe),
        .PCM_VALID (pcm_valid),
        .PCM       (pcm),
        .DOUT      (dout),
        .FSX       (fsx)
    );

    wire [70:0] out;

    // SEGMENT ARRAY
    genvar group;
    generate
        for (group = 0; group < 9; group++) begin : segment_group
            assign out[4 * group + 0] = sin[group];
            assign out[4 * group + 1] = scm[group];
            assign out[4 * group + 2] = srp[group];
            assign out[4 * group + 3] = srn[group];
        end
    endgenerate

    assign out[43:36] = sbf;

    // STEP ARRAY
    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 4; bit_index++) begin : step_bit
            assign out[44 + 3 * bit_index + 0] = yc[bit_index];
            assign out[44 + 3 * bit_index + 1] = yp[bit_index];
            assign out[44 + 3 * bit_index + 2] = yn[bit_index];
        end
    endgenerate

    // CONTROL AND WORD
    assign out[56]    = brst;
    assign out[57]    = az;
    assign out[58]    = gsr;
    assign out[59]    = strobe;
    assign out[60]    = pcm_valid;
    assign out[68:61] = pcm;
    assign out[69]    = dout;
    assign out[70]    = fsx;

    assign {out_high, out_mid, out_low} = out;

endmodule
