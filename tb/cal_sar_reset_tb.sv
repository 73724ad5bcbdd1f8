`timescale 1ns/1ps

module cal_sar_reset_tb;

    localparam real PIXEL_NS = 200.0;
    localparam int PIXELS = 20;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       cmp = 1'bx;
    logic [4:0] code;
    logic       test;
    logic       cmp_test;
    logic       en;
    logic       done;

    int unknowns = 0;

    cal_sar search (
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .code(code),
        .test(test),
        .cmp_test(cmp_test),
        .en(en),
        .done(done)
    );

    task automatic look(input string moment);
        if ($isunknown(code)) begin
            unknowns++;
            $display("%s: code %b", moment, code);
        end
        if ($isunknown(test)) begin
            unknowns++;
            $display("%s: test %b", moment, test);
        end
        if ($isunknown(cmp_test)) begin
            unknowns++;
            $display("%s: cmp_test %b", moment, cmp_test);
        end
        if ($isunknown(en)) begin
            unknowns++;
            $display("%s: en %b", moment, en);
        end
        if ($isunknown(done)) begin
            unknowns++;
            $display("%s: done %b", moment, done);
        end
    endtask

    initial begin
        #(PIXEL_NS) rst_n = 1'b0;
        #(PIXEL_NS / 4) look("reset asserted, clock and comparator unknown");

        // clocked while held in reset
        for (int edge_count = 1; edge_count <= 2; edge_count++) begin
            #(PIXEL_NS / 4) clk = 1'b0;
            #(PIXEL_NS / 2) clk = 1'b1;
            #(PIXEL_NS / 4) look($sformatf("clock %0d in reset", edge_count));
        end

        #(PIXEL_NS / 4) clk = 1'b0;
        cmp = 1'b0;
        #(PIXEL_NS / 4) rst_n = 1'b1;
        #(PIXEL_NS / 4) look("reset released");

        // known comparator answers of both kinds
        for (int pixel = 1; pixel <= PIXELS; pixel++) begin
            #(PIXEL_NS / 4) clk = 1'b1;
            #(PIXEL_NS / 4) look($sformatf("pixel %0d", pixel));
            cmp = pixel[1];
            #(PIXEL_NS / 4) clk = 1'b0;
            #(PIXEL_NS / 4);
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
