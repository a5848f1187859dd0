#include "../check.hpp"
#include "engine.hpp"
#include "figures.hpp"
#include "filter.hpp"
#include "oscillator.hpp"
#include "scenario.hpp"
#include "table.hpp"
#include "transfer.hpp"

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

using namespace aboc::model;

using checks::check;
using checks::failed;
using checks::passed;

namespace {

// Passes when ACTION throws a TableError whose message contains PART
bool table_fails(const std::function<void()>& action, const std::string& part)
{
    try {
        action();
    } catch (const TableError& error) {
        if (std::string(error.what()).find(part) != std::string::npos)
            return true;
        std::printf("  message was: %s\n", error.what());
    }
    return false;
}

#define CHECK_TABLE_FAILS(statement, part) \
    check(table_fails([&] { statement; }, part), "table fails: " #statement, __LINE__)

const double pi = 3.14159265358979323846;

std::string cases;
std::string table_text;
const std::string table_name = "model_test_tt.table";

std::string read_file(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// The test table with the line of KEY replaced by REPLACEMENT (empty: removed)
std::string edited(const std::string& key, const std::string& replacement,
                   const std::string& text = table_text)
{
    std::istringstream lines(text);
    std::ostringstream result;
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind(key + " ", 0) == 0) {
            if (!replacement.empty())
                result << replacement << "\n";
            continue;
        }
        result << line << "\n";
    }
    return result.str();
}

Table parse(const std::string& text)
{
    return parse_table(text, table_name);
}

Table test_table()
{
    return parse(table_text);
}

// A line f = 4 GHz + 100 MHz/V * (v - 0.9) through every vctrl point
Table linear_tank_table()
{
    Table table = test_table();
    for (std::size_t i = 0; i < table.dual.vctrl_v.size(); ++i)
        table.dual.freq_hz[i] = 4e9 + 100e6 * (table.dual.vctrl_v[i] - 0.9);
    return table;
}

// TABLE
void test_table_reader()
{
    const Table table = test_table();
    CHECK(table.corner == "tt_test");
    CHECK(table.ratio == 32);
    CHECK_NEAR(table.icp_up_a[2], 200e-6, 1e-12);
    CHECK_NEAR(table.icp_dn_a[3], 252e-6, 1e-12);
    CHECK(table.dual.ref_code == 27);
    CHECK(table.dual.vctrl_v.size() == 7);
    CHECK(table.tone_hz.size() == 10);
    CHECK_NEAR(table.single.bit_inv2[5], 1.8e-20, 1e-30);

    const Table file_table = read_table(cases + "/" + table_name);
    CHECK_NEAR(file_table.div_max_hz, 4.6e9, 1);

    // garbled values
    CHECK_TABLE_FAILS(parse(edited("vdd", "vdd 1.8x")), table_name + ":3: key vdd");
    CHECK_TABLE_FAILS(parse(edited("vdd", "vdd abc")), "key vdd: value 'abc' is not a number");
    CHECK_TABLE_FAILS(parse(edited("vdd", "vdd inf")), "key vdd");
    CHECK_TABLE_FAILS(parse(edited("vdd", "vdd nan")), "key vdd");
    CHECK_TABLE_FAILS(parse(edited("vdd", "vdd 0x1p0")), "key vdd");
    CHECK_TABLE_FAILS(parse(edited("late_s", "late_s 1n")), "key late_s");
    CHECK_TABLE_FAILS(parse(edited("ratio", "ratio 32.5")), "key ratio");
    CHECK_TABLE_FAILS(parse(table_text + "garbage_line 1\n"), "key garbage_line: unknown key");

    // missing, duplicate and wrong counts
    CHECK_TABLE_FAILS(parse(edited("late_s", "")), "key late_s: missing");
    CHECK_TABLE_FAILS(parse(edited("corner", "")), "key corner: missing");
    CHECK_TABLE_FAILS(parse(table_text + "park_v 0.9\n"), "key park_v: given twice");
    CHECK_TABLE_FAILS(parse(edited("icp_up_a", "icp_up_a 1e-4 2e-4 3e-4")),
                      "key icp_up_a: has 3 values, needs 4");
    CHECK_TABLE_FAILS(parse(edited("dual_bit_inv2", "dual_bit_inv2 1e-21 2e-21")),
                      "key dual_bit_inv2");
    CHECK_TABLE_FAILS(parse(edited("dual_freq_hz", "dual_freq_hz 3.95e9 3.97e9 3.98e9")),
                      "key dual_freq_hz: has 3 values, dual_vctrl_v has 7");
    CHECK_TABLE_FAILS(parse(edited("tone_hz", "tone_hz 1e5 2e5 5e5 1e6 2e6 3e6 5e6 1e7 2e7")),
                      "key tone_hz: has 9 values, needs at least 10");
    CHECK_TABLE_FAILS(parse(edited("rail_gain", "rail_gain 0.1 0.1")), "key rail_gain");
    CHECK_TABLE_FAILS(parse(edited("corner", "corner")), "key corner");
    CHECK_TABLE_FAILS(parse(table_text + "dual_amp_exponent -0.5\n"),
                      "key dual_amp_exponent: must be 0 to 4");
    CHECK_TABLE_FAILS(parse(table_text + "single_amp_exponent 2x\n"), "key single_amp_exponent");
    CHECK_TABLE_FAILS(parse(table_text + "dual_amp_exponent 1 2\n"), "key dual_amp_exponent");
    CHECK_NEAR(parse(table_text + "single_amp_exponent 1.25\n").single.amp_exponent, 1.25, 1e-12);
    CHECK_NEAR(table.single.amp_exponent, 2, 1e-12);

    // not ascending
    CHECK_TABLE_FAILS(parse(edited("dual_vctrl_v", "dual_vctrl_v 0.3 0.5 0.9 0.7 1.1 1.3 1.5")),
                      "key dual_vctrl_v: values must be ascending");
    CHECK_TABLE_FAILS(
        parse(edited("tone_hz", "tone_hz 1e5 2e5 5e5 1e6 3e6 2e6 5e6 1e7 2e7 5e7")),
        "key tone_hz: values must be ascending");
    CHECK_TABLE_FAILS(parse(edited("single_trim", "single_trim 0 8 8 24 31")),
                      "key single_trim: values must be ascending");

    // ranges
    CHECK_TABLE_FAILS(parse(edited("dual_ref_code", "dual_ref_code 64")), "key dual_ref_code");
    CHECK_TABLE_FAILS(parse(edited("filter_r_ohm", "filter_r_ohm -17e3")), "key filter_r_ohm");
    CHECK_TABLE_FAILS(parse(edited("pump_vmax_v", "pump_vmax_v 0.2")), "key pump_vmax_v");

    // overrides and missing files
    const Table lowered = parse_table(table_text, table_name, {{"div_max_hz", {"3.9e9"}}});
    CHECK_NEAR(lowered.div_max_hz, 3.9e9, 1);
    CHECK_TABLE_FAILS(parse_table(table_text, table_name, {{"div_max_hz", {"fast"}}}),
                      "key div_max_hz");
    CHECK_TABLE_FAILS(parse_table(table_text, table_name, {{"no_such_key", {"1"}}}),
                      "no_such_key");
    CHECK_TABLE_FAILS(read_table(cases + "/no_such.table"), "cannot read");

    Table changed = test_table();
    changed.tone_hz[3] = changed.tone_hz[2];
    CHECK_TABLE_FAILS(check_table(changed), "key tone_hz: values must be ascending");
}

// FILTER
void test_filter()
{
    const FilterValues filter{17e3, 27.5e-12, 0.95e-12, 21e3, 0.9};
    const double current = 200e-6;
    const double total = filter.c1 + filter.cp;
    const double tau = filter.r * filter.c1 * filter.cp / total;

    // current step into R, C1 and C2: v = I/C (t + (R C1 - tau)(1 - exp(-t / tau)))
    const FilterSegment step = FilterSegment::pumped(filter, {0, 0}, current);
    for (double t : {0.1e-9, 1e-9, 10e-9, 100e-9, 1e-6}) {
        const double expected =
            current / total * (t + (filter.r * filter.c1 - tau) * (1 - std::exp(-t / tau)));
        CHECK_NEAR(step.state(t).vctrl, expected, 1e-12 * (1 + std::fabs(expected)));
        const FilterState state = step.state(t);
        CHECK_NEAR(filter.cp * state.vctrl + filter.c1 * state.vc1, current * t, 1e-22);
    }
    CHECK_NEAR(step.vctrl().slope(0), current / filter.cp, 1e-3 * current / filter.cp);

    // parked: numerical integration of the same circuit with RK4 at 10 ps
    const FilterState start{1.3, 1.1};
    const FilterSegment parked = FilterSegment::parked(filter, start);
    FilterState x = start;
    const double dt = 10e-12;
    const auto slope = [&](const FilterState& s) {
        return FilterState{(-(s.vctrl - s.vc1) / filter.r - (s.vctrl - filter.park_v) / filter.park_r) /
                               filter.cp,
                           (s.vctrl - s.vc1) / (filter.r * filter.c1)};
    };
    for (int k = 1; k <= 20000; ++k) {
        const FilterState a = slope(x);
        const FilterState b = slope({x.vctrl + dt / 2 * a.vctrl, x.vc1 + dt / 2 * a.vc1});
        const FilterState c = slope({x.vctrl + dt / 2 * b.vctrl, x.vc1 + dt / 2 * b.vc1});
        const FilterState d = slope({x.vctrl + dt * c.vctrl, x.vc1 + dt * c.vc1});
        x.vctrl += dt / 6 * (a.vctrl + 2 * b.vctrl + 2 * c.vctrl + d.vctrl);
        x.vc1 += dt / 6 * (a.vc1 + 2 * b.vc1 + 2 * c.vc1 + d.vc1);
        if (k % 2000 == 0) {
            CHECK_NEAR(parked.state(k * dt).vctrl, x.vctrl, 1e-9);
            CHECK_NEAR(parked.state(k * dt).vc1, x.vc1, 1e-9);
        }
    }
    CHECK_NEAR(parked.state(1e-3).vctrl, filter.park_v, 1e-9);

    // pinned: vctrl stays, C1 charges through R
    const FilterSegment pinned = FilterSegment::pinned(filter, {1.5, 1.2}, 1.5);
    const double t = filter.r * filter.c1;
    CHECK_NEAR(pinned.state(t).vctrl, 1.5, 0);
    CHECK_NEAR(pinned.state(t).vc1, 1.5 - 0.3 * std::exp(-1.0), 1e-12);

    // crossings: v = 2 - t - 2 exp(-t) turns at ln 2 and crosses 0.2 on either side
    const ExponentialSum hump{2, -1, -2, 0, -1, 0};
    CHECK_NEAR(hump.extremum(), std::log(2.0), 1e-12);
    const std::vector<double> both = hump.crossings(0.2, 3);
    CHECK(both.size() == 2);
    if (both.size() == 2) {
        CHECK(both[0] < std::log(2.0) && both[1] > std::log(2.0));
        CHECK_NEAR(hump.value(both[0]), 0.2, 1e-9);
        CHECK_NEAR(hump.value(both[1]), 0.2, 1e-9);
    }
    CHECK(hump.crossings(0.5, 3).empty());
    const ExponentialSum rise{1, 0, -1, 0, -1, 0};
    const std::vector<double> half = rise.crossings(0.5, 5);
    CHECK(half.size() == 1 && std::fabs(half[0] - std::log(2.0)) < 1e-12);
}

// OSCILLATOR
void test_tank()
{
    const Table table = test_table();
    const Tank tank(table.dual);

    // reference code: the table itself, and the end segments extrapolated
    CHECK_NEAR(tank.frequency(27, 0.9), 4.006e9, 1e-3);
    CHECK_NEAR(tank.frequency(27, 1.0), 4.0175e9, 1e-3);
    CHECK_NEAR(tank.frequency(27, 1.7), 4.064e9 + 0.2 * 75e6, 1e-3);
    CHECK_NEAR(tank.gain(27, 0.8), 110e6, 1e-3);

    // code 32 sets bit 5 and clears bits 0, 1, 3 and 4 of code 27
    const double inverse_square = 1 / (4.006e9 * 4.006e9) + 2.0e-20 - 6.2e-22 - 1.26e-21 -
                                  5.02e-21 - 9.95e-21;
    CHECK_NEAR(tank.frequency(32, 0.9), 1 / std::sqrt(inverse_square), 1e-3);

    // LSB of bit 0, and near f^3 / 2 * bit_inv2[0]
    const double f = tank.frequency(27, 0.9);
    CHECK_NEAR(tank.frequency(26, 0.9) - f, f / std::sqrt(1 - f * f * 6.2e-22) - f, 1e-3);
    CHECK_NEAR(tank.frequency(26, 0.9) - f, f * f * f / 2 * 6.2e-22, 0.01 * 20e6);
    CHECK(tank.frequency(28, 0.9) < f && tank.frequency(26, 0.9) > f);

    // gain of another code against a finite difference
    const double h = 1e-6;
    CHECK_NEAR(tank.gain(40, 1.0),
               (tank.frequency(40, 1.0 + h) - tank.frequency(40, 1.0 - h)) / (2 * h), 1e3);

    // amplitude: the trim curve at the reference code, (f / f_ref)^2 elsewhere in a table
    // without an exponent
    CHECK_NEAR(tank.amplitude(27, 20, 0.9), 1.275, 1e-12);
    const double ratio = tank.frequency(32, 0.9) / tank.frequency(27, 0.9);
    CHECK_NEAR(tank.amplitude(32, 20, 0.9), 1.275 * ratio * ratio, 1e-12);
    CHECK(tank.amplitude(32, 20, 0.9) < tank.amplitude(27, 20, 0.9));

    // with the table's exponent: 0.9 keeps more of the swing at code 32 than 2 does, and the
    // reference code is unchanged
    const Tank measured(parse(table_text + "dual_amp_exponent 0.9\n").dual);
    CHECK_NEAR(measured.amplitude(27, 20, 0.9), 1.275, 1e-12);
    CHECK_NEAR(measured.amplitude(32, 20, 0.9), 1.275 * std::pow(ratio, 0.9), 1e-12);
    CHECK(measured.amplitude(32, 20, 0.9) > tank.amplitude(32, 20, 0.9));
    CHECK(measured.amplitude(32, 20, 0.9) < measured.amplitude(27, 20, 0.9));

    double v = 0;
    CHECK(tank.vctrl_for(27, 4.0175e9, 0.9, 1.5, v));
    CHECK_NEAR(v, 1.0, 1e-9);
    CHECK(!tank.vctrl_for(27, 4.2e9, 0.9, 1.5, v));
}

void test_phase()
{
    const Table table = linear_tank_table();
    const Tank tank(table.dual);
    const FilterValues filter = FilterValues::from(table);
    const FrequencyOffsets none;

    // linear tank on an exponential vctrl: the integral is closed form
    const FilterSegment pulse = FilterSegment::pumped(filter, {0.9, 0.95}, -200e-6);
    const ExponentialSum& v = pulse.vctrl();
    const PhasePath path(tank, 27, true, v, none, 0);
    for (double t : {0.5e-9, 4e-9, 40e-9}) {
        const double integral = v.c0 * t + v.c1 * t * t / 2 + v.c2 * std::expm1(v.la * t) / v.la;
        const double expected = (4e9 - 100e6 * 0.9) * t + 100e6 * integral;
        CHECK_NEAR(path.cycles(t), expected, 1e-9);
    }

    // constant frequency: an edge time is cycles over frequency
    const FilterSegment still = FilterSegment::pumped(filter, {0.9, 0.9}, 0);
    const PhasePath flat(tank, 27, true, still.vctrl(), none, 0);
    CHECK_NEAR(flat.time_of(32, 10e-9), 8e-9, 1e-20);

    // inverse-square bank and a path across table points, against Simpson at 0.1 fs
    const Tank bank(test_table().dual);
    const FilterSegment swing = FilterSegment::pumped(filter, {0.65, 0.95}, 250e-6);
    const PhasePath across(bank, 40, true, swing.vctrl(), none, 0);
    const double span = 4e-9;
    CHECK(swing.vctrl().value(0) < 0.7 && swing.vctrl().value(span) > 0.9);
    const int n = 40000;
    const double dt = span / n;
    double simpson = 0;
    for (int k = 0; k <= n; ++k) {
        const double weight = (k == 0 || k == n) ? 1 : (k % 2 == 1 ? 4 : 2);
        simpson += weight * bank.frequency(40, swing.vctrl().value(k * dt));
    }
    simpson *= dt / 3;
    CHECK_NEAR(across.cycles(span), simpson, 1e-9);
    const double edge = across.time_of(10, span);
    CHECK_NEAR(across.cycles(edge), 10, 1e-9);

    // offsets: a step, a drift and a tone, each in closed form
    FrequencyOffsets offsets;
    offsets.add_step(1e-6, 2e6);
    offsets.add_drift(2e-6, 1e12);
    offsets.start_tone(0, 0.01, 1e6, 5e6, 7e6);
    const double t = 3e-6;
    const double tone = 5e6 * 0.01 * (1 - std::cos(2 * pi * 1e6 * t)) / (2 * pi * 1e6);
    CHECK_NEAR(offsets.cycles(t, true), 2e6 * 2e-6 + 0.5 * 1e12 * 1e-12 + tone, 1e-9);
    CHECK_NEAR(offsets.frequency(t, false), 2e6 + 1e12 * 1e-6 + 7e6 * 0.01 * std::sin(2 * pi * 3),
               1e-3);
}

// LOOP GAIN
void test_transfer()
{
    // C2 = 0 and no delay: wc^2 = (K^2 tau^2 + sqrt(K^4 tau^4 + 4 K^2)) / 2, PM = atan(wc tau)
    LoopValues loop;
    loop.icp = 200e-6;
    loop.kvco = 110e6;
    loop.ratio = 32;
    loop.r = 17e3;
    loop.c1 = 27.5e-12;
    loop.cp = 0;
    loop.delay = 0;
    const double k = loop.icp * loop.kvco / (loop.ratio * loop.c1);
    const double tau = loop.r * loop.c1;
    const double wc = std::sqrt(
        (k * k * tau * tau + std::sqrt(std::pow(k * tau, 4) + 4 * k * k)) / 2);
    const Margins second_order = margins(loop);
    CHECK_NEAR(second_order.bandwidth_hz, wc / (2 * pi), 0.02 * wc / (2 * pi));
    CHECK_NEAR(second_order.phase_margin_deg, std::atan(wc * tau) * 180 / pi, 0.02 * 90);
    CHECK_NEAR(second_order.bandwidth_hz, wc / (2 * pi), 1e-6 * wc / (2 * pi));
    CHECK_NEAR(second_order.phase_margin_deg, std::atan(wc * tau) * 180 / pi, 1e-6);

    // half a reference period of delay takes wc * Tref / 2 off the margin
    loop.delay = 4e-9;
    const Margins delayed = margins(loop);
    CHECK_NEAR(delayed.bandwidth_hz, second_order.bandwidth_hz, 1e-6 * wc);
    CHECK_NEAR(delayed.phase_margin_deg, second_order.phase_margin_deg - wc * 4e-9 * 180 / pi,
               1e-6);

    // C2 only lowers the margin
    loop.cp = 0.95e-12;
    CHECK(margins(loop).phase_margin_deg < delayed.phase_margin_deg);

    // picks, each in both orders
    CHECK_NEAR(bound_margin(2e6), 1.5, 1e-12);
    CHECK_NEAR(bound_margin(0.5e6), 0.5, 1e-12);
    CHECK_NEAR(bound_margin(4e6), 0.75, 1e-12);
    CHECK(nearest_bound({1.3e6, 2.0e6}) == 0);
    CHECK(nearest_bound({2.0e6, 1.3e6}) == 1);
    CHECK(nearest_bound({0.9e6, 3.5e6}) == 1);
    CHECK(nearest_bound({3.5e6, 0.9e6}) == 0);
    CHECK(nearest_bound({2.9e6, 1.05e6}) == 0);
    CHECK(nearest_bound({1.05e6, 2.9e6}) == 1);
    CHECK(least({62.0, 55.0}) == 1);
    CHECK(least({55.0, 62.0}) == 0);
    CHECK(largest({3e-12, 5e-12, 4e-12}) == 1);
    CHECK(largest({5e-12, 3e-12}) == 0);

    std::vector<ToneResult> tones = {{1e5, 2e-12, 2}, {5e6, 6e-12, 2}, {5e7, 3e-12, 2}};
    CHECK(worst_tone(tones) == 1);
    std::swap(tones[0], tones[1]);
    CHECK(worst_tone(tones) == 0);

    // the lock window of the test table at its reference code
    const Table table = test_table();
    const Tank tank(table.dual);
    const KvcoWindow window = kvco_window(table, tank, 27);
    const double park = tank.frequency(27, 0.9);
    CHECK_NEAR(window.lsb_hz, tank.frequency(26, 0.9) - park, 1e-3);
    CHECK_NEAR(window.half_span_hz, window.lsb_hz / 2 + 125e6 * 32 / 512, 1e-3);
    CHECK_NEAR(tank.frequency(27, window.v_low), park - window.half_span_hz, 1);
    CHECK_NEAR(tank.frequency(27, window.v_high), park + window.half_span_hz, 1);
    CHECK_NEAR(window.kvco_low, 110e6, 1e-3);
    CHECK_NEAR(window.kvco_high, 115e6, 1e-3);
    CHECK(!window.clipped);

    Table short_reach = table;
    short_reach.pump_vmax_v = 0.95;
    const KvcoWindow clipped = kvco_window(short_reach, tank, 27);
    CHECK(clipped.clipped);
    CHECK_NEAR(clipped.v_high, 0.95, 0);

    // the figures take the mean pump current at the mode's isel
    const LoopValues values = loop_values(table, 3, 100e6);
    CHECK_NEAR(values.icp, 251e-6, 1e-12);
    CHECK_NEAR(values.delay, 4e-9, 1e-18);
    CHECK_NEAR(values.cp, 0.95e-12, 1e-20);
}

// LOCK INSTANT
void test_lock_instant()
{
    const double period = 8e-9;
    std::vector<PhaseError> errors;
    for (int k = 0; k < 100; ++k)
        errors.push_back({k * period, k < 40 ? 50e-12 : 2e-12, true});
    const std::vector<StepChange> steady = {{0, reset_step}, {1e-9, acquire}, {200e-9, locked}};

    const LockInstant plain = lock_instant(errors, steady, true, 0);
    CHECK(plain.met);
    CHECK_NEAR(plain.time, 40 * period, 1e-15);

    std::vector<PhaseError> late = errors;
    late[70].error = -12e-12;
    CHECK_NEAR(lock_instant(late, steady, true, 0).time, 71 * period, 1e-15);
    late[70].error = 2e-12;
    late[75].paired = false;
    CHECK_NEAR(lock_instant(late, steady, true, 0).time, 76 * period, 1e-15);

    std::vector<StepChange> restarted = steady;
    restarted.push_back({500e-9, coarse_trim});
    restarted.push_back({600e-9, acquire});
    CHECK_NEAR(lock_instant(errors, restarted, true, 0).time, 500e-9, 1e-15);

    CHECK(!lock_instant(errors, steady, false, 0).met);
    std::vector<PhaseError> open = errors;
    open.back().error = 20e-12;
    CHECK(!lock_instant(open, steady, true, 0).met);
    CHECK(!lock_instant({}, steady, true, 0).met);
}

// EVENT SIMULATION WITH HELD CONTROLS
const HeldControls held{27, 21, 2, true};

// The linear loop of the same values, e' = -Kvco v / f0 and i = Icp e / Tref into the filter,
// integrated with RK4 at 50 ps from e = -step
std::vector<double> linear_step(const Table& table, double kvco, const std::vector<double>& times,
                                double step_s)
{
    const double icp = 0.5 * (table.icp_up_a[2] + table.icp_dn_a[2]);
    const double f0 = table.ratio * table.ref_hz;
    const double period = 1 / table.ref_hz;
    const double r = table.filter_r_ohm;
    const double c1 = table.filter_c1_f;
    const double cp = table.filter_c2_f + table.cvctrl_f;
    const auto slope = [&](const std::array<double, 3>& x) {
        const double i = icp * x[0] / period;
        return std::array<double, 3>{-kvco * x[1] / f0, (i - (x[1] - x[2]) / r) / cp,
                                     (x[1] - x[2]) / (r * c1)};
    };
    std::array<double, 3> x = {-step_s, 0, 0};
    const double dt = 50e-12;
    double t = 0;
    std::vector<double> result;
    for (double sample : times) {
        while (t + dt <= sample) {
            const auto a = slope(x);
            std::array<double, 3> y;
            for (int i = 0; i < 3; ++i)
                y[i] = x[i] + dt / 2 * a[i];
            const auto b = slope(y);
            for (int i = 0; i < 3; ++i)
                y[i] = x[i] + dt / 2 * b[i];
            const auto c = slope(y);
            for (int i = 0; i < 3; ++i)
                y[i] = x[i] + dt * c[i];
            const auto d = slope(y);
            for (int i = 0; i < 3; ++i)
                x[i] += dt / 6 * (a[i] + 2 * b[i] + 2 * c[i] + d[i]);
            t += dt;
        }
        result.push_back(x[0]);
    }
    return result;
}

void test_phase_step()
{
    const Table table = test_table();
    const StepResponse response = phase_step(table, held);
    CHECK(!response.trajectory.empty());
    CHECK_NEAR(response.trajectory.front().error - response.static_error_s, -1e-9, 5e-12);

    // static error of the 1% pump mismatch over the 200 ps reset: about +2 ps
    CHECK_NEAR(response.static_error_s, 2e-12, 0.2e-12);

    // settling envelope within 3% of the step of the linear loop, which leaves out the
    // sampling; overshoot within 2 points
    std::vector<double> times;
    for (const PhaseError& point : response.trajectory)
        times.push_back(point.time);
    const Tank tank(table.dual);
    double vctrl = 0;
    tank.vctrl_for(27, 4e9, 0.9, 0.3, vctrl);
    const std::vector<double> linear = linear_step(table, tank.gain(27, vctrl), times, 1e-9);
    double worst = 0;
    double linear_peak = 0;
    for (std::size_t k = 0; k < times.size(); ++k) {
        worst = std::max(worst, std::fabs(response.trajectory[k].error -
                                          response.static_error_s - linear[k]));
        linear_peak = std::max(linear_peak, linear[k]);
    }
    CHECK_NEAR(worst, 0, 0.03e-9);
    CHECK_NEAR(response.overshoot_pct, 100 * linear_peak / 1e-9, 2);
    CHECK(response.zero_cross_s > 0.05e-6 && response.zero_cross_s < 0.5e-6);

    // figures of a made-up trajectory: 25% overshoot, crossing half way from 1 to 2 us
    StepResponse made{};
    made.static_error_s = 1e-12;
    made.trajectory = {{0, -0.999e-9, true}, {1e-6, -0.099e-9, true}, {2e-6, 0.101e-9, true},
                       {3e-6, 0.251e-9, true}, {4e-6, 1e-12, true}};
    step_figures(made, 1e-9);
    CHECK_NEAR(made.overshoot_pct, 25, 1e-9);
    CHECK_NEAR(made.zero_cross_s, 1.5e-6, 1e-15);
    made.trajectory[2].paired = false;
    bool threw = false;
    try {
        step_figures(made, 1e-9);
    } catch (const std::runtime_error&) {
        threw = true;
    }
    CHECK(threw);
}

// The pump's charge at equal phase moves the static error by -q / Icp, either sign
void test_zero_charge()
{
    const Table plain = test_table();
    CHECK(plain.pump_q_zero_c == 0);
    const double base = phase_step(plain, held).static_error_s;
    const double icp = plain.icp_up_a[held.isel];
    for (double charge : {2e-15, -2e-15}) {
        std::ostringstream line;
        line << "pump_q_zero_c " << charge;
        const Table table = parse(table_text + line.str() + "\n");
        CHECK_NEAR(table.pump_q_zero_c, charge, 1e-30);
        const double moved = phase_step(table, held).static_error_s - base;
        CHECK_NEAR(moved, -charge / icp, 1e-12);
    }
    CHECK_TABLE_FAILS(parse(table_text + "pump_q_zero_c 2f\n"), "key pump_q_zero_c");
}

// STEP TABLE
// The test table cut to the keys of the phase step, as the loop bench writes it
std::string step_text()
{
    const std::vector<std::string> kept = {
        "corner", "vdd", "temp_c", "ref_hz", "ratio", "step_s", "dual_ref_code", "dual_vctrl_v",
        "dual_freq_hz", "icp_up_a", "icp_dn_a", "pump_vmin_v", "pump_vmax_v", "pfd_reset_s",
        "late_s", "filter_r_ohm", "filter_c1_f", "filter_c2_f", "cvctrl_f", "park_v"};
    std::istringstream lines(table_text);
    std::ostringstream result;
    std::string line;
    while (std::getline(lines, line)) {
        const std::string key = line.substr(0, line.find(' '));
        if (std::find(kept.begin(), kept.end(), key) != kept.end())
            result << line << "\n";
    }
    return result.str();
}

void test_step_table()
{
    const std::string text = step_text();
    const Table table = parse_step_table(text, table_name);
    CHECK(table.step_only);
    CHECK(table.dual.ref_code == 27);
    CHECK(table.single.vctrl_v.empty() && table.tone_hz.empty());
    CHECK(std::isinf(table.div_max_hz));
    CHECK_NEAR(parse_step_table(text + "div_max_hz 4.6e9\n", table_name).div_max_hz, 4.6e9, 1);
    CHECK_TABLE_FAILS(parse_step_table(text + "div_max_hz -1\n", table_name), "key div_max_hz");

    // the same step as from the whole table
    const StepResponse whole = phase_step(test_table(), held);
    const StepResponse cut = phase_step(table, held);
    CHECK(cut.trajectory.size() == whole.trajectory.size());
    CHECK_NEAR(cut.overshoot_pct, whole.overshoot_pct, 1e-9);
    CHECK_NEAR(cut.zero_cross_s, whole.zero_cross_s, 1e-15);

    // a key of the step missing, a given key garbled, an unknown key
    CHECK_TABLE_FAILS(parse_step_table(edited("filter_c1_f", "", text), table_name),
                      "key filter_c1_f: missing");
    CHECK_TABLE_FAILS(parse_step_table(edited("dual_freq_hz", "", text), table_name),
                      "key dual_freq_hz: missing");
    CHECK_TABLE_FAILS(parse_step_table(text + "park_r_ohm -5\n", table_name), "key park_r_ohm");
    CHECK_TABLE_FAILS(parse_step_table(text + "dual_trim 20\n", table_name), "key dual_trim");
    CHECK_TABLE_FAILS(parse_step_table(text + "no_such_key 1\n", table_name), "unknown key");
    // a whole table still needs every key
    CHECK_TABLE_FAILS(parse(text), "missing");

    // single-core, or another code than the one whose tuning it holds
    HeldControls single = held;
    single.dual = false;
    HeldControls other = held;
    other.code = held.code + 1;
    for (const HeldControls& controls : {single, other}) {
        bool threw = false;
        try {
            phase_step(table, controls);
        } catch (const std::invalid_argument&) {
            threw = true;
        }
        CHECK(threw);
    }
}

// Tone runs with one path at a time: pp = 2 * 10 mV * the path's gain
void test_tone()
{
    Table table = test_table();
    table.icp_dn_a = table.icp_up_a;
    for (double& push : table.dual.push_hz_v)
        push = 0;
    table.fb_delay_vddclk_s_v = 0;
    table.fb_delay_vdd_s_v = 0;
    table.out_delay_vddclk_s_v = 0;
    table.out_delay_vdd_s_v = 1e-9;
    CHECK_NEAR(tone_response(table, held, 5e6).pp_s, 20e-12, 0.2e-12);

    table.out_delay_vdd_s_v = 0;
    table.out_delay_vddclk_s_v = 1e-9;
    for (double& gain : table.rail_gain)
        gain = 0.1;
    CHECK_NEAR(tone_response(table, held, 5e6).pp_s, 2e-12, 0.05e-12);

    // inside the bandwidth the loop returns an fb delay change to the output, sign reversed
    table.out_delay_vddclk_s_v = 0;
    table.fb_delay_vdd_s_v = 1e-9;
    CHECK_NEAR(tone_response(table, held, 1e5).pp_s, 20e-12, 0.5e-12);

    // pushing far above the bandwidth: 2 * push * A / (2 pi f_tone f0) seconds
    table.fb_delay_vdd_s_v = 0;
    for (double& push : table.dual.push_hz_v)
        push = 100e6;
    const double open = 2 * 100e6 * 0.01 / (2 * pi * 5e7 * 4e9);
    CHECK_NEAR(tone_response(table, held, 5e7).pp_s, open, 0.1 * open);
}

void test_dividers()
{
    Table table = test_table();
    Engine normal(table, held);
    normal.run_until(2e-6);
    CHECK(normal.trace().fb_edges.size() > 200);

    // above div_max_hz the chain misses every edge
    table.div_max_hz = 3.9e9;
    Engine fast(table, held);
    fast.run_until(2e-6);
    CHECK(fast.trace().fb_edges.empty());
}

// An offset the varactor cannot take up drives vctrl to the pump's compliance and holds it there
void test_compliance()
{
    const Table table = test_table();
    for (const double offset : {-300e6, 300e6}) {
        Engine engine(table, held);
        engine.frequency_step(1e-6, offset);
        engine.run_until(8e-6);
        double lowest = 10;
        double highest = -10;
        for (const VctrlSample& sample : engine.trace().vctrl) {
            lowest = std::min(lowest, sample.vctrl);
            highest = std::max(highest, sample.vctrl);
        }
        if (offset < 0) {
            CHECK(highest <= table.pump_vmax_v + 1e-9);
            CHECK_NEAR(highest, table.pump_vmax_v, 1e-6);
        } else {
            CHECK(lowest >= table.pump_vmin_v - 1e-9);
            CHECK_NEAR(lowest, table.pump_vmin_v, 1e-6);
        }
    }
}

// WITH THE LOGIC
void test_cold_start()
{
    const Table table = test_table();
    Scenario scenario(table);
    scenario.run_until(120e-6);
    CHECK(scenario.lock());
    CHECK(scenario.step() == locked);
    CHECK(scenario.current_outputs().code == 27);

    const LockInstant instant = lock_instant(scenario.phase_errors(80e-9), scenario.steps(),
                                             scenario.lock(), 80e-9);
    CHECK(instant.met && instant.time < 100e-6);

    // the first search trial counts code 32 near 3.909 GHz: 250 counts of 256
    const std::vector<CountWindow>& windows = scenario.count_windows();
    CHECK(windows.size() > 8);
    if (!windows.empty()) {
        CHECK(windows[0].count == 250);
        CHECK_NEAR(windows[0].stop - windows[0].start, 256 * 16e-9, 1e-12);
    }

    scenario.read_register(scenario.now(), 0x2);
    scenario.read_register(scenario.now(), 0x1);
    scenario.run_until(scenario.now() + 200e-9);
    CHECK(scenario.register_reads().size() == 2);
    if (scenario.register_reads().size() == 2) {
        CHECK(scenario.register_reads()[0].value == 27);
        CHECK(scenario.register_reads()[1].value == (0x60 | 0x3));
    }
}

// Two models alive at once, the newer one destroyed first
void test_two_models()
{
    const Table table = test_table();
    auto first = std::make_unique<Scenario>(table);
    auto second = std::make_unique<Scenario>(table);
    first->run_until(8e-6);
    second->run_until(8e-6);
    CHECK(first->steps().size() == second->steps().size());
    second.reset();
    first->run_until(9e-6);
    first.reset();
    CHECK(!first && !second);
}

// A rail that needs longer than the reset step settles slowly, and TAP counts half until then
void test_rail()
{
    Table table = test_table();
    table.rail_settle_s = 3e-6;
    Scenario scenario(table);
    scenario.run_until(12e-6);
    const std::vector<CountWindow>& windows = scenario.count_windows();
    CHECK(!windows.empty());
    if (!windows.empty())
        CHECK(windows[0].count == 125);
}

// COMMAND LINE
std::string tool;
std::string scratch;

struct Result {
    int status;
    std::map<std::string, double> figures;
    std::string errors;
};

Result run_tool(const std::string& arguments)
{
    const std::string output = scratch + "/tool.out";
    const std::string errors = scratch + "/tool.err";
    const std::string command =
        "'" + tool + "' " + arguments + " > '" + output + "' 2> '" + errors + "'";
    const int raw = std::system(command.c_str());
    Result result{WIFEXITED(raw) ? WEXITSTATUS(raw) : -1, {}, read_file(errors)};
    std::ifstream in(output);
    std::string name;
    std::string equals;
    double value;
    while (in >> name >> equals >> value)
        result.figures[name] = value;
    return result;
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
}

void test_command_line()
{
    const std::string trajectory = scratch + "/step.txt";
    Result good = run_tool("'" + cases + "/" + table_name + "' --trajectory '" +
                                 trajectory + "'");
    CHECK(good.status == 0);
    for (const char* name :
         {"dual_bw_mhz", "dual_pm_deg", "single_bw_mhz", "single_pm_deg", "dual_tone_pp_ps",
          "single_tone_pp_ps", "cold_lock_us", "relock_single_us", "relock_dual_us", "dual_code",
          "single_code", "dual_trim", "single_trim", "dual_kvco_vlow_mhz_v",
          "dual_kvco_vhigh_mhz_v", "step_overshoot_pct", "step_zero_cross_us", "cpu_s"})
        check(good.figures.count(name) == 1, std::string("figure printed: ") + name, __LINE__);
    CHECK(good.figures["cold_lock_us"] > 20 && good.figures["cold_lock_us"] < 100);
    CHECK(good.figures["relock_single_us"] > 20 && good.figures["relock_single_us"] < 100);
    CHECK(good.figures["dual_code"] == 27 && good.figures["single_code"] == 34);
    const std::string points = read_file(trajectory);
    CHECK(std::count(points.begin(), points.end(), '\n') > 1000);

    CHECK(run_tool("").status != 0);
    const Result missing = run_tool("'" + cases + "/no_such.table'");
    CHECK(missing.status != 0 && missing.figures.empty());

    const std::string garbled = scratch + "/garbled.table";
    write_file(garbled, edited("filter_c1_f", "filter_c1_f 27.5p"));
    const Result bad = run_tool("'" + garbled + "'");
    CHECK(bad.status != 0 && bad.figures.empty());
    CHECK(bad.errors.find("garbled.table:") != std::string::npos &&
          bad.errors.find("filter_c1_f") != std::string::npos);

    // the phase step alone from a step table
    const std::string step_table = scratch + "/step.table";
    write_file(step_table, step_text());
    const std::string step_points = scratch + "/alone.txt";
    const std::string step_args = " --code 27 --trim 20 --isel 2 --step-s 1e-9 --run-s 2e-6";
    Result alone = run_tool("--step '" + step_table + "'" + step_args + " --trajectory '" +
                            step_points + "'");
    CHECK(alone.status == 0);
    for (const char* name : {"step_overshoot_pct", "step_zero_cross_us", "step_static_ps", "cpu_s"})
        check(alone.figures.count(name) == 1, std::string("figure printed: ") + name, __LINE__);
    CHECK_NEAR(alone.figures["step_overshoot_pct"], good.figures["step_overshoot_pct"], 1e-3);
    const std::string alone_points = read_file(step_points);
    CHECK(std::count(alone_points.begin(), alone_points.end(), '\n') == 250);
    CHECK(run_tool("--step '" + step_table + "' --code 27 --trajectory '" + step_points + "'")
              .status == 2);
    const Result wrong = run_tool("--step '" + step_table + "'" +
                                  " --code 27x --trim 20 --isel 2 --step-s 1e-9 --run-s 2e-6" +
                                  " --trajectory '" + step_points + "'");
    CHECK(wrong.status == 1 && wrong.figures.empty());
    const Result whole_as_step = run_tool("--step '" + garbled + "'" + step_args +
                                          " --trajectory '" + step_points + "'");
    CHECK(whole_as_step.status == 1 && whole_as_step.figures.empty());

    // no code reaches 4.0 GHz in either mode: the lock rows print the run length and fail
    const std::string shifted = scratch + "/shifted.table";
    const std::string high = " 5.05e9 5.06e9 5.07e9 5.08e9 5.09e9 5.10e9 5.11e9";
    write_file(shifted, edited("single_freq_hz", "single_freq_hz" + high,
                               edited("dual_freq_hz", "dual_freq_hz" + high)));
    Result never = run_tool("'" + shifted + "'");
    CHECK(never.status != 0);
    CHECK(never.figures.count("cold_lock_us") == 1 && never.figures["cold_lock_us"] == 300);
    CHECK(never.errors.find("cold_lock_us: not met") != std::string::npos);
    CHECK(never.errors.find("sequencer in ERROR") != std::string::npos);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_model CASES_DIRECTORY MODEL_EXECUTABLE\n");
        return 2;
    }
    cases = std::filesystem::absolute(argv[1]).string();
    tool = std::filesystem::absolute(argv[2]).string();
    char pattern[] = "/tmp/test_model.XXXXXX";
    if (mkdtemp(pattern) == nullptr) {
        std::printf("cannot create a scratch folder\n0 passed, 1 failed\n");
        return 1;
    }
    scratch = pattern;
    table_text = read_file(cases + "/" + table_name);
    if (table_text.empty()) {
        std::fprintf(stderr, "test_model: cannot read %s/%s\n", cases.c_str(), table_name.c_str());
        return 1;
    }

    const std::vector<std::pair<const char*, void (*)()>> tests = {
        {"table reader", test_table_reader},
        {"filter", test_filter},
        {"tank", test_tank},
        {"phase", test_phase},
        {"loop gain", test_transfer},
        {"lock instant", test_lock_instant},
        {"phase step", test_phase_step},
        {"step table", test_step_table},
        {"zero charge", test_zero_charge},
        {"supply tone", test_tone},
        {"dividers", test_dividers},
        {"compliance", test_compliance},
        {"cold start", test_cold_start},
        {"two models", test_two_models},
        {"rail", test_rail},
        {"command line", test_command_line},
    };
    for (const auto& [name, test] : tests) {
        const int before = failed;
        try {
            test();
        } catch (const std::exception& error) {
            ++failed;
            std::printf("FAIL %s: %s\n", name, error.what());
        }
        std::printf("%-14s %s\n", name, failed == before ? "ok" : "FAILED");
    }
    std::filesystem::remove_all(scratch);
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
