// ------------------------------------------------------------------------------
// tulip_window.sv  Monitor counting window and its cycle count
// ------------------------------------------------------------------------------
module tulip_window #(
    parameter int PARK_CYCLES = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        long_window,
    input  logic        abort,
    input  logic [3:0]  mon_state,
    input  logic [7:0]  carries,
    output logic        mon_gate,
    output logic        done,
    output logic [11:0] count
);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] OPEN = 2'd1;
    localparam logic [1:0] PARK = 2'd2;

    localparam logic [5:0] SHORT_LAST = 6'd15;
    localparam logic [5:0] LONG_LAST  = 6'd31;
    localparam logic [5:0] PARK_LAST  = PARK_CYCLES[5:0] - 6'd1;

    logic [1:0]  phase;
    logic [5:0]  remaining;
    logic [3:0]  state_before;
    logic [7:0]  carries_before;
    logic [7:0]  carry_span;
    logic [11:0] cycles;

    // Clock domain crossing from mon_clk. mon_state and carries are sampled only when the gate
    // opens and PARK_CYCLES after it closes. The prescaler is parked at both instants with every
    // TSPC output statically driven, so each is a static word and takes no synchronizer.
    assign carry_span = carries - carries_before;
    assign cycles     = {carry_span, 4'b0000} + {8'd0, state_before} - {8'd0, mon_state};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            remaining      <= 6'd0;
            state_before   <= 4'd0;
            carries_before <= 8'd0;
            mon_gate       <= 1'b0;
            done           <= 1'b0;
            count          <= 12'd0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                phase    <= IDLE;
                mon_gate <= 1'b0;
            end else begin
                case (phase)
                    IDLE:
                        if (start) begin
                            phase          <= OPEN;
                            mon_gate       <= 1'b1;
                            remaining      <= long_window ? LONG_LAST : SHORT_LAST;
                            state_before   <= mon_state;
                            carries_before <= carries;
                        end

                    OPEN:
                        if (remaining == 6'd0) begin
                            phase     <= PARK;
                            mon_gate  <= 1'b0;
                            remaining <= PARK_LAST;
                        end else begin
                            remaining <= remaining - 6'd1;
                        end

                    PARK:
                        if (remaining == 6'd0) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                            count <= cycles;
                        end else begin
                            remaining <= remaining - 6'd1;
                        end

                    default:
                        phase <= IDLE;
                endcase
            end
        end
    end

endmodule
