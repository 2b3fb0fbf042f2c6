// ============================================================================
// maid_cal.sv  tank calibration by successive approximation
// ============================================================================

module maid_cal (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic [7:0] target,
    input  logic       div16,
    output logic [3:0] code,
    output logic       inj_en,
    output logic       div_en,
    output logic       done,
    output logic       out_of_range
);

    localparam int WAKE_CYCLES   = 4;
    localparam int SETTLE_CYCLES = 2;
    localparam int WINDOW_CYCLES = 64;
    localparam int READ_CYCLES   = 3;

    typedef enum logic [2:0] {
        IDLE,
        WAKE,
        SETTLE,
        WINDOW,
        READ,
        FINISHED
    } state_t;

    // ------------------------------------------------------------------------
    // Reset and enable synchronisers, reference domain
    // ------------------------------------------------------------------------

    logic ref_rst_meta, ref_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_rst_meta <= 1'b0;
            ref_rst_n    <= 1'b0;
        end else begin
            ref_rst_meta <= 1'b1;
            ref_rst_n    <= ref_rst_meta;
        end
    end

    logic en_meta, en_sync, en_last;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            en_last <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
            en_last <= en_sync;
        end
    end

    // ------------------------------------------------------------------------
    // Edge counter, divided-clock domain
    // ------------------------------------------------------------------------

    // The window enable crosses into the div16 domain through two flops. The
    // count crosses back as a bus, read only while the window is closed.
    logic       window;
    logic       div_rst_meta, div_rst_n;
    logic       window_meta, window_sync, window_last;
    logic [7:0] count;

    always_ff @(posedge div16 or negedge rst_n) begin
        if (!rst_n) begin
            div_rst_meta <= 1'b0;
            div_rst_n    <= 1'b0;
        end else begin
            div_rst_meta <= 1'b1;
            div_rst_n    <= div_rst_meta;
        end
    end

    always_ff @(posedge div16 or negedge div_rst_n) begin
        if (!div_rst_n) begin
            window_meta <= 1'b0;
            window_sync <= 1'b0;
            window_last <= 1'b0;
            count       <= 8'd0;
        end else begin
            window_meta <= window;
            window_sync <= window_meta;
            window_last <= window_sync;
            if (window_sync && !window_last)
                count <= 8'd1;
            else if (window_sync && count != 8'hff)
                count <= count + 8'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Search sequence, reference domain
    // ------------------------------------------------------------------------

    state_t     state;
    logic [6:0] timer;
    logic [2:0] step;
    logic [3:0] trial;
    logic [3:0] result;
    logic [3:0] last_code;
    logic [7:0] last_count;
    logic       restart;

    assign restart = start || (en_sync && !en_last);

    // Bracketing codes c (count at or above target) and c+1
    logic [3:0] near_code;
    logic [8:0] error_low, error_high;

    always_comb begin
        if (trial < last_code) begin
            error_low  = (count >= target) ? 9'(count - target) : 9'(target - count);
            error_high = (last_count >= target) ? 9'(last_count - target) : 9'(target - last_count);
            near_code  = (error_low <= error_high) ? trial : last_code;
        end else begin
            error_low  = (last_count >= target) ? 9'(last_count - target) : 9'(target - last_count);
            error_high = (count >= target) ? 9'(count - target) : 9'(target - count);
            near_code  = (error_low <= error_high) ? last_code : trial;
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state        <= WAKE;
            timer        <= 7'd0;
            step         <= 3'd0;
            trial        <= 4'b1000;
            result       <= 4'd0;
            last_code    <= 4'd0;
            last_count   <= 8'd0;
            code         <= 4'b1000;
            window       <= 1'b0;
            inj_en       <= 1'b0;
            div_en       <= 1'b0;
            done         <= 1'b0;
            out_of_range <= 1'b0;
        end else if (!en_sync) begin
            state        <= IDLE;
            window       <= 1'b0;
            inj_en       <= 1'b0;
            div_en       <= 1'b0;
            done         <= 1'b0;
            out_of_range <= 1'b0;
        end else if (restart || state == IDLE) begin
            state        <= WAKE;
            timer        <= 7'd0;
            step         <= 3'd0;
            trial        <= 4'b1000;
            result       <= 4'd0;
            code         <= 4'b1000;
            window       <= 1'b0;
            inj_en       <= 1'b0;
            div_en       <= 1'b1;
            done         <= 1'b0;
            out_of_range <= 1'b0;
        end else begin
            timer <= timer + 7'd1;
            case (state)
                WAKE: begin
                    div_en <= 1'b1;
                    if (timer == WAKE_CYCLES - 1) begin
                        state <= SETTLE;
                        timer <= 7'd0;
                        code  <= trial;
                    end
                end

                SETTLE:
                    if (timer == SETTLE_CYCLES - 1) begin
                        state  <= WINDOW;
                        timer  <= 7'd0;
                        window <= 1'b1;
                    end

                WINDOW:
                    if (timer == WINDOW_CYCLES - 1) begin
                        state  <= READ;
                        timer  <= 7'd0;
                        window <= 1'b0;
                    end

                READ:
                    if (timer == READ_CYCLES - 1) begin
                        timer <= 7'd0;
                        if (step < 3'd3) begin
                            // successive approximation, bit 3 down to bit 1
                            if (count >= target) begin
                                result <= trial;
                                trial  <= trial | (4'b0100 >> step);
                                code   <= trial | (4'b0100 >> step);
                            end else begin
                                trial  <= result | (4'b0100 >> step);
                                code   <= result | (4'b0100 >> step);
                            end
                            last_code  <= trial;
                            last_count <= count;
                            step  <= step + 3'd1;
                            state <= SETTLE;
                        end else if (step == 3'd3) begin
                            // bit 0 decided: measure the other side of c
                            last_code  <= trial;
                            last_count <= count;
                            step       <= 3'd4;
                            if (count >= target) begin
                                result <= trial;
                                if (trial == 4'd15) begin
                                    code         <= 4'd15;
                                    out_of_range <= 1'b1;
                                    state        <= FINISHED;
                                end else begin
                                    trial <= trial + 4'd1;
                                    code  <= trial + 4'd1;
                                    state <= SETTLE;
                                end
                            end else begin
                                trial <= trial - 4'd1;
                                code  <= trial - 4'd1;
                                state <= SETTLE;
                            end
                        end else begin
                            // fifth count: keep the nearer of c and c+1
                            state <= FINISHED;
                            if (trial == 4'd0 && count < target) begin
                                code         <= 4'd0;
                                out_of_range <= 1'b1;
                            end else begin
                                code <= near_code;
                            end
                        end
                    end

                FINISHED: begin
                    div_en <= 1'b0;
                    inj_en <= 1'b1;
                    done   <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
