#include "logic_bench.hpp"

#include "oscillator.hpp"
#include "table.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using namespace logic_bench;
namespace model = aboc::model;

namespace {

const double release_s = 80e-9;
const double early_s = 0.5e-6;  // register writes inside the reset step
const double lock_run_s = 160e-6;
const double logic_cycle_s = 16e-9;

// REGISTERS
const int ctrl = 0x0;
const int status = 0x1;
const int reach_register = 0x6;
const int settle_wait_register = 0x8;

const int force_dual = 0x01;
const int force_single = 0x02;

const std::vector<int> cold_steps{0, 1, 2, 3, 4, 5, 6};
const std::vector<int> relock_steps{6, 1, 2, 3, 4, 5, 6};

// RUN HELPERS
double run_to_step(Scenario& scenario, int step, double from, double limit)
{
    for (;;) {
        const double entered = first_step(scenario, step, from, scenario.now());
        if (entered >= 0)
            return entered;
        if (scenario.now() >= limit)
            return -1;
        scenario.run_until(std::min(limit, scenario.now() + 1e-6));
    }
}

double count_of(const model::Table& table, double frequency, int cycles)
{
    return cycles * frequency / target_hz(table);
}

std::vector<model::CountWindow> windows_between(const Scenario& scenario, double from, double to)
{
    std::vector<model::CountWindow> windows;
    for (const model::CountWindow& window : scenario.count_windows())
        if (window.start >= from && window.start < to)
            windows.push_back(window);
    return windows;
}

int code_during(const Scenario& scenario, const model::CountWindow& window)
{
    return outputs_at(scenario, 0.5 * (window.start + window.stop)).code;
}

void require_locked(Case& c, const Scenario& scenario)
{
    c.check("locked first", scenario.lock() && scenario.step() == model::locked,
            format("lock %d, step %d at %.1f us, code %d", scenario.lock(), scenario.step(),
                   scenario.now() * 1e6, scenario.current_outputs().code));
}

void check_coarse_trim(Case& c, const Scenario& scenario, const model::Table& table, bool dual,
                       double from)
{
    const double search = first_step(scenario, model::search, from, scenario.now());
    const int trim = outputs_at(scenario, search).trim;
    const int trip = trip_code(table, dual, 32);
    c.check("coarse trim", search >= 0 && trip < 32 && trim == std::max(0, trip - 1),
            format("trim %d at code 32, the table trips at %d", trim, trip));
}

// COLD LOCK
void cold_lock(Case& c, const model::Table& table, bool single)
{
    Scenario scenario(table, release_s);
    if (single)
        scenario.write_register(early_s, ctrl, force_single);
    scenario.run_until(lock_run_s);

    check_settle(c, scenario, table, 0);
    check_coarse_trim(c, scenario, table, !single, 0);
    check_locked(c, scenario, table, 0, {!single, false, 0, cold_steps});
    check_trims(c, scenario);
}

// CALIBRATION THAT CANNOT SUCCEED
// Scales MODE_amp_v so that no code reaches the trip at full tail
void starve_amplitude(model::Table& table, bool dual)
{
    const model::Tank tank(table.mode(dual));
    double highest = 0;
    for (int code = 0; code < 64; ++code) {
        try {
            highest = std::max(highest, tank.amplitude(code, 31, table.park_v));
        } catch (const std::exception&) {
        }
    }
    if (highest <= 0)
        throw std::runtime_error("no amplitude in the table to scale");
    const double scale = std::min(1.0, 0.8 * table.amp_trip_v / highest);
    for (double& amplitude : table.mode(dual).amp_v)
        amplitude *= scale;
    model::check_table(table);
}

int full_ramps(const Scenario& scenario)
{
    int ramps = 0;
    int before = 0;
    for (const model::OutputChange& change : scenario.outputs()) {
        if (change.outputs.trim == 31 && before != 31)
            ++ramps;
        before = change.outputs.trim;
    }
    return ramps;
}

void no_amplitude(Case& c, const model::Table& base)
{
    model::Table table = base;
    starve_amplitude(table, true);
    starve_amplitude(table, false);
    c.check("setup", trip_code(table, true, 32) == 32 && trip_code(table, false, 32) == 32,
            format("peak at code 32 and trim 31: dual %.3f V, single %.3f V, trip %.3f V",
                   model::Tank(table.dual).amplitude(32, 31, table.park_v),
                   model::Tank(table.single).amplitude(32, 31, table.park_v),
                   table.amp_trip_v));

    Scenario scenario(table, release_s);
    run_to_step(scenario, model::error_step, 0, 200e-6);
    check_error_held(c, scenario, 0, true);

    const int ramps = full_ramps(scenario);
    c.check("one ramp a mode", ramps == 2,
            format("%d trim ramps ran to code 31, expected 2 (dual, then single)", ramps));
    check_trims(c, scenario, false);
}

void out_of_reach(Case& c, const model::Table& base)
{
    model::Table table = base;
    const double fine = fine_count_hz(table);
    std::string setup;
    bool valid = true;
    for (bool dual : {true, false}) {
        place(table, dual, 0, table.pump_vmax_v, target_hz(table) - 20e6);
        const double scale = ensure_trips(table, dual, {32, 0});
        const double error = park_frequency(table, dual, 0) - target_hz(table);
        valid = valid && -error / fine > 5.5;
        setup += format("%s code 0 at park %+.1f MHz (%+.1f fine counts), amplitude x%.2f",
                        dual ? "dual" : "; single", error * 1e-6, error / fine, scale);
    }
    c.check("setup", valid, setup + ", REACH 5");

    Scenario scenario(table, release_s);
    run_to_step(scenario, model::error_step, 0, 300e-6);
    check_error_held(c, scenario, 0, true);

    const int fine_steps = entries(scenario, model::fine, 0, scenario.now());
    const int acquires = entries(scenario, model::acquire, 0, scenario.now());
    std::string counts;
    for (const model::CountWindow& window : scenario.count_windows())
        if (step_at(scenario, window.start) == model::fine)
            counts += format(" %d", window.count);
    c.check("fails at the fine step", fine_steps == 2 && acquires == 0,
            format("FINE entered %d times, ACQUIRE %d times; fine counts%s of 512", fine_steps,
                   acquires, counts.c_str()));
    check_trims(c, scenario);
}

// FORCED MODES
void forced_dual(Case& c, const model::Table& table)
{
    Scenario scenario(table, release_s);
    scenario.write_register(early_s, ctrl, force_dual);
    scenario.run_until(lock_run_s);
    check_locked(c, scenario, table, 0, {true, false, 0, cold_steps});
    check_trims(c, scenario);
}

void forced_dual_fails(Case& c, const model::Table& base)
{
    model::Table table = base;
    starve_amplitude(table, true);
    Scenario scenario(table, release_s);
    scenario.write_register(early_s, ctrl, force_dual);
    run_to_step(scenario, model::error_step, 0, 100e-6);
    check_error_held(c, scenario, 0, false);
    c.check("single never tried", scenario.current_outputs().dual && full_ramps(scenario) == 1,
            format("dual %d at the end, %d ramps to code 31", scenario.current_outputs().dual,
                   full_ramps(scenario)));
}

// MODE CHANGES
void check_relock(Case& c, Scenario& scenario, const model::Table& table, double write,
                  bool dual, int before)
{
    const double drop = first_output(scenario, write, scenario.now(),
                                     [](const LogicOutputs& o) { return !o.lock; });
    c.check("lock drops", drop >= 0 && drop - write < 0.5e-6,
            format("lock low %.0f ns after the write", (drop - write) * 1e9));
    check_locked(c, scenario, table, write, {dual, false, 0, relock_steps});
    const int after = scenario.current_outputs().code;
    c.check("code moves", after != before || code_rule(table, dual).accepts(before),
            format("code %d before, %d after", before, after));
    check_trims(c, scenario);
}

void relocks(Report& report, const std::string& path)
{
    std::unique_ptr<Scenario> scenario;
    model::Table table;
    // Forces the other mode on the locked loop and checks the relock into it.
    const auto force = [&](Case& c, int word, bool dual) {
        require_locked(c, *scenario);
        const double write = scenario->now();
        const int before = scenario->current_outputs().code;
        scenario->write_register(write, ctrl, word);
        scenario->run_until(write + lock_run_s);
        check_relock(c, *scenario, table, write, dual, before);
    };
    run_case(report, "relock_to_single", [&](Case& c) {
        table = model::read_table(path);
        scenario = std::make_unique<Scenario>(table, release_s);
        scenario->run_until(lock_run_s);
        force(c, force_single, false);
    });
    run_case(report, "relock_to_dual", [&](Case& c) {
        if (!scenario)
            throw std::runtime_error("the relock into single core did not run");
        force(c, force_dual, true);
    });
}

// LOSS OF LOCK
double headroom_up(const Scenario& scenario, const model::Table& table)
{
    const LogicOutputs now = scenario.current_outputs();
    const model::Tank tank(table.mode(now.dual));
    return tank.frequency(now.code, table.pump_vmax_v) -
           tank.frequency(now.code, scenario.vctrl_now());
}

void frequency_step(Case& c, const model::Table& table)
{
    Scenario scenario(table, release_s);
    scenario.run_until(lock_run_s);
    require_locked(c, scenario);

    const LogicOutputs before = scenario.current_outputs();
    const model::Tank tank(table.mode(before.dual));
    const double step =
        target_hz(table) - tank.frequency(before.code, table.pump_vmin_v) + 40e6;
    const double start = scenario.now();
    scenario.frequency_step(start, step);
    scenario.run_until(start + 200e-6);

    const double drop = first_output(scenario, start, scenario.now(),
                                     [](const LogicOutputs& o) { return !o.lock; });
    c.check("lock drops", drop >= 0,
            format("step %+.1f MHz, beyond the pump's low limit by 40 MHz; lock low %.2f us "
                   "after it",
                   step * 1e-6, (drop - start) * 1e6));
    check_locked(c, scenario, table, start, {before.dual, false, step, relock_steps});
    c.check("new code", scenario.current_outputs().code != before.code,
            format("code %d before the step, %d after", before.code,
                   scenario.current_outputs().code));
    check_trims(c, scenario);
}

// LOOP HELD OFF FREQUENCY (R2-2)
void held_off(Case& c, const model::Table& base)
{
    model::Table table = base;
    const double fine = fine_count_hz(table);
    double worst = 0;
    double short_of = 0;
    double scale = 1;
    for (bool dual : {true, false}) {
        place(table, dual, 0, table.pump_vmax_v, target_hz(table) - 10e6);
        scale = std::max(scale, ensure_trips(table, dual, {32, 0}));
        worst = std::max(worst, target_hz(table) - park_frequency(table, dual, 0));
        short_of = std::max(short_of, target_hz(table) - model::Tank(table.mode(dual))
                                                             .frequency(0, table.pump_vmax_v));
    }
    const int reach = static_cast<int>(std::ceil(worst / fine)) + 3;
    c.check("setup", reach <= 255,
            format("code 0 stops %.1f MHz short of the target at the pump's limit; REACH %d "
                   "for a park error of %.1f fine counts; amplitude x%.2f at most",
                   short_of * 1e-6, reach, worst / fine, scale));

    Scenario scenario(table, release_s);
    scenario.write_register(early_s, reach_register, reach);
    for (double t = 10e-6; t < 700e-6; t += 5e-6)
        scenario.read_register(t, status);
    run_to_step(scenario, model::error_step, 0, 700e-6);

    const double error = first_step(scenario, model::error_step, 0, scenario.now());
    const double end = error < 0 ? scenario.now() : error;
    const std::vector<int> expected{0, 1, 2, 3, 4, 5, 1, 2, 3, 4, 5, 1, 2, 3, 4, 5,
                                    1, 2, 3, 4, 5, 7};
    const std::vector<int> steps = step_sequence(scenario, 0, end);
    c.check("two timeouts a mode", steps == expected,
            format("steps %s", sequence_text(steps).c_str()));

    // Windows of each ACQUIRE step
    int windows = 0;
    int late = 0;
    int near = 0;
    int tail = 0;
    int pinned = 0;
    int acquires = 0;
    std::string offsets;
    const std::vector<model::PhaseError> errors = scenario.phase_errors(0);
    const std::vector<model::StepChange>& changes = scenario.steps();
    for (std::size_t k = 0; k + 1 < changes.size(); ++k) {
        if (changes[k].step != model::acquire)
            continue;
        ++acquires;
        const double from = changes[k].time;
        const double to = changes[k + 1].time;
        std::vector<model::CountWindow> inside = windows_between(scenario, from, to);
        inside.erase(std::remove_if(inside.begin(), inside.end(),
                                    [](const model::CountWindow& w) { return w.count < 0; }),
                     inside.end());
        for (std::size_t w = 0; w < inside.size(); ++w) {
            ++windows;
            const bool seen = std::any_of(errors.begin(), errors.end(),
                                          [&](const model::PhaseError& e) {
                                              return e.time >= inside[w].start &&
                                                     e.time <= inside[w].stop &&
                                                     (!e.paired ||
                                                      std::fabs(e.error) > table.late_s);
                                          });
            late += seen;
            if (w + 4 >= inside.size()) {
                ++tail;
                near += std::abs(inside[w].count - 256) <= 1;
            }
        }

        double vctrl = 0;
        for (const model::VctrlSample& sample : scenario.vctrl())
            if (sample.time < to)
                vctrl = sample.time < from ? vctrl : sample.vctrl;
        pinned += std::fabs(vctrl - table.pump_vmax_v) < 0.02;
        const LogicOutputs at = outputs_at(scenario, to - logic_cycle_s);
        const double offset =
            model::Tank(table.mode(at.dual)).frequency(at.code, vctrl) - target_hz(table);
        offsets += format("%s%.3f V %+.1f MHz", offsets.empty() ? "" : ", ", vctrl,
                          offset * 1e-6);
    }
    c.check("late seen", windows > 0 && late == windows,
            format("late condition (phase error beyond late_s) in %d of %d ACQUIRE windows",
                   late, windows));
    c.check("count within one", tail > 0 && near == tail,
            format("%d of the last %d windows of each ACQUIRE count 256 +-1", near, tail));
    c.check("at the pump's limit", acquires == 4 && pinned == acquires,
            format("vctrl and offset at each timeout: %s", offsets.c_str()));

    int reads = 0;
    int locked_reads = 0;
    for (const model::RegisterRead& read : scenario.register_reads())
        if (read.address == status) {
            ++reads;
            locked_reads += read.value & 1;
        }
    c.check("never reads locked", reads > 0 && locked_reads == 0,
            format("%d STATUS reads, %d with lock", reads, locked_reads));

    check_error_held(c, scenario, 0, true);
    check_trims(c, scenario);
}

// RESET DURING THE SEARCH
void reset_in_search(Case& c, const model::Table& table)
{
    Scenario scenario(table, release_s);
    const double search = run_to_step(scenario, model::search, 0, 60e-6);
    if (!c.check("search reached", search >= 0, format("SEARCH at %.2f us", search * 1e6)))
        return;

    const double pulse = search + 8e-6;
    const double width = 200e-9;
    scenario.reset_pulse(pulse, width);
    scenario.run_until(pulse + width + lock_run_s);

    const int during = step_at(scenario, pulse - logic_cycle_s);
    const int windows_before = static_cast<int>(windows_between(scenario, search, pulse).size());
    c.check("pulse in SEARCH", during == model::search,
            format("step %d when reset falls, %d trial windows opened before it", during,
                   windows_before));

    const double release = pulse + width;
    check_settle(c, scenario, table, release);
    std::vector<model::CountWindow> after = windows_between(scenario, release, scenario.now());
    const int first_code = after.empty() ? -1 : code_during(scenario, after.front());
    c.check("search starts over", first_code == 32,
            format("first trial after the release at code %d", first_code));
    check_coarse_trim(c, scenario, table, true, release);
    check_locked(c, scenario, table, release, {true, false, 0, cold_steps});
    check_trims(c, scenario);
}

// TAP VALID ONLY ON A SETTLED RAIL (R2-1)
void check_first_count(Case& c, const Scenario& scenario, const model::Table& table, bool dual)
{
    const std::vector<model::CountWindow>& windows = scenario.count_windows();
    const int count = windows.empty() ? -1 : windows[0].count;
    const double exact = count_of(table, park_frequency(table, dual, 32), 256);
    c.check("first count at full rate", std::fabs(count - exact) <= 1,
            format("count %d at code 32, expected %.2f +-1", count, exact));
}

model::Table slow_rail(const model::Table& base)
{
    model::Table table = base;
    table.rail_settle_s = 1.5 * 128 * logic_cycle_s;
    return table;
}

void rail_default(Case& c, const model::Table& table)
{
    Scenario scenario(table, release_s);
    scenario.run_until(20e-6);
    check_settle(c, scenario, table, 0);
    check_first_count(c, scenario, table, true);
}

void rail_long_wait(Case& c, const model::Table& base)
{
    const model::Table table = slow_rail(base);
    Scenario scenario(table, release_s);
    scenario.write_register(early_s, settle_wait_register, 0xff);
    scenario.run_until(lock_run_s);
    check_settle(c, scenario, table, 0);
    check_first_count(c, scenario, table, true);
    check_locked(c, scenario, table, 0, {true, false, 0, cold_steps});
    check_trims(c, scenario);
}

// With SETTLE_WAIT too short the rail takes rail_slow_settle_s and TAP counts half until then
void rail_short_wait(Case& c, const model::Table& base)
{
    const model::Table table = slow_rail(base);
    Scenario scenario(table, release_s);
    scenario.run_until(300e-6);
    check_settle(c, scenario, table, 0, false);

    std::string wrong;
    for (const model::OutputChange& change : scenario.outputs())
        if (change.outputs.lock &&
            !code_rule(table, change.outputs.dual).accepts(change.outputs.code) && wrong.empty())
            wrong = format("; lock at %.2f us at %s code %d", change.time * 1e6,
                           change.outputs.dual ? "dual" : "single", change.outputs.code);

    const LogicOutputs end = scenario.current_outputs();
    const CodeRule rule = code_rule(table, end.dual);
    const bool right = end.lock && rule.accepts(end.code);
    const bool reported = end.cal_error && scenario.step() == model::error_step;
    const std::vector<model::CountWindow>& windows = scenario.count_windows();
    c.check("no lock at a wrong code", wrong.empty() && (right || reported),
            format("%s; first trial counts %d; steps %s%s",
                   right      ? format("ends locked in %s core, %s", end.dual ? "dual" : "single",
                                       rule.describe(end.code).c_str())
                                    .c_str()
                   : reported ? "ends in ERROR"
                              : format("ends in step %d unlocked", scenario.step()).c_str(),
                   windows.empty() ? -1 : windows[0].count,
                   sequence_text(step_sequence(scenario, 0, scenario.now())).c_str(),
                   wrong.c_str()));
    check_trims(c, scenario);
}

// FIRST TRIAL ABOVE THE DIVIDERS' LIMIT (R2-3)
// The 4.0 GHz code is the lowest above 32 that leaves 40 MHz between the top of its varactor
// range and code 32, and div_max_hz lies halfway across that gap.
void divider_limit(Case& c, const model::Table& base)
{
    model::Table table;
    int code = 33;
    double first = 0;
    double lock_top = 0;
    for (; code < 64; ++code) {
        table = base;
        place(table, true, code, table.park_v, target_hz(table) + 4e6);
        first = park_frequency(table, true, 32);
        lock_top = model::Tank(table.dual).frequency(code, table.pump_vmax_v);
        if (first - lock_top >= 40e6)
            break;
    }
    table.div_max_hz = 0.5 * (lock_top + first);
    const double scale = code < 64 ? ensure_trips(table, true, {32, code}) : 1;
    c.check("setup", code < 64,
            format("code %d at +4.0 MHz reaches %.4f GHz, code 32 at %.4f GHz, div_max_hz "
                   "%.4f GHz, amplitude x%.2f",
                   code, lock_top * 1e-9, first * 1e-9, table.div_max_hz * 1e-9, scale));

    Scenario scenario(table, release_s);
    scenario.run_until(lock_run_s);
    const std::vector<model::CountWindow>& windows = scenario.count_windows();
    const int count = windows.empty() ? -1 : windows[0].count;
    const int next = windows.size() < 2 ? -1 : code_during(scenario, windows[1]);
    c.check("first trial invalid, kept", count >= 0 && count < 128 && next == 48,
            format("code 32 counts %d, next trial at code %d", count, next));
    check_locked(c, scenario, table, 0, {true, false, 0, cold_steps});
    check_trims(c, scenario);
}

// ONE COUNT EITHER SIDE OF EACH SEARCH DECISION (DR-2)
// The trial code of BIT nearest NATURAL. Bit 0's trial below the target goes to code 1. Any
// other odd code has an earlier trial just below it, which then counts within a tenth of a count
// of the target and may turn the search away before bit 0 is tried.
int decision_code(int bit, int natural, bool above)
{
    if (bit == 0 && !above)
        return 1;
    int best = -1;
    for (int prefix = 0; prefix < 64; prefix += 2 << bit) {
        const int code = prefix | (1 << bit);
        if (best < 0 || std::abs(code - natural) < std::abs(best - natural))
            best = code;
    }
    return best;
}

void search_decision(Case& c, const model::Table& base, int bit, bool above)
{
    model::Table table = base;
    const int natural = code_rule(table, true).nearest;
    const int trial = decision_code(bit, natural, above);
    const double wanted = target_hz(table) * (256.0 + (above ? 1 : -1)) / 256;
    place(table, true, trial, table.park_v, wanted);
    const int right = code_rule(table, true).nearest;
    const double scale = ensure_trips(table, true, {32, trial, right});
    c.check("setup", right >= 0,
            format("trial code %d at %.4f GHz, right code %d, amplitude x%.2f", trial,
                   wanted * 1e-9, right, scale));

    Scenario scenario(table, release_s);
    scenario.run_until(lock_run_s);

    const double search = first_step(scenario, model::search, 0, scenario.now());
    const double fine = first_step(scenario, model::fine, 0, scenario.now());
    const std::vector<model::CountWindow> trials = windows_between(scenario, search, fine);
    const std::size_t index = static_cast<std::size_t>(5 - bit);
    const std::vector<model::CountWindow> after = windows_between(scenario, fine, 1);
    const bool counted = search >= 0 && fine >= 0 && trials.size() == 6 && !after.empty() &&
                         code_during(scenario, trials[index]) == trial;
    c.check("trial counted", counted,
            format("%zu trials, trial %zu at code %d, wanted code %d at %.4f GHz",
                   trials.size(), index + 1,
                   trials.size() == 6 ? code_during(scenario, trials[index]) : -1, trial,
                   wanted * 1e-9));
    if (counted) {
        const int count = trials[index].count;
        const double exact = count_of(table, wanted, 256);
        c.check("trial count", std::fabs(count - exact) <= 1,
                format("count %d, exact %.2f", count, exact));

        const model::CountWindow& next = bit > 0 ? trials[index + 1] : after.front();
        const bool kept = ((code_during(scenario, next) >> bit) & 1) != 0;
        c.check("decision follows count", kept == (count > 256 || count < 128),
                format("count %d, bit %d %s", count, bit, kept ? "kept" : "cleared"));
    }

    check_locked(c, scenario, table, 0, {true, false, 0, cold_steps});
    check_trims(c, scenario);
}

// TEMPERATURE RAMPS AFTER LOCK
void drift_within(Case& c, const model::Table& table)
{
    Scenario scenario(table, release_s);
    scenario.run_until(lock_run_s);
    require_locked(c, scenario);

    const LogicOutputs before = scenario.current_outputs();
    const double vctrl = scenario.vctrl_now();
    const double drift = -0.6 * headroom_up(scenario, table);
    const double start = scenario.now();
    const double span = 100e-6;
    scenario.temperature_ramp(start, drift / span);
    scenario.temperature_ramp(start + span, -drift / span);
    scenario.run_until(start + span + 40e-6);

    const std::vector<int> steps = step_sequence(scenario, start, scenario.now());
    const double drop = first_output(scenario, start, scenario.now(),
                                     [](const LogicOutputs& o) { return !o.lock; });
    c.check("lock held", drop < 0 && steps == std::vector<int>{model::locked} &&
                             scenario.current_outputs().code == before.code,
            format("drift %+.1f MHz over %.0f us; steps %s; code %d", drift * 1e-6, span * 1e6,
                   sequence_text(steps).c_str(), scenario.current_outputs().code));

    const model::Tank tank(table.mode(before.dual));
    double expected = 0;
    const bool found = tank.vctrl_for(before.code, tank.frequency(before.code, vctrl) - drift,
                                      vctrl, table.pump_vmax_v, expected);
    c.check("vctrl follows", found && std::fabs(scenario.vctrl_now() - expected) < 0.02,
            format("vctrl %.3f V to %.3f V, the table gives %.3f V", vctrl,
                   scenario.vctrl_now(), expected));

    const PhaseSummary phase = phase_summary(scenario, scenario.now() - 1e-6);
    c.check("phase error", phase.edges > 100 && phase.unpaired == 0 && phase.worst_s < 10e-12,
            format("worst %.2f ps over the last %d ref edges", phase.worst_s * 1e12,
                   phase.edges));
}

void drift_beyond(Case& c, const model::Table& table)
{
    Scenario scenario(table, release_s);
    scenario.run_until(lock_run_s);
    require_locked(c, scenario);

    const LogicOutputs before = scenario.current_outputs();
    const double drift = -(headroom_up(scenario, table) + 40e6);
    const double start = scenario.now();
    const double span = 20e-6;
    scenario.temperature_ramp(start, drift / span);
    scenario.temperature_ramp(start + span, -drift / span);
    scenario.run_until(start + span + 200e-6);

    const double drop = first_output(scenario, start, scenario.now(),
                                     [](const LogicOutputs& o) { return !o.lock; });
    c.check("lock drops", drop >= 0,
            format("drift %+.1f MHz over %.0f us, 40 MHz beyond the pump's high limit; lock "
                   "low %.2f us after the ramp began",
                   drift * 1e-6, span * 1e6, (drop - start) * 1e6));
    check_locked(c, scenario, table, start, {before.dual, false, drift, relock_steps});
    c.check("new code", scenario.current_outputs().code != before.code,
            format("code %d before the drift, %d after", before.code,
                   scenario.current_outputs().code));
    check_trims(c, scenario);
}

}  // namespace

int main(int argc, char** argv)
{
    std::vector<std::pair<std::string, std::string>> corners;
    std::string base;
    for (int k = 1; k < argc; ++k) {
        const std::string word = argv[k];
        const std::size_t equals = word.find('=');
        if (word == "--base" && k + 1 < argc) {
            base = argv[++k];
        } else if (equals != std::string::npos && equals > 0) {
            corners.emplace_back(word.substr(0, equals), word.substr(equals + 1));
        } else {
            base.clear();
            break;
        }
    }
    if (base.empty()) {
        std::fputs("usage: logic_bench [CORNER=TABLE ...] --base TABLE\n", stderr);
        return 2;
    }

    Report report;

    // COLD LOCK AT EACH CORNER
    for (const auto& [corner, path] : corners)
        for (bool single : {false, true})
            run_case(report, (single ? "cold_single_" : "cold_dual_") + corner,
                     [&](Case& c) { cold_lock(c, model::read_table(path), single); });

    // CASES ON THE BASE TABLE
    const auto on_base = [&](const std::string& name, void (*body)(Case&, const model::Table&)) {
        run_case(report, name, [&](Case& c) { body(c, model::read_table(base)); });
    };
    on_base("fail_amplitude", no_amplitude);
    on_base("fail_reach", out_of_reach);
    on_base("forced_dual", forced_dual);
    on_base("forced_dual_fails", forced_dual_fails);
    relocks(report, base);
    on_base("step_beyond_reach", frequency_step);
    on_base("held_off_r2_2", held_off);
    on_base("reset_in_search", reset_in_search);
    on_base("rail_default_r2_1", rail_default);
    on_base("rail_long_wait_r2_1", rail_long_wait);
    on_base("rail_short_wait_r2_1", rail_short_wait);
    on_base("first_trial_r2_3", divider_limit);
    for (int bit = 5; bit >= 0; --bit)
        for (bool above : {true, false})
            run_case(report, format("dr2_bit%d_%s", bit, above ? "above" : "below"),
                     [&](Case& c) { search_decision(c, model::read_table(base), bit, above); });
    on_base("drift_within", drift_within);
    on_base("drift_beyond", drift_beyond);

    std::fprintf(stderr, "logic bench: %d checks, %d failed\n", report.checks(),
                 report.failures());
    std::printf("failures = %d\n", report.failures());
    return 0;
}
