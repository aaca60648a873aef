// ------------------------------------------------------------------------------
// tulip_band_table.sv  Band limits at Vlo and Vhi, 32 entries
// ------------------------------------------------------------------------------
module tulip_band_table (
    input  logic        clk,
    input  logic        rst_n,

    // self-test port, which wins over the register port
    input  logic        test_write,
    input  logic [4:0]  test_entry,
    input  logic [11:0] test_value,

    // register port
    input  logic        register_write,
    input  logic [4:0]  register_entry,
    input  logic [11:0] register_value,
    output logic [11:0] register_read,

    // two bands for the search, the check and the coverage flag
    input  logic [3:0]  band_a,
    output logic [11:0] low_a,
    output logic [11:0] high_a,
    output logic        held_a,
    input  logic [3:0]  band_b,
    output logic [11:0] low_b,
    output logic [11:0] high_b,
    output logic        held_b
);

    // entry 2 band holds the count at Vlo, entry 2 band + 1 the count at Vhi
    logic [11:0] entries [32];
    logic [31:0] written;

    // An entry counts as held once either port has written it, so a self-test cut short by a
    // divide write leaves the bands it did not reach to the live check.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < 32; index++)
                entries[index] <= 12'd0;
            written <= 32'd0;
        end else if (test_write) begin
            entries[test_entry] <= test_value;
            written[test_entry] <= 1'b1;
        end else if (register_write) begin
            entries[register_entry] <= register_value;
            written[register_entry] <= 1'b1;
        end
    end

    assign register_read = entries[register_entry];
    assign low_a         = entries[{band_a, 1'b0}];
    assign high_a        = entries[{band_a, 1'b1}];
    assign low_b         = entries[{band_b, 1'b0}];
    assign high_b        = entries[{band_b, 1'b1}];
    assign held_a        = written[{band_a, 1'b0}] && written[{band_a, 1'b1}];
    assign held_b        = written[{band_b, 1'b0}] && written[{band_b, 1'b1}];

endmodule
