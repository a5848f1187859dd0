#include "scenario.hpp"

#include "engine.hpp"

namespace aboc::model {

Scenario::Scenario(const Table& table, double release)
    : engine_(std::make_unique<Engine>(table, release))
{
}

Scenario::~Scenario() = default;

// SCHEDULE
void Scenario::write_register(double time, int address, int value)
{
    engine_->write_register(time, address, value);
}

void Scenario::read_register(double time, int address)
{
    engine_->read_register(time, address);
}

void Scenario::reset_pulse(double time, double width)
{
    engine_->reset_pulse(time, width);
}

void Scenario::frequency_step(double time, double hz)
{
    engine_->frequency_step(time, hz);
}

void Scenario::temperature_ramp(double time, double hz_per_s)
{
    engine_->frequency_drift(time, hz_per_s);
}

void Scenario::supply_tone(double time, double amplitude_v, double tone_hz)
{
    engine_->supply_tone(time, amplitude_v, tone_hz);
}

void Scenario::run_until(double time)
{
    engine_->run_until(time);
}

double Scenario::now() const
{
    return engine_->now();
}

// TRACES
const std::vector<OutputChange>& Scenario::outputs() const
{
    return engine_->trace().outputs;
}

const std::vector<StepChange>& Scenario::steps() const
{
    return engine_->trace().steps;
}

std::vector<PhaseError> Scenario::phase_errors(double from) const
{
    return engine_->phase_errors(from);
}

const std::vector<VctrlSample>& Scenario::vctrl() const
{
    return engine_->trace().vctrl;
}

const std::vector<CountWindow>& Scenario::count_windows() const
{
    return engine_->trace().windows;
}

const std::vector<RegisterRead>& Scenario::register_reads() const
{
    return engine_->trace().reads;
}

// NOW
const LogicOutputs& Scenario::current_outputs() const
{
    return engine_->controls();
}

bool Scenario::lock() const
{
    return engine_->controls().lock;
}

int Scenario::step() const
{
    return engine_->step();
}

double Scenario::vctrl_now() const
{
    return engine_->filter().vctrl;
}

double Scenario::frequency() const
{
    return engine_->frequency();
}

}  // namespace aboc::model
