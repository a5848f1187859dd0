#pragma once

#include "oscillator.hpp"
#include "table.hpp"

#include <complex>
#include <vector>

namespace aboc::model {

struct LoopValues {
    double icp = 0;    // mean of up and dn (A)
    double kvco = 0;   // Hz/V
    double ratio = 0;
    double r = 0;
    double c1 = 0;
    double cp = 0;     // C2 plus the rest of the vctrl load
    double delay = 0;  // sampling delay, half a reference period
};

struct Margins {
    double bandwidth_hz;
    double phase_margin_deg;
};

// G(s) = Icp * Kvco * Z(s) / (N * s) * exp(-s * delay)
std::complex<double> open_loop(const LoopValues& loop, double omega);
// Z(s) = (1 + s R C1) / (s (C1 + Cp) (1 + s R Cs)), Cs = C1 Cp / (C1 + Cp)
std::complex<double> filter_impedance(const LoopValues& loop, double omega);
Margins margins(const LoopValues& loop);

// The smaller of bw / 1 MHz and 3 MHz / bw, under 1 for a bandwidth outside 1 to 3 MHz
double bound_margin(double bandwidth_hz);
// Index of the bandwidth that violates a bound or lies proportionally nearest one
std::size_t nearest_bound(const std::vector<double>& bandwidths_hz);
std::size_t least(const std::vector<double>& values);
std::size_t largest(const std::vector<double>& values);

// The vctrl range over which the calibrated code moves by LSB/2 plus one fine count either side
// of its frequency at park, clipped at the pump's compliance
struct KvcoWindow {
    double lsb_hz;
    double half_span_hz;
    double v_low;
    double v_high;
    double kvco_low;   // Hz/V at v_low
    double kvco_high;  // Hz/V at v_high
    bool clipped;
};

KvcoWindow kvco_window(const Table& table, const Tank& tank, int code);

}  // namespace aboc::model
