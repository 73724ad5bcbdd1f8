`timescale 1ns/1ps

module cal_sar_tb;

    localparam real PIXEL_NS = 200.0;
    localparam real TEST_STEP = 0.6;
    localparam real REFERENCE = 0.3;
    localparam real OFFSET_3SIGMA = 3.0e-3;
    localparam int CODES = 32;
    localparam int PIXEL_LIMIT = 64;
    localparam int LAST_PIXEL = PIXEL_LIMIT + 6;

    // schedule of the search, in pixel clocks after reset
    localparam int FIRST_EN = 1;
    localparam int LAST_EN = 19;
    localparam int DONE_PIXEL = 20;
    int test_pixels[5] = '{6, 9, 12, 15, 18};

    // a pixel whose reference phase starts less than SETTLE_NS after a code change reads its step small,
    // as the filter node is still moving
    localparam real SETTLE_NS = 50.0;
    localparam real SETTLE_ERROR = 4.0e-3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'bx;
    logic [4:0] code;
    logic       test;
    logic       cmp_test;
    logic       en;
    logic       done;

    realtime last_change = 0;

    always @(code)
        last_change = $realtime;

    int failures = 0;
    int curves = 0;
    bit ends_on[CODES];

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

    // channel model
    function automatic real step_at(input real gain16, input real slope, input int trial);
        return TEST_STEP * gain16 * (1.0 + slope * (trial - 16));
    endfunction

    function automatic bit accepts(input real gain16, input real slope, input real offset, input int trial);
        return step_at(gain16, slope, trial) + offset <= REFERENCE;
    endfunction

    // a comparator that rejects every code leaves the search on code 0
    function automatic int best_code(input real gain16, input real slope, input real offset);
        int best = 0;
        for (int trial = 0; trial < CODES; trial++)
            if (accepts(gain16, slope, offset, trial))
                best = trial;
        return best;
    endfunction

    function automatic bit test_expected(input int pixel);
        foreach (test_pixels[index])
            if (pixel == test_pixels[index])
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic fail(input string curve, input string what);
        failures++;
        $display("%s: %s", curve, what);
    endtask

    task automatic run_curve(input real gain16, input real slope, input real offset);
        string curve;
        int expected;
        int wrong_test;
        int wrong_window;
        int wrong_en;
        int wrong_done;
        int done_pixel;
        int wrong_code_pixel;
        logic [4:0] wrong_code;
        logic [4:0] trial;
        logic trial_enabled;
        bit strobe;
        bit settled;
        bit dark_settled;
        bit trial_clean;
        logic [4:0] dark_code;

        expected = best_code(gain16, slope, offset);
        ends_on[expected] = 1'b1;
        curves++;
        curve = $sformatf("gain16 %.5f slope %.3f%% offset %+.1f mV best %0d",
                          gain16, slope * 100.0, offset * 1.0e3, expected);

        wrong_test = -1;
        wrong_window = -1;
        wrong_en = -1;
        wrong_done = -1;
        done_pixel = -1;
        wrong_code_pixel = -1;
        trial = 'x;
        trial_enabled = 1'b0;
        strobe = 1'b0;
        trial_clean = 1'b0;
        dark_settled = 1'b0;
        dark_code = 'x;

        cmp = 1'bx;
        rst_n = 1'b0;
        #(PIXEL_NS);
        rst_n = 1'b1;

        for (int pixel = 0; pixel <= LAST_PIXEL; pixel++) begin
            if (pixel > 0) begin
                // the comparator's window opens half a pixel ahead of the test pixel
                #(PIXEL_NS / 4);
                if (cmp_test !== test_expected(pixel) && wrong_window < 0)
                    wrong_window = pixel - 1;
                #(PIXEL_NS / 4) clk = 1'b1;
                #(PIXEL_NS / 4);
            end

            // sequence
            if (test !== test_expected(pixel) && wrong_test < 0)
                wrong_test = pixel;
            if (cmp_test !== test_expected(pixel) && wrong_window < 0)
                wrong_window = pixel;
            if (en !== (pixel >= FIRST_EN && pixel <= LAST_EN) && wrong_en < 0)
                wrong_en = pixel;
            if (done !== (pixel >= DONE_PIXEL) && wrong_done < 0)
                wrong_done = pixel;
            if (done === 1'b1 && done_pixel < 0)
                done_pixel = pixel;

            if (pixel >= DONE_PIXEL && code !== expected && wrong_code_pixel < 0) begin
                wrong_code_pixel = pixel;
                wrong_code = code;
            end

            // the comparator answers in the pixel after the test pixel, and is unknown otherwise;
            // its step reads small when the dark and test pixels ran on different or unsettled codes
            if (strobe && trial_enabled && !$isunknown(trial))
                cmp = accepts(gain16, slope, offset - (trial_clean ? 0.0 : SETTLE_ERROR), trial);
            else
                cmp = 1'bx;
            settled = $realtime - last_change >= SETTLE_NS + PIXEL_NS / 4;
            strobe = test === 1'b1;
            if (strobe) begin
                trial = code;
                trial_enabled = en === 1'b1;
                trial_clean = settled && dark_settled && code === dark_code;
            end
            dark_code = code;
            dark_settled = settled;

            if (pixel > 0)
                #(PIXEL_NS / 4) clk = 1'b0;
        end

        if (wrong_code_pixel >= 0)
            fail(curve, $sformatf("code %b at pixel %0d", wrong_code, wrong_code_pixel));
        if (done_pixel < 0 || done_pixel > PIXEL_LIMIT)
            fail(curve, $sformatf("not done within %0d pixel clocks", PIXEL_LIMIT));
        if (wrong_test >= 0)
            fail(curve, $sformatf("test wrong first at pixel %0d", wrong_test));
        if (wrong_window >= 0)
            fail(curve, $sformatf("cmp_test wrong first at pixel %0d", wrong_window));
        if (wrong_en >= 0)
            fail(curve, $sformatf("en wrong first at pixel %0d", wrong_en));
        if (wrong_done >= 0)
            fail(curve, $sformatf("done wrong first at pixel %0d", wrong_done));
    endtask

    // per-step gain rise from the fast corner to the slow one
    real slopes[5] = '{0.0067, 0.0076, 0.0085, 0.0095, 0.0104};
    real offsets[3] = '{-OFFSET_3SIGMA, 0.0, OFFSET_3SIGMA};
    real fractions[3] = '{0.05, 0.5, 0.95};

    initial begin
        real crossings[$];
        real gain16;

        // zero-offset crossings just past every code boundary, just short of it and halfway,
        // from below the trim range to above it, and two far outside it
        for (int target = -1; target <= CODES; target++)
            foreach (fractions[fraction])
                crossings.push_back(target + fractions[fraction]);
        crossings.push_back(-12.5);
        crossings.push_back(CODES + 12.5);

        foreach (slopes[slope])
            foreach (crossings[crossing]) begin
                gain16 = REFERENCE / (TEST_STEP * (1.0 + slopes[slope] * (crossings[crossing] - 16)));
                foreach (offsets[offset])
                    run_curve(gain16, slopes[slope], offsets[offset]);
            end

        for (int trial = 0; trial < CODES; trial++)
            if (!ends_on[trial])
                fail("curve set", $sformatf("no curve has best code %0d", trial));

        $display("curves %0d", curves);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
