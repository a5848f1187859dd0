#include "engine.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace aboc::model {

// LOOKUPS
double at_tone(const std::vector<double>& tone_hz, const std::vector<double>& values,
               double frequency)
{
    if (frequency <= tone_hz.front())
        return values.front();
    if (frequency >= tone_hz.back())
        return values.back();
    const std::size_t i =
        static_cast<std::size_t>(std::upper_bound(tone_hz.begin(), tone_hz.end(), frequency) -
                                 tone_hz.begin()) -
        1;
    const double share = std::log(frequency / tone_hz[i]) / std::log(tone_hz[i + 1] / tone_hz[i]);
    return values[i] + share * (values[i + 1] - values[i]);
}

std::vector<PhaseError> phase_errors(const std::vector<double>& ref_edges,
                                     const std::vector<double>& fb_edges, double ref_period,
                                     double from, double end)
{
    std::vector<PhaseError> errors;
    for (double edge : ref_edges) {
        if (edge < from || edge > end - 0.5 * ref_period)
            continue;
        const auto after = std::lower_bound(fb_edges.begin(), fb_edges.end(), edge);
        double error = std::numeric_limits<double>::infinity();
        if (after != fb_edges.end())
            error = *after - edge;
        if (after != fb_edges.begin() && edge - *(after - 1) < std::fabs(error))
            error = *(after - 1) - edge;
        const bool paired = std::fabs(error) <= 0.5 * ref_period;
        errors.push_back({edge, paired ? error : 0.5 * ref_period, paired});
    }
    return errors;
}

// CONSTRUCTION
namespace {

const Table& checked(const Table& table)
{
    check_table(table);
    return table;
}

}  // namespace

Engine::Engine(const Table& table)
    : table_(checked(table)),
      dual_tank_(table.dual),
      single_tank_(table.step_only ? std::nullopt : std::optional<Tank>(Tank(table.single))),
      filter_values_(FilterValues::from(table)),
      ref_period_(1 / table.ref_hz),
      boundary_unit_(table.ratio)
{
    if (filter_values_.cp <= 0)
        throw std::invalid_argument(table.source + ": the event simulation needs C2 + cvctrl > 0");
    next_ref_rise_ = ref_period_;
    schedule(Kind::ref_rise, next_ref_rise_, 0, 0, 0, ref_generation_);
}

Engine::Engine(const Table& table, double release) : Engine(table)
{
    logic_ = std::make_unique<LogicPort>();
    filter_ = {table.park_v, table.park_v};
    inputs_.rst_n = false;
    logic_->evaluate(inputs_);
    observe_logic();
    schedule(Kind::reset_release, release);
}

Engine::Engine(const Table& table, const HeldControls& held) : Engine(table)
{
    if (table.step_only && (!held.dual || held.code != table.dual.ref_code))
        throw std::invalid_argument(table.source + ": a table for the phase step holds the " +
                                    "dual-core tuning at ref_code " +
                                    std::to_string(table.dual.ref_code) + " alone");
    LogicOutputs controls;
    controls.bias_en = true;
    controls.settle = false;
    controls.park = false;
    controls.cp_en = true;
    controls.isel = held.isel;
    controls.trim = held.trim;
    controls.code = held.code;
    controls.dual = held.dual;
    controls.lock = true;
    controls_ = controls;
    rail_start_ = -table.rail_slow_settle_s;
    step_ = locked;

    const double target = table.ratio * table.ref_hz;
    double vctrl = 0;
    if (!tank().vctrl_for(held.code, target, table.park_v, table.pump_vmax_v, vctrl) &&
        !tank().vctrl_for(held.code, target, table.park_v, table.pump_vmin_v, vctrl))
        throw std::runtime_error("code " + std::to_string(held.code) +
                                 " cannot reach ratio * ref_hz within the pump's compliance");
    filter_ = {vctrl, vctrl};

    // first fb crossing one latency ahead of the first ref edge
    phase_ = table.ratio - target * (ref_period_ - fb_latency_);
    set_boundary_unit(boundary_unit_);
}

Engine::~Engine() = default;

const Tank& Engine::tank() const
{
    if (controls_.dual)
        return dual_tank_;
    if (!single_tank_)
        throw std::runtime_error(table_.source + ": the table holds no single-core tuning");
    return *single_tank_;
}

void Engine::schedule(Kind kind, double time, double a, double b, int address, int value)
{
    if (time < now_)
        throw std::invalid_argument("an event was scheduled in the past");
    events_.push({time, order_++, kind, a, b, address, value});
}

// SCENARIO
void Engine::write_register(double time, int address, int value)
{
    schedule(Kind::register_access, time, 1, 0, address, value);
}

void Engine::read_register(double time, int address)
{
    schedule(Kind::register_access, time, 0, 0, address, 0);
}

void Engine::reset_pulse(double time, double width)
{
    schedule(Kind::reset_assert, time);
    schedule(Kind::reset_release, time + width);
}

void Engine::frequency_step(double time, double hz)
{
    schedule(Kind::frequency_step, time, hz);
}

void Engine::frequency_drift(double time, double hz_per_s)
{
    schedule(Kind::frequency_drift, time, hz_per_s);
}

void Engine::supply_tone(double time, double amplitude_v, double tone_hz)
{
    schedule(Kind::supply_tone, time, amplitude_v, tone_hz);
}

void Engine::delay_reference(double time, double delay)
{
    if (delay <= -0.5 * ref_period_)
        throw std::invalid_argument("a reference delay must exceed minus half a period");
    schedule(Kind::reference_delay, time, delay);
}

void Engine::record_output_edges(bool on)
{
    set_boundary_unit(on ? 4 : table_.ratio);
}

void Engine::set_boundary_unit(int unit)
{
    boundary_unit_ = unit;
    next_boundary_ = static_cast<long long>(std::floor(phase_ / unit)) + 1;
}

double Engine::frequency() const
{
    return tank().frequency(controls_.code, filter_.vctrl) +
           offsets_.frequency(now_, controls_.dual);
}

std::vector<PhaseError> Engine::phase_errors(double from) const
{
    return model::phase_errors(trace_.ref_edges, trace_.fb_edges, ref_period_, from, now_);
}

// RUN
void Engine::run_until(double time)
{
    for (;;) {
        const double next = events_.empty() ? time : std::min(time, events_.top().time);
        advance_to(next);
        if (!events_.empty() && events_.top().time <= now_) {
            const Event event = events_.top();
            events_.pop();
            handle(event);
            continue;
        }
        if (now_ >= time)
            return;
    }
}

void Engine::handle(const Event& event)
{
    switch (event.kind) {
    case Kind::ref_rise:
        if (event.value == ref_generation_)
            reference_edge();
        return;

    case Kind::ref_fall:
        inputs_.ref_clk = false;
        if (logic_)
            evaluate_logic();
        return;

    case Kind::fb_rise:
        fb_edge();
        return;

    case Kind::pfd_reset:
        up_ = false;
        dn_ = false;
        resetting_ = false;
        // the pump's charge at equal phase beyond its current mismatch, as a step on vctrl
        if (controls_.cp_en && !controls_.park)
            filter_.vctrl += table_.pump_q_zero_c / filter_values_.cp;
        return;

    case Kind::late_ref:
        late_up_ = up_;
        return;

    case Kind::late_fb:
        late_dn_ = dn_;
        return;

    case Kind::reset_assert:
    case Kind::reset_release:
        if (!logic_)
            throw std::logic_error("a reset pulse needs the logic");
        inputs_.rst_n = event.kind == Kind::reset_release;
        evaluate_logic();
        return;

    case Kind::register_access:
        if (!logic_)
            throw std::logic_error("a register access needs the logic");
        accesses_.push_back({event.a != 0, event.address, event.value});
        return;

    case Kind::frequency_step:
        offsets_.add_step(now_, event.a);
        return;

    case Kind::frequency_drift:
        offsets_.add_drift(now_, event.a);
        return;

    case Kind::supply_tone:
        offsets_.start_tone(now_, event.a, event.b,
                            at_tone(table_.tone_hz, table_.dual.push_hz_v, event.b),
                            at_tone(table_.tone_hz, table_.single.push_hz_v, event.b));
        tone_rail_gain_ = at_tone(table_.tone_hz, table_.rail_gain, event.b);
        return;

    case Kind::reference_delay:
        next_ref_rise_ += event.a;
        ++ref_generation_;
        schedule(Kind::ref_rise, next_ref_rise_, 0, 0, 0, ref_generation_);
        return;
    }
}

// PFD
void Engine::reference_edge()
{
    inputs_.ref_clk = true;
    if (logic_)
        evaluate_logic();
    trace_.ref_edges.push_back(now_);
    trace_.vctrl.push_back({now_, filter_.vctrl});
    if (!resetting_) {
        up_ = true;
        if (dn_)
            start_pfd_reset();
    }
    schedule(Kind::late_ref, now_ + table_.late_s);
    schedule(Kind::ref_fall, now_ + 0.5 * ref_period_);
    next_ref_rise_ = now_ + ref_period_;
    schedule(Kind::ref_rise, next_ref_rise_, 0, 0, 0, ref_generation_);
}

void Engine::fb_edge()
{
    trace_.fb_edges.push_back(now_);
    if (!resetting_) {
        dn_ = true;
        if (up_)
            start_pfd_reset();
    }
    schedule(Kind::late_fb, now_ + table_.late_s);
}

void Engine::start_pfd_reset()
{
    resetting_ = true;
    schedule(Kind::pfd_reset, now_ + table_.pfd_reset_s);
}

// FILTER AND OSCILLATOR BETWEEN EVENTS
void Engine::advance_to(double end)
{
    while (now_ < end) {
        const Drive drive = pump_drive();
        const FilterSegment path = segment(drive);

        double span = end - now_;
        bool at_limit = false;
        for (double level : drive.limits)
            for (double t : path.vctrl().crossings(level, span))
                if (t < span) {
                    span = t;
                    at_limit = true;
                }

        const PhasePath phase(tank(), controls_.code, controls_.dual, path.vctrl(), offsets_,
                              now_);
        const double target = static_cast<double>(next_boundary_) * boundary_unit_ - phase_;
        const double advance = phase.cycles(span);
        if (advance >= target) {
            const double t = phase.time_of(target, span);
            filter_ = path.state(t);
            now_ += t;
            phase_ = static_cast<double>(next_boundary_) * boundary_unit_;
            oscillator_edge(next_boundary_++);
            return;  // the edge may have scheduled an event before END
        }
        filter_ = path.state(span);
        phase_ += advance;
        now_ = at_limit ? now_ + span : end;
    }
}

// The up source stops above pump_vmax_v and the dn sink below pump_vmin_v. At a limit, when the
// source would push vctrl over it and vctrl would fall back without it, vctrl is held there.
Engine::Drive Engine::pump_drive() const
{
    Drive drive;
    if (controls_.park) {
        drive.kind = Drive::park;
        return drive;
    }
    if (!controls_.cp_en)
        return drive;

    const double tolerance = 1e-9;
    const double v = filter_.vctrl;
    const double into_r = (v - filter_.vc1) / filter_values_.r;
    const double up = up_ ? table_.icp_up_a[controls_.isel] : 0.0;
    const double dn = dn_ ? table_.icp_dn_a[controls_.isel] : 0.0;

    bool up_on = true;
    if (up > 0) {
        drive.limits.push_back(table_.pump_vmax_v);
        if (v > table_.pump_vmax_v + tolerance) {
            up_on = false;
        } else if (v >= table_.pump_vmax_v - tolerance) {
            const bool rises_with = up - dn - into_r > 0;
            const bool falls_without = -dn - into_r < 0;
            if (rises_with && falls_without) {
                drive.kind = Drive::pin;
                drive.level = table_.pump_vmax_v;
                drive.limits.clear();
                return drive;
            }
            up_on = !rises_with;
        }
    }

    bool dn_on = true;
    if (dn > 0) {
        drive.limits.push_back(table_.pump_vmin_v);
        if (v < table_.pump_vmin_v - tolerance) {
            dn_on = false;
        } else if (v <= table_.pump_vmin_v + tolerance) {
            const bool falls_with = up - dn - into_r < 0;
            const bool rises_without = up - into_r > 0;
            if (falls_with && rises_without) {
                drive.kind = Drive::pin;
                drive.level = table_.pump_vmin_v;
                drive.limits.clear();
                return drive;
            }
            dn_on = !falls_with;
        }
    }

    drive.current = (up_on ? up : 0.0) - (dn_on ? dn : 0.0);
    return drive;
}

FilterSegment Engine::segment(const Drive& drive) const
{
    switch (drive.kind) {
    case Drive::park:
        return FilterSegment::parked(filter_values_, filter_);
    case Drive::pin:
        return FilterSegment::pinned(filter_values_, filter_, drive.level);
    case Drive::pump:
        break;
    }
    return FilterSegment::pumped(filter_values_, filter_, drive.current);
}

double Engine::supply_shift(double per_v_vddclk, double per_v_vdd) const
{
    return (per_v_vddclk * tone_rail_gain_ + per_v_vdd) * offsets_.supply(now_);
}

// Each multiple of 4 cycles is an output edge, each multiple of ratio an fb edge and a TAP
// toggle. The chain misses both while the oscillator runs above div_max_hz.
void Engine::oscillator_edge(long long index)
{
    if (!controls_.bias_en)
        return;
    const long long cycles = index * boundary_unit_;
    if (boundary_unit_ == 4)
        trace_.output_edges.push_back(
            {index, now_ + supply_shift(table_.out_delay_vddclk_s_v, table_.out_delay_vdd_s_v)});
    if (cycles % table_.ratio != 0 || frequency() > table_.div_max_hz)
        return;

    // The fb path's own delay is left out and a fixed 100 ps stands in for it, so a change
    // with the supply can move an fb edge either way without an event in the past.
    const double shift = supply_shift(table_.fb_delay_vddclk_s_v, table_.fb_delay_vdd_s_v);
    if (std::fabs(shift) >= fb_latency_)
        throw std::runtime_error("fb delay change of " + std::to_string(shift * 1e12) +
                                 " ps is beyond the model's 100 ps fb latency");
    schedule(Kind::fb_rise, now_ + fb_latency_ + shift);

    // On the unsettled vddclk rail the TAP stage misses every other edge, so TAP runs at half
    // its rate and its counts read low.
    if (!rail_settled() && unsettled_candidates_++ % 2 == 1)
        return;
    tap_ = !tap_;
    inputs_.tap = tap_;
    if (logic_)
        evaluate_logic();
}

double Engine::amplitude() const
{
    return tank().amplitude(controls_.code, controls_.trim, filter_.vctrl);
}

// From bias_en the rail settles in rail_settle_s when settle stays high that long, else in
// rail_slow_settle_s.
bool Engine::rail_settled() const
{
    if (!controls_.bias_en)
        return false;
    const double since = now_ - rail_start_;
    return since >= table_.rail_slow_settle_s || (!rail_slow_ && since >= table_.rail_settle_s);
}

// LOGIC
void Engine::evaluate_logic()
{
    inputs_.amp_hi = amplitude() > table_.amp_trip_v;
    inputs_.late = late_up_ || late_dn_;
    const bool clock_before = logic_->clk_logic();
    logic_->evaluate(inputs_);
    if (!clock_before && logic_->clk_logic())
        serve_register_port();
    observe_logic();
}

// Port inputs change just after a clk_logic edge and are taken at the next one; reg_rdata is
// registered, so a read is valid one edge after its address.
void Engine::serve_register_port()
{
    if (port_ == Port::writing) {
        inputs_.reg_we = false;
    } else if (port_ == Port::reading) {
        trace_.reads.push_back({now_, current_access_.address, logic_->reg_rdata()});
    }
    port_ = Port::idle;

    if (!accesses_.empty()) {
        current_access_ = accesses_.front();
        accesses_.pop_front();
        port_ = current_access_.write ? Port::writing : Port::reading;
        inputs_.reg_we = current_access_.write;
        inputs_.reg_addr = current_access_.address;
        inputs_.reg_wdata = current_access_.value;
    }
    logic_->evaluate(inputs_);
}

void Engine::observe_logic()
{
    const LogicOutputs next = logic_->outputs();
    if (trace_.outputs.empty() || next != controls_) {
        trace_.outputs.push_back({now_, next});
        apply_controls(next);
    }

    const int step = logic_->step();
    if (trace_.steps.empty() || step != step_) {
        trace_.steps.push_back({now_, step});
        step_ = step;
    }

    const bool counting = logic_->count_enable();
    if (counting && !count_enable_)
        trace_.windows.push_back({now_});
    if (!counting && count_enable_ && !trace_.windows.empty())
        trace_.windows.back().stop = now_;
    count_enable_ = counting;

    const bool done = logic_->window_done();
    if (done && !window_done_ && !trace_.windows.empty())
        trace_.windows.back().count = logic_->window_count();
    window_done_ = done;
}

void Engine::apply_controls(const LogicOutputs& next)
{
    if (next.bias_en && !controls_.bias_en) {
        rail_start_ = now_;
        rail_slow_ = !next.settle;
        unsettled_candidates_ = 0;
    }
    if (next.bias_en && controls_.settle && !next.settle &&
        now_ - rail_start_ < table_.rail_settle_s)
        rail_slow_ = true;
    controls_ = next;
}

}  // namespace aboc::model
