// ============================================================================
// maid_edges_tb.sv  lock edges of the model at one code
// ============================================================================

`timescale 1ps / 1fs

module maid_edges_tb;

    localparam int MAX_PERIODS = 1000;

    logic [3:0] code   = 4'd0;
    logic       en     = 1'b0;
    logic       div_en = 1'b0;
    logic       inj_en = 1'b0;
    logic       div16, out;
    real        f_free;
    real        fin    = 0.0;

    int  periods;
    real settle_ns, resolution, mean_limit, period_limit;
    real rises [0:MAX_PERIODS];

    maid_model tank (.code, .en, .div_en, .div16, .f_free, .fin, .inj_en, .out);

    // ------------------------------------------------------------------------
    // One trial
    // ------------------------------------------------------------------------

    // Injection starts at a set phase and the rising edges after the settling
    // time are judged as maid/lock.py judges a waveform.
    task automatic trial(input string side, input real f, input real start, output bit locked);
        int  count;
        real nominal, mean, worst, span;

        inj_en = 1'b0;
        #(1000.0);
        fin = f;
        tank.set_phase(start);
        inj_en = 1'b1;
        #(settle_ns * 1000.0);

        count = 0;
        fork
            begin
                while (count <= periods) begin
                    @(posedge out);
                    rises[count] = $realtime;
                    count++;
                end
            end
            #(10.0 * (periods + 1) * 2.0e12 / f);
        join_any
        disable fork;
        if (count <= periods)
            $fatal(1, "maid_edges_tb: %0d rising edges at fin %.9e Hz, %0d needed", count, f, periods + 1);

        nominal = 2.0e12 / f;
        mean    = (rises[periods] - rises[0]) / periods;
        worst   = 0.0;
        for (int i = 0; i < periods; i++) begin
            span = rises[i + 1] - rises[i];
            if ($abs(span - nominal) > worst)
                worst = $abs(span - nominal);
        end
        locked = $abs(mean - nominal) / nominal <= mean_limit && worst / nominal <= period_limit;
        $write("trial side=%s fin_hz=%.9e mean_error_pct=%.5f period_error_pct=%.4f ",
               side, f, 100.0 * $abs(mean - nominal) / nominal, 100.0 * worst / nominal);
        if (locked)
            $display("verdict=locked");
        else
            $display("verdict=unlocked");
    endtask

    // ------------------------------------------------------------------------
    // Bisection on one side
    // ------------------------------------------------------------------------

    task automatic bisect(input string side, input real inner, input real outer, input real start);
        bit  locked;
        real middle;

        trial(side, inner, start, locked);
        if (!locked)
            $fatal(1, "maid_edges_tb: no lock at the inner end %.9e Hz of the %s side", inner, side);
        trial(side, outer, start, locked);
        if (locked)
            $fatal(1, "maid_edges_tb: lock at the outer end %.9e Hz of the %s side", outer, side);

        while ($abs(outer - inner) > resolution * (outer + inner) / 2.0) begin
            middle = (inner + outer) / 2.0;
            trial(side, middle, start, locked);
            if (locked)
                inner = middle;
            else
                outer = middle;
        end
        $display("edge side=%s fin_hz=%.9e inner_hz=%.9e outer_hz=%.9e",
                 side, (inner + outer) / 2.0, inner, outer);
    endtask

    // ------------------------------------------------------------------------
    // Both edges
    // ------------------------------------------------------------------------

    function automatic real required_real(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "maid_edges_tb: +%s is missing", name);
        return value;
    endfunction

    initial begin
        int  value;
        real inner, outer_low, outer_high, start_low, start_high;

        if (!$value$plusargs("code=%d", value) || value < 0 || value > 15)
            $fatal(1, "maid_edges_tb: +code=0..15 is missing");
        if (!$value$plusargs("periods=%d", periods) || periods < 2 || periods > MAX_PERIODS)
            $fatal(1, "maid_edges_tb: +periods=2..%0d is missing", MAX_PERIODS);
        settle_ns    = required_real("settle_ns");
        resolution   = required_real("resolution");
        mean_limit   = required_real("mean_limit");
        period_limit = required_real("period_limit");
        inner        = required_real("inner_hz");
        outer_low    = required_real("outer_low_hz");
        outer_high   = required_real("outer_high_hz");
        start_low    = required_real("start_low");
        start_high   = required_real("start_high");
        if (!(outer_low < inner && inner < outer_high))
            $fatal(1, "maid_edges_tb: the outer ends must bracket the inner frequency");

        code = value[3:0];
        en   = 1'b1;
        #(tank.SETTLE_NS * 1000.0 + 1000.0);
        $display("code=%0d f_free_hz=%.9e", code, f_free);

        bisect("low", inner, outer_low, start_low);
        bisect("high", inner, outer_high, start_high);
        $display("edges_done");
        $finish;
    end

endmodule
