#pragma once

#include "table.hpp"

#include <vector>

namespace aboc::model {

// c0 + c1 t + c2 exp(la t) + c3 exp(lb t), the shape every filter voltage takes between events
struct ExponentialSum {
    double c0 = 0;
    double c1 = 0;
    double c2 = 0;
    double c3 = 0;
    double la = 0;
    double lb = 0;

    double value(double t) const;
    double slope(double t) const;
    // The single stationary point, or a negative time when there is none
    double extremum() const;
    // Crossings of LEVEL in (0, span], earliest first; a start within 1 nV of LEVEL is no crossing
    std::vector<double> crossings(double level, double span) const;
};

struct FilterValues {
    double r = 0;       // series resistor
    double c1 = 0;      // series capacitor
    double cp = 0;      // C2 plus the rest of the vctrl load
    double park_r = 0;
    double park_v = 0;

    static FilterValues from(const Table& table);
};

struct FilterState {
    double vctrl = 0;
    double vc1 = 0;  // the node between R and C1
};

// The exact solution of the filter from a state, under one constant drive
class FilterSegment {
public:
    static FilterSegment pumped(const FilterValues& filter, FilterState start, double current);
    static FilterSegment parked(const FilterValues& filter, FilterState start);
    static FilterSegment pinned(const FilterValues& filter, FilterState start, double level);

    const ExponentialSum& vctrl() const { return vctrl_; }
    FilterState state(double t) const { return {vctrl_.value(t), vc1_.value(t)}; }

private:
    ExponentialSum vctrl_;
    ExponentialSum vc1_;
};

}  // namespace aboc::model
