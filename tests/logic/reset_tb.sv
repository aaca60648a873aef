// ------------------------------------------------------------------------------
// reset_tb.sv  Unknown output bits of tulip_ctrl after reset
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUT_BITS = 33;
    localparam int SEED        = 20240611;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        mon_clk;
    logic [3:0]  mon_state;
    logic [5:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_we;

    wire  [15:0] reg_rdata;
    wire  [3:0]  band;
    wire  [2:0]  trim;
    wire  [1:0]  div_sel;
    wire         loop_en;
    wire  [1:0]  hold_sel;
    wire         mon_gate;
    wire         locked;
    wire         lost_lock;
    wire         search_fail;
    wire         busy;

    wire  [OUTPUT_BITS-1:0] outputs = {reg_rdata, band, trim, div_sel, loop_en, hold_sel, mon_gate,
                                       locked, lost_lock, search_fail, busy};
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     seed    = SEED;
    int                     samples = 0;

    tulip_ctrl dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .mon_clk     (mon_clk),
        .mon_state   (mon_state),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_we      (reg_we),
        .reg_rdata   (reg_rdata),
        .band        (band),
        .trim        (trim),
        .div_sel     (div_sel),
        .loop_en     (loop_en),
        .hold_sel    (hold_sel),
        .mon_gate    (mon_gate),
        .locked      (locked),
        .lost_lock   (lost_lock),
        .search_fail (search_fail),
        .busy        (busy)
    );

    always #5 clk = ~clk;

    // X and Z both count as unknown
    task automatic sample;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown[index] = 1'b1;
        samples++;
    endtask

    // random reads of every address, with nothing written
    task automatic random_cycles(input int cycles);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge clk);
            reg_addr  = 6'($urandom(seed));
            reg_wdata = 'x;
            mon_state = 4'($urandom(seed));
            #1 sample();
        end
    endtask

    initial begin
        // every input unknown at power-up
        rst_n     = 1'bx;
        mon_clk   = 1'bx;
        mon_state = 'x;
        reg_addr  = 'x;
        reg_wdata = 'x;
        reg_we    = 1'bx;
        #12;

        // reset asserted between edges, with the port still unknown
        rst_n = 1'b0;
        #1 sample();
        repeat (3) @(posedge clk);
        #1 sample();

        // port idle, prescaler parked, released between edges
        reg_we  = 1'b0;
        mon_clk = 1'b0;
        #3 rst_n = 1'b1;
        #1 sample();
        random_cycles(300);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("checked_bits = %0d", OUTPUT_BITS);
        $finish;
    end

endmodule
