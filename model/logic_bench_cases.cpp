// ------------------------------------------------------------------------------
// logic_bench_cases.cpp  Cases of the self-checking logic bench
// ------------------------------------------------------------------------------
#include "logic_bench.hpp"

#include <algorithm>
#include <cmath>
#include <map>

namespace tulip::bench {

namespace {

constexpr long startup_limit = 6000;   // periods from reset, bias wait and self-test included
constexpr long search_limit  = 2000;   // periods from a divide write
constexpr long window_span   = 70;     // periods, two lock windows
constexpr double ppm_limit   = 1000.0;

double microseconds(long periods)
{
    return periods * reference_period * 1e6;
}

// a time in microseconds, or "never" for a wait that ran out
std::string when(long periods)
{
    return periods < 0 ? std::string("never") : format("%.2f us", microseconds(periods));
}

double error_ppm(Loop& loop)
{
    const int ratio = divide_ratio(loop.controls().div_sel);
    return (loop.output_frequency() / (ratio / reference_period) - 1.0) * 1e6;
}

bool settled(Loop& loop)
{
    const Status status = loop.status();
    return status.locked || status.search_fail;
}

// Waits for a search that a write has just started, and returns the periods from the write to
// the locked bit or the failure, or -1.
long search_after_write(Loop& loop, long start)
{
    loop.run_until([&] { return loop.status().busy; }, 4);
    if (loop.run_until([&] { return settled(loop); }, search_limit) < 0)
        return -1;
    return loop.periods() - start;
}

long startup(Loop& loop)
{
    return loop.run_until([&] { return settled(loop); }, startup_limit);
}

std::string lock_detail(Loop& loop, long periods, const char* from)
{
    if (periods < 0 || !loop.status().locked)
        return format("no lock%s", loop.status().search_fail ? ", search_fail set" : "");
    loop.run(window_span);
    return format("locked %.2f us after %s, fb %+.1f ppm two windows later", microseconds(periods),
                  from, error_ppm(loop));
}

bool locked_and_near(Loop& loop, long periods)
{
    return periods >= 0 && loop.status().locked && std::abs(error_ppm(loop)) < ppm_limit;
}

int status_state(int status)
{
    return (status >> registers::state_shift) & 0xf;
}

int pick(int div_sel)
{
    return 4 + div_sel;
}

}  // namespace

// ------------------------------------------------------------------------------
// Start from reset
// ------------------------------------------------------------------------------

void start_from_reset(Checks& checks)
{
    Loop loop;
    long selftest_end = -1;
    bool at_high      = false;
    const long taken  = loop.run_until(
        [&] {
            const Controls controls = loop.controls();
            at_high = at_high || controls.hold_sel == 3;
            if (at_high && selftest_end < 0 && controls.hold_sel == 2)
                selftest_end = loop.periods();
            return settled(loop);
        },
        startup_limit);

    const int           band     = loop.controls().band;
    const std::set<int> expected = expected_bands(loop.ring(), 3);
    const bool          locked   = loop.status().locked;
    const std::string   detail   = lock_detail(loop, taken, "reset");
    checks.record("reset_start_band", expected.count(band) == 1,
                  format("band %d, expected %s", band, describe(expected).c_str()));
    checks.record("reset_start_lock", locked && locked_and_near(loop, taken),
                  detail + ", self-test done after reset: " + when(selftest_end));

    // band table against the exact counts, two windows averaged
    double worst       = 0.0;
    int    worst_entry = 0;
    for (int entry = 0; entry < 32; ++entry) {
        const double exact = loop.ring().window_count(entry / 2, entry % 2 ? 3 : 1);
        const double error   = loop.read(registers::table + entry) - exact;
        if (std::abs(error) > std::abs(worst)) {
            worst       = error;
            worst_entry = entry;
        }
    }
    checks.record("reset_band_table", std::abs(worst) <= 1.0,
                  format("worst entry %d off by %+.2f counts", worst_entry, worst));

    const int status = loop.read(registers::status);
    checks.record("reset_coverage_flag", (status & registers::coverage_ok) != 0,
                  format("status 0x%04x", status));
    checks.record("reset_status_after_lock",
                  !loop.status().busy && (status & registers::locked) &&
                      status_state(status) == static_cast<int>(SequencerState::track),
                  format("status 0x%04x", status));
}

// ------------------------------------------------------------------------------
// Divide changes, the 12 ordered pairs
// ------------------------------------------------------------------------------

void divide_changes(Checks& checks)
{
    Loop loop;
    startup(loop);

    int from = 3;
    for (const int to : {0, 1, 2, 3, 1, 0, 2, 1, 3, 2, 0, 3}) {
        loop.write(registers::divide, to);
        const long          taken    = search_after_write(loop, loop.periods());
        const int           band     = loop.controls().band;
        const std::set<int> expected = expected_bands(loop.ring(), to);
        const std::string   name     = format("divide_p%d_to_p%d", pick(from), pick(to));
        checks.record(name + "_band", expected.count(band) == 1,
                      format("band %d, expected %s", band, describe(expected).c_str()));
        const bool        locked = loop.status().locked;
        const std::string detail = lock_detail(loop, taken, "the write");
        checks.record(name + "_lock", locked && locked_and_near(loop, taken), detail);
        from = to;
    }
}

// ------------------------------------------------------------------------------
// Targets on both sides of a band boundary
// ------------------------------------------------------------------------------

// The comb is moved so that band 10 counts two above or two below the last step's limit
// 16N + N/2 at P = 6, so the search must keep band 10 or fall back to band 9.
void band_boundary(Checks& checks)
{
    const int    div_sel = 2;
    const int    limit   = target_count(div_sel) + divide_ratio(div_sel) / 2;
    const double count   = make_plant()->window_count(10, 2);

    for (const int offset : {-2, 2}) {
        Loop loop((limit + offset) / count);
        loop.run(3);
        loop.write(registers::divide, div_sel);
        const long taken    = startup(loop);
        const int  band     = loop.controls().band;
        const int  expected = offset < 0 ? 10 : 9;
        const bool locked   = loop.status().locked;
        const std::string name = format("boundary_band10_at_limit%+d", offset);

        // the self-test follows a write in the bias wait, and its search must agree
        bool       table_run = false;
        const long again     = loop.run_until(
            [&] {
                table_run = table_run || loop.controls().hold_sel == 1;
                return table_run && settled(loop);
            },
            startup_limit);
        const int after = loop.controls().band;
        checks.record(name + "_band", band == expected && after == expected,
                      format("band %d, %d after the self-test, expected %d", band, after,
                             expected));
        const std::string detail = lock_detail(loop, again, "the first lock");
        checks.record(name + "_lock", locked && taken >= 0 && locked_and_near(loop, again),
                      detail);
    }
}

// ------------------------------------------------------------------------------
// Target outside every band
// ------------------------------------------------------------------------------

// The comb is slowed until the top band reaches 5 % short of 16N at P = 7.
void out_of_band(Checks& checks)
{
    const double top   = make_plant()->window_count(15, 3);
    const double speed = 0.95 * target_count(3) / top;
    Loop loop(speed);
    const double top_hz = speed * top * 2.0 / 32.0 / reference_period;

    startup(loop);
    bool closed = false;
    loop.run_until(
        [&] {
            closed = closed || loop.controls().loop_en;
            return false;
        },
        500);
    const Status   status   = loop.status();
    const Controls controls = loop.controls();
    const bool reported = status.search_fail && !status.locked && !controls.loop_en &&
                          controls.hold_sel == 2 && !closed;
    checks.out_of_band_reported = reported ? 1 : 0;
    checks.record("out_of_band_search_fail", reported,
                  format("2.8 GHz against a top band reaching %.3f GHz: search_fail %d, loop_en "
                         "%d, hold_sel %d, loop %s over the next 5 us",
                         top_hz * 1e-9, status.search_fail, controls.loop_en, controls.hold_sel,
                         closed ? "closed" : "stayed open"));

    const int register_status = loop.read(registers::status);
    checks.record("out_of_band_coverage_flag", (register_status & registers::coverage_ok) == 0,
                  format("status 0x%04x", register_status));

    loop.write(registers::divide, 0);
    const long        taken  = search_after_write(loop, loop.periods());
    const bool        locked = loop.status().locked;
    const std::string detail = lock_detail(loop, taken, "the write");
    checks.record("out_of_band_then_p4_lock", locked && locked_and_near(loop, taken), detail);
}

// ------------------------------------------------------------------------------
// Band table written cold, searched on a ring 5 % slower
// ------------------------------------------------------------------------------

void warm_ring(Checks& checks)
{
    Loop loop;
    startup(loop);
    std::vector<int> table;
    for (int entry = 0; entry < 32; ++entry)
        table.push_back(loop.read(registers::table + entry));
    loop.ring().set_speed(0.95);

    int needs_scaling = 0;
    for (const int to : {0, 1, 2, 3}) {
        loop.write(registers::divide, to);
        const long          taken    = search_after_write(loop, loop.periods());
        const int           band     = loop.controls().band;
        const std::set<int> expected = expected_bands(loop.ring(), to);
        const int           target   = target_count(to);
        const bool unscaled_ok = table[2 * band] + 2 <= target && target + 2 <= table[2 * band + 1];
        needs_scaling += unscaled_ok ? 0 : 1;

        const std::string name = format("warm_ring_p%d", pick(to));
        checks.record(name + "_band", expected.count(band) == 1,
                      format("band %d, expected %s, stored range %d to %d against %d%s", band,
                             describe(expected).c_str(), table[2 * band], table[2 * band + 1],
                             target, unscaled_ok ? "" : " (fails unscaled)"));
        const bool        locked = loop.status().locked;
        const std::string detail = lock_detail(loop, taken, "the write");
        checks.record(name + "_lock", locked && locked_and_near(loop, taken), detail);
    }
    checks.record("warm_ring_needs_scaling", needs_scaling > 0,
                  format("%d of 4 settings fail the range check on the stored limits alone",
                         needs_scaling));
}

// ------------------------------------------------------------------------------
// Loss of lock, with and without automatic relock
// ------------------------------------------------------------------------------

void loss_of_lock(Checks& checks)
{
    Loop loop;
    startup(loop);
    loop.run(window_span);

    // control forced to Vhi for 200 ns
    loop.disturbance().force(3, 20);
    long taken = loop.run_until([&] { return loop.status().lost_lock; }, 300);
    checks.record("loss_sets_lost_lock", taken >= 0 && !loop.status().locked,
                  "lost_lock after the disturbance: " + when(taken));

    bool searched = false;
    taken = loop.run_until(
        [&] {
            searched = searched || loop.status().busy;
            return searched && settled(loop);
        },
        search_limit);
    checks.record("loss_relocks", searched && loop.status().locked,
                  format("search %s, locked: %s", searched ? "ran" : "did not run",
                         when(taken).c_str()));
    checks.record("loss_lost_lock_sticky", loop.status().lost_lock);

    loop.write(registers::status, registers::lost_lock);
    const int status = loop.read(registers::status);
    checks.record("loss_write_one_clears", !(status & registers::lost_lock) &&
                                               !loop.status().lost_lock,
                  format("status 0x%04x", status));

    // relock disabled: the loop stays closed and the lock detector recovers
    loop.write(registers::control, 0);
    loop.run(window_span);
    loop.disturbance().force(3, 20);
    taken = loop.run_until([&] { return loop.status().lost_lock; }, 300);
    checks.record("loss_without_relock_sets_lost_lock", taken >= 0);

    bool opened = false;
    bool busy   = false;
    taken       = loop.run_until(
        [&] {
            opened = opened || !loop.controls().loop_en;
            busy   = busy || loop.status().busy;
            return loop.status().locked;
        },
        search_limit);
    checks.record("loss_without_relock_stays_closed", taken >= 0 && !opened && !busy,
                  format("loop opened %d, busy %d, locked again: %s", opened, busy,
                         when(taken).c_str()));
}

// ------------------------------------------------------------------------------
// Lock timeout
// ------------------------------------------------------------------------------

// The control sticks at the band limit farther from the target once the loop closes, as a
// filter with stopped clocks would, so the loop can never lock.
void lock_timeout(Checks& checks)
{
    Loop loop;
    startup(loop);

    const int     div_sel = 1;
    const int     band    = *expected_bands(loop.ring(), div_sel).begin();
    const double  target  = target_count(div_sel);
    const double  low     = loop.ring().window_count(band, 1);
    const double  high    = loop.ring().window_count(band, 3);
    const int     far     = target - low > high - target ? 1 : 3;
    loop.disturbance().stick_when_closed(far);

    loop.write(registers::divide, div_sel);
    long closure = -1;
    loop.run_until([&] { return loop.status().busy; }, 4);
    loop.run_until(
        [&] {
            if (closure < 0 && loop.controls().loop_en)
                closure = loop.periods();
            return settled(loop);
        },
        search_limit);

    const Status   status   = loop.status();
    const Controls controls = loop.controls();
    const long     after    = closure < 0 ? -1 : loop.periods() - closure;
    checks.record("lock_timeout_sets_search_fail",
                  status.search_fail && !status.locked && !controls.loop_en &&
                      controls.hold_sel == 2,
                  format("search_fail %d, loop_en %d, hold_sel %d", status.search_fail,
                         controls.loop_en, controls.hold_sel));
    checks.record("lock_timeout_after_four_windows", after >= 4 * 32 && after <= 4 * 36,
                  "failed after closure: " + when(after));

    loop.disturbance().stick_when_closed(0);
    loop.write(registers::divide, div_sel);
    const long        taken  = search_after_write(loop, loop.periods());
    const bool        locked = loop.status().locked;
    const std::string detail = lock_detail(loop, taken, "the write");
    checks.record("lock_timeout_recovers", locked && locked_and_near(loop, taken), detail);
}

// ------------------------------------------------------------------------------
// Register port
// ------------------------------------------------------------------------------

void register_port(Checks& checks)
{
    Loop loop;
    loop.run(3);

    // read inside the bias wait
    const int status  = loop.read(registers::status);
    const int control = loop.read(registers::control);
    const int divide  = loop.read(registers::divide);
    checks.record("register_reset_values",
                  control == registers::auto_relock && divide == 3 &&
                      (status & registers::busy) &&
                      status_state(status) == static_cast<int>(SequencerState::bias),
                  format("control 0x%04x, divide %d, status 0x%04x", control, divide, status));

    const int unmapped = loop.read(0x05) | loop.read(0x10) | loop.read(0x1f);
    checks.record("register_unmapped_read_zero", unmapped == 0, format("0x%04x", unmapped));

    startup(loop);
    const int saved = loop.read(registers::table + 5);
    loop.write(registers::table + 5, 0x123);
    const int entry = loop.read(registers::table + 5);
    loop.write(registers::table + 5, saved);
    checks.record("register_table_write_read", entry == 0x123, format("0x%03x", entry));

    const int fields = registers::auto_relock | registers::band_override_enable |
                       (5 << registers::band_override_shift) | registers::trim_override_enable |
                       (6 << registers::trim_override_shift);
    loop.write(registers::control, fields);
    const int control_back = loop.read(registers::control);
    loop.write(registers::control, registers::auto_relock);
    checks.record("register_control_write_read", control_back == fields,
                  format("wrote 0x%04x, read 0x%04x", fields, control_back));

    loop.write(registers::divide, 1);
    const int divide_back = loop.read(registers::divide);
    checks.record("register_divide_write_read", divide_back == 1 && loop.controls().div_sel == 1,
                  format("read %d", divide_back));

    loop.run_until([&] { return settled(loop); }, search_limit);
    loop.run(window_span);
    const int codes = loop.read(registers::codes);
    loop.write(registers::codes, 0xffff);
    const int      codes_back = loop.read(registers::codes);
    const Controls controls   = loop.controls();
    const int      expected   = controls.band | (controls.trim << registers::trim_shift) |
                         (controls.loop_en ? registers::loop_en : 0) |
                         (controls.hold_sel << registers::hold_shift);
    checks.record("register_codes_read_only", codes == codes_back && codes == expected,
                  format("before 0x%04x, after writing 0xffff 0x%04x, outputs 0x%04x", codes,
                         codes_back, expected));

    const int count = loop.read(registers::count);
    checks.record("register_last_count", std::abs(count - target_count(1)) <= 1,
                  format("%d against %d", count, target_count(1)));

    // self-test started from the register while locked
    loop.write(registers::control, registers::auto_relock | registers::selftest_start);
    const int control_after = loop.read(registers::control);

    // dropped while the self-test owns the table
    loop.run_until([&] { return loop.controls().hold_sel == 3 && loop.controls().band >= 2; },
                   startup_limit);
    const int stored = loop.read(registers::table);
    loop.write(registers::table, 0xabc);
    const int kept = loop.read(registers::table);
    checks.record("register_table_write_dropped_in_selftest", kept == stored && kept != 0xabc,
                  format("self-test value %d, read %d", stored, kept));

    bool       table_run = false;
    const long taken     = loop.run_until(
        [&] {
            table_run = table_run || loop.controls().hold_sel == 1;
            return table_run && settled(loop);
        },
        startup_limit);
    const int after = loop.read(registers::status);
    checks.record("register_selftest_restart",
                  control_after == registers::auto_relock && taken >= 0 &&
                      loop.status().locked && (after & registers::coverage_ok),
                  format("control 0x%04x, locked: %s, status 0x%04x", control_after,
                         when(taken).c_str(), after));
}

// ------------------------------------------------------------------------------
// Band and trim overrides
// ------------------------------------------------------------------------------

void overrides(Checks& checks)
{
    Loop loop;
    startup(loop);
    const int natural = loop.controls().band;

    // The value already held starts no search while locked, so each search below is entered
    // through P = 4, which the forced band fails.
    loop.write(registers::control, registers::auto_relock | registers::band_override_enable |
                                       (natural << registers::band_override_shift) |
                                       registers::trim_override_enable |
                                       (6 << registers::trim_override_shift));
    loop.write(registers::divide, 0);
    search_after_write(loop, loop.periods());
    loop.write(registers::divide, 3);
    long taken = search_after_write(loop, loop.periods());
    checks.record("override_band_and_trim",
                  taken >= 0 && loop.status().locked && loop.controls().band == natural &&
                      loop.controls().trim == 6,
                  format("band %d, trim %d, %s", loop.controls().band, loop.controls().trim,
                         loop.status().locked ? "locked" : "not locked"));

    loop.write(registers::control, registers::auto_relock | registers::band_override_enable);
    loop.write(registers::divide, 0);
    search_after_write(loop, loop.periods());
    loop.write(registers::divide, 3);
    taken = search_after_write(loop, loop.periods());
    checks.record("override_band_out_of_range_fails",
                  taken >= 0 && loop.status().search_fail && loop.controls().band == 0 &&
                      !loop.controls().loop_en,
                  format("band %d, search_fail %d, loop_en %d", loop.controls().band,
                         loop.status().search_fail, loop.controls().loop_en));

    loop.write(registers::control, registers::auto_relock);
    loop.write(registers::divide, 3);
    taken = search_after_write(loop, loop.periods());
    checks.record("override_cleared_relocks",
                  taken >= 0 && loop.status().locked && loop.controls().band == natural,
                  format("band %d against %d", loop.controls().band, natural));
}

}  // namespace tulip::bench

namespace tulip::bench {

namespace {

constexpr long   lock_limit = 300;   // periods, 3 us from a divide write
constexpr double step_clear = 3.0;   // counts above the last step's limit

int sequencer_state(Loop& loop)
{
    return status_state(loop.read(registers::status));
}

// ------------------------------------------------------------------------------
// Planted band limits
// ------------------------------------------------------------------------------

enum class Choice { chosen, neighbour, fail };

struct PlantedCase {
    const char* name;
    int         div_sel;
    int         chosen;           // even, so the last step clears the band above
    bool        above;            // target near the top of the chosen band
    int         chosen_low;       // stored limits against 16N
    int         chosen_high;
    int         neighbour_low;
    int         neighbour_high;
    Choice      expected;
};

// The guard cases put the chosen band's limit on the target's side one to three counts inside
// and outside the guard. At N = 16 the bands span 15 counts and their stored limits overlap by
// one count, so both fail the guard with margins of one and zero counts, in either order. A
// stored limit can be a count off, so a gap of one count between stored ranges still closes
// the loop on the chosen band, and only a wider gap fails the search at once.
const PlantedCase planted_cases[] = {
    {"guard_top_in1",      2, 6,  true,  -14,   3,  -8, 12, Choice::chosen},
    {"guard_top_in2",      2, 6,  true,  -14,   4,  -8, 12, Choice::chosen},
    {"guard_top_in3",      2, 6,  true,  -14,   5,  -8, 12, Choice::chosen},
    {"guard_top_out1",     2, 6,  true,  -14,   1,  -8, 12, Choice::neighbour},
    {"guard_top_out2",     2, 6,  true,  -14,   0,  -8, 12, Choice::neighbour},
    {"guard_top_out3",     2, 6,  true,  -14,  -1,  -8, 12, Choice::neighbour},
    {"guard_bottom_in1",   2, 6,  false,  -3,  14, -12,  8, Choice::chosen},
    {"guard_bottom_in2",   2, 6,  false,  -4,  14, -12,  8, Choice::chosen},
    {"guard_bottom_in3",   2, 6,  false,  -5,  14, -12,  8, Choice::chosen},
    {"guard_bottom_out1",  2, 6,  false,  -1,  14, -12,  8, Choice::neighbour},
    {"guard_bottom_out2",  2, 6,  false,   0,  14, -12,  8, Choice::neighbour},
    {"guard_bottom_out3",  2, 6,  false,   1,  14, -12,  8, Choice::neighbour},
    {"overlap_n16_chosen", 0, 0,  true,  -14,   1,   0, 15, Choice::chosen},
    {"overlap_n16_above",  0, 0,  true,  -15,   0,  -1, 14, Choice::neighbour},
    {"gap1_n16_closes",    0, 0,  true,  -16,  -1,   1, 16, Choice::chosen},
    {"gap3_n16_fails",     0, 0,  true,  -17,  -2,   2, 17, Choice::fail},
};

struct PlantedRun {
    int  band        = -1;
    int  live        = 0;
    bool closed      = false;
    bool search_fail = false;
    bool locked      = false;
};

// From a lock at P = 7, the listed entries are written and a divide write starts the search.
// Entries left at -1 are written back as read, so both runs take the same periods.
PlantedRun planted_run(double speed, int div_sel, const std::vector<std::pair<int, int>>& entries)
{
    PlantedRun run;
    Loop       loop(speed);
    startup(loop);
    for (const auto& [entry, value] : entries) {
        const int stored = loop.read(registers::table + entry);
        loop.write(registers::table + entry, value < 0 ? stored : value);
    }

    loop.write(registers::divide, div_sel);
    const long found = loop.run_until(
        [&] {
            const int state = sequencer_state(loop);
            return state == static_cast<int>(SequencerState::check) ||
                   state == static_cast<int>(SequencerState::trim) ||
                   state == static_cast<int>(SequencerState::failed);
        },
        search_limit);
    if (found < 0)
        return run;
    run.live = loop.read(registers::count);

    loop.run_until([&] { return loop.controls().loop_en || loop.status().search_fail; },
                   search_limit);
    run.band        = loop.controls().band;
    run.closed      = loop.controls().loop_en;
    run.search_fail = loop.status().search_fail;
    run.locked      = loop.run_until([&] { return settled(loop); }, lock_limit) >= 0 &&
                 loop.status().locked;
    return run;
}

}  // namespace

// ------------------------------------------------------------------------------
// Neighbour check on planted band limits
// ------------------------------------------------------------------------------

// The comb is moved so that the search ends on the chosen band with the last step clearing
// the band above. The measured band's limits are planted about the live count, so the check
// scales by exactly one and the planted counts meet the target as written.
void neighbour_check(Checks& checks)
{
    for (const PlantedCase& test : planted_cases) {
        const int    target   = target_count(test.div_sel);
        const int    ratio    = divide_ratio(test.div_sel);
        const int    measured = test.chosen + 1;
        const double speed =
            (target + ratio / 2.0 + step_clear) / make_plant()->window_count(measured, 2);
        const int    other    = test.above ? test.chosen + 1 : test.chosen - 1;
        const std::string name = std::string("neighbour_") + test.name;

        std::unique_ptr<BenchPlant> ring = make_plant();
        ring->set_speed(speed);
        const std::set<int> bands = expected_bands(*ring, test.div_sel);
        if (bands != std::set<int>{test.chosen} || other < 0 || other > 15) {
            checks.record(name, false, format("search ends on %s, expected %d",
                                              describe(bands).c_str(), test.chosen));
            continue;
        }

        std::vector<std::pair<int, int>> entries = {
            {2 * measured, -1}, {2 * measured + 1, -1}, {2 * test.chosen, -1},
            {2 * test.chosen + 1, -1}, {2 * other, -1}, {2 * other + 1, -1}};
        const PlantedRun first = planted_run(speed, test.div_sel, entries);
        if (first.live <= target + ratio / 2) {
            checks.record(name, false, format("live count %d does not clear band %d", first.live,
                                              measured));
            continue;
        }

        // The measured band's limits sum to twice the live count. Where the neighbour is the
        // measured band, its far limit takes up the difference.
        std::map<int, int> values;
        values[2 * measured]        = first.live - 12;
        values[2 * measured + 1]    = first.live + 12;
        values[2 * test.chosen]     = target + test.chosen_low;
        values[2 * test.chosen + 1] = target + test.chosen_high;
        values[2 * other]           = target + test.neighbour_low;
        values[2 * other + 1]       = other == measured
                                          ? 2 * first.live - target - test.neighbour_low
                                          : target + test.neighbour_high;
        for (auto& [entry, value] : entries)
            value = values.at(entry);
        const PlantedRun run = planted_run(speed, test.div_sel, entries);

        const int  expected_band = test.expected == Choice::neighbour ? other : test.chosen;
        const bool fails         = test.expected == Choice::fail;
        const bool band_ok       = run.band == expected_band && run.live == first.live;
        const bool outcome_ok    = fails ? run.search_fail && !run.closed
                                         : run.closed && !run.search_fail;
        const bool lock_ok       = test.expected != Choice::chosen || run.locked;
        checks.record(name, band_ok && outcome_ok && lock_ok,
                      format("band %d, expected %d%s, live %d, loop %s, search_fail %d%s",
                             run.band, expected_band, fails ? " with search_fail" : "", run.live,
                             run.closed ? "closed" : "open", run.search_fail,
                             test.expected == Choice::chosen
                                 ? (run.locked ? ", locked" : ", no lock")
                                 : ""));
    }
}

// ------------------------------------------------------------------------------
// Trim switched under the hold
// ------------------------------------------------------------------------------

void trim_order(Checks& checks)
{
    Loop     loop;
    Controls before      = loop.controls();
    long     last_change = -1;
    long     shortest    = -1;
    int      changes     = 0;
    int      unheld      = 0;
    int      releases    = 0;

    const auto watch = [&] {
        const Controls now = loop.controls();
        if (now.trim != before.trim) {
            ++changes;
            last_change = loop.periods();
            if (now.hold_sel == 0 || now.loop_en)
                ++unheld;
        }
        if (now.loop_en && !before.loop_en) {
            ++releases;
            const long gap = last_change < 0 ? -1 : loop.periods() - last_change;
            if (last_change >= 0 && (shortest < 0 || gap < shortest))
                shortest = gap;
        }
        before = now;
        return settled(loop);
    };

    // searches on the map's codes, then on trim overrides that change the code every time
    const int override_codes[] = {-1, -1, -1, -1, 6, 1, 7, 0};
    const int settings[]       = {0, 2, 1, 3, 2, 0, 3, 1};
    loop.run_until(watch, startup_limit);
    for (int index = 0; index < 8; ++index) {
        const int code = override_codes[index];
        const int control = registers::auto_relock | registers::trim_override_enable |
                            (code << registers::trim_override_shift);
        if (code >= 0)
            loop.write(registers::control, control);
        watch();
        loop.write(registers::divide, settings[index]);
        loop.run_until(
            [&] {
                watch();
                return loop.status().busy;
            },
            4);
        loop.run_until(watch, search_limit);
    }

    checks.record("trim_changes_under_hold", changes > 0 && unheld == 0,
                  format("%d trim changes, %d of them with the hold off or the loop closed",
                         changes, unheld));
    checks.record("trim_release_two_periods_later", releases > 0 && shortest >= 2,
                  format("%d loop releases, the soonest %ld periods after a trim change", releases,
                         shortest));
}

// ------------------------------------------------------------------------------
// Divide writes during the bias wait and the self-test
// ------------------------------------------------------------------------------

void startup_writes(Checks& checks)
{
    double worst = 0.0;

    for (const bool in_bias : {true, false}) {
        Loop      loop;
        const int div_sel = in_bias ? 1 : 2;
        const SequencerState state = in_bias ? SequencerState::bias : SequencerState::selftest;
        if (in_bias)
            loop.run(2);
        else
            loop.run_until(
                [&] { return loop.controls().hold_sel == 3 && loop.controls().band >= 5; },
                startup_limit);
        const int before = sequencer_state(loop);

        // limits counted live between the search and loop closure
        const long start       = loop.periods();
        int        live_limits = 0;
        bool       searching   = false;
        loop.write(registers::divide, div_sel);
        loop.run_until(
            [&] {
                const Controls controls = loop.controls();
                searching = searching || controls.hold_sel == 2;
                if (searching && (controls.hold_sel == 1 || controls.hold_sel == 3))
                    ++live_limits;
                return controls.loop_en || loop.status().search_fail;
            },
            search_limit);
        const long          taken    = search_after_write(loop, start);
        const int           band     = loop.controls().band;
        const std::set<int> expected = expected_bands(loop.ring(), div_sel);
        const bool          locked   = loop.status().locked;
        const std::string   name     = in_bias ? "write_in_bias_wait" : "write_in_selftest";
        worst = taken >= 0 && locked && worst >= 0.0 ? std::max(worst, microseconds(taken)) : -1.0;

        checks.record(name + "_band",
                      before == static_cast<int>(state) && expected.count(band) == 1,
                      format("state %d at the write, band %d, expected %s", before, band,
                             describe(expected).c_str()));
        checks.record(name + "_limit_counted_live", live_limits > 0,
                      format("%d periods with a limit forced after the search began",
                             live_limits));
        // After a write in the bias wait the self-test follows the lock at once, so the
        // frequency is not read two windows later there.
        const std::string detail = in_bias ? format("%s after the write", when(taken).c_str())
                                           : lock_detail(loop, taken, "the write");
        checks.record(name + "_lock",
                      locked && taken <= lock_limit && (in_bias || locked_and_near(loop, taken)),
                      detail);

        const int status = loop.read(registers::status);
        checks.record(name + "_coverage_waits", !(status & registers::coverage_ok),
                      format("status 0x%04x", status));

        if (!in_bias)
            loop.write(registers::control, registers::auto_relock | registers::selftest_start);
        bool       table_run = false;
        const long relocked  = loop.run_until(
            [&] {
                table_run = table_run || loop.controls().hold_sel == 1;
                return table_run && settled(loop);
            },
            startup_limit);
        const int after = loop.read(registers::status);
        checks.record(name + "_coverage_after_selftest",
                      relocked >= 0 && loop.status().locked && (after & registers::coverage_ok),
                      format("self-test %s, locked again: %s, status 0x%04x",
                             table_run ? "run" : "not run", when(relocked).c_str(), after));
    }
    checks.write_lock_us = worst;
}

// ------------------------------------------------------------------------------
// Ring scale sweep
// ------------------------------------------------------------------------------

// From reset, after each of the 12 ordered divide changes, and after a write during the bias
// wait and one during the self-test, at ring scales 0.90 to 1.10 in steps of 0.005, the loop
// must lock within 3 us of the search or the write. The narrow comb leaves about 4 counts of
// overlap at N = 16, where both guards can fail.
void scale_sweep(Checks& checks)
{
    for (const Comb comb : {Comb::wide, Comb::narrow}) {
        int         failures   = 0;
        int         cases      = 0;
        double      worst      = 0.0;
        std::string worst_case = "none";
        std::string first_miss;

        for (int step = 0; step <= 40; ++step) {
            const double scale = 0.90 + 0.005 * step;
            Loop         loop(scale, comb);
            std::vector<std::pair<std::string, long>> results;
            const auto result = [&](const std::string& name, long taken) {
                results.push_back({name, taken >= 0 && loop.status().locked ? taken : -1});
            };

            const long search = loop.run_until(
                [&] { return sequencer_state(loop) == static_cast<int>(SequencerState::search); },
                startup_limit);
            const long from_search =
                search < 0 ? -1 : loop.run_until([&] { return settled(loop); }, search_limit);
            result("reset to P = 7", from_search);

            int from = 3;
            for (const int to : {0, 1, 2, 3, 1, 0, 2, 1, 3, 2, 0, 3}) {
                const long start = loop.periods();
                loop.write(registers::divide, to);
                const long taken = search_after_write(loop, start);
                result(format("P = %d to %d", pick(from), pick(to)), taken);
                from = to;
            }

            // the live check, on an empty table and on one that holds bands 0 to 5
            for (const bool in_bias : {true, false}) {
                const int div_sel = (step + (in_bias ? 0 : 2)) % 4;
                Loop      early(scale, comb);
                if (in_bias)
                    early.run(2);
                else
                    early.run_until([&] { return early.controls().band >= 6; }, startup_limit);
                const long start = early.periods();
                early.write(registers::divide, div_sel);
                const long taken = search_after_write(early, start);
                results.push_back({format("P = %d written in the %s", pick(div_sel),
                                          in_bias ? "bias wait" : "self-test"),
                                   taken >= 0 && early.status().locked ? taken : -1});
            }

            for (const auto& [name, taken] : results) {
                ++cases;
                if (taken < 0 || taken > lock_limit) {
                    ++failures;
                    if (first_miss.empty())
                        first_miss = format(", first at scale %.3f, %s: %s", scale, name.c_str(),
                                            when(taken).c_str());
                } else if (microseconds(taken) > worst) {
                    worst      = microseconds(taken);
                    worst_case = format("scale %.3f, %s", scale, name.c_str());
                }
            }
        }

        const std::string name = comb == Comb::narrow ? "scale_sweep_narrow_comb_locks"
                                                      : "scale_sweep_locks";
        checks.record(name, failures == 0 && cases == 41 * 15,
                      format("%d of %d cases fail%s, slowest lock %.2f us at %s", failures, cases,
                             first_miss.c_str(), worst, worst_case.c_str()));
    }
}

}  // namespace tulip::bench
