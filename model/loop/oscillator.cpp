#include "oscillator.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace aboc::model {

namespace {

const double pi = 3.14159265358979323846;

bool bit(int code, int i)
{
    return ((code >> i) & 1) != 0;
}

}  // namespace

// CURVE
Curve::Curve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y))
{
    if (x_.size() < 2 || x_.size() != y_.size())
        throw std::invalid_argument("a curve needs two or more points");
}

std::size_t Curve::segment(double x) const
{
    const auto above = std::upper_bound(x_.begin() + 1, x_.end() - 1, x);
    return static_cast<std::size_t>(above - x_.begin()) - 1;
}

double Curve::value(double x) const
{
    const std::size_t i = segment(x);
    return y_[i] + slope(x) * (x - x_[i]);
}

double Curve::slope(double x) const
{
    const std::size_t i = segment(x);
    return (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);
}

bool Curve::solve(double y, double from, double to, double& x) const
{
    std::vector<double> stops = {from};
    for (double point : x_)
        if ((point - from) * (point - to) < 0)
            stops.push_back(point);
    if (to < from)
        std::sort(stops.begin() + 1, stops.end(), std::greater<double>());
    stops.push_back(to);

    for (std::size_t k = 0; k + 1 < stops.size(); ++k) {
        const double a = value(stops[k]);
        const double b = value(stops[k + 1]);
        if ((y - a) * (y - b) > 0 || a == b)
            continue;
        x = stops[k] + (y - a) / (b - a) * (stops[k + 1] - stops[k]);
        return true;
    }
    return false;
}

// TANK
Tank::Tank(const ModeTable& table)
    : ref_code_(table.ref_code),
      reference_(table.vctrl_v, table.freq_hz),
      amplitude_(table.trim.empty() ? std::nullopt
                                     : std::optional<Curve>(Curve(table.trim, table.amp_v))),
      amp_exponent_(table.amp_exponent),
      bit_inv2_(table.bit_inv2),
      kinks_(table.vctrl_v.begin() + 1, table.vctrl_v.end() - 1)
{
}

// f(code, v)^-2 = f(ref_code, v)^-2 + sum_i (b_i(code) - b_i(ref_code)) * bit_inv2[i]
double Tank::bank_offset(int code) const
{
    double offset = 0;
    for (int i = 0; i < 6; ++i)
        offset += (bit(code, i) - bit(ref_code_, i)) * bit_inv2_[i];
    return offset;
}

double Tank::frequency(int code, double vctrl) const
{
    const double reference = reference_.value(vctrl);
    const double inverse_square = 1 / (reference * reference) + bank_offset(code);
    if (reference <= 0 || inverse_square <= 0)
        throw std::runtime_error("the bank model has no frequency at code " +
                                 std::to_string(code) + ", vctrl " + std::to_string(vctrl) +
                                 " V");
    return 1 / std::sqrt(inverse_square);
}

double Tank::gain(int code, double vctrl) const
{
    const double ratio = frequency(code, vctrl) / reference_.value(vctrl);
    return ratio * ratio * ratio * reference_.slope(vctrl);
}

// The tail current into R_p sets the swing. R_p of the coil alone, with its fixed series loss,
// would grow as f^2; the bank's and the varactors' losses make it grow more slowly, so the table
// gives the exponent that the model bench reads between code 32 and the reference code.
double Tank::amplitude(int code, int trim, double vctrl) const
{
    const double ratio = frequency(code, vctrl) / frequency(ref_code_, vctrl);
    if (!amplitude_)
        throw std::runtime_error("the table holds no amplitude against trim");
    return std::max(0.0, amplitude_->value(trim)) * std::pow(ratio, amp_exponent_);
}

bool Tank::vctrl_for(int code, double frequency, double from, double to, double& vctrl) const
{
    const double inverse_square = 1 / (frequency * frequency) - bank_offset(code);
    if (inverse_square <= 0)
        return false;
    return reference_.solve(1 / std::sqrt(inverse_square), from, to, vctrl);
}

// OFFSETS
void FrequencyOffsets::add_step(double time, double hz)
{
    steps_.push_back({time, hz});
}

void FrequencyOffsets::add_drift(double time, double hz_per_s)
{
    drifts_.push_back({time, hz_per_s});
}

void FrequencyOffsets::start_tone(double time, double amplitude_v, double tone_hz,
                                  double dual_push_hz_v, double single_push_hz_v)
{
    tone_start_ = time;
    tone_amplitude_ = amplitude_v;
    tone_hz_ = tone_hz;
    dual_push_ = dual_push_hz_v;
    single_push_ = single_push_hz_v;
}

double FrequencyOffsets::supply(double t) const
{
    if (tone_amplitude_ == 0 || t < tone_start_)
        return 0;
    return tone_amplitude_ * std::sin(2 * pi * tone_hz_ * (t - tone_start_));
}

double FrequencyOffsets::frequency(double t, bool dual) const
{
    double sum = (dual ? dual_push_ : single_push_) * supply(t);
    for (const Step& step : steps_)
        if (t >= step.time)
            sum += step.value;
    for (const Step& drift : drifts_)
        if (t >= drift.time)
            sum += drift.value * (t - drift.time);
    return sum;
}

double FrequencyOffsets::cycles(double t, bool dual) const
{
    double sum = 0;
    if (tone_amplitude_ != 0 && t > tone_start_) {
        const double w = 2 * pi * tone_hz_;
        sum += (dual ? dual_push_ : single_push_) * tone_amplitude_ *
               (1 - std::cos(w * (t - tone_start_))) / w;
    }
    for (const Step& step : steps_)
        if (t > step.time)
            sum += step.value * (t - step.time);
    for (const Step& drift : drifts_)
        if (t > drift.time)
            sum += 0.5 * drift.value * (t - drift.time) * (t - drift.time);
    return sum;
}

// PHASE
PhasePath::PhasePath(const Tank& tank, int code, bool dual, const ExponentialSum& vctrl,
                     const FrequencyOffsets& offsets, double start)
    : tank_(tank),
      code_(code),
      dual_(dual),
      vctrl_(vctrl),
      offsets_(offsets),
      start_(start),
      offset_cycles_at_start_(offsets.cycles(start, dual))
{
}

double PhasePath::frequency(double t) const
{
    return tank_.frequency(code_, vctrl_.value(t)) + offsets_.frequency(start_ + t, dual_);
}

double PhasePath::cycles(double t) const
{
    return tank_cycles(0, t) + offsets_.cycles(start_ + t, dual_) - offset_cycles_at_start_;
}

// Five-point Gauss-Legendre on each piece between crossings of the table's interior vctrl
// points, where the gain steps; inside a piece the integrand is smooth.
double PhasePath::tank_cycles(double from, double to) const
{
    static const double nodes[5] = {0.0, -0.5384693101056831, 0.5384693101056831,
                                    -0.9061798459386640, 0.9061798459386640};
    static const double weights[5] = {0.5688888888888889, 0.4786286704993665,
                                      0.4786286704993665, 0.2369268850561891,
                                      0.2369268850561891};
    if (to <= from)
        return 0;

    std::vector<double> cuts = {from};
    double low = std::min(vctrl_.value(from), vctrl_.value(to));
    double high = std::max(vctrl_.value(from), vctrl_.value(to));
    const double turn = vctrl_.extremum();
    if (turn > from && turn < to) {
        low = std::min(low, vctrl_.value(turn));
        high = std::max(high, vctrl_.value(turn));
    }
    for (double kink : tank_.kinks())
        if (kink >= low && kink <= high)
            for (double t : vctrl_.crossings(kink, to))
                if (t > from && t < to)
                    cuts.push_back(t);
    std::sort(cuts.begin(), cuts.end());
    cuts.push_back(to);

    // pieces no longer than half the fastest time constant
    const double rate = std::max(std::fabs(vctrl_.la), std::fabs(vctrl_.lb));
    double sum = 0;
    for (std::size_t k = 0; k + 1 < cuts.size(); ++k) {
        const double length = cuts[k + 1] - cuts[k];
        const int pieces = std::max(1, static_cast<int>(std::ceil(2 * rate * length)));
        const double half = 0.5 * length / pieces;
        for (int piece = 0; piece < pieces; ++piece) {
            const double middle = cuts[k] + (2 * piece + 1) * half;
            for (int i = 0; i < 5; ++i)
                sum += weights[i] * half *
                       tank_.frequency(code_, vctrl_.value(middle + half * nodes[i]));
        }
    }
    return sum;
}

double PhasePath::time_of(double target, double span) const
{
    if (cycles(span) < target)
        return span;
    double low = 0;
    double high = span;
    double t = std::clamp(target / frequency(0), 0.0, span);
    for (int i = 0; i < 100; ++i) {
        const double error = cycles(t) - target;
        if (std::fabs(error) < 1e-10)
            return t;
        if (error < 0)
            low = t;
        else
            high = t;
        double next = t - error / frequency(t);
        if (!(next > low && next < high))
            next = 0.5 * (low + high);
        if (high - low < 1e-19)
            return high;
        t = next;
    }
    throw std::runtime_error("oscillator edge time did not converge");
}

}  // namespace aboc::model
