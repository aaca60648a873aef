// ------------------------------------------------------------------------------
// monitor_logic.sv  Monitor window and carry counter for d_cosim
// ------------------------------------------------------------------------------
`timescale 1ps / 1ps

// Every pin goes through one input vector and one output vector, because
// d_cosim under Verilator reorders ports. Bit order is the same under Icarus.
module monitor_logic (
    input  logic [7:0]  pins_in,
    output logic [13:0] pins_out
);

    logic        clk;
    logic        rst_n;
    logic        start;
    logic        mon_clk;
    logic [3:0]  mon_state;
    logic [7:0]  carries;
    logic        mon_gate;
    logic        done;
    logic [11:0] count;

    assign {mon_state, mon_clk, start, rst_n, clk} = pins_in;
    assign pins_out = {count, done, mon_gate};

    tulip_carry_counter carry_counter (
        .mon_clk (mon_clk),
        .rst_n   (rst_n),
        .carries (carries)
    );

    // the long window, as the band search runs it
    tulip_window #(
        .PARK_CYCLES (2)
    ) window (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .long_window (1'b1),
        .abort       (1'b0),
        .mon_state   (mon_state),
        .carries     (carries),
        .mon_gate    (mon_gate),
        .done        (done),
        .count       (count)
    );

endmodule
