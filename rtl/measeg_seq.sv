// Frame sequencer of the Measeg mu-255 encoder.

`timescale 1ns / 1ps

module measeg_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       DEC,        // comparator, 1 when TOP is below its autozero level

    output logic [8:0] SIN,        // CX groups, bit 8 is CXH
    output logic [8:0] SCM,
    output logic [8:0] SRP,
    output logic [8:0] SRN,
    output logic [7:0] SBF,
    output logic [3:0] YC,         // CY1, CY2, CY4, CY8
    output logic [3:0] YP,
    output logic [3:0] YN,
    output logic       BRST,
    output logic       AZ,
    output logic       GSR,
    output logic       STROBE,

    output logic       PCM_VALID,
    output logic [7:0] PCM,
    output logic       DOUT,
    output logic       FSX
);

    localparam logic [7:0] LAST_CLOCK = 8'd192;
    localparam logic [7:0] LOAD_CLOCK = 8'd176;

    // STATE
    logic [7:0] count;             // clock of the frame, 16 * slot + cycle
    logic       sign;
    logic [2:0] segment;
    logic [3:0] step;

    // NEXT CLOCK
    logic [7:0] count_next;
    logic [3:0] slot;
    logic [3:0] cycle;

    assign count_next = (count == LAST_CLOCK) ? 8'd0 : count + 8'd1;
    assign slot       = count_next[7:4];
    assign cycle      = count_next[3:0];

    // TRIALS
    // A trial uses only the bits decided in earlier slots, so the switches hold
    // still while the current slot's bit is written on its clock 14.
    logic [2:0] segment_trial;
    logic [3:0] step_trial;
    logic [7:0] thrown;
    logic [7:0] on_buffer;

    assign segment_trial = (slot == 4'd4) ? 3'b100 :
                           (slot == 4'd5) ? {segment[2], 2'b10} :
                           (slot == 4'd6) ? {segment[2:1], 1'b1} : segment;

    assign step_trial = (slot == 4'd7)  ? 4'b1000 :
                        (slot == 4'd8)  ? {step[3], 3'b100} :
                        (slot == 4'd9)  ? {step[3:2], 2'b10} :
                        (slot == 4'd10) ? {step[3:1], 1'b1} : 4'b0000;

    assign thrown    = (8'd1 << segment_trial) - 8'd1;
    assign on_buffer = (slot >= 4'd7) ? (8'd1 << segment) : 8'd0;

    // SWITCH TARGETS
    logic [8:0] sin_target, scm_target, srp_target, srn_target;
    logic [7:0] sbf_target;
    logic [3:0] yc_target, yp_target, yn_target;
    logic       brst_target;

    always_comb begin
        sin_target  = '0;
        scm_target  = '0;
        srp_target  = '0;
        srn_target  = '0;
        sbf_target  = '0;
        yc_target   = '1;
        yp_target   = '0;
        yn_target   = '0;
        brst_target = 1'b1;

        case (slot)
            4'd0: begin
                // One clock on VCM clears the bottom plates before VIN.
                if (cycle == 4'd1)
                    scm_target = '1;
                else if (cycle >= 4'd3)
                    sin_target = '1;
            end

            4'd1:
                sin_target = '1;

            4'd2:
                if (cycle != 4'd15)
                    sin_target = '1;

            4'd3, 4'd11, 4'd12:
                scm_target = '1;

            default: begin
                // CXH goes against the sign, the trial groups with it.
                srp_target = sign ? {1'b0, thrown} : 9'h100;
                srn_target = sign ? 9'h100 : {1'b0, thrown};
                sbf_target = on_buffer;
                scm_target = {1'b0, ~(thrown | on_buffer)};

                if (slot >= 4'd7) begin
                    brst_target = 1'b0;
                    yc_target   = ~step_trial;
                    yp_target   = sign ? 4'b0000 : step_trial;
                    yn_target   = sign ? step_trial : 4'b0000;
                end
            end
        endcase
    end

    // SEQUENCE
    // Clock 0 of a slot keeps only the switches that stay closed and clock 1
    // closes the new ones, which makes every change break-before-make.
    logic keep;

    assign keep = (DEC == sign);

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            count     <= LAST_CLOCK;   // the first clock after release is slot 0, clock 0
            sign      <= 1'b0;
            segment   <= 3'd0;
            step      <= 4'd0;
            // Parked in reset: every bottom plate on VCM and the three
            // loops closed, so that no node of the core floats.
            SIN       <= '0;
            SCM       <= '1;
            SRP       <= '0;
            SRN       <= '0;
            SBF       <= '0;
            YC        <= '1;
            YP        <= '0;
            YN        <= '0;
            BRST      <= 1'b1;
            AZ        <= 1'b1;
            GSR       <= 1'b1;
            STROBE    <= 1'b0;
            PCM_VALID <= 1'b0;
            PCM       <= 8'd0;
            DOUT      <= 1'b0;
            FSX       <= 1'b0;
        end else begin
            count <= count_next;

            if (cycle == 4'd0) begin
                SIN  <= SIN & sin_target;
                SCM  <= SCM & scm_target;
                SRP  <= SRP & srp_target;
                SRN  <= SRN & srn_target;
                SBF  <= SBF & sbf_target;
                YC   <= YC & yc_target;
                YP   <= YP & yp_target;
                YN   <= YN & yn_target;
                BRST <= BRST & brst_target;
            end else begin
                SIN  <= sin_target;
                SCM  <= scm_target;
                SRP  <= srp_target;
                SRN  <= srn_target;
                SBF  <= sbf_target;
                YC   <= yc_target;
                YP   <= yp_target;
                YN   <= yn_target;
                BRST <= brst_target;
            end

            // Release order: gain-stage reset on clock 13, autozero on clock 14
            // (the sampling instant), VIN on clock 15, so TOP never floats while
            // the gain stage still stores its threshold.
            GSR    <= (slot < 4'd2) || (slot == 4'd2 && cycle < 4'd13);
            AZ     <= (slot < 4'd2) || (slot == 4'd2 && cycle < 4'd14);
            STROBE <= (slot >= 4'd3) && (slot <= 4'd10) && (cycle == 4'd13 || cycle == 4'd14);

            // Decisions
            if (cycle == 4'd14) begin
                case (slot)
                    4'd3:  sign       <= DEC;
                    4'd4:  segment[2] <= keep;
                    4'd5:  segment[1] <= keep;
                    4'd6:  segment[0] <= keep;
                    4'd7:  step[3]    <= keep;
                    4'd8:  step[2]    <= keep;
                    4'd9:  step[1]    <= keep;
                    4'd10: step[0]    <= keep;
                    default: ;
                endcase
            end

            // Word and serial output
            if (count_next == LOAD_CLOCK) begin
                PCM       <= {sign, ~segment, ~step};
                PCM_VALID <= 1'b1;
            end

            FSX  <= PCM_VALID && (count_next < 8'd8);
            DOUT <= PCM_VALID && (count_next < 8'd8) && PCM[3'd7 - count_next[2:0]];
        end
    end

endmodule
