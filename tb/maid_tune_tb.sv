// ============================================================================
// maid_tune_tb.sv  calibration of each target on the model
// ============================================================================

`timescale 1ps / 1fs

module maid_tune_tb;

    localparam real REF_PERIOD_PS = 20000.0;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       en      = 1'b0;
    logic       start   = 1'b0;
    logic [7:0] target  = 8'd192;
    logic       div16;
    logic [3:0] code;
    logic       inj_en, div_en, done, out_of_range;
    real        f_free;

    maid_cal cal (
        .ref_clk, .rst_n, .en, .start, .target, .div16,
        .code, .inj_en, .div_en, .done, .out_of_range
    );

    // Injection stays off, so no law file is needed
    maid_model tank (.code, .en, .div_en, .div16, .f_free, .fin(0.0), .inj_en(1'b0), .out());

    always #(REF_PERIOD_PS / 2) ref_clk = ~ref_clk;

    // ------------------------------------------------------------------------
    // One calibration a target
    // ------------------------------------------------------------------------

    initial begin
        int  first, last, value;
        real released, error_pct;

        if (!$value$plusargs("first=%d", first)) first = 184;
        if (!$value$plusargs("last=%d", last))   last  = 200;

        for (value = first; value <= last; value++) begin
            rst_n  = 1'b0;
            en     = 1'b0;
            target = value[7:0];
            #(3 * REF_PERIOD_PS);
            @(negedge ref_clk);
            rst_n = 1'b1;
            en    = 1'b1;
            released = $realtime;

            fork
                wait (done === 1'b1);
                #(40.0e6) $display("timeout target=%0d", value);
            join_any
            disable fork;

            if (done !== 1'b1) begin
                $display("result target=%0d code=x done=0", value);
            end else begin
                error_pct = 100.0 * (tank.table_hz[code] / (value * 12.5e6) - 1.0);
                $display("result target=%0d code=%0d f_hz=%.6e error_pct=%.4f time_us=%.4f out_of_range=%0d inj_en=%0d div_en=%0d",
                         value, code, tank.table_hz[code], error_pct,
                         ($realtime - released) / 1.0e6, out_of_range, inj_en, div_en);
            end
        end
        $finish;
    end

endmodule
