// ------------------------------------------------------------------------------
// tulip_trim.sv  Slave bank code from the band's gain and lock point
// ------------------------------------------------------------------------------
module tulip_trim (
    input  logic [11:0] span,
    input  logic [12:0] sum,
    input  logic [26:0] point_numerator,
    input  logic [26:0] point_denominator,
    output logic [2:0]  code
);

`include "trim_map.svh"

    logic [2:0] gain_bin;
    logic [1:0] point_bin;

    // The bounds ascend, so a bin is the number of bounds passed. The gain span / mid is
    // compared as 2048 span against bound sum, with sum = 2 mid, and the lock point
    // numerator / denominator as 16 numerator against bound denominator.
    always_comb begin
        gain_bin = 3'd0;
        for (int index = 0; index < TRIM_GAIN_BINS - 1; index++)
            if ({1'b0, span, 11'd0} >= {14'd0, trim_gain_bound(index)} * {11'd0, sum})
                gain_bin = gain_bin + 3'd1;

        point_bin = 2'd0;
        for (int index = 0; index < TRIM_POINT_BINS - 1; index++)
            if ({1'b0, point_numerator, 4'd0} >= {27'd0, trim_point_bound(index)} * {5'd0, point_denominator})
                point_bin = point_bin + 2'd1;

        code = trim_code(point_bin, gain_bin);
    end

endmodule
