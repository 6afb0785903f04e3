`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD = 648.0;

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

    // UNKNOWN BITS
    logic [70:0] unknown = '0;
    int          samples = 0;

    task automatic sample;
        for (int i = 0; i < 71; i++)
            if (out[i] === 1'bx || out[i] === 1'bz)
                unknown[i] = 1'b1;
        samples++;
    endtask

    // DEC from a fixed-seed sequence, changed on falling edges
    int seed = 7;

    always @(negedge clk)
        if (rst_n) dec <= $random(seed) & 1;

    initial begin
        // Clocks before any reset leave the registers unknown
        repeat (3) @(posedge clk);

        // Assert between edges and look at once
        #(PERIOD / 4.0) rst_n = 1'b0;
        #1 sample;

        repeat (4) begin
            @(negedge clk);
            sample;
        end

        // Release, then two whole frames and the serial word
        rst_n = 1'b1;
        repeat (2 * 193 + 10) begin
            @(negedge clk);
            sample;
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
