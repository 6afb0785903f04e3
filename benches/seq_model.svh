logic       clk = 1'b0;
logic       rst_n = 1'b1;
logic       dec;
logic [8:0] sin, scm, srp, srn;
logic [7:0] sbf;
logic [3:0] yc, yp, yn;
logic       brst, az, gsr, strobe;
logic       pcm_valid, dout, fsx;
logic [7:0] pcm;
real        vin = 0.55;

measeg_seq sequencer (
    .CLK (clk), .RST_N (rst_n), .DEC (dec),
    .SIN (sin), .SCM (scm), .SRP (srp), .SRN (srn), .SBF (sbf),
    .YC (yc), .YP (yp), .YN (yn),
    .BRST (brst), .AZ (az), .GSR (gsr), .STROBE (strobe),
    .PCM_VALID (pcm_valid), .PCM (pcm), .DOUT (dout), .FSX (fsx)
);

measeg_model model (
    .SIN (sin), .SCM (scm), .SRP (srp), .SRN (srn), .SBF (sbf),
    .YC (yc), .YP (yp), .YN (yn),
    .BRST (brst), .AZ (az), .GSR (gsr), .STROBE (strobe),
    .VIN (vin), .DEC (dec)
);

always #(PERIOD / 2.0) clk = ~clk;
