`timescale 1ns/1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       test,
    output logic       en,
    output logic       done
);

    localparam logic [4:0] FIRST_TEST = 5'd6;
    localparam logic [4:0] LAST_TEST = 5'd14;
    localparam logic [4:0] LAST_DECISION = 5'd15;
    localparam logic [4:0] DONE_PIXEL = 5'd16;

    logic [4:0] pixel;
    logic [4:0] next_pixel;
    logic       decide;
    logic [4:0] trial_bit;

    // pixel n runs with pixel == n, counted from the first edge after reset
    assign next_pixel = (pixel == DONE_PIXEL) ? pixel : pixel + 5'd1;

    // bit 4 is decided at the edge leaving pixel 7, bit 0 at the edge leaving pixel 15
    assign decide = pixel[0] && pixel > FIRST_TEST && pixel <= LAST_DECISION;
    assign trial_bit = 5'b00001 << ((LAST_DECISION - pixel) >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pixel <= 5'd0;
            code <= 5'b10000;
            test <= 1'b0;
            en <= 1'b0;
            done <= 1'b0;
        end else begin
            pixel <= next_pixel;

            if (decide)
                code <= (cmp ? code : code & ~trial_bit) | (trial_bit >> 1);

            // outputs are registered so that the level shifters see no decode glitches
            test <= !next_pixel[0] && next_pixel >= FIRST_TEST && next_pixel <= LAST_TEST;
            en <= next_pixel != DONE_PIXEL;
            done <= next_pixel == DONE_PIXEL;
        end
    end

endmodule
