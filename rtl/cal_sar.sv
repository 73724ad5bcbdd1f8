`timescale 1ns/1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       test,
    output logic       cmp_test,
    output logic       en,
    output logic       done
);

    localparam logic [4:0] DONE_PIXEL = 5'd20;

    logic [4:0] pixel;
    logic [4:0] next_pixel;
    logic       next_test;
    logic       decide;
    logic [4:0] trial_bit;

    // pixel n runs with pixel == n, counted from the first edge after reset
    assign next_pixel = (pixel == DONE_PIXEL) ? pixel : pixel + 5'd1;

    // each bit takes three pixels: dark, test, and the pixel that strobes the test;
    // pixels 1 to 4 let the enabled comparator settle
    always_comb begin
        next_test = 1'b0;
        case (next_pixel)
            5'd6, 5'd9, 5'd12, 5'd15, 5'd18: next_test = 1'b1;
            default: ;
        endcase
    end

    always_comb begin
        decide = 1'b1;
        case (pixel)
            5'd7: trial_bit = 5'b10000;
            5'd10: trial_bit = 5'b01000;
            5'd13: trial_bit = 5'b00100;
            5'd16: trial_bit = 5'b00010;
            5'd19: trial_bit = 5'b00001;
            default: begin
                decide = 1'b0;
                trial_bit = 5'b00000;
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pixel <= 5'd0;
            test <= 1'b0;
            en <= 1'b0;
            done <= 1'b0;
        end else begin
            pixel <= next_pixel;

            // outputs are registered so that the level shifters see no decode glitches
            test <= next_test;
            en <= next_pixel != DONE_PIXEL;
            done <= next_pixel == DONE_PIXEL;
        end
    end

    // the comparator's test window runs from the falling edge before the test pixel to the one inside it,
    // so that it is settled through the test pixel's az and the next pixel's az and strobe; the array's
    // test follows the rising edge, late enough at slow to overlap the az that starts 5 ns after it
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_test <= 1'b0;
        else
            cmp_test <= next_test;
    end

    // the code changes at the falling edge of the strobing pixel, right after the strobe, so that it
    // has settled for 100 ns when the next bit's dark pixel starts; both compared pixels then run on it
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 5'b10000;
        else if (decide)
            code <= (cmp ? code : code & ~trial_bit) | (trial_bit >> 1);
    end

endmodule
