// ============================================================================
// maid_model.sv  real-number model of the tank and divide-by-16
// ============================================================================

`timescale 1ps / 1fs

module maid_model #(
    parameter real SETTLE_NS = 10.0
) (
    input  logic [3:0] code,
    input  logic       en,
    input  logic       div_en,
    output logic       div16,
    output real        f_free
);

    // Free-running frequency of each code, in Hz, from the transistor sweep
    real table_hz [0:15];
    real f_target;
    real phase;
    int  seed;

    // ------------------------------------------------------------------------
    // Frequency table
    // ------------------------------------------------------------------------

    initial begin
        string path;
        int    file, index, got;
        real   value;

        if (!$value$plusargs("freq_table=%s", path))
            $fatal(1, "maid_model: +freq_table=FILE is missing");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "maid_model: cannot open %s", path);
        for (index = 0; index < 16; index++) begin
            got = $fscanf(file, "%f\n", value);
            if (got != 1 || !(value > 1.0e9 && value < 4.0e9))
                $fatal(1, "maid_model: line %0d of %s is not a frequency", index + 1, path);
            table_hz[index] = value;
        end
        $fclose(file);

        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        f_free   = table_hz[code];
        f_target = f_free;
    end

    // ------------------------------------------------------------------------
    // Tank frequency, settling after a code change
    // ------------------------------------------------------------------------

    always @(code) begin
        f_target = table_hz[code];
        #(SETTLE_NS * 1000.0) f_free = table_hz[code];
    end

    // ------------------------------------------------------------------------
    // Divide-by-16 output
    // ------------------------------------------------------------------------

    // The chain starts at a random phase, so the counts of one run see the
    // same quantisation as a real start.
    initial begin
        div16 = 1'b0;
        phase = ($urandom(seed) % 1000) / 1000.0;
        forever begin
            if (en && div_en && f_free > 0.0) begin
                #((8.0 - phase * 8.0) * 1.0e12 / f_free);
                phase = 0.0;
                if (en && div_en)
                    div16 = ~div16;
            end else begin
                @(en or div_en);
            end
        end
    end

endmodule
