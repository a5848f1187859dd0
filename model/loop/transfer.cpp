#include "transfer.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace aboc::model {

namespace {

const double pi = 3.14159265358979323846;
const std::complex<double> j(0, 1);

}  // namespace

// LOOP GAIN
std::complex<double> filter_impedance(const LoopValues& loop, double omega)
{
    const std::complex<double> s = j * omega;
    const double cs = loop.c1 * loop.cp / (loop.c1 + loop.cp);
    return (1.0 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.cp) * (1.0 + s * loop.r * cs));
}

std::complex<double> open_loop(const LoopValues& loop, double omega)
{
    const std::complex<double> s = j * omega;
    return loop.icp * loop.kvco * filter_impedance(loop, omega) / (loop.ratio * s) *
           std::exp(-s * loop.delay);
}

// |G| falls monotonically, so the crossover is bracketed by doubling and then bisected in log
// frequency. The phase is taken without the delay, where it lies between -180 and -90 degrees,
// and the delay's -omega * delay is added after, so no wrap can occur.
Margins margins(const LoopValues& loop)
{
    if (!(loop.icp > 0 && loop.kvco > 0 && loop.ratio > 0 && loop.r > 0 && loop.c1 > 0 &&
          loop.cp >= 0 && loop.delay >= 0))
        throw std::invalid_argument("loop values must be positive");
    const auto gain = [&](double omega) { return std::abs(open_loop(loop, omega)); };

    double low = 1.0;
    while (gain(low) < 1)
        low /= 2;
    double high = low * 2;
    while (gain(high) > 1)
        high *= 2;
    for (int i = 0; i < 200 && high / low > 1 + 1e-13; ++i) {
        const double middle = std::sqrt(low * high);
        (gain(middle) > 1 ? low : high) = middle;
    }
    const double crossover = std::sqrt(low * high);

    LoopValues undelayed = loop;
    undelayed.delay = 0;
    const double phase = std::arg(open_loop(undelayed, crossover)) - crossover * loop.delay;
    return {crossover / (2 * pi), 180 + phase * 180 / pi};
}

// PICKS
double bound_margin(double bandwidth_hz)
{
    return std::min(bandwidth_hz / 1e6, 3e6 / bandwidth_hz);
}

std::size_t nearest_bound(const std::vector<double>& bandwidths_hz)
{
    if (bandwidths_hz.empty())
        throw std::invalid_argument("no bandwidth to pick from");
    std::size_t pick = 0;
    for (std::size_t i = 1; i < bandwidths_hz.size(); ++i)
        if (bound_margin(bandwidths_hz[i]) < bound_margin(bandwidths_hz[pick]))
            pick = i;
    return pick;
}

std::size_t least(const std::vector<double>& values)
{
    if (values.empty())
        throw std::invalid_argument("no value to pick from");
    return static_cast<std::size_t>(std::min_element(values.begin(), values.end()) -
                                    values.begin());
}

std::size_t largest(const std::vector<double>& values)
{
    if (values.empty())
        throw std::invalid_argument("no value to pick from");
    return static_cast<std::size_t>(std::max_element(values.begin(), values.end()) -
                                    values.begin());
}

// KVCO WINDOW
KvcoWindow kvco_window(const Table& table, const Tank& tank, int code)
{
    const double fine_count_hz = table.ref_hz * table.ratio / 512;
    const double park = tank.frequency(code, table.park_v);

    KvcoWindow window{};
    window.lsb_hz = tank.frequency(code & ~1, table.park_v) - tank.frequency(code | 1, table.park_v);
    window.half_span_hz = window.lsb_hz / 2 + fine_count_hz;
    window.clipped = false;
    if (!tank.vctrl_for(code, park - window.half_span_hz, table.park_v, table.pump_vmin_v,
                        window.v_low)) {
        window.v_low = table.pump_vmin_v;
        window.clipped = true;
    }
    if (!tank.vctrl_for(code, park + window.half_span_hz, table.park_v, table.pump_vmax_v,
                        window.v_high)) {
        window.v_high = table.pump_vmax_v;
        window.clipped = true;
    }

    // the gain just inside the window, so an end on a table point takes the inner segment
    const double inside = 1e-9;
    window.kvco_low = tank.gain(code, window.v_low + inside);
    window.kvco_high = tank.gain(code, window.v_high - inside);
    return window;
}

}  // namespace aboc::model
