#pragma once

#include <cstddef>
#include <limits>
#include <vector>

namespace aboc {

using Samples = std::vector<double>;

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
};

enum class Slope { rising, falling };

struct Amplitude {
    double peak;       // half of max - min over the window
    double cycle_min;  // smallest per-cycle half swing
    double cycle_max;  // largest per-cycle half swing
    double mean;       // time average
};

struct EdgeStats {
    std::size_t count;
    double first;
    double last;
    double period;
    double duty;
};

struct DelayStats {
    std::size_t count;
    double mean;
    double min;
    double max;
};

struct SettleSettings {
    int cycles = 5;                   // oscillator cycles a window
    double frequency_tolerance = 0;   // Hz
    double amplitude_tolerance = 0;   // V, on the peak
    double level = 0;                 // crossing level
};

struct SettleWindow {
    double from;       // rising crossing that opens the window
    double to;         // rising crossing that closes it
    double frequency;  // cycles over (to - from)
    double peak;       // half of max - min over the window
};

struct Settling {
    std::vector<SettleWindow> windows;  // oldest first, the last ends at the last rising crossing
    double frequency_change;            // last window minus the one before
    double amplitude_change;
    bool settled;
};

struct LockSettings {
    int cycles = 10;
    int ratio = 32;
};

struct LockFigures {
    double phase_pp;     // seconds
    double phase_last;   // seconds, positive when fb lags ref
    double phase_worst;  // largest |e|, seconds
    double count_error;  // oscillator cycles
    double cycle_count_error;  // largest |count - ratio| of a single reference cycle
};

struct StepShape {
    double static_error;   // seconds, mean of the last points
    double overshoot_pct;  // largest excursion past the static error, over the step's size
    double zero_cross;     // seconds from the first point to the first static crossing
};

struct Agreement {
    double error_pct;  // rms of model minus transistor over the rms of the transistor error
    std::size_t points;
    StepShape transistor;
    StepShape model;
};

// BASIC OPERATIONS
Samples difference(const Samples& plus, const Samples& minus);
Samples crossings(const Samples& time, const Samples& value, double level, Slope slope,
                  Window window = {});
double time_average(const Samples& time, const Samples& value, Window window = {});

// MEASUREMENTS
double frequency(const Samples& time, const Samples& value, double level, Window window = {});
Amplitude amplitude(const Samples& time, const Samples& value, Window window = {});
EdgeStats edge_stats(const Samples& time, const Samples& value, double level, Slope slope,
                     Window window = {});
DelayStats delay_between(const Samples& start_edges, const Samples& end_edges);
// Amplitude of the component at FREQUENCY over the whole periods that fit from the window's
// start; samples must be dense against that frequency
double tone_amplitude(const Samples& time, const Samples& value, double frequency,
                      Window window = {});
double average_power(const Samples& time, const Samples& voltage, const Samples& current,
                     Window window = {});

// Mean spacing of the even pairs of successive edges minus that of the odd pairs, the first
// pair being even. An odd number of spacings drops the last, so that both sets cover whole
// periods of a pattern two edges long. Needs at least five edges.
double alternation(const Samples& edges);

// Largest |value| over the samples inside the window
double peak_magnitude(const Samples& time, const Samples& value, Window window = {});

// Whichever of the two has the larger magnitude, with its sign
double larger_magnitude(double first, double second);

struct Transition {
    std::size_t count;
    double mean;  // seconds
    double min;
    double max;
};

// Time each edge of the given slope takes between LOW and HIGH, over the edges that end inside
// the window. An edge starts at its last crossing of the starting level after the previous edge
// ended, so ringing across that level is not counted twice.
Transition transition_time(const Samples& time, const Samples& value, double low, double high,
                           Slope slope, Window window = {});

struct BandEntry {
    double final;    // time average over the final part of the record
    double settled;  // time at which the signal enters the band for good
};

// The signal settles when it enters |v - final| <= tolerance * |final| for the rest of the
// record, final being its time average from final_from to the end. The entry time is
// interpolated between the last sample outside the band and the next one.
BandEntry band_entry(const Samples& time, const Samples& value, double tolerance,
                     double final_from, Window window = {});

// Successive windows of whole cycles, counted back from the last rising crossing. The run has
// settled when the last two windows agree in frequency and in peak within the tolerances.
Settling settling(const Samples& time, const Samples& value, const SettleSettings& settings,
                  Window window = {});

struct FrequencyTone {
    double carrier;    // mean frequency over the window, Hz
    double sine;       // frequency deviation in phase with sin(2 pi tone t), Hz
    double cosine;     // frequency deviation in phase with cos(2 pi tone t), Hz
    double amplitude;  // hypot(sine, cosine)
    std::size_t cycles;
};

// Frequency modulation of an oscillator at TONE, from its rising crossings of LEVEL. The cycle
// count at each crossing is fitted by least squares with an offset, a carrier, a linear drift of
// the carrier and the integrals of sin and cos at the tone, whose phase counts from t = 0. The
// crossings in the window must span at least 0.95 of a period of the tone.
FrequencyTone frequency_tone(const Samples& time, const Samples& value, double level, double tone,
                             Window window = {});

struct PhaseSample {
    double time;   // ref edge, seconds
    double error;  // paired fb edge minus the ref edge, seconds
};

// The first usable ref edge pairs with its nearest fb edge and later ones with the fb edges
// that follow in order, so errors past half a period and cycle slips are not wrapped. Ref
// edges closer than half a ref period to either end of the record are dropped, and the
// series ends with the fb edges.
std::vector<PhaseSample> phase_errors(const Samples& ref_edges, const Samples& fb_edges,
                                      double record_start, double record_end);

// Ref edges closer than half a ref period to either end of the record are dropped,
// because their nearest fb edge may lie outside it.
LockFigures lock_figures(const Samples& ref_edges, const Samples& fb_edges,
                         const Samples& osc_edges, double record_start, double record_end,
                         LockSettings settings = {});

// PHASE STEP
// Shape of a phase-step series, the errors at successive ref edges from the step on. STEP is
// the error the step put in (negative when fb leads). The static error is the mean of the last
// STATIC_POINTS errors; the overshoot is the largest excursion past it on the side away from
// the step, and the zero crossing the first time the series reaches it.
StepShape step_shape(const Samples& time, const Samples& error, double step,
                     std::size_t static_points);

// Model against transistor over the same ref edges of a phase step, paired in order from the
// first point of each. Both series must have the same edge spacing and at least MIN_POINTS in
// common; the longer one is cut to the shorter.
Agreement agreement(const Samples& transistor_time, const Samples& transistor_error,
                    const Samples& model_time, const Samples& model_error, double step,
                    std::size_t static_points, std::size_t min_points);

}  // namespace aboc
