// ------------------------------------------------------------------------------
// tulip_registers.sv  Register port, control fields and read-back
// ------------------------------------------------------------------------------
module tulip_registers (
    input  logic        clk,
    input  logic        rst_n,

    // port
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // control
    output logic [1:0]  div_sel,
    output logic        auto_relock,
    output logic        band_override_enable,
    output logic [3:0]  band_override,
    output logic        trim_override_enable,
    output logic [2:0]  trim_override,
    output logic        selftest_start,
    output logic        divide_write,
    output logic        lost_lock_clear,

    // band table
    output logic        table_write,
    output logic [4:0]  table_entry,
    output logic [11:0] table_value,
    input  logic [11:0] table_read,

    // status and codes
    input  logic        locked,
    input  logic        lost_lock,
    input  logic        search_fail,
    input  logic        coverage_ok,
    input  logic        busy,
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    input  logic [2:0]  trim,
    input  logic        loop_en,
    input  logic [1:0]  hold_sel,
    input  logic [11:0] last_count
);

    localparam logic [5:0] CONTROL = 6'h00;
    localparam logic [5:0] DIVIDE  = 6'h01;
    localparam logic [5:0] STATUS  = 6'h02;
    localparam logic [5:0] CODES   = 6'h03;
    localparam logic [5:0] COUNT   = 6'h04;

    logic        table_address;
    logic [15:0] read_value;
    logic [3:0]  unused_wdata;

    assign table_address = reg_addr[5];
    assign table_write   = reg_we && table_address;
    assign table_entry   = reg_addr[4:0];
    assign table_value   = reg_wdata[11:0];
    assign unused_wdata  = reg_wdata[15:12];

    // lost_lock clears at the edge that takes the write, so a read that follows sees it clear
    assign lost_lock_clear = reg_we && reg_addr == STATUS && reg_wdata[1];

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            div_sel              <= 2'd3;
            auto_relock          <= 1'b1;
            band_override_enable <= 1'b0;
            band_override        <= 4'd0;
            trim_override_enable <= 1'b0;
            trim_override        <= 3'd0;
            selftest_start       <= 1'b0;
            divide_write         <= 1'b0;
        end else begin
            selftest_start <= reg_we && reg_addr == CONTROL && reg_wdata[0];

            // The value already held starts no search while locked, so a rewrite keeps the loop.
            divide_write   <= reg_we && reg_addr == DIVIDE &&
                              (reg_wdata[1:0] != div_sel || !locked);

            if (reg_we && reg_addr == CONTROL) begin
                auto_relock          <= reg_wdata[1];
                band_override_enable <= reg_wdata[2];
                band_override        <= reg_wdata[6:3];
                trim_override_enable <= reg_wdata[7];
                trim_override        <= reg_wdata[10:8];
            end
            if (reg_we && reg_addr == DIVIDE)
                div_sel <= reg_wdata[1:0];
        end
    end

    // read-back, one cycle after the address
    always_comb begin
        if (table_address) begin
            read_value = {4'd0, table_read};
        end else begin
            case (reg_addr)
                CONTROL: read_value = {5'd0, trim_override, trim_override_enable, band_override,
                                       band_override_enable, auto_relock, 1'b0};
                DIVIDE:  read_value = {14'd0, div_sel};
                STATUS:  read_value = {4'd0, state, 3'd0, busy, coverage_ok, search_fail, lost_lock, locked};
                CODES:   read_value = {6'd0, hold_sel, loop_en, trim, band};
                COUNT:   read_value = {4'd0, last_count};
                default: read_value = 16'd0;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= 16'd0;
        else
            reg_rdata <= read_value;
    end

endmodule
