#pragma once

#include "filter.hpp"
#include "table.hpp"

#include <optional>
#include <vector>

namespace aboc::model {

// Piecewise linear, extrapolated from the end segments
class Curve {
public:
    Curve(std::vector<double> x, std::vector<double> y);

    double value(double x) const;
    double slope(double x) const;
    // First x in [from, to] (either order) where the curve reaches y, searched from FROM
    bool solve(double y, double from, double to, double& x) const;

private:
    std::size_t segment(double x) const;

    std::vector<double> x_;
    std::vector<double> y_;
};

// f(code, vctrl) of one mode from the inverse-square bank model
class Tank {
public:
    explicit Tank(const ModeTable& table);

    double frequency(int code, double vctrl) const;
    double gain(int code, double vctrl) const;  // df / dvctrl
    double amplitude(int code, int trim, double vctrl) const;
    // vctrl in [from, to] where the code runs at FREQUENCY, searched from FROM
    bool vctrl_for(int code, double frequency, double from, double to, double& vctrl) const;
    int ref_code() const { return ref_code_; }
    const Curve& reference() const { return reference_; }
    const std::vector<double>& kinks() const { return kinks_; }

private:
    double bank_offset(int code) const;

    int ref_code_;
    Curve reference_;
    std::optional<Curve> amplitude_;  // absent in a table for the phase step alone
    double amp_exponent_;
    std::array<double, 6> bit_inv2_;
    std::vector<double> kinks_;
};

// Supply tone, frequency steps and drifts, each added to the tank's frequency
class FrequencyOffsets {
public:
    void add_step(double time, double hz);
    void add_drift(double time, double hz_per_s);
    void start_tone(double time, double amplitude_v, double tone_hz, double dual_push_hz_v,
                    double single_push_hz_v);
    void stop_tone() { tone_amplitude_ = 0; }

    double supply(double t) const;  // vdd deviation (V)
    double frequency(double t, bool dual) const;
    double cycles(double t, bool dual) const;  // integral of frequency() from time zero

private:
    struct Step {
        double time;
        double value;
    };
    std::vector<Step> steps_;
    std::vector<Step> drifts_;
    double tone_start_ = 0;
    double tone_amplitude_ = 0;
    double tone_hz_ = 1;
    double dual_push_ = 0;
    double single_push_ = 0;
};

// Oscillator phase over one event interval, t from the interval's start
class PhasePath {
public:
    PhasePath(const Tank& tank, int code, bool dual, const ExponentialSum& vctrl,
              const FrequencyOffsets& offsets, double start);

    double frequency(double t) const;
    double cycles(double t) const;  // advance from the interval's start
    // Time in (0, span] at which cycles() reaches TARGET; span when it is not reached
    double time_of(double target, double span) const;

private:
    double tank_cycles(double from, double to) const;

    const Tank& tank_;
    int code_;
    bool dual_;
    const ExponentialSum& vctrl_;
    const FrequencyOffsets& offsets_;
    double start_;
    double offset_cycles_at_start_;
};

}  // namespace aboc::model
