#pragma once

#include "logic_port.hpp"

#include <vector>

namespace aboc::model {

struct OutputChange {
    double time;
    LogicOutputs outputs;
};

struct StepChange {
    double time;
    int step;  // Step numbering
};

struct VctrlSample {
    double time;  // ref rising edge
    double vctrl;
};

struct CountWindow {
    double start;       // count enable rises in the logic domain
    double stop = -1;   // and falls
    int count = -1;     // the window's result, -1 when it was dropped
};

struct RegisterRead {
    double time;
    int address;
    int value;
};

struct OutputEdge {
    long long index;  // rising edge number of the oscillator / 4
    double time;
};

struct PhaseError {
    double time;   // ref rising edge
    double error;  // nearest fb rising edge minus the ref edge
    bool paired;   // an fb edge lies within half a reference period
};

struct Trace {
    std::vector<OutputChange> outputs;
    std::vector<StepChange> steps;
    std::vector<double> ref_edges;
    std::vector<double> fb_edges;
    std::vector<VctrlSample> vctrl;
    std::vector<CountWindow> windows;
    std::vector<RegisterRead> reads;
    std::vector<OutputEdge> output_edges;  // only while recording is on
};

// Ref edges from FROM to half a period before END, each against its nearest fb edge
std::vector<PhaseError> phase_errors(const std::vector<double>& ref_edges,
                                     const std::vector<double>& fb_edges, double ref_period,
                                     double from, double end);

}  // namespace aboc::model
