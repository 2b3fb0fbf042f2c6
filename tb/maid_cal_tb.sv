// ============================================================================
// maid_cal_tb.sv  self-checking calibration bench around the model
// ============================================================================

`timescale 1ps / 1fs

module maid_cal_tb;

    localparam real REF_PERIOD_PS  = 20000.0;
    localparam real COUNT_HZ       = 12.5e6;
    localparam real LIMIT_US       = 20.0;
    localparam real LOCK_SETTLE_NS = 40.0;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       en      = 1'b0;
    logic       start   = 1'b0;
    logic [7:0] target  = 8'd192;
    logic       div16;
    logic [3:0] code;
    logic       inj_en, div_en, done, out_of_range;
    logic       out;
    real        f_free;
    real        fin = 25.0e6 * 192;

    int  lock_periods;
    real mean_limit, period_limit;
    real rises [0:1000];

    int failures = 0;
    int checks   = 0;
    int unknown  = 0;
    int locks    = 0;
    logic [15:0] reached = 16'h0000;

    maid_cal cal (
        .ref_clk, .rst_n, .en, .start, .target, .div16,
        .code, .inj_en, .div_en, .done, .out_of_range
    );

    maid_model tank (.code, .en, .div_en, .div16, .f_free, .fin, .inj_en, .out);

    always #(REF_PERIOD_PS / 2) ref_clk = ~ref_clk;

    // The VCO sits on the channel of the target throughout
    always @(target) fin = 25.0e6 * target;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s (target %0d, code %0d, out_of_range %0b)", what, target, code, out_of_range);
        end
    endtask

    function automatic int outputs_unknown();
        return ($isunknown(code) ? 1 : 0) + ($isunknown(inj_en) ? 1 : 0) +
               ($isunknown(div_en) ? 1 : 0) + ($isunknown(done) ? 1 : 0) +
               ($isunknown(out_of_range) ? 1 : 0);
    endfunction

    // Best reachable error, in counts, for a target
    function automatic real best_error(input int value);
        real best = 1.0e9;
        for (int c = 0; c < 16; c++)
            if ($abs(tank.table_hz[c] / COUNT_HZ - value) < best)
                best = $abs(tank.table_hz[c] / COUNT_HZ - value);
        return best;
    endfunction

    // Rising edges after the settling time, judged as maid/lock.py judges a
    // waveform. A dead or stuck output is a failure, not an error.
    task automatic check_lock();
        int  count = 0;
        real nominal = 2.0e12 / fin;
        real worst = 0.0;
        real mean;

        #(LOCK_SETTLE_NS * 1000.0);
        fork
            begin
                while (count <= lock_periods) begin
                    @(posedge out);
                    rises[count] = $realtime;
                    count++;
                end
            end
            #(10.0 * (lock_periods + 1) * nominal);
        join_any
        disable fork;

        if (count <= lock_periods) begin
            check(1'b0, "model output toggles once injection is on");
            return;
        end
        mean = (rises[lock_periods] - rises[0]) / lock_periods;
        for (int i = 0; i < lock_periods; i++)
            if ($abs(rises[i + 1] - rises[i] - nominal) > worst)
                worst = $abs(rises[i + 1] - rises[i] - nominal);
        locks++;
        check($abs(mean - nominal) / nominal <= mean_limit && worst / nominal <= period_limit,
              $sformatf("model locks at %.4f GHz (mean error %.4f %%, worst period %.3f %%)",
                        fin / 1.0e9, 100.0 * $abs(mean - nominal) / nominal, 100.0 * worst / nominal));
    endtask

    task automatic judge(input int value, input real began);
        real error_counts = $abs(tank.table_hz[code] / COUNT_HZ - value);
        real top    = tank.table_hz[0] / COUNT_HZ;
        real bottom = tank.table_hz[15] / COUNT_HZ;

        check(done === 1'b1, "done set");
        check(inj_en === 1'b1 && div_en === 1'b0, "injection on and counter parked");
        check(($realtime - began) / 1.0e6 <= LIMIT_US, "calibration within 20 us");
        if (value > top + 1.0) begin
            check(out_of_range === 1'b1 && code == 4'd0, "above the bank flagged at code 0");
        end else if (value < bottom - 1.0) begin
            check(out_of_range === 1'b1 && code == 4'd15, "below the bank flagged at code 15");
        end else if (value <= top - 1.0 && value >= bottom + 1.0) begin
            check(out_of_range === 1'b0, "in-band target not flagged");
            // Each of the two bracketing counts can be one count off, so the
            // kept code may lie up to two counts further than the best one.
            check(error_counts <= best_error(value) + 2.0, "nearest code kept");
        end
        if (done === 1'b1 && !out_of_range)
            reached[code] = 1'b1;
        if (done === 1'b1 && out_of_range === 1'b0)
            check_lock();
    endtask

    task automatic wait_done(input real limit_us);
        fork
            wait (done === 1'b1);
            #(limit_us * 1.0e6);
        join_any
        disable fork;
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    initial begin
        real began;
        int  first, last;

        if (!$value$plusargs("first=%d", first)) first = 160;
        if (!$value$plusargs("last=%d", last))   last  = 230;
        if (!$value$plusargs("periods=%d", lock_periods) || lock_periods < 2 || lock_periods > 1000)
            $fatal(1, "maid_cal_tb: +periods=2..1000 is missing");
        if (!$value$plusargs("mean_limit=%f", mean_limit) || !$value$plusargs("period_limit=%f", period_limit))
            $fatal(1, "maid_cal_tb: +mean_limit and +period_limit are missing");

        // reset test: outputs known while held in reset and after release
        #(1.5 * REF_PERIOD_PS);
        unknown += outputs_unknown();
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
        unknown += outputs_unknown();
        rst_n = 1'b0;
        #(REF_PERIOD_PS);

        // every target across and beyond the bank, en high at reset release
        for (int value = first; value <= last; value++) begin
            rst_n  = 1'b0;
            en     = 1'b1;
            target = value[7:0];
            #(2 * REF_PERIOD_PS);
            @(negedge ref_clk);
            rst_n = 1'b1;
            began = $realtime;
            wait_done(40.0);
            judge(value, began);
        end

        // en low at reset release, raised during what would be the search
        rst_n  = 1'b0;
        en     = 1'b0;
        target = 8'd184;
        #(2 * REF_PERIOD_PS);
        @(negedge ref_clk);
        rst_n = 1'b1;
        #(2.85e6);
        check(done === 1'b0, "idle with done low while en is low");
        check(div_en === 1'b0 && inj_en === 1'b0, "parked while en is low");
        en    = 1'b1;
        began = $realtime;
        wait_done(40.0);
        judge(184, began);

        // start during a search restarts it
        target = 8'd200;
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        #(3.0e6);
        check(done === 1'b0, "no done in the middle of a search");
        target = 8'd192;
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        began = $realtime;
        wait_done(40.0);
        judge(192, began);

        // reset during a search restarts it
        target = 8'd188;
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        #(2.0e6);
        rst_n = 1'b0;
        #(REF_PERIOD_PS / 3);
        unknown += outputs_unknown();
        check(done === 1'b0 && inj_en === 1'b0, "reset clears done and injection");
        #(REF_PERIOD_PS);
        @(negedge ref_clk) rst_n = 1'b1;
        began = $realtime;
        wait_done(40.0);
        judge(188, began);

        // en falls after calibration: parked and idle
        en = 1'b0;
        repeat (4) @(negedge ref_clk);
        check(done === 1'b0 && inj_en === 1'b0 && div_en === 1'b0, "en low parks everything");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("lock_checks = %0d", locks);
        $display("codes_reached = %0d", $countones(reached));
        $display("reached_mask = %b", reached);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
