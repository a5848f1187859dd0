#pragma once

#include "logic_port.hpp"
#include "table.hpp"
#include "trace.hpp"

#include <memory>
#include <vector>

namespace aboc::model {

class Engine;

// The event-driven loop around the Verilated logic, driven by a testbench. A table changed in
// memory (read_table overrides, or fields edited and checked by check_table) is taken as is.
class Scenario {
public:
    // Reset is held from time zero to RELEASE
    explicit Scenario(const Table& table, double release = 80e-9);
    ~Scenario();

    // SCHEDULE
    // Times in seconds, never before now()
    void write_register(double time, int address, int value);
    void read_register(double time, int address);
    void reset_pulse(double time, double width);
    void frequency_step(double time, double hz);
    void temperature_ramp(double time, double hz_per_s);
    void supply_tone(double time, double amplitude_v, double tone_hz);

    void run_until(double time);
    double now() const;

    // TRACES
    const std::vector<OutputChange>& outputs() const;
    const std::vector<StepChange>& steps() const;
    std::vector<PhaseError> phase_errors(double from = 0) const;
    const std::vector<VctrlSample>& vctrl() const;
    const std::vector<CountWindow>& count_windows() const;
    const std::vector<RegisterRead>& register_reads() const;

    // NOW
    const LogicOutputs& current_outputs() const;
    bool lock() const;
    int step() const;
    double vctrl_now() const;
    double frequency() const;

private:
    std::unique_ptr<Engine> engine_;
};

}  // namespace aboc::model
