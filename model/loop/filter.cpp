#include "filter.hpp"

#include <cmath>
#include <stdexcept>

namespace aboc::model {

// EXPONENTIAL SUMS
double ExponentialSum::value(double t) const
{
    double sum = c0 + c1 * t;
    if (c2 != 0)
        sum += c2 * std::exp(la * t);
    if (c3 != 0)
        sum += c3 * std::exp(lb * t);
    return sum;
}

double ExponentialSum::slope(double t) const
{
    double sum = c1;
    if (c2 != 0)
        sum += c2 * la * std::exp(la * t);
    if (c3 != 0)
        sum += c3 * lb * std::exp(lb * t);
    return sum;
}

double ExponentialSum::extremum() const
{
    const double a = c2 * la;
    const double b = c3 * lb;
    if (b == 0) {
        if (a == 0 || c1 == 0 || -c1 / a <= 0)
            return -1;
        return std::log(-c1 / a) / la;
    }
    if (c1 != 0)
        throw std::logic_error("a ramp with two exponentials has no closed-form extremum");
    if (a == 0 || -b / a <= 0)
        return -1;
    return std::log(-b / a) / (la - lb);
}

std::vector<double> ExponentialSum::crossings(double level, double span) const
{
    std::vector<double> found;
    double pieces[3] = {0, span, span};
    const double turn = extremum();
    if (turn > 0 && turn < span)
        pieces[1] = turn;

    for (int piece = 0; piece < 2; ++piece) {
        double low = pieces[piece];
        double high = pieces[piece + 1];
        if (high <= low)
            continue;
        const double start = value(low) - level;
        const double end = value(high) - level;
        if (low == 0 && std::fabs(start) <= 1e-9)
            continue;
        if (!((start < 0 && end >= 0) || (start > 0 && end <= 0)))
            continue;

        // bisection on a monotone piece
        for (int i = 0; i < 200 && high - low > 1e-18 + 1e-13 * high; ++i) {
            const double middle = 0.5 * (low + high);
            if ((value(middle) - level > 0) == (start > 0))
                low = middle;
            else
                high = middle;
        }
        found.push_back(high);
    }
    return found;
}

// FILTER
FilterValues FilterValues::from(const Table& table)
{
    return {table.filter_r_ohm, table.filter_c1_f, table.filter_c2_f + table.cvctrl_f,
            table.park_r_ohm, table.park_v};
}

// Charge Q = Cp v + C1 v1 grows as I t, and the difference d = v - v1 relaxes to I R C1 / C
// with tau = R Cs.
FilterSegment FilterSegment::pumped(const FilterValues& f, FilterState start, double current)
{
    if (f.cp <= 0)
        throw std::invalid_argument("the event simulation needs C2 + cvctrl above zero");
    const double total = f.cp + f.c1;
    const double charge = f.cp * start.vctrl + f.c1 * start.vc1;
    const double difference = start.vctrl - start.vc1;
    const double final_difference = current * f.r * f.c1 / total;
    const double tau = f.r * f.cp * f.c1 / total;

    FilterSegment segment;
    segment.vctrl_.c0 = (charge + f.c1 * final_difference) / total;
    segment.vctrl_.c1 = current / total;
    segment.vctrl_.c2 = f.c1 * (difference - final_difference) / total;
    segment.vctrl_.la = -1 / tau;
    segment.vc1_.c0 = (charge - f.cp * final_difference) / total;
    segment.vc1_.c1 = current / total;
    segment.vc1_.c2 = -f.cp * (difference - final_difference) / total;
    segment.vc1_.la = -1 / tau;
    return segment;
}

// x' = A x for x = (v, v1) - park_v, and exp(A t) by Sylvester's formula:
// exp(A t) = exp(la t) (A - lb) / (la - lb) + exp(lb t) (A - la) / (lb - la)
FilterSegment FilterSegment::parked(const FilterValues& f, FilterState start)
{
    const double a11 = -(1 / f.r + 1 / f.park_r) / f.cp;
    const double a12 = 1 / (f.r * f.cp);
    const double a21 = 1 / (f.r * f.c1);
    const double a22 = -1 / (f.r * f.c1);
    const double trace = a11 + a22;
    const double determinant = a11 * a22 - a12 * a21;
    const double lb = 0.5 * (trace - std::sqrt(trace * trace - 4 * determinant));
    const double la = determinant / lb;
    const double x0 = start.vctrl - f.park_v;
    const double x1 = start.vc1 - f.park_v;

    FilterSegment segment;
    segment.vctrl_ = {f.park_v, 0, ((a11 - lb) * x0 + a12 * x1) / (la - lb),
                      ((a11 - la) * x0 + a12 * x1) / (lb - la), la, lb};
    segment.vc1_ = {f.park_v, 0, (a21 * x0 + (a22 - lb) * x1) / (la - lb),
                    (a21 * x0 + (a22 - la) * x1) / (lb - la), la, lb};
    return segment;
}

// vctrl held at a pump compliance limit, C1 charging through R towards it
FilterSegment FilterSegment::pinned(const FilterValues& f, FilterState start, double level)
{
    FilterSegment segment;
    segment.vctrl_.c0 = level;
    segment.vc1_ = {level, 0, start.vc1 - level, 0, -1 / (f.r * f.c1), 0};
    return segment;
}

}  // namespace aboc::model
