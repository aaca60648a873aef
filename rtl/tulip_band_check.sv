// ------------------------------------------------------------------------------
// tulip_band_check.sv  Range check and trim of the chosen band
// ------------------------------------------------------------------------------
module tulip_band_check #(
    parameter int GUARD = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [8:0]  target,
    input  logic [11:0] live,
    input  logic [11:0] low_chosen,
    input  logic [11:0] high_chosen,
    input  logic [11:0] low_measured,
    input  logic [11:0] high_measured,
    output logic        done,
    output logic        in_range,
    output logic [2:0]  trim_code
);

    // The stored limits are scaled by live / mean of the measured band's stored limits, where
    // live is the final search count at Vmid. The measured band is the chosen band or the one
    // above it, and a drift since the self-test moves neighbouring bands alike. With S the sum
    // of the measured band's limits, the scaled limits are 2 low live / S and 2 high live / S,
    // so every comparison below is made times S and needs no divider.

    localparam logic [26:0] GUARD_COUNTS = GUARD[26:0];

    logic [2:0]  step;
    logic [12:0] sum_measured;
    logic [12:0] sum_chosen;
    logic [11:0] span_chosen;
    logic [12:0] factor_a;
    logic [11:0] factor_b;
    logic [24:0] product;
    logic [24:0] product_low;
    logic [24:0] product_high;
    logic [24:0] product_target;
    logic [26:0] scaled_low;
    logic [26:0] scaled_high;
    logic [26:0] scaled_target;
    logic [26:0] guard_term;
    logic        valid;
    logic        low_ok;
    logic        high_ok;
    logic [2:0]  map_code;

    assign sum_measured = {1'b0, low_measured} + {1'b0, high_measured};
    assign sum_chosen   = {1'b0, low_chosen} + {1'b0, high_chosen};
    assign span_chosen  = high_chosen - low_chosen;

    // shared multiplier
    always_comb begin
        case (step)
            3'd1:    begin factor_a = {1'b0, low_chosen};  factor_b = live;            end
            3'd2:    begin factor_a = {1'b0, high_chosen}; factor_b = live;            end
            default: begin factor_a = sum_measured;        factor_b = {3'd0, target};  end
        endcase
    end
    assign product = {12'd0, factor_a} * {13'd0, factor_b};

    // range less GUARD counts at each end
    assign scaled_low    = {1'b0, product_low, 1'b0};
    assign scaled_high   = {1'b0, product_high, 1'b0};
    assign scaled_target = {2'b00, product_target};
    assign guard_term    = {14'd0, sum_measured} * GUARD_COUNTS;
    assign valid         = (sum_measured != 13'd0) && (live != 12'd0) && (high_chosen > low_chosen);
    assign low_ok        = scaled_low + guard_term <= scaled_target;
    assign high_ok       = scaled_target + guard_term <= scaled_high;

    tulip_trim map (
        .span              (span_chosen),
        .sum               (sum_chosen),
        .point_numerator   (scaled_target - scaled_low),
        .point_denominator (scaled_high - scaled_low),
        .code              (map_code)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step           <= 3'd0;
            product_low    <= 25'd0;
            product_high   <= 25'd0;
            product_target <= 25'd0;
            done           <= 1'b0;
            in_range       <= 1'b0;
            trim_code      <= 3'd0;
        end else begin
            done <= 1'b0;

            case (step)
                3'd0: if (start) step <= 3'd1;
                3'd1: begin product_low    <= product; step <= 3'd2; end
                3'd2: begin product_high   <= product; step <= 3'd3; end
                3'd3: begin product_target <= product; step <= 3'd4; end
                3'd4: begin
                    in_range  <= valid && low_ok && high_ok;
                    trim_code <= map_code;
                    done      <= 1'b1;
                    step      <= 3'd0;
                end
                default: step <= 3'd0;
            endcase
        end
    end

endmodule
