#pragma once

#include "engine.hpp"
#include "table.hpp"
#include "trace.hpp"
#include "transfer.hpp"

#include <string>
#include <vector>

namespace aboc::model {

// LOCK INSTANT
struct LockInstant {
    bool met;
    double from;         // reset release or the register write
    double time;         // absolute, when met
    std::string reason;  // why not, when not met
};

// The first ref edge from which every phase error to the end lies under LIMIT, or the last
// restart (the sequencer leaving ACQUIRE or LOCKED) after FROM if that comes later; met only
// with lock asserted at the end
LockInstant lock_instant(const std::vector<PhaseError>& errors,
                         const std::vector<StepChange>& steps, bool lock_at_end, double from,
                         double limit = 10e-12);

// SEQUENCE
struct Calibration {
    bool found = false;
    HeldControls controls;
};

struct SequenceFigures {
    double run_s = 0;
    LockInstant cold;
    LockInstant relock_single;
    LockInstant relock_dual;
    Calibration dual;
    Calibration single;
};

// Cold start from reset release, then a write forcing single-core mode, then one forcing
// dual-core mode, each run for RUN_S
SequenceFigures run_sequence(const Table& table, double run_s);

// BANDWIDTH AND MARGIN
struct LoopFigures {
    KvcoWindow window;
    Margins low;   // at the window's low-vctrl end
    Margins high;  // at its high-vctrl end
    double bandwidth_hz;      // the one nearest a bound
    double phase_margin_deg;  // the least
};

LoopValues loop_values(const Table& table, int isel, double kvco);
LoopFigures loop_figures(const Table& table, const HeldControls& controls);

// SUPPLY TONE
struct ToneResult {
    double tone_hz;
    double pp_s;
    int blocks;  // blocks of whole tone periods run until two agreed
};

// Peak-to-peak TIE of the output edges against the ideal clock, over the last block of whole
// tone periods (at least 1 us long) once two successive blocks agree
ToneResult tone_response(const Table& table, const HeldControls& controls, double tone_hz,
                         double amplitude_v = 0.01);
std::size_t worst_tone(const std::vector<ToneResult>& results);

// PHASE STEP
struct StepResponse {
    std::vector<PhaseError> trajectory;  // times from the step
    double static_error_s;
    double overshoot_pct;
    double zero_cross_s;
};

StepResponse phase_step(const Table& table, const HeldControls& controls, double step_s = 1e-9,
                        double run_s = 10e-6);
// Overshoot past the static error in percent of the step, and the first crossing of it
void step_figures(StepResponse& response, double step_s);

}  // namespace aboc::model
