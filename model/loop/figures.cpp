#include "figures.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace aboc::model {

namespace {

const double settle_s = 20e-6;  // held-control runs settle in lock before anything is applied

bool holding(int step)
{
    return step == acquire || step == locked;
}

std::string step_name(int step)
{
    static const char* names[] = {"RESET",      "COARSE_TRIM", "SEARCH", "FINE",
                                  "FINAL_TRIM", "ACQUIRE",     "LOCKED", "ERROR"};
    return step >= 0 && step < 8 ? names[step] : "step " + std::to_string(step);
}

Calibration calibration(const Engine& engine)
{
    const LogicOutputs& out = engine.controls();
    Calibration found;
    found.found = out.lock && engine.step() == locked;
    found.controls = {out.code, out.trim, out.isel, out.dual};
    return found;
}

}  // namespace

// LOCK INSTANT
LockInstant lock_instant(const std::vector<PhaseError>& errors,
                         const std::vector<StepChange>& steps, bool lock_at_end, double from,
                         double limit)
{
    std::size_t first_good = errors.size();
    while (first_good > 0 && errors[first_good - 1].paired &&
           std::fabs(errors[first_good - 1].error) < limit)
        --first_good;
    if (first_good == errors.size())
        return {false, from, 0, "the phase error at the last ref edge is not under the limit"};
    if (!lock_at_end)
        return {false, from, 0, "lock is not asserted at the end of the run"};

    double instant = first_good == 0 ? from : errors[first_good].time;
    for (std::size_t i = 1; i < steps.size(); ++i)
        if (steps[i].time >= from && holding(steps[i - 1].step) && !holding(steps[i].step))
            instant = std::max(instant, steps[i].time);
    return {true, from, instant, ""};
}

// SEQUENCE
SequenceFigures run_sequence(const Table& table, double run_s)
{
    const double release = 10 / table.ref_hz;
    SequenceFigures figures;
    figures.run_s = run_s;
    Engine engine(table, release);

    const auto instant = [&](double from) {
        LockInstant result = lock_instant(engine.phase_errors(from), engine.trace().steps,
                                          engine.controls().lock, from);
        if (!result.met)
            result.reason += ", sequencer in " + step_name(engine.step());
        return result;
    };

    engine.run_until(release + run_s);
    figures.cold = instant(release);
    const Calibration first = calibration(engine);
    if (first.found)
        (first.controls.dual ? figures.dual : figures.single) = first;

    const auto relock = [&](int mode_force, bool from_dual, LockInstant& result,
                            Calibration& calibrated) {
        const Calibration before = calibration(engine);
        const double write = engine.now();
        engine.write_register(write, 0x0, mode_force);
        engine.run_until(write + run_s);
        result = instant(write);
        if (!before.found || before.controls.dual != from_dual)
            result = {false, write, 0,
                      std::string("the loop was not locked ") +
                          (from_dual ? "dual-core" : "single-core") + " before the write"};
        const Calibration after = calibration(engine);
        if (after.found && after.controls.dual == !from_dual)
            calibrated = after;
    };

    relock(2, true, figures.relock_single, figures.single);
    relock(1, false, figures.relock_dual, figures.dual);
    return figures;
}

// BANDWIDTH AND MARGIN
LoopValues loop_values(const Table& table, int isel, double kvco)
{
    LoopValues loop;
    loop.icp = 0.5 * (table.icp_up_a[isel] + table.icp_dn_a[isel]);
    loop.kvco = kvco;
    loop.ratio = table.ratio;
    loop.r = table.filter_r_ohm;
    loop.c1 = table.filter_c1_f;
    loop.cp = table.filter_c2_f + table.cvctrl_f;
    loop.delay = 0.5 / table.ref_hz;
    return loop;
}

LoopFigures loop_figures(const Table& table, const HeldControls& controls)
{
    const Tank tank(table.mode(controls.dual));
    LoopFigures figures{};
    figures.window = kvco_window(table, tank, controls.code);
    if (!(figures.window.kvco_low > 0 && figures.window.kvco_high > 0))
        throw std::runtime_error("Kvco is not positive at an end of the lock window");
    figures.low = margins(loop_values(table, controls.isel, figures.window.kvco_low));
    figures.high = margins(loop_values(table, controls.isel, figures.window.kvco_high));
    const std::vector<double> bandwidths = {figures.low.bandwidth_hz, figures.high.bandwidth_hz};
    const std::vector<double> phase_margins = {figures.low.phase_margin_deg,
                                               figures.high.phase_margin_deg};
    figures.bandwidth_hz = bandwidths[nearest_bound(bandwidths)];
    figures.phase_margin_deg = phase_margins[least(phase_margins)];
    return figures;
}

// SUPPLY TONE
ToneResult tone_response(const Table& table, const HeldControls& controls, double tone_hz,
                         double amplitude_v)
{
    const int most_blocks = 64;
    const double output_period = 4 / (table.ratio * table.ref_hz);
    const double tone_period = 1 / tone_hz;
    const double block = tone_period * std::max(1.0, std::ceil(1e-6 / tone_period));

    Engine engine(table, controls);
    engine.run_until(settle_s);
    const double start = engine.now();
    engine.record_output_edges(true);
    engine.supply_tone(start, amplitude_v, tone_hz);

    double last_low = 0;
    double last_high = 0;
    for (int b = 0; b < most_blocks; ++b) {
        const double end = start + (b + 1) * block;
        engine.run_until(end);
        std::vector<OutputEdge>& edges = engine.trace().output_edges;
        double low = std::numeric_limits<double>::infinity();
        double high = -low;
        for (const OutputEdge& edge : edges) {
            if (edge.time < end - block || edge.time >= end)
                continue;
            const double error = edge.time - static_cast<double>(edge.index) * output_period;
            low = std::min(low, error);
            high = std::max(high, error);
        }
        edges.erase(std::remove_if(edges.begin(), edges.end(),
                                   [&](const OutputEdge& edge) { return edge.time < end; }),
                    edges.end());
        if (!(high >= low))
            throw std::runtime_error("no output edge in a tone block");

        const double tolerance = 0.01e-12 + 0.005 * (high - low);
        if (b > 0 && std::fabs(high - last_high) <= tolerance &&
            std::fabs(low - last_low) <= tolerance)
            return {tone_hz, high - low, b + 1};
        last_low = low;
        last_high = high;
    }
    throw std::runtime_error("the response to a " + std::to_string(tone_hz) +
                             " Hz tone is not periodic after " + std::to_string(most_blocks) +
                             " blocks");
}

std::size_t worst_tone(const std::vector<ToneResult>& results)
{
    std::vector<double> pp;
    for (const ToneResult& result : results)
        pp.push_back(result.pp_s);
    return largest(pp);
}

// PHASE STEP
StepResponse phase_step(const Table& table, const HeldControls& controls, double step_s,
                        double run_s)
{
    Engine engine(table, controls);
    engine.run_until(settle_s);

    StepResponse response{};
    const std::vector<PhaseError> settled = engine.phase_errors(settle_s - 1e-6);
    if (settled.empty())
        throw std::runtime_error("no phase error before the step");
    for (const PhaseError& error : settled)
        response.static_error_s += error.error / static_cast<double>(settled.size());

    const double step_time = engine.next_reference_edge();
    engine.delay_reference(engine.now(), step_s);
    engine.run_until(step_time + run_s);
    for (PhaseError error : engine.phase_errors(step_time)) {
        error.time -= step_time;
        response.trajectory.push_back(error);
    }
    step_figures(response, step_s);
    return response;
}

void step_figures(StepResponse& response, double step_s)
{
    const std::vector<PhaseError>& points = response.trajectory;
    double peak = 0;
    response.zero_cross_s = -1;
    for (std::size_t k = 0; k < points.size(); ++k) {
        if (!points[k].paired)
            throw std::runtime_error("the phase-step trajectory lost its fb edge");
        const double deviation = points[k].error - response.static_error_s;
        peak = std::max(peak, deviation);
        if (response.zero_cross_s < 0 && k > 0 && deviation >= 0) {
            const double before = points[k - 1].error - response.static_error_s;
            response.zero_cross_s =
                points[k - 1].time +
                (0 - before) / (deviation - before) * (points[k].time - points[k - 1].time);
        }
    }
    if (response.zero_cross_s < 0)
        throw std::runtime_error("the phase-step trajectory never crosses its static error");
    response.overshoot_pct = 100 * peak / step_s;
}

}  // namespace aboc::model
