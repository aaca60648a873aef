// ------------------------------------------------------------------------------
// tulip_ctrl.sv  Tulip-Span control logic
// ------------------------------------------------------------------------------
module tulip_ctrl #(
    // The bias bench settles within 33 ns of its supply ramp at every corner, so the wait of
    // 10 reference periods from reset release keeps a margin of three.
    parameter int BIAS_WAIT    = 10,
    parameter int HOLD_SETTLE  = 3,
    parameter int BAND_SETTLE  = 2,
    parameter int TRIM_SETTLE  = 2,
    parameter int PARK_CYCLES  = 2,
    parameter int LOCK_TIMEOUT = 4,
    parameter int LOCK_WINDOWS = 2,
    parameter int GUARD        = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mon_clk,
    input  logic [3:0]  mon_state,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [3:0]  band,
    output logic [2:0]  trim,
    output logic [1:0]  div_sel,
    output logic        loop_en,
    output logic [1:0]  hold_sel,
    output logic        mon_gate,
    output logic        locked,
    output logic        lost_lock,
    output logic        search_fail,
    output logic        busy
);

    localparam logic [3:0] ST_SELFTEST = 4'd1;

    logic        rst_sync_n;
    logic [7:0]  carries;

    logic        auto_relock;
    logic        band_override_enable;
    logic [3:0]  band_override;
    logic        trim_override_enable;
    logic [2:0]  trim_override;
    logic        selftest_start;
    logic        divide_write;
    logic        lost_lock_clear;

    logic        window_start;
    logic        window_long;
    logic        window_abort;
    logic        window_done;
    logic [11:0] window_count;

    logic        register_table_write;
    logic [4:0]  register_table_entry;
    logic [11:0] register_table_value;
    logic [11:0] register_table_read;
    logic        test_write;
    logic [4:0]  test_entry;
    logic [11:0] test_value;
    logic [3:0]  table_band_a;
    logic [3:0]  table_band_b;
    logic [11:0] low_a;
    logic [11:0] high_a;
    logic        held_a;
    logic [11:0] low_b;
    logic [11:0] high_b;
    logic        held_b;

    logic        check_start;
    logic        check_abort;
    logic        check_neighbour;
    logic [8:0]  target;
    logic [11:0] live;
    logic [3:0]  measured_band;
    logic [3:0]  check_band;
    logic        measure_request;
    logic        measure_high;
    logic        measure_done;
    logic [12:0] measure_count;
    logic        check_done;
    logic        check_in_range;
    logic [3:0]  check_chosen;
    logic [2:0]  check_trim;

    logic        coverage_ok;
    logic [3:0]  state;

    // ------------------------------------------------------------------------------
    // Reset and monitor
    // ------------------------------------------------------------------------------

    tulip_reset_sync reset_sync (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    tulip_carry_counter carry_counter (
        .mon_clk (mon_clk),
        .rst_n   (rst_sync_n),
        .carries (carries)
    );

    tulip_window #(
        .PARK_CYCLES (PARK_CYCLES)
    ) window (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .start       (window_start),
        .long_window (window_long),
        .abort       (window_abort),
        .mon_state   (mon_state),
        .carries     (carries),
        .mon_gate    (mon_gate),
        .done        (window_done),
        .count       (window_count)
    );

    // ------------------------------------------------------------------------------
    // Registers and band table
    // ------------------------------------------------------------------------------

    tulip_registers registers (
        .clk                  (clk),
        .rst_n                (rst_sync_n),
        .reg_addr             (reg_addr),
        .reg_wdata            (reg_wdata),
        .reg_we               (reg_we),
        .reg_rdata            (reg_rdata),
        .div_sel              (div_sel),
        .auto_relock          (auto_relock),
        .band_override_enable (band_override_enable),
        .band_override        (band_override),
        .trim_override_enable (trim_override_enable),
        .trim_override        (trim_override),
        .selftest_start       (selftest_start),
        .divide_write         (divide_write),
        .lost_lock_clear      (lost_lock_clear),
        .table_write          (register_table_write),
        .table_entry          (register_table_entry),
        .table_value          (register_table_value),
        .table_read           (register_table_read),
        .locked               (locked),
        .lost_lock            (lost_lock),
        .search_fail          (search_fail),
        .coverage_ok          (coverage_ok),
        .busy                 (busy),
        .state                (state),
        .band                 (band),
        .trim                 (trim),
        .loop_en              (loop_en),
        .hold_sel             (hold_sel),
        .last_count           (window_count)
    );

    // register writes to the table are dropped while the self-test fills it
    tulip_band_table band_table (
        .clk            (clk),
        .rst_n          (rst_sync_n),
        .test_write     (test_write),
        .test_entry     (test_entry),
        .test_value     (test_value),
        .register_write (register_table_write && state != ST_SELFTEST),
        .register_entry (register_table_entry),
        .register_value (register_table_value),
        .register_read  (register_table_read),
        .band_a         (table_band_a),
        .low_a          (low_a),
        .high_a         (high_a),
        .held_a         (held_a),
        .band_b         (table_band_b),
        .low_b          (low_b),
        .high_b         (high_b),
        .held_b         (held_b)
    );

    // ------------------------------------------------------------------------------
    // Sequencer and band check
    // ------------------------------------------------------------------------------

    tulip_sequencer #(
        .BIAS_WAIT    (BIAS_WAIT),
        .HOLD_SETTLE  (HOLD_SETTLE),
        .BAND_SETTLE  (BAND_SETTLE),
        .TRIM_SETTLE  (TRIM_SETTLE),
        .LOCK_TIMEOUT (LOCK_TIMEOUT),
        .LOCK_WINDOWS (LOCK_WINDOWS)
    ) sequencer (
        .clk                  (clk),
        .rst_n                (rst_sync_n),
        .div_sel              (div_sel),
        .divide_write         (divide_write),
        .selftest_start       (selftest_start),
        .auto_relock          (auto_relock),
        .band_override_enable (band_override_enable),
        .band_override        (band_override),
        .trim_override_enable (trim_override_enable),
        .trim_override        (trim_override),
        .lost_lock_clear      (lost_lock_clear),
        .window_start         (window_start),
        .window_long          (window_long),
        .window_abort         (window_abort),
        .window_done          (window_done),
        .window_count         (window_count),
        .table_write          (test_write),
        .table_entry          (test_entry),
        .table_value          (test_value),
        .table_band_a         (table_band_a),
        .table_band_b         (table_band_b),
        .low_a                (low_a),
        .high_a               (high_a),
        .check_start          (check_start),
        .check_abort          (check_abort),
        .check_neighbour      (check_neighbour),
        .target               (target),
        .live                 (live),
        .measured_band        (measured_band),
        .check_band           (check_band),
        .measure_request      (measure_request),
        .measure_high         (measure_high),
        .measure_done         (measure_done),
        .measure_count        (measure_count),
        .check_done           (check_done),
        .check_in_range       (check_in_range),
        .check_chosen         (check_chosen),
        .check_trim           (check_trim),
        .band                 (band),
        .trim                 (trim),
        .loop_en              (loop_en),
        .hold_sel             (hold_sel),
        .locked               (locked),
        .lost_lock            (lost_lock),
        .search_fail          (search_fail),
        .coverage_ok          (coverage_ok),
        .busy                 (busy),
        .state                (state)
    );

    tulip_band_check #(
        .GUARD (GUARD)
    ) band_check (
        .clk              (clk),
        .rst_n            (rst_sync_n),
        .start            (check_start),
        .abort            (check_abort),
        .neighbour_enable (check_neighbour),
        .target           (target),
        .live             (live),
        .first_band       (band),
        .measured_band    (measured_band),
        .check_band       (check_band),
        .low_check        (low_a),
        .high_check       (high_a),
        .held_check       (held_a),
        .low_measured     (low_b),
        .high_measured    (high_b),
        .held_measured    (held_b),
        .measure_request  (measure_request),
        .measure_high     (measure_high),
        .measure_done     (measure_done),
        .measure_count    (measure_count),
        .done             (check_done),
        .in_range         (check_in_range),
        .chosen_band      (check_chosen),
        .trim_code        (check_trim)
    );

endmodule
