// ------------------------------------------------------------------------------
// tulip_carry_counter.sv  Prescaler carries on the mon_clk domain
// ------------------------------------------------------------------------------
module tulip_carry_counter (
    input  logic       mon_clk,
    input  logic       rst_n,
    output logic [7:0] carries
);

    // Every carry is counted, with no gate in this domain. The prescaler is parked outside the
    // window, and a carry that comes while the front end retimes the closing gate has moved the
    // prescaler state too, so carries and state always describe the same cycles.
    //
    // rst_n is released on ref while mon_gate is low, so the prescaler is parked and mon_clk is
    // still at release.
    always_ff @(posedge mon_clk or negedge rst_n) begin
        if (!rst_n)
            carries <= 8'd0;
        else
            carries <= carries + 8'd1;
    end

endmodule
