#include "logic_bench.hpp"

#include "oscillator.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <exception>
#include <limits>
#include <stdexcept>

namespace logic_bench {

using aboc::model::CountWindow;
using aboc::model::OutputChange;
using aboc::model::PhaseError;
using aboc::model::RegisterRead;
using aboc::model::StepChange;
using aboc::model::Tank;

namespace {

const double logic_cycle_s = 16e-9;

}  // namespace

// REPORT
void Report::result(const std::string& case_name, const std::string& check, bool ok,
                    const std::string& values)
{
    ++checks_;
    if (!ok)
        ++failures_;
    std::fprintf(stderr, "%-24s %-26s %-4s %s\n", case_name.c_str(), check.c_str(),
                 ok ? "pass" : "FAIL", values.c_str());
    std::fflush(stderr);
}

bool Case::check(const std::string& check, bool ok, const std::string& values)
{
    report_.result(name_, check, ok, values);
    return ok;
}

void run_case(Report& report, const std::string& name, const std::function<void(Case&)>& body)
{
    Case c(report, name);
    try {
        body(c);
    } catch (const std::exception& error) {
        c.check("case ran", false, std::string("could not run: ") + error.what());
    } catch (...) {
        c.check("case ran", false, "could not run: unknown exception");
    }
}

std::string format(const char* pattern, ...)
{
    char text[1024];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

// TRACE QUERIES
int step_at(const Scenario& scenario, double time)
{
    int step = 0;
    for (const StepChange& change : scenario.steps()) {
        if (change.time > time)
            break;
        step = change.step;
    }
    return step;
}

LogicOutputs outputs_at(const Scenario& scenario, double time)
{
    LogicOutputs outputs;
    for (const OutputChange& change : scenario.outputs()) {
        if (change.time > time)
            break;
        outputs = change.outputs;
    }
    return outputs;
}

std::vector<int> step_sequence(const Scenario& scenario, double from, double to)
{
    std::vector<int> sequence{step_at(scenario, from)};
    for (const StepChange& change : scenario.steps())
        if (change.time > from && change.time <= to && change.step != sequence.back())
            sequence.push_back(change.step);
    return sequence;
}

std::string sequence_text(const std::vector<int>& steps)
{
    std::string text;
    for (int step : steps)
        text += (text.empty() ? "" : " ") + std::to_string(step);
    return text;
}

double first_output(const Scenario& scenario, double from, double to,
                    const std::function<bool(const LogicOutputs&)>& when)
{
    for (const OutputChange& change : scenario.outputs())
        if (change.time >= from && change.time <= to && when(change.outputs))
            return change.time;
    return -1;
}

double first_step(const Scenario& scenario, int step, double from, double to)
{
    for (const StepChange& change : scenario.steps())
        if (change.time >= from && change.time <= to && change.step == step)
            return change.time;
    return -1;
}

int entries(const Scenario& scenario, int step, double from, double to)
{
    int count = 0;
    for (const StepChange& change : scenario.steps())
        if (change.time >= from && change.time <= to && change.step == step)
            ++count;
    return count;
}

double lock_rise(const Scenario& scenario, double from)
{
    bool before = outputs_at(scenario, from).lock;
    for (const OutputChange& change : scenario.outputs()) {
        if (change.time <= from)
            continue;
        if (change.outputs.lock && !before)
            return change.time;
        before = change.outputs.lock;
    }
    return -1;
}

PhaseSummary phase_summary(const Scenario& scenario, double from)
{
    PhaseSummary summary;
    for (const PhaseError& error : scenario.phase_errors(from)) {
        ++summary.edges;
        if (!error.paired)
            ++summary.unpaired;
        else
            summary.worst_s = std::max(summary.worst_s, std::fabs(error.error));
    }
    return summary;
}

std::vector<int> read_registers(Scenario& scenario, const std::vector<int>& addresses)
{
    const std::size_t before = scenario.register_reads().size();
    for (int address : addresses)
        scenario.read_register(scenario.now(), address);
    scenario.run_until(scenario.now() + (2.0 * addresses.size() + 4) * 2 * logic_cycle_s);

    const std::vector<RegisterRead>& reads = scenario.register_reads();
    if (reads.size() != before + addresses.size())
        throw std::runtime_error("register reads did not come back");
    std::vector<int> values;
    for (std::size_t k = 0; k < addresses.size(); ++k) {
        if (reads[before + k].address != addresses[k])
            throw std::runtime_error("register reads came back out of order");
        values.push_back(reads[before + k].value);
    }
    return values;
}

// TABLE
double target_hz(const Table& table)
{
    return table.ratio * table.ref_hz;
}

double fine_count_hz(const Table& table)
{
    return target_hz(table) / 512;
}

double park_frequency(const Table& table, bool dual, int code)
{
    return Tank(table.mode(dual)).frequency(code, table.park_v);
}

void place(Table& table, bool dual, int code, double vctrl, double frequency)
{
    const Tank tank(table.mode(dual));
    const double reference = tank.reference().value(vctrl);
    const double here = tank.frequency(code, vctrl);
    const double bank = 1 / (here * here) - 1 / (reference * reference);
    const double inverse_square = 1 / (frequency * frequency) - bank;
    if (inverse_square <= 0)
        throw std::runtime_error(format("no reference curve puts code %d at %.4f GHz", code,
                                        frequency * 1e-9));
    const double shift = 1 / std::sqrt(inverse_square) - reference;
    for (double& point : table.mode(dual).freq_hz)
        point += shift;
    aboc::model::check_table(table);
}

int trip_code(const Table& table, bool dual, int code)
{
    const Tank tank(table.mode(dual));
    for (int trim = 0; trim < 32; ++trim)
        if (tank.amplitude(code, trim, table.park_v) > table.amp_trip_v)
            return trim;
    return 32;
}

double ensure_trips(Table& table, bool dual, const std::vector<int>& codes)
{
    const Tank tank(table.mode(dual));
    double factor = 1;
    for (int code : codes)
        factor = std::max(factor,
                          1.02 * table.amp_trip_v / tank.amplitude(code, 28, table.park_v));
    if (factor > 1) {
        for (double& amplitude : table.mode(dual).amp_v)
            amplitude *= factor;
        aboc::model::check_table(table);
    }
    return factor;
}

bool CodeRule::accepts(int code) const
{
    return std::find(accepted.begin(), accepted.end(), code) != accepted.end();
}

std::string CodeRule::describe(int code) const
{
    std::string text = format("code %d", code);
    if (code >= 0 && code < 64)
        text += format(" at %+.1f MHz", error_hz[code] * 1e-6);
    if (nearest >= 0)
        text += format(", nearest %d at %+.1f MHz", nearest, error_hz[nearest] * 1e-6);
    text += ", accepted";
    for (int accepted_code : accepted)
        text += format(" %d", accepted_code);
    return text;
}

CodeRule code_rule(const Table& table, bool dual, double offset_hz)
{
    CodeRule rule;
    const Tank tank(table.mode(dual));
    double best = std::numeric_limits<double>::infinity();
    for (int code = 0; code < 64; ++code) {
        double error = std::numeric_limits<double>::quiet_NaN();
        try {
            error = tank.frequency(code, table.park_v) + offset_hz - target_hz(table);
        } catch (const std::exception&) {
        }
        rule.error_hz.push_back(error);
        if (std::fabs(error) < best) {
            best = std::fabs(error);
            rule.nearest = code;
        }
    }
    if (rule.nearest < 0)
        return rule;

    rule.accepted.push_back(rule.nearest);
    for (int neighbour : {rule.nearest - 1, rule.nearest + 1})
        if (neighbour >= 0 && neighbour < 64 &&
            std::fabs(rule.error_hz[neighbour]) - best <= fine_count_hz(table))
            rule.accepted.push_back(neighbour);
    std::sort(rule.accepted.begin(), rule.accepted.end());
    return rule;
}

// CHECK GROUPS
namespace {

struct Interval {
    double from;
    double to;
    int step;
    int next;  // step that follows, -1 at the end of the run
};

std::vector<Interval> step_intervals(const Scenario& scenario)
{
    std::vector<Interval> intervals;
    const std::vector<StepChange>& steps = scenario.steps();
    for (std::size_t k = 0; k < steps.size(); ++k) {
        const bool last = k + 1 == steps.size();
        intervals.push_back({steps[k].time, last ? scenario.now() : steps[k + 1].time,
                             steps[k].step, last ? -1 : steps[k + 1].step});
    }
    return intervals;
}

// Trims in effect from FROM to TO, repeats merged
std::vector<int> trims_between(const Scenario& scenario, double from, double to)
{
    std::vector<int> trims{outputs_at(scenario, from).trim};
    for (const OutputChange& change : scenario.outputs())
        if (change.time > from && change.time <= to && change.outputs.trim != trims.back())
            trims.push_back(change.outputs.trim);
    return trims;
}

// The last ramp of TRIMS must read 0, 1, ..., m and end at m - 1, or read 0 and trip there.
// Returns m, or -1 when the ramp has another shape.
int ramp_top(const std::vector<int>& trims)
{
    const std::size_t n = trims.size();
    if (trims.back() == 0 && (n == 1 || trims[n - 2] != 1))
        return 0;
    if (n < 2 || trims[n - 2] != trims.back() + 1)
        return -1;
    const int top = trims[n - 2];
    if (n < static_cast<std::size_t>(top) + 2)
        return -1;
    for (int code = 0; code <= top; ++code)
        if (trims[n - 2 - top + code] != code)
            return -1;
    return top;
}

// A long count below 256 reads as fast
int fine_error(int count)
{
    return count < 256 ? 511 : count - 512;
}

// The last fine step of the run: one code over when the first count is beyond FINE_TOL, and the
// code with the smaller error kept, ties to the searched code
void check_fine_step(Case& c, const Scenario& scenario, int final_code)
{
    const int tolerance = 1;            // FINE_TOL after reset
    double from = -1;
    double to = scenario.now();
    for (const Interval& interval : step_intervals(scenario))
        if (interval.step == aboc::model::fine) {
            from = interval.from;
            to = interval.to;
        }
    std::vector<CountWindow> windows;
    for (const CountWindow& window : scenario.count_windows())
        if (window.start >= from && window.start < to && window.count >= 0)
            windows.push_back(window);
    if (from < 0 || windows.empty() || windows.size() > 2) {
        c.check("fine step", false, format("%zu fine counts", windows.size()));
        return;
    }

    const auto code_of = [&](const CountWindow& window) {
        return outputs_at(scenario, 0.5 * (window.start + window.stop)).code;
    };
    const int first_code = code_of(windows[0]);
    const int first = fine_error(windows[0].count);
    std::string text = format("code %d counts %d (%+d)", first_code, windows[0].count, first);
    const bool move = std::abs(first) > tolerance &&
                      ((first > 0 && first_code < 63) || (first < 0 && first_code > 0));
    int kept = first_code;
    bool ok = windows.size() == (move ? 2u : 1u);
    if (move && ok) {
        const int second_code = code_of(windows[1]);
        const int second = fine_error(windows[1].count);
        ok = second_code == first_code + (first > 0 ? 1 : -1);
        kept = std::abs(second) < std::abs(first) ? second_code : first_code;
        text += format(", code %d counts %d (%+d)", second_code, windows[1].count, second);
    } else if (!move) {
        text += format(", within FINE_TOL %d", tolerance);
    }
    c.check("fine step", ok && final_code == kept,
            text + format(", kept %d, final %d", kept, final_code));
}

}  // namespace

void check_trims(Case& c, const Scenario& scenario, bool expect_trip)
{
    int coarse = 0;
    int final = 0;
    int worst = 0;
    std::string bad;
    for (const Interval& interval : step_intervals(scenario)) {
        const bool coarse_end = interval.step == aboc::model::coarse_trim &&
                                interval.next == aboc::model::search;
        const bool final_end = interval.step == aboc::model::final_trim &&
                               interval.next == aboc::model::acquire;
        if (!coarse_end && !final_end)
            continue;
        (coarse_end ? coarse : final)++;
        const std::vector<int> trims = trims_between(scenario, interval.from, interval.to);
        const int top = ramp_top(trims);
        if (top < 0) {
            if (bad.empty())
                bad = format("; ramp ending at %.2f us reads %s", interval.to * 1e6,
                             sequence_text(trims).c_str());
            worst = std::max(worst, *std::max_element(trims.begin(), trims.end()) -
                                        trims.back());
            continue;
        }
        worst = std::max(worst, top - trims.back());
    }

    const bool tripped = coarse + final > 0;
    c.check("trim trials (R3-4)", bad.empty() && worst <= 1 && (tripped || !expect_trip),
            format("%d coarse and %d final ramps tripped, highest trial %d above its final "
                   "trim%s%s",
                   coarse, final, worst, tripped || !expect_trip ? "" : "; no ramp tripped",
                   bad.c_str()));
}

void check_settle(Case& c, const Scenario& scenario, const Table& table, double from,
                  bool settle_covers_rail)
{
    const double now = scenario.now();
    const double bias = first_output(scenario, from, now, [](const LogicOutputs& o) {
        return o.bias_en;
    });
    const double settle = bias < 0 ? -1 : first_output(scenario, bias, now,
                                                       [](const LogicOutputs& o) {
                                                           return !o.settle;
                                                       });
    double window = -1;
    for (const CountWindow& w : scenario.count_windows())
        if (w.start >= from) {
            window = w.start;
            break;
        }

    if (!c.check("settle falls", bias >= 0 && settle >= 0,
                 format("bias_en rises at %.3f us, settle falls at %.3f us", bias * 1e6,
                        settle * 1e6)))
        return;

    c.check("no window before settle", window >= settle,
            format("first count window at %.3f us, settle falls at %.3f us", window * 1e6,
                   settle * 1e6));

    const double held = settle - bias;
    if (settle_covers_rail)
        c.check("settle covers the rail", held >= table.rail_settle_s,
                format("settle high %.3f us after bias_en, rail_settle_s %.3f us", held * 1e6,
                       table.rail_settle_s * 1e6));
    else
        c.check("settle short of rail", held < table.rail_settle_s,
                format("settle high %.3f us after bias_en, rail_settle_s %.3f us (the case's "
                       "setup)",
                       held * 1e6, table.rail_settle_s * 1e6));
}

void check_locked(Case& c, Scenario& scenario, const Table& table, double from,
                  const Calibration& expected)
{
    const double now = scenario.now();
    const std::vector<int> steps = step_sequence(scenario, from, now);
    c.check("steps in order", steps == expected.steps,
            format("steps %s, expected %s", sequence_text(steps).c_str(),
                   sequence_text(expected.steps).c_str()));

    const double lock = lock_rise(scenario, from);
    const double drop = lock < 0 ? -1 : first_output(scenario, lock, now,
                                                     [](const LogicOutputs& o) {
                                                         return !o.lock;
                                                     });
    c.check("lock held", lock >= 0 && drop < 0 && scenario.lock(),
            lock < 0 ? format("no lock in %.1f us", (now - from) * 1e6)
                     : format("lock %.2f us after the start%s", (lock - from) * 1e6,
                              drop < 0 ? format(", held to %.1f us", now * 1e6).c_str()
                                       : format(", dropped at %.2f us", drop * 1e6).c_str()));

    const LogicOutputs end = scenario.current_outputs();
    const double calibration = first_step(scenario, aboc::model::coarse_trim, from, now);
    const double other_mode = calibration < 0 ? -1 : first_output(
        scenario, calibration, now,
        [&](const LogicOutputs& o) { return o.dual != expected.dual; });
    c.check("mode", end.dual == expected.dual && calibration >= 0 && other_mode < 0,
            format("%s core at the end, expected %s%s", end.dual ? "dual" : "single",
                   expected.dual ? "dual" : "single",
                   other_mode < 0 ? "" : format(", other mode at %.2f us", other_mode * 1e6)
                                             .c_str()));

    const CodeRule rule = code_rule(table, expected.dual, expected.offset_hz);
    c.check("final code", rule.accepts(end.code), rule.describe(end.code));

    check_fine_step(c, scenario, end.code);

    const int trip = trip_code(table, expected.dual, end.code);
    const int trim = std::max(0, trip - 1);
    c.check("final trim", trip < 32 && end.trim == trim,
            trip < 32 ? format("trim %d, the table trips at %d so expected %d", end.trim, trip,
                               trim)
                      : format("trim %d, the table never trips at code %d", end.trim,
                               end.code));

    const PhaseSummary phase = phase_summary(scenario, now - 1e-6);
    c.check("phase error", phase.edges > 100 && phase.unpaired == 0 && phase.worst_s < 10e-12,
            format("worst %.2f ps over the last %d ref edges, %d unpaired", phase.worst_s * 1e12,
                   phase.edges, phase.unpaired));

    const std::vector<int> values = read_registers(scenario, {0x1, 0x2, 0x3});
    const int status = 0x60 | 0x1 | (expected.dual ? 0x2 : 0) | (expected.fell_back ? 0x8 : 0);
    c.check("registers", values[0] == status && values[1] == end.code && values[2] == end.trim,
            format("STATUS 0x%02x (expected 0x%02x), CODE %d, TRIM %d", values[0], status,
                   values[1], values[2]));
}

void check_error_held(Case& c, Scenario& scenario, double from, bool automatic, double hold_s)
{
    const double error = first_step(scenario, aboc::model::error_step, from, scenario.now());
    if (error >= 0 && scenario.now() < error + hold_s)
        scenario.run_until(error + hold_s + 1e-6);
    const double now = scenario.now();

    const double lock = first_output(scenario, from, now, [](const LogicOutputs& o) {
        return o.lock;
    });
    c.check("never locked", lock < 0,
            lock < 0 ? format("lock low to %.1f us", now * 1e6)
                     : format("lock at %.2f us", lock * 1e6));

    if (!c.check("ends in ERROR", error >= 0,
                 error < 0 ? format("step %d at %.1f us", scenario.step(), now * 1e6)
                           : format("ERROR at %.2f us, steps %s", error * 1e6,
                                    sequence_text(step_sequence(scenario, from, error))
                                        .c_str())))
        return;

    const double calibration = first_step(scenario, aboc::model::coarse_trim, from, error);
    const bool started_dual = calibration >= 0 && outputs_at(scenario, calibration).dual;
    const double single = first_output(scenario, calibration, error, [](const LogicOutputs& o) {
        return !o.dual;
    });
    if (automatic)
        c.check("falls back first", started_dual && single >= 0,
                format("dual core from %.2f us, single core from %.2f us", calibration * 1e6,
                       single * 1e6));
    else
        c.check("no fallback", single < 0 || !started_dual,
                format("%s core throughout", started_dual ? "dual" : "single"));

    const double left = first_step(scenario, aboc::model::coarse_trim, error, now);
    const double cleared = first_output(scenario, error + 4 * logic_cycle_s, now,
                                        [](const LogicOutputs& o) { return !o.cal_error; });
    c.check("stays in ERROR", scenario.step() == aboc::model::error_step && left < 0 &&
                                  cleared < 0 && now - error >= hold_s,
            format("held %.1f us with cal_error high and no restart", (now - error) * 1e6));

    const LogicOutputs end = scenario.current_outputs();
    c.check("outputs in ERROR", end.cal_error && end.park && !end.cp_en && !end.lock,
            format("cal_error %d park %d cp_en %d lock %d", end.cal_error, end.park, end.cp_en,
                   end.lock));

    const int status = read_registers(scenario, {0x1})[0];
    const int expected = 0x70 | 0x4 | (automatic ? 0x8 : 0) | (end.dual ? 0x2 : 0);
    c.check("STATUS", status == expected,
            format("STATUS 0x%02x, expected 0x%02x (ERROR, cal_error%s)", status, expected,
                   automatic ? ", fell back" : ""));
}

}  // namespace logic_bench
