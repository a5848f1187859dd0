#pragma once

#include "filter.hpp"
#include "logic_port.hpp"
#include "oscillator.hpp"
#include "table.hpp"
#include "trace.hpp"

#include <deque>
#include <memory>
#include <optional>
#include <queue>
#include <vector>

namespace aboc::model {

// Calibrated controls for a run without the logic
struct HeldControls {
    int code = 32;
    int trim = 0;
    int isel = 2;
    bool dual = true;
};

class Engine {
public:
    // The logic drives the loop, with reset held from time zero to RELEASE
    Engine(const Table& table, double release);
    // Controls held and the pump on, started at the vctrl of ratio * ref_hz with fb on the
    // reference
    Engine(const Table& table, const HeldControls& held);
    ~Engine();

    // SCENARIO
    void write_register(double time, int address, int value);
    void read_register(double time, int address);
    void reset_pulse(double time, double width);
    void frequency_step(double time, double hz);
    void frequency_drift(double time, double hz_per_s);
    void supply_tone(double time, double amplitude_v, double tone_hz);
    // Every ref edge after TIME comes DELAY later
    void delay_reference(double time, double delay);
    void record_output_edges(bool on);

    void run_until(double time);

    // STATE
    double now() const { return now_; }
    const Table& table() const { return table_; }
    const Trace& trace() const { return trace_; }
    Trace& trace() { return trace_; }
    const LogicOutputs& controls() const { return controls_; }
    int step() const { return step_; }
    FilterState filter() const { return filter_; }
    double frequency() const;
    double next_reference_edge() const { return next_ref_rise_; }
    double ref_period() const { return ref_period_; }
    std::vector<PhaseError> phase_errors(double from) const;

private:
    enum class Kind {
        ref_rise,
        ref_fall,
        fb_rise,
        pfd_reset,
        late_ref,
        late_fb,
        reset_assert,
        reset_release,
        register_access,
        frequency_step,
        frequency_drift,
        supply_tone,
        reference_delay,
    };

    struct Event {
        double time;
        unsigned long order;
        Kind kind;
        double a = 0;
        double b = 0;
        int address = 0;
        int value = 0;
    };

    struct Later {
        bool operator()(const Event& x, const Event& y) const
        {
            return x.time > y.time || (x.time == y.time && x.order > y.order);
        }
    };

    struct RegisterAccess {
        bool write;
        int address;
        int value;
    };

    enum class Port { idle, writing, reading };

    struct Drive {
        enum { pump, park, pin } kind = pump;
        double current = 0;
        double level = 0;
        std::vector<double> limits;  // compliance levels that change the drive when crossed
    };

    explicit Engine(const Table& table);
    void schedule(Kind kind, double time, double a = 0, double b = 0, int address = 0,
                  int value = 0);
    void handle(const Event& event);

    // PFD
    void reference_edge();
    void fb_edge();
    void start_pfd_reset();

    // LOOP
    void advance_to(double end);
    Drive pump_drive() const;
    FilterSegment segment(const Drive& drive) const;
    void oscillator_edge(long long index);
    const Tank& tank() const;
    double amplitude() const;
    bool rail_settled() const;
    double supply_shift(double per_v_vddclk, double per_v_vdd) const;
    void set_boundary_unit(int unit);

    // LOGIC
    void evaluate_logic();
    void serve_register_port();
    void observe_logic();
    void apply_controls(const LogicOutputs& next);

    Table table_;
    Tank dual_tank_;
    std::optional<Tank> single_tank_;  // absent in a table for the phase step alone
    FilterValues filter_values_;
    FrequencyOffsets offsets_;
    double ref_period_;
    double fb_latency_ = 100e-12;

    double now_ = 0;
    std::priority_queue<Event, std::vector<Event>, Later> events_;
    unsigned long order_ = 0;

    FilterState filter_;
    double phase_ = 0;  // oscillator cycles
    long long next_boundary_ = 1;
    int boundary_unit_;

    LogicOutputs controls_;
    std::unique_ptr<LogicPort> logic_;
    LogicInputs inputs_;
    int step_ = 0;
    bool count_enable_ = false;
    bool window_done_ = false;
    std::deque<RegisterAccess> accesses_;
    Port port_ = Port::idle;
    RegisterAccess current_access_{};

    bool up_ = false;
    bool dn_ = false;
    bool resetting_ = false;
    bool late_up_ = false;
    bool late_dn_ = false;
    bool tap_ = false;
    long unsettled_candidates_ = 0;
    double rail_start_ = -1;
    bool rail_slow_ = false;
    double next_ref_rise_ = 0;
    int ref_generation_ = 0;
    double tone_rail_gain_ = 0;

    Trace trace_;
};

// A value given at each of the table's tone frequencies, linear in log frequency between them
double at_tone(const std::vector<double>& tone_hz, const std::vector<double>& values,
               double frequency);

}  // namespace aboc::model
