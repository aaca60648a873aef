// ------------------------------------------------------------------------------
// tulip_band_check.sv  Range check of the chosen band and its neighbour
// ------------------------------------------------------------------------------
module tulip_band_check #(
    parameter int GUARD = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic        neighbour_enable,
    input  logic [8:0]  target,
    input  logic [11:0] live,
    input  logic [3:0]  first_band,
    input  logic [3:0]  measured_band,

    // band table, the band under check and the measured band
    output logic [3:0]  check_band,
    input  logic [11:0] low_check,
    input  logic [11:0] high_check,
    input  logic        held_check,
    input  logic [11:0] low_measured,
    input  logic [11:0] high_measured,
    input  logic        held_measured,

    // live count of one limit, 16 cycles doubled
    output logic        measure_request,
    output logic        measure_high,
    input  logic        measure_done,
    input  logic [12:0] measure_count,

    output logic        done,
    output logic        in_range,
    output logic [3:0]  chosen_band,
    output logic [2:0]  trim_code
);

    // ------------------------------------------------------------------------------
    // Scaling
    // ------------------------------------------------------------------------------

    // Stored limits are scaled by live / mean of the measured band's stored limits, where live
    // is the final search count at Vmid. With S the sum of those limits, a stored limit scales
    // to 2 limit live / S, so every comparison is made times S and needs no divider. Without
    // stored limits for the measured band, S = 2 live and the stored limits go unscaled. A live
    // limit L is current already and enters as L S. The neighbour is checked with the same S.

    // steps
    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] TARGET  = 3'd1;
    localparam logic [2:0] BRANCH  = 3'd2;
    localparam logic [2:0] LOW     = 3'd3;
    localparam logic [2:0] HIGH    = 3'd4;
    localparam logic [2:0] MEASURE = 3'd5;
    localparam logic [2:0] LIVE    = 3'd6;
    localparam logic [2:0] JUDGE   = 3'd7;

    localparam logic [27:0] GUARD_COUNTS = GUARD[27:0];

    logic [2:0]  step;
    logic [3:0]  first_latched;
    logic [12:0] scale;
    logic [12:0] live_double;
    logic [12:0] sum_measured;
    logic [12:0] limit_count;
    logic [12:0] mid_estimate;
    logic        neighbour;
    logic        table_path;
    logic [12:0] half_span;

    logic [12:0] factor_a;
    logic [12:0] factor_b;
    logic [25:0] product;

    logic [27:0] target_scaled;
    logic [27:0] low_scaled;
    logic [27:0] high_scaled;
    logic [27:0] guard_scaled;
    logic        known_low;
    logic        known_high;

    assign live_double  = {live, 1'b0};
    assign sum_measured = {1'b0, low_measured} + {1'b0, high_measured};
    assign guard_scaled = {15'd0, scale} * GUARD_COUNTS;

    // shared multiplier
    always_comb begin
        case (step)
            TARGET:  begin factor_a = {4'd0, target};     factor_b = scale;       end
            LOW:     begin factor_a = {1'b0, low_check};  factor_b = live_double; end
            HIGH:    begin factor_a = {1'b0, high_check}; factor_b = live_double; end
            default: begin factor_a = limit_count;        factor_b = scale;       end
        endcase
    end
    assign product = factor_a * factor_b;

    // ------------------------------------------------------------------------------
    // Judgement of the band under check
    // ------------------------------------------------------------------------------

    logic signed [28:0] margin_low;
    logic signed [28:0] margin_high;
    logic signed [28:0] margin;
    logic               valid;
    logic               pass;
    logic               holds;
    logic               above_middle;
    logic               side_high;
    logic               neighbour_exists;
    logic [3:0]         neighbour_band;

    assign margin_low  = $signed({1'b0, target_scaled}) - $signed({1'b0, low_scaled});
    assign margin_high = $signed({1'b0, high_scaled}) - $signed({1'b0, target_scaled});

    always_comb begin
        if (known_low && known_high)
            margin = margin_low < margin_high ? margin_low : margin_high;
        else if (known_low)
            margin = margin_low;
        else
            margin = margin_high;
    end

    // A dead or stuck element reads a zero count, a zero scale or an empty span, and every
    // scaled term of such a band is zero, so the band must fail before the comparisons.
    assign valid = scale != 13'd0 && live != 12'd0 &&
                   (table_path ? low_check != 12'd0 && high_check > low_check
                               : limit_count != 13'd0 && !half_span[12] && half_span != 13'd0);

    assign pass  = valid &&
                   (!known_low || margin_low >= $signed({1'b0, guard_scaled})) &&
                   (!known_high || margin_high >= $signed({1'b0, guard_scaled}));

    // A band held in the table holds the target when its scaled range or its stored range,
    // each widened by the one count that a stored limit can be off, does. The scale carries the
    // live count's own count as well, so on an unmoved ring (scale 1.0018 at fast for a stored
    // Vlo of 257 against 256.48) the scaled range alone missed a target that the ring reached.
    // A live limit is widened by its own count, two units of the doubled 16-cycle window,
    // because band 0 counted one over 16N live at fast and the search failed there. A band that
    // holds the target only within that count and does not lock is caught by the lock timeout.
    logic stored_holds;

    assign stored_holds = {3'd0, target} + 12'd1 >= low_check &&
                          {3'd0, target} <= high_check + 12'd1;
    assign holds        = valid &&
                          (table_path ? margin + $signed({16'd0, scale}) >= 0 || stored_holds
                                      : margin + $signed({15'd0, scale, 1'b0}) >= 0);

    // the target's side, from the stored limits or from the one measured live
    assign side_high        = table_path ? margin_high < margin_low : known_high;
    assign above_middle     = {4'd0, target} > mid_estimate;
    assign neighbour_exists = side_high ? check_band != 4'd15 : check_band != 4'd0;
    assign neighbour_band   = side_high ? check_band + 4'd1 : check_band - 4'd1;

    // ------------------------------------------------------------------------------
    // Trim of the band under check
    // ------------------------------------------------------------------------------

    // A band checked live has one limit measured, and is taken as symmetric about its
    // estimated mid count for the gain and the lock point.
    logic [11:0] span;
    logic [12:0] sum;
    logic [26:0] point_numerator;
    logic [26:0] point_denominator;
    logic [12:0] low_estimate;
    logic [12:0] target_wide;
    logic [2:0]  map_code;

    assign target_wide  = {4'd0, target};
    assign half_span    = known_high ? limit_count - mid_estimate : mid_estimate - limit_count;
    assign low_estimate = known_high ? mid_estimate - half_span : limit_count;

    always_comb begin
        if (table_path) begin
            span              = high_check - low_check;
            sum               = {1'b0, low_check} + {1'b0, high_check};
            point_numerator   = margin_low < 0 ? 27'd0 : margin_low[26:0];
            point_denominator = high_scaled[26:0] - low_scaled[26:0];
        end else begin
            span              = half_span[12] ? 12'd0 : {half_span[10:0], 1'b0};
            sum               = {mid_estimate[11:0], 1'b0};
            point_numerator   = target_wide > low_estimate ? {14'd0, target_wide - low_estimate}
                                                           : 27'd0;
            point_denominator = {13'd0, half_span, 1'b0};
        end
    end

    tulip_trim map (
        .span              (span),
        .sum               (sum),
        .point_numerator   (point_numerator),
        .point_denominator (point_denominator),
        .code              (map_code)
    );

    // ------------------------------------------------------------------------------
    // Mid count estimates
    // ------------------------------------------------------------------------------

    // a nominal band step, up by 5.5 % and down by 5.1 %, in shifts
    logic [12:0] mid_up;
    logic [12:0] mid_down;
    logic [12:0] live_down;

    assign mid_up    = mid_estimate + {5'd0, mid_estimate[12:5]} + {6'd0, mid_estimate[12:6]} +
                       {7'd0, mid_estimate[12:7]};
    assign mid_down  = mid_estimate - {5'd0, mid_estimate[12:5]} - {6'd0, mid_estimate[12:6]} -
                       {8'd0, mid_estimate[12:8]};
    assign live_down = {1'b0, live} - {6'd0, live[11:5]} - {7'd0, live[11:6]} - {9'd0, live[11:8]};

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    logic               first_holds;
    logic signed [28:0] first_margin;
    logic [2:0]         first_code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step            <= IDLE;
            first_latched   <= 4'd0;
            scale           <= 13'd0;
            limit_count     <= 13'd0;
            mid_estimate    <= 13'd0;
            neighbour       <= 1'b0;
            table_path      <= 1'b0;
            target_scaled   <= 28'd0;
            low_scaled      <= 28'd0;
            high_scaled     <= 28'd0;
            known_low       <= 1'b0;
            known_high      <= 1'b0;
            check_band      <= 4'd0;
            measure_request <= 1'b0;
            measure_high    <= 1'b0;
            first_holds     <= 1'b0;
            first_margin    <= 29'sd0;
            first_code      <= 3'd0;
            done            <= 1'b0;
            in_range        <= 1'b0;
            chosen_band     <= 4'd0;
            trim_code       <= 3'd0;
        end else begin
            done            <= 1'b0;
            measure_request <= 1'b0;

            if (abort) begin
                step <= IDLE;
            end else begin
                case (step)
                    IDLE:
                        if (start) begin
                            scale         <= held_measured ? sum_measured : live_double;
                            check_band    <= first_band;
                            first_latched <= first_band;
                            mid_estimate  <= first_band == measured_band ? {1'b0, live} : live_down;
                            neighbour     <= 1'b0;
                            step          <= TARGET;
                        end

                    TARGET: begin
                        target_scaled <= {2'd0, product};
                        step          <= BRANCH;
                    end

                    // stored limits where the table holds the band, else one limit live
                    BRANCH: begin
                        table_path <= held_check;
                        if (held_check) begin
                            step <= LOW;
                        end else begin
                            measure_high    <= neighbour ? check_band < first_latched : above_middle;
                            measure_request <= 1'b1;
                            step            <= MEASURE;
                        end
                    end

                    LOW: begin
                        low_scaled <= {2'd0, product};
                        known_low  <= 1'b1;
                        step       <= HIGH;
                    end

                    HIGH: begin
                        high_scaled <= {2'd0, product};
                        known_high  <= 1'b1;
                        step        <= JUDGE;
                    end

                    MEASURE:
                        if (measure_done) begin
                            limit_count <= measure_count;
                            step        <= LIVE;
                        end

                    LIVE: begin
                        low_scaled  <= {2'd0, product};
                        high_scaled <= {2'd0, product};
                        known_low   <= !measure_high;
                        known_high  <= measure_high;
                        step        <= JUDGE;
                    end

                    // the chosen band, then at most its neighbour on the target's side
                    JUDGE:
                        if (pass || neighbour || !neighbour_enable || !neighbour_exists) begin
                            done <= 1'b1;
                            step <= IDLE;
                            if (pass) begin
                                in_range    <= 1'b1;
                                chosen_band <= check_band;
                                trim_code   <= map_code;
                            end else if (!neighbour) begin
                                in_range    <= holds;
                                chosen_band <= check_band;
                                trim_code   <= map_code;
                            end else if (first_holds && (!holds || first_margin >= margin)) begin
                                in_range    <= 1'b1;
                                chosen_band <= first_latched;
                                trim_code   <= first_code;
                            end else begin
                                in_range    <= holds;
                                chosen_band <= holds ? check_band : first_latched;
                                trim_code   <= holds ? map_code : first_code;
                            end
                        end else begin
                            first_holds  <= holds;
                            first_margin <= margin;
                            first_code   <= map_code;
                            check_band   <= neighbour_band;
                            mid_estimate <= side_high ? mid_up : mid_down;
                            neighbour    <= 1'b1;
                            step         <= BRANCH;
                        end

                    default:
                        step <= IDLE;
                endcase
            end
        end
    end

endmodule
