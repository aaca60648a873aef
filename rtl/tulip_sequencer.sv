// ------------------------------------------------------------------------------
// tulip_sequencer.sv  Start-up, self-test, band search, trim and lock
// ------------------------------------------------------------------------------
module tulip_sequencer #(
    parameter int BIAS_WAIT    = 10,
    parameter int HOLD_SETTLE  = 3,
    parameter int BAND_SETTLE  = 2,
    parameter int TRIM_SETTLE  = 2,
    parameter int LOCK_TIMEOUT = 4,
    parameter int LOCK_WINDOWS = 2
) (
    input  logic        clk,
    input  logic        rst_n,

    // register block
    input  logic [1:0]  div_sel,
    input  logic        divide_write,
    input  logic        selftest_start,
    input  logic        auto_relock,
    input  logic        band_override_enable,
    input  logic [3:0]  band_override,
    input  logic        trim_override_enable,
    input  logic [2:0]  trim_override,
    input  logic        lost_lock_clear,

    // monitor window
    output logic        window_start,
    output logic        window_long,
    output logic        window_abort,
    input  logic        window_done,
    input  logic [11:0] window_count,

    // band table
    output logic        table_write,
    output logic [4:0]  table_entry,
    output logic [11:0] table_value,
    output logic [3:0]  table_band_a,
    output logic [3:0]  table_band_b,
    input  logic [11:0] low_a,
    input  logic [11:0] high_a,

    // band check
    output logic        check_start,
    output logic        check_abort,
    output logic        check_neighbour,
    output logic [8:0]  target,
    output logic [11:0] live,
    output logic [3:0]  measured_band,
    input  logic [3:0]  check_band,
    input  logic        measure_request,
    input  logic        measure_high,
    output logic        measure_done,
    output logic [12:0] measure_count,
    input  logic        check_done,
    input  logic        check_in_range,
    input  logic [3:0]  check_chosen,
    input  logic [2:0]  check_trim,

    // analog controls and status
    output logic [3:0]  band,
    output logic [2:0]  trim,
    output logic        loop_en,
    output logic [1:0]  hold_sel,
    output logic        locked,
    output logic        lost_lock,
    output logic        search_fail,
    output logic        coverage_ok,
    output logic        busy,
    output logic [3:0]  state
);

    // ------------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------------

    localparam logic [3:0] ST_BIAS     = 4'd0;
    localparam logic [3:0] ST_SELFTEST = 4'd1;
    localparam logic [3:0] ST_COVERAGE = 4'd2;
    localparam logic [3:0] ST_SEARCH   = 4'd3;
    localparam logic [3:0] ST_CHECK    = 4'd4;
    localparam logic [3:0] ST_ACQUIRE  = 4'd5;
    localparam logic [3:0] ST_TRACK    = 4'd6;
    localparam logic [3:0] ST_FAILED   = 4'd7;
    localparam logic [3:0] ST_TRIM     = 4'd8;

    localparam logic [1:0] HOLD_NONE = 2'd0;
    localparam logic [1:0] HOLD_LOW  = 2'd1;
    localparam logic [1:0] HOLD_MID  = 2'd2;
    localparam logic [1:0] HOLD_HIGH = 2'd3;

    localparam logic [9:0] BIAS_COUNT   = BIAS_WAIT[9:0];
    localparam logic [9:0] HOLD_COUNT   = HOLD_SETTLE[9:0];
    localparam logic [9:0] BAND_COUNT   = BAND_SETTLE[9:0];
    localparam logic [9:0] TRIM_COUNT   = TRIM_SETTLE[9:0] - 10'd1;
    localparam logic [2:0] TIMEOUT_LAST = LOCK_TIMEOUT[2:0] - 3'd1;
    localparam logic [1:0] GOOD_LAST    = LOCK_WINDOWS[1:0] - 2'd1;

    localparam logic [11:0] COUNT_P4 = 12'd256;
    localparam logic [11:0] COUNT_P5 = 12'd320;
    localparam logic [11:0] COUNT_P6 = 12'd384;
    localparam logic [11:0] COUNT_P7 = 12'd448;

    // Two readings of one ring can differ by two counts, so a band must read at least three
    // above the band below it.
    localparam logic [11:0] RISE = 12'd3;

    // ------------------------------------------------------------------------------
    // Targets
    // ------------------------------------------------------------------------------

    // 16N for a 32-cycle window, with N = 16 + 4 div_sel
    logic [11:0] target_long;
    logic [11:0] limit_long;
    logic [11:0] limit_short;
    logic [11:0] lock_low;
    logic [11:0] lock_high;
    logic [11:0] loss_low;
    logic [11:0] loss_high;

    assign target_long = {3'd0, target};
    assign target      = 9'd256 + {1'b0, div_sel, 6'd0};

    // search limits, target plus half a band step: 16N + N/2 and 8N + N/4
    assign limit_long  = target_long + {8'd0, 3'd4 + {1'b0, div_sel}, 1'b0};
    assign limit_short = {1'b0, target_long[11:1]} + {9'd0, 3'd4 + {1'b0, div_sel}};

    assign lock_low  = target_long - 12'd1;
    assign lock_high = target_long + 12'd1;
    assign loss_low  = target_long - 12'd2;
    assign loss_high = target_long + 12'd2;

    // ------------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------------

    logic [9:0]  wait_count;
    logic        launch;
    logic [4:0]  entry;
    logic        second_window;
    logic [11:0] first_count;
    logic [3:0]  cover_band;
    logic [3:0]  covered;
    logic [3:0]  covered_next;
    logic [11:0] previous_low;
    logic [11:0] previous_high;
    logic        comb_sound;
    logic        comb_sound_next;
    logic        selftest_pending;
    logic        search_trim_enable;
    logic [2:0]  search_trim;
    logic [1:0]  bit_index;
    logic [3:0]  bit_mask;
    logic [3:0]  band_cleared;
    logic        forced_band;
    logic        too_fast;
    logic [2:0]  windows;
    logic [1:0]  good_run;
    logic        window_good;
    logic        window_bad;
    logic        enter_selftest;
    logic        enter_search;
    logic        bias_done;
    logic        divide_pending;
    logic        loss;
    logic [11:0] entry_mean;
    logic        unused_round;
    logic [4:0]  next_entry;

    assign busy = state == ST_BIAS || state == ST_SELFTEST || state == ST_COVERAGE ||
                  state == ST_SEARCH || state == ST_CHECK || state == ST_TRIM ||
                  state == ST_ACQUIRE;

    assign window_start = launch && wait_count == 10'd0;

    assign table_band_a = state == ST_COVERAGE ? cover_band :
                          state == ST_CHECK    ? check_band : band;
    assign table_band_b = measured_band;

    // live limit counts for the band check, 16 cycles doubled
    assign measure_done    = state == ST_CHECK && window_done;
    assign measure_count   = {window_count, 1'b0};
    assign check_abort     = window_abort;
    assign check_neighbour = !forced_band;

    // self-test entry, the mean of two windows rounded
    assign {entry_mean, unused_round} = {1'b0, first_count} + {1'b0, window_count} + 13'd1;
    assign next_entry = entry + 5'd1;

    // every setting inside the band less two counts at each end
    always_comb begin
        covered_next = covered;
        if (low_a + 12'd2 <= COUNT_P4 && COUNT_P4 + 12'd2 <= high_a) covered_next[0] = 1'b1;
        if (low_a + 12'd2 <= COUNT_P5 && COUNT_P5 + 12'd2 <= high_a) covered_next[1] = 1'b1;
        if (low_a + 12'd2 <= COUNT_P6 && COUNT_P6 + 12'd2 <= high_a) covered_next[2] = 1'b1;
        if (low_a + 12'd2 <= COUNT_P7 && COUNT_P7 + 12'd2 <= high_a) covered_next[3] = 1'b1;
    end

    // every band with a positive span, its limits above those of the band below
    assign comb_sound_next = comb_sound && low_a != 12'd0 && high_a > low_a &&
                             (cover_band == 4'd0 ||
                              (low_a >= previous_low + RISE && high_a >= previous_high + RISE));

    // A search step clears the bit under test when the band counts above the target plus
    // half a band step, so the search ends on the nearest band.
    assign bit_mask     = 4'b0001 << bit_index;
    assign too_fast     = bit_index == 2'd0 ? window_count > limit_long : window_count > limit_short;
    assign band_cleared = too_fast ? band & ~bit_mask : band;

    // lock windows
    assign window_good = window_count >= lock_low && window_count <= lock_high;
    assign window_bad  = window_count < loss_low || window_count > loss_high;
    assign loss        = state == ST_TRACK && window_done && window_bad;

    // A divide write gives the self-test way to the search, and one during the bias wait
    // starts the search when the wait ends and leaves the self-test to follow the search.
    // A self-test start written in the bias wait waits there too. The coverage scan ends in
    // the search anyway.
    assign bias_done      = state == ST_BIAS && wait_count == 10'd0;
    assign enter_selftest = (selftest_start && state != ST_BIAS) ||
                            (bias_done && !divide_pending && !divide_write) ||
                            (selftest_pending && (state == ST_TRACK || state == ST_FAILED));
    assign enter_search   = (divide_write && state != ST_BIAS && state != ST_COVERAGE) ||
                            (bias_done && (divide_pending || divide_write)) ||
                            (state == ST_COVERAGE && cover_band == 4'd15) ||
                            (loss && auto_relock);

    assign window_abort = enter_selftest || enter_search;

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state              <= ST_BIAS;
            wait_count         <= BIAS_COUNT;
            launch             <= 1'b0;
            divide_pending     <= 1'b0;
            selftest_pending   <= 1'b0;
            search_trim_enable <= 1'b0;
            search_trim        <= 3'd0;
            previous_low       <= 12'd0;
            previous_high      <= 12'd0;
            comb_sound         <= 1'b0;
            window_long        <= 1'b0;
            entry              <= 5'd0;
            second_window      <= 1'b0;
            first_count        <= 12'd0;
            cover_band         <= 4'd0;
            covered            <= 4'd0;
            bit_index          <= 2'd0;
            forced_band        <= 1'b0;
            measured_band      <= 4'd0;
            live               <= 12'd0;
            windows            <= 3'd0;
            good_run           <= 2'd0;
            table_write        <= 1'b0;
            table_entry        <= 5'd0;
            table_value        <= 12'd0;
            check_start        <= 1'b0;
            band               <= 4'd0;
            trim               <= 3'd0;
            loop_en            <= 1'b0;
            hold_sel           <= HOLD_MID;
            locked             <= 1'b0;
            lost_lock          <= 1'b0;
            search_fail        <= 1'b0;
            coverage_ok        <= 1'b0;
        end else begin
            table_write <= 1'b0;
            check_start <= 1'b0;

            if (launch && wait_count != 10'd0)
                wait_count <= wait_count - 10'd1;
            if (state == ST_BIAS && divide_write)
                divide_pending <= 1'b1;
            else if (state != ST_BIAS)
                divide_pending <= 1'b0;
            if (window_start)
                launch <= 1'b0;
            if (enter_selftest)
                selftest_pending <= 1'b0;
            else if (state == ST_BIAS && (selftest_start || divide_write))
                selftest_pending <= 1'b1;

            if (loss)
                lost_lock <= 1'b1;
            else if (lost_lock_clear)
                lost_lock <= 1'b0;

            if (enter_selftest) begin
                state         <= ST_SELFTEST;
                loop_en       <= 1'b0;
                hold_sel      <= HOLD_LOW;
                band          <= 4'd0;
                entry         <= 5'd0;
                second_window <= 1'b0;
                locked        <= 1'b0;
                search_fail   <= 1'b0;
                coverage_ok   <= 1'b0;
                window_long   <= 1'b1;
                launch        <= 1'b1;
                wait_count    <= HOLD_COUNT;

            end else if (enter_search) begin
                if (state == ST_COVERAGE)
                    coverage_ok <= &covered_next && comb_sound_next;
                search_trim_enable <= trim_override_enable;
                search_trim        <= trim_override;
                state       <= ST_SEARCH;
                loop_en     <= 1'b0;
                hold_sel    <= HOLD_MID;
                locked      <= 1'b0;
                search_fail <= 1'b0;
                forced_band <= band_override_enable;
                if (band_override_enable) begin
                    band        <= band_override;
                    bit_index   <= 2'd0;
                    window_long <= 1'b1;
                end else begin
                    band        <= 4'b1000;
                    bit_index   <= 2'd3;
                    window_long <= 1'b0;
                end
                launch     <= 1'b1;
                wait_count <= HOLD_COUNT > BAND_COUNT ? HOLD_COUNT : BAND_COUNT;

            end else begin
                case (state)
                    ST_BIAS:
                        wait_count <= wait_count - 10'd1;

                    // every band at Vlo and Vhi, two windows an entry
                    ST_SELFTEST:
                        if (window_done) begin
                            if (!second_window) begin
                                first_count   <= window_count;
                                second_window <= 1'b1;
                                launch        <= 1'b1;
                                wait_count    <= 10'd0;
                            end else begin
                                table_write   <= 1'b1;
                                table_entry   <= entry;
                                table_value   <= entry_mean;
                                second_window <= 1'b0;
                                if (entry == 5'd31) begin
                                    state      <= ST_COVERAGE;
                                    hold_sel   <= HOLD_MID;
                                    cover_band <= 4'd0;
                                    covered    <= 4'd0;
                                    comb_sound <= 1'b1;
                                end else begin
                                    entry      <= next_entry;
                                    band       <= next_entry[4:1];
                                    hold_sel   <= next_entry[0] ? HOLD_HIGH : HOLD_LOW;
                                    launch     <= 1'b1;
                                    wait_count <= HOLD_COUNT;
                                end
                            end
                        end

                    // one band a cycle; the last one enters the search above
                    ST_COVERAGE: begin
                        covered       <= covered_next;
                        comb_sound    <= comb_sound_next;
                        previous_low  <= low_a;
                        previous_high <= high_a;
                        cover_band    <= cover_band + 4'd1;
                    end

                    // four-step binary search, or one final count on an override band
                    ST_SEARCH:
                        if (window_done) begin
                            if (bit_index != 2'd0) begin
                                band        <= band_cleared | (bit_mask >> 1);
                                bit_index   <= bit_index - 2'd1;
                                window_long <= bit_index == 2'd1;
                                launch      <= 1'b1;
                                wait_count  <= BAND_COUNT;
                            end else begin
                                measured_band <= band;
                                live          <= window_count;
                                if (!forced_band)
                                    band <= band_cleared;
                                state       <= ST_CHECK;
                                check_start <= 1'b1;
                            end
                        end

                    // a limit counted live where the table does not hold the band
                    ST_CHECK: begin
                        if (measure_request) begin
                            band        <= check_band;
                            hold_sel    <= measure_high ? HOLD_HIGH : HOLD_LOW;
                            window_long <= 1'b0;
                            launch      <= 1'b1;
                            wait_count  <= HOLD_COUNT;
                        end
                        if (check_done) begin
                            band     <= check_chosen;
                            hold_sel <= HOLD_MID;
                            if (check_in_range) begin
                                trim       <= search_trim_enable ? search_trim : check_trim;
                                state      <= ST_TRIM;
                                wait_count <= hold_sel == HOLD_MID ? TRIM_COUNT : HOLD_COUNT;
                            end else begin
                                search_fail <= 1'b1;
                                state       <= ST_FAILED;
                            end
                        end
                    end

                    // An idle slave element holds no charge, so the trim is switched while the
                    // hold still drives the slave and the loop is released TRIM_SETTLE later.
                    ST_TRIM:
                        if (wait_count != 10'd0) begin
                            wait_count <= wait_count - 10'd1;
                        end else begin
                            loop_en     <= 1'b1;
                            hold_sel    <= HOLD_NONE;
                            state       <= ST_ACQUIRE;
                            windows     <= 3'd0;
                            good_run    <= 2'd0;
                            window_long <= 1'b1;
                            launch      <= 1'b1;
                        end

                    // windows back to back from loop closure
                    ST_ACQUIRE:
                        if (window_done) begin
                            windows <= windows + 3'd1;
                            if (window_good && good_run == GOOD_LAST) begin
                                locked <= 1'b1;
                                state  <= ST_TRACK;
                                launch <= 1'b1;
                            end else if (windows == TIMEOUT_LAST) begin
                                search_fail <= 1'b1;
                                loop_en     <= 1'b0;
                                hold_sel    <= HOLD_MID;
                                state       <= ST_FAILED;
                            end else begin
                                good_run <= window_good ? good_run + 2'd1 : 2'd0;
                                launch   <= 1'b1;
                            end
                            wait_count <= 10'd0;
                        end

                    // a bad window with relock enabled enters the search above
                    ST_TRACK:
                        if (window_done) begin
                            if (window_bad) begin
                                locked   <= 1'b0;
                                good_run <= 2'd0;
                            end else if (!locked) begin
                                if (window_good && good_run == GOOD_LAST)
                                    locked <= 1'b1;
                                good_run <= window_good ? good_run + 2'd1 : 2'd0;
                            end
                            launch     <= 1'b1;
                            wait_count <= 10'd0;
                        end

                    default: ;
                endcase
            end
        end
    end

endmodule
