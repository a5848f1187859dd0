#include "measure.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <string>
#include <utility>

namespace aboc {

namespace {

void check_lengths(const Samples& time, const Samples& value)
{
    if (time.size() != value.size())
        throw MeasureError("time and value lengths differ");
    if (time.size() < 2)
        throw MeasureError("fewer than two samples");
}

std::string seconds(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g s", value);
    return text;
}

// Window clipped to the record
Window clip(const Samples& time, Window window)
{
    Window clipped{std::max(window.from, time.front()), std::min(window.to, time.back())};
    if (!(clipped.to > clipped.from))
        throw MeasureError("window from " + seconds(window.from) + " to " + seconds(window.to) +
                           " holds no data");
    return clipped;
}

double interpolate(double t0, double v0, double t1, double v1, double t)
{
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

// Index range of samples inside the window
std::pair<std::size_t, std::size_t> inside(const Samples& time, Window window)
{
    auto begin = std::lower_bound(time.begin(), time.end(), window.from);
    auto end = std::upper_bound(time.begin(), time.end(), window.to);
    return {static_cast<std::size_t>(begin - time.begin()),
            static_cast<std::size_t>(end - time.begin())};
}

}  // namespace

// BASIC OPERATIONS

Samples difference(const Samples& plus, const Samples& minus)
{
    if (plus.size() != minus.size())
        throw MeasureError("signal and minus lengths differ");
    Samples result(plus.size());
    for (std::size_t k = 0; k < plus.size(); ++k)
        result[k] = plus[k] - minus[k];
    return result;
}

// A sample at or above the level counts as high, so a sample exactly on the level
// gives one crossing, not two.
Samples crossings(const Samples& time, const Samples& value, double level, Slope slope,
                  Window window)
{
    check_lengths(time, value);
    Samples result;
    for (std::size_t k = 1; k < time.size(); ++k) {
        const bool was_high = value[k - 1] >= level;
        const bool is_high = value[k] >= level;
        if (was_high == is_high || is_high != (slope == Slope::rising))
            continue;
        const double t = time[k - 1] + (level - value[k - 1]) * (time[k] - time[k - 1]) /
                                           (value[k] - value[k - 1]);
        if (t >= window.from && t <= window.to)
            result.push_back(t);
    }
    return result;
}

double time_average(const Samples& time, const Samples& value, Window window)
{
    check_lengths(time, value);
    const Window span = clip(time, window);

    double area = 0;
    for (std::size_t k = 1; k < time.size(); ++k) {
        const double t0 = std::max(time[k - 1], span.from);
        const double t1 = std::min(time[k], span.to);
        if (t1 <= t0)
            continue;
        const double v0 = interpolate(time[k - 1], value[k - 1], time[k], value[k], t0);
        const double v1 = interpolate(time[k - 1], value[k - 1], time[k], value[k], t1);
        area += 0.5 * (v0 + v1) * (t1 - t0);
    }
    return area / (span.to - span.from);
}

// MEASUREMENTS

double frequency(const Samples& time, const Samples& value, double level, Window window)
{
    const Samples rising = crossings(time, value, level, Slope::rising, window);
    if (rising.size() < 3)
        throw MeasureError("frequency needs at least 3 rising crossings, found " +
                           std::to_string(rising.size()));
    return static_cast<double>(rising.size() - 1) / (rising.back() - rising.front());
}

double tone_amplitude(const Samples& time, const Samples& value, double frequency,
                      Window window)
{
    check_lengths(time, value);
    if (!(frequency > 0))
        throw MeasureError("tone needs a positive frequency");
    Window span = clip(time, window);
    // A window of exactly N periods must not round down to N - 1
    const double periods = std::floor((span.to - span.from) * frequency * (1 + 1e-9));
    if (periods < 1)
        throw MeasureError("tone needs at least one whole period in the window");
    span.to = span.from + periods / frequency;

    // Fourier coefficients of the piecewise-linear record against cos and sin
    const double omega = 2 * std::acos(-1.0) * frequency;
    Samples in_phase, quadrature;
    for (std::size_t k = 0; k < time.size(); ++k) {
        in_phase.push_back(value[k] * std::cos(omega * time[k]));
        quadrature.push_back(value[k] * std::sin(omega * time[k]));
    }
    const double cosine = 2 * time_average(time, in_phase, span);
    const double sine = 2 * time_average(time, quadrature, span);
    return std::hypot(cosine, sine);
}

// Cycles run between rising crossings of the mean. With less than one whole cycle
// in the window, the window counts as one cycle.
Amplitude amplitude(const Samples& time, const Samples& value, Window window)
{
    check_lengths(time, value);
    const Window span = clip(time, window);
    const auto [begin, end] = inside(time, span);
    if (end - begin < 2)
        throw MeasureError("fewer than two samples in the window");

    const auto [low, high] = std::minmax_element(value.begin() + begin, value.begin() + end);
    Amplitude result{};
    result.peak = 0.5 * (*high - *low);
    result.mean = time_average(time, value, span);
    result.cycle_min = result.peak;
    result.cycle_max = result.peak;

    const Samples starts = crossings(time, value, result.mean, Slope::rising, span);
    std::size_t whole_cycles = 0;
    for (std::size_t k = 1; k < starts.size(); ++k) {
        const auto [first, last] = inside(time, {starts[k - 1], starts[k]});
        if (last <= first)
            continue;
        const auto [cycle_low, cycle_high] =
            std::minmax_element(value.begin() + first, value.begin() + last);
        const double swing = 0.5 * (*cycle_high - *cycle_low);
        result.cycle_min = whole_cycles == 0 ? swing : std::min(result.cycle_min, swing);
        result.cycle_max = whole_cycles == 0 ? swing : std::max(result.cycle_max, swing);
        ++whole_cycles;
    }
    return result;
}

BandEntry band_entry(const Samples& time, const Samples& value, double tolerance,
                     double final_from, Window window)
{
    check_lengths(time, value);
    if (!(tolerance > 0) || !std::isfinite(tolerance))
        throw MeasureError("band needs a positive, finite tolerance");
    if (!(final_from < time.back()))
        throw MeasureError("band: the final part of the record is empty");

    BandEntry result{};
    result.final = time_average(time, value, {final_from, time.back()});
    const double half_width = tolerance * std::fabs(result.final);
    const Window span = clip(time, window);
    const auto [begin, end] = inside(time, span);
    if (end - begin < 2)
        throw MeasureError("band: fewer than two samples in the window");

    auto outside = [&](std::size_t k) { return std::fabs(value[k] - result.final) > half_width; };
    if (outside(end - 1))
        throw MeasureError("band: the signal is outside the band at the end of the window");

    std::size_t last = end - 1;
    while (last > begin && !outside(last - 1))
        --last;
    if (last == begin) {
        result.settled = time[begin];
        return result;
    }

    // Between the last sample outside (last - 1) and the first one inside for good (last)
    const double edge = value[last - 1] > result.final ? result.final + half_width
                                                      : result.final - half_width;
    result.settled = time[last - 1] + (edge - value[last - 1]) * (time[last] - time[last - 1]) /
                                          (value[last] - value[last - 1]);
    return result;
}

Settling settling(const Samples& time, const Samples& value, const SettleSettings& settings,
                  Window window)
{
    check_lengths(time, value);
    if (settings.cycles < 1)
        throw MeasureError("settle needs a positive number of cycles a window");
    if (!(settings.frequency_tolerance > 0) || !(settings.amplitude_tolerance > 0) ||
        !std::isfinite(settings.frequency_tolerance) || !std::isfinite(settings.amplitude_tolerance))
        throw MeasureError("settle needs positive, finite tolerances");

    const Samples rising = crossings(time, value, settings.level, Slope::rising, window);
    const std::size_t cycles = static_cast<std::size_t>(settings.cycles);
    const std::size_t whole = rising.empty() ? 0 : (rising.size() - 1) / cycles;
    if (whole < 2)
        throw TooShort("settle needs two whole windows of " + std::to_string(cycles) +
                           " cycles, found " + std::to_string(rising.empty() ? 0 : rising.size() - 1) +
                           " cycles");

    Settling result{};
    const std::size_t first = rising.size() - 1 - whole * cycles;
    for (std::size_t k = 0; k < whole; ++k) {
        SettleWindow span{};
        span.from = rising[first + k * cycles];
        span.to = rising[first + (k + 1) * cycles];
        span.frequency = static_cast<double>(cycles) / (span.to - span.from);
        const auto [begin, end] = inside(time, {span.from, span.to});
        if (end - begin < 2)
            throw MeasureError("settle found fewer than two samples in a window");
        const auto [low, high] = std::minmax_element(value.begin() + begin, value.begin() + end);
        span.peak = 0.5 * (*high - *low);
        result.windows.push_back(span);
    }

    const SettleWindow& last = result.windows.back();
    const SettleWindow& before = result.windows[result.windows.size() - 2];
    result.frequency_change = last.frequency - before.frequency;
    result.amplitude_change = last.peak - before.peak;
    result.settled = std::fabs(result.frequency_change) <= settings.frequency_tolerance &&
                     std::fabs(result.amplitude_change) <= settings.amplitude_tolerance;
    return result;
}

namespace {

// Least squares by modified Gram-Schmidt on the columns, each scaled to unit norm first
std::vector<double> least_squares(std::vector<Samples> columns, Samples target)
{
    const std::size_t unknowns = columns.size();
    const std::size_t rows = target.size();
    std::vector<double> scale(unknowns);
    for (std::size_t j = 0; j < unknowns; ++j) {
        double norm = 0;
        for (const double x : columns[j])
            norm += x * x;
        norm = std::sqrt(norm);
        if (!(norm > 0))
            throw MeasureError("fit column " + std::to_string(j) + " is zero");
        scale[j] = norm;
        for (double& x : columns[j])
            x /= norm;
    }

    std::vector<std::vector<double>> upper(unknowns, std::vector<double>(unknowns, 0));
    for (std::size_t j = 0; j < unknowns; ++j) {
        for (std::size_t i = 0; i < j; ++i) {
            double dot = 0;
            for (std::size_t r = 0; r < rows; ++r)
                dot += columns[i][r] * columns[j][r];
            upper[i][j] = dot;
            for (std::size_t r = 0; r < rows; ++r)
                columns[j][r] -= dot * columns[i][r];
        }
        double norm = 0;
        for (const double x : columns[j])
            norm += x * x;
        norm = std::sqrt(norm);
        if (!(norm > 1e-9))
            throw MeasureError("fit columns are not independent in this window");
        upper[j][j] = norm;
        for (double& x : columns[j])
            x /= norm;
    }

    std::vector<double> projected(unknowns);
    for (std::size_t j = 0; j < unknowns; ++j) {
        double dot = 0;
        for (std::size_t r = 0; r < rows; ++r)
            dot += columns[j][r] * target[r];
        projected[j] = dot;
        for (std::size_t r = 0; r < rows; ++r)
            target[r] -= dot * columns[j][r];
    }

    std::vector<double> solution(unknowns);
    for (std::size_t j = unknowns; j-- > 0;) {
        double sum = projected[j];
        for (std::size_t i = j + 1; i < unknowns; ++i)
            sum -= upper[j][i] * solution[i];
        solution[j] = sum / upper[j][j];
    }
    for (std::size_t j = 0; j < unknowns; ++j)
        solution[j] /= scale[j];
    return solution;
}

}  // namespace

FrequencyTone frequency_tone(const Samples& time, const Samples& value, double level, double tone,
                             Window window)
{
    check_lengths(time, value);
    if (!(tone > 0) || !std::isfinite(tone))
        throw MeasureError("fm needs a positive tone frequency");
    const Samples edges = crossings(time, value, level, Slope::rising, window);
    if (edges.size() < 20)
        throw MeasureError("fm needs at least 20 rising crossings, found " +
                           std::to_string(edges.size()));
    const double span = edges.back() - edges.front();
    // A window of one period holds a little less between its first and last crossing
    if (span * tone < 0.95)
        throw MeasureError("fm needs a period of the tone in the window");

    // Cycle count against time, centred in the window
    const double middle = 0.5 * (edges.front() + edges.back());
    const double omega = 2 * std::acos(-1.0) * tone;
    std::vector<Samples> columns(5);
    Samples count;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        const double tau = edges[k] - middle;
        columns[0].push_back(1);
        columns[1].push_back(tau);
        columns[2].push_back(tau * tau);
        columns[3].push_back(-std::cos(omega * edges[k]) / omega);
        columns[4].push_back(std::sin(omega * edges[k]) / omega);
        count.push_back(static_cast<double>(k));
    }
    const std::vector<double> fit = least_squares(columns, count);

    FrequencyTone result{};
    result.carrier = fit[1];
    result.sine = fit[3];
    result.cosine = fit[4];
    result.amplitude = std::hypot(result.sine, result.cosine);
    result.cycles = edges.size() - 1;
    return result;
}

EdgeStats edge_stats(const Samples& time, const Samples& value, double level, Slope slope,
                     Window window)
{
    const Samples edges = crossings(time, value, level, slope, window);
    if (edges.size() < 2)
        throw MeasureError("edges needs at least 2 crossings, found " +
                           std::to_string(edges.size()));

    // High time of each period, from the opposite crossing inside it
    const Slope other = slope == Slope::rising ? Slope::falling : Slope::rising;
    const Samples opposite = crossings(time, value, level, other, window);
    double duty_sum = 0;
    for (std::size_t k = 1; k < edges.size(); ++k) {
        auto middle = std::upper_bound(opposite.begin(), opposite.end(), edges[k - 1]);
        if (middle == opposite.end() || *middle >= edges[k])
            throw MeasureError("no opposite crossing inside a period");
        const double period = edges[k] - edges[k - 1];
        const double high = slope == Slope::rising ? *middle - edges[k - 1] : edges[k] - *middle;
        duty_sum += high / period;
    }

    EdgeStats result{};
    result.count = edges.size();
    result.first = edges.front();
    result.last = edges.back();
    result.period = (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
    result.duty = duty_sum / static_cast<double>(edges.size() - 1);
    return result;
}

Transition transition_time(const Samples& time, const Samples& value, double low, double high,
                           Slope slope, Window window)
{
    if (!(low < high))
        throw MeasureError("transition needs its low level under its high level");
    const bool rising = slope == Slope::rising;
    const Samples starts = crossings(time, value, rising ? low : high, slope);
    const Samples ends = crossings(time, value, rising ? high : low, slope);

    Transition result{0, 0, 0, 0};
    double sum = 0;
    double previous_end = -std::numeric_limits<double>::infinity();
    std::size_t next = 0;
    for (const double end : ends) {
        bool found = false;
        double start = 0;
        for (; next < starts.size() && starts[next] < end; ++next)
            if (starts[next] > previous_end) {
                start = starts[next];
                found = true;
            }
        previous_end = end;
        if (!found || end < window.from || end > window.to)
            continue;
        const double span = end - start;
        result.min = result.count == 0 ? span : std::min(result.min, span);
        result.max = result.count == 0 ? span : std::max(result.max, span);
        sum += span;
        ++result.count;
    }
    if (result.count == 0)
        throw MeasureError("no complete edge between the two levels in the window");
    result.mean = sum / static_cast<double>(result.count);
    return result;
}

// Each start edge pairs with the first end edge at or after it. Start edges with no
// end edge after them are left out.
DelayStats delay_between(const Samples& start_edges, const Samples& end_edges)
{
    DelayStats result{0, 0, 0, 0};
    double sum = 0;
    for (const double start : start_edges) {
        auto next = std::lower_bound(end_edges.begin(), end_edges.end(), start);
        if (next == end_edges.end())
            break;
        const double delay = *next - start;
        result.min = result.count == 0 ? delay : std::min(result.min, delay);
        result.max = result.count == 0 ? delay : std::max(result.max, delay);
        sum += delay;
        ++result.count;
    }
    if (result.count == 0)
        throw MeasureError("delay found no start edge followed by an end edge");
    result.mean = sum / static_cast<double>(result.count);
    return result;
}

double average_power(const Samples& time, const Samples& voltage, const Samples& current,
                     Window window)
{
    if (voltage.size() != current.size())
        throw MeasureError("voltage and current lengths differ");
    Samples delivered(voltage.size());
    for (std::size_t k = 0; k < voltage.size(); ++k)
        delivered[k] = -voltage[k] * current[k];
    return time_average(time, delivered, window);
}

double alternation(const Samples& edges)
{
    if (edges.size() < 5)
        throw MeasureError("alternation needs at least 5 edges, found " +
                           std::to_string(edges.size()));
    const std::size_t spacings = (edges.size() - 1) / 2 * 2;
    double even = 0;
    double odd = 0;
    for (std::size_t k = 0; k < spacings; k += 2) {
        even += edges[k + 1] - edges[k];
        odd += edges[k + 2] - edges[k + 1];
    }
    return (even - odd) / static_cast<double>(spacings / 2);
}

double peak_magnitude(const Samples& time, const Samples& value, Window window)
{
    check_lengths(time, value);
    const auto [begin, end] = inside(time, window);
    if (begin >= end)
        throw MeasureError("window from " + seconds(window.from) + " to " + seconds(window.to) +
                           " holds no sample");
    double peak = 0;
    for (std::size_t k = begin; k < end; ++k)
        peak = std::max(peak, std::fabs(value[k]));
    return peak;
}

double larger_magnitude(double first, double second)
{
    return std::fabs(second) > std::fabs(first) ? second : first;
}

namespace {

double half_ref_period(const Samples& ref_edges)
{
    if (ref_edges.size() < 2)
        throw MeasureError("phase needs at least 2 ref edges");
    return 0.5 * (ref_edges.back() - ref_edges.front()) / static_cast<double>(ref_edges.size() - 1);
}

Samples usable_ref_edges(const Samples& ref_edges, double record_start, double record_end)
{
    const double half_period = half_ref_period(ref_edges);
    Samples usable;
    for (const double edge : ref_edges)
        if (edge - half_period >= record_start && edge + half_period <= record_end)
            usable.push_back(edge);
    return usable;
}

double nearest_fb_error(const Samples& fb_edges, double ref)
{
    const auto after = std::lower_bound(fb_edges.begin(), fb_edges.end(), ref);
    double best = std::numeric_limits<double>::infinity();
    if (after != fb_edges.end())
        best = *after - ref;
    if (after != fb_edges.begin() && ref - *(after - 1) < std::fabs(best))
        best = *(after - 1) - ref;
    return best;
}

}  // namespace

std::vector<PhaseSample> phase_errors(const Samples& ref_edges, const Samples& fb_edges,
                                      double record_start, double record_end)
{
    const Samples usable = usable_ref_edges(ref_edges, record_start, record_end);
    if (usable.empty())
        throw MeasureError("phase found no ref edge inside the record");
    if (fb_edges.empty())
        throw MeasureError("phase found no fb edge");

    // The first ref edge pairs with its nearest fb edge, which must lie within half a period
    const double half_period = half_ref_period(ref_edges);
    const double first_error = nearest_fb_error(fb_edges, usable.front());
    if (!(std::fabs(first_error) <= half_period)) {
        char where[64];
        std::snprintf(where, sizeof where, "%.6g s", usable.front());
        throw MeasureError(std::string("no fb edge within half a ref period of the first ref edge at ") +
                           where);
    }

    // Later edges pair in order, as the PFD counts them, so an error past half a period and a
    // cycle slip stay visible instead of wrapping. The series ends with the fb edges.
    auto fb = std::lower_bound(fb_edges.begin(), fb_edges.end(), usable.front() + first_error);
    std::vector<PhaseSample> result;
    for (const double ref : usable) {
        if (fb == fb_edges.end())
            break;
        result.push_back({ref, *fb - ref});
        ++fb;
    }
    return result;
}

LockFigures lock_figures(const Samples& ref_edges, const Samples& fb_edges,
                         const Samples& osc_edges, double record_start, double record_end,
                         LockSettings settings)
{
    if (settings.cycles < 1 || settings.ratio < 1)
        throw MeasureError("cycles and ratio must be positive");
    const std::size_t needed = static_cast<std::size_t>(settings.cycles) + 1;
    if (ref_edges.size() < 2)
        throw MeasureError("lock found fewer than 2 ref edges");

    const Samples usable = usable_ref_edges(ref_edges, record_start, record_end);
    if (usable.size() < needed)
        throw MeasureError("lock needs " + std::to_string(needed) + " ref edges, found " +
                           std::to_string(usable.size()));
    const Samples last(usable.end() - static_cast<std::ptrdiff_t>(needed), usable.end());

    // Fb edges near the last ref edges
    const double half_period = half_ref_period(ref_edges);
    const auto fb_begin =
        std::lower_bound(fb_edges.begin(), fb_edges.end(), last.front() - half_period);
    const auto fb_end = std::upper_bound(fb_edges.begin(), fb_edges.end(), last.back() + half_period);
    if (fb_end - fb_begin < static_cast<std::ptrdiff_t>(needed))
        throw MeasureError("lock needs " + std::to_string(needed) + " fb edges, found " +
                           std::to_string(fb_end - fb_begin));
    const Samples near_fb(fb_begin, fb_end);

    // Phase error against the nearest fb edge
    Samples errors;
    for (const double ref : last)
        errors.push_back(nearest_fb_error(near_fb, ref));

    // Oscillator count over the same cycles. The count windows start at the reference edges
    // moved by less than half an oscillator period, so that their bounds fall half way between
    // oscillator edges on average: an oscillator edge within the phase's own wander of a
    // reference edge would otherwise fall on either side of it from one cycle to the next and
    // read as a slip. The shift is the circular mean of where the first oscillator edge after
    // each reference edge lies in its period, less half a period.
    double sum_sin = 0, sum_cos = 0, sum_period = 0;
    std::size_t placed = 0;
    for (const double ref : last) {
        const auto after = std::lower_bound(osc_edges.begin(), osc_edges.end(), ref);
        if (after == osc_edges.end() || osc_edges.size() < 2)
            continue;
        // the period that ends at that edge, or the next one at the first oscillator edge
        const double osc_period = after == osc_edges.begin() ? *(after + 1) - *after
                                                            : *after - *(after - 1);
        if (!(osc_period > 0))
            throw MeasureError("lock found two oscillator edges at one time");
        const double angle = 2 * M_PI * (*after - ref) / osc_period;
        sum_sin += std::sin(angle);
        sum_cos += std::cos(angle);
        sum_period += osc_period;
        ++placed;
    }
    if (placed == 0)
        throw MeasureError("lock found no oscillator edge after the counted ref edges");
    const double mean_period = sum_period / static_cast<double>(placed);
    double mean_angle = std::atan2(sum_sin, sum_cos);
    if (mean_angle < 0)
        mean_angle += 2 * M_PI;
    const double shift = (mean_angle / (2 * M_PI) - 0.5) * mean_period;
    const auto osc_begin = std::lower_bound(osc_edges.begin(), osc_edges.end(), last.front() + shift);
    const auto osc_end = std::lower_bound(osc_edges.begin(), osc_edges.end(), last.back() + shift);
    const double counted = static_cast<double>(osc_end - osc_begin);

    LockFigures result{};
    const auto [low, high] = std::minmax_element(errors.begin(), errors.end());
    result.phase_pp = *high - *low;
    result.phase_last = errors.back();
    result.phase_worst = std::max(std::fabs(*low), std::fabs(*high));
    result.count_error = std::fabs(counted - static_cast<double>(settings.ratio) * settings.cycles);

    // Oscillator count in each reference cycle
    result.cycle_count_error = 0;
    for (std::size_t k = 1; k < last.size(); ++k) {
        const auto from = std::lower_bound(osc_edges.begin(), osc_edges.end(), last[k - 1] + shift);
        const auto to = std::lower_bound(osc_edges.begin(), osc_edges.end(), last[k] + shift);
        const double cycle = static_cast<double>(to - from) - settings.ratio;
        result.cycle_count_error = std::max(result.cycle_count_error, std::fabs(cycle));
    }
    return result;
}

// PHASE STEP
StepShape step_shape(const Samples& time, const Samples& error, double step,
                     std::size_t static_points)
{
    check_lengths(time, error);
    if (!(step != 0) || !std::isfinite(step))
        throw MeasureError("step shape needs a nonzero step");
    if (static_points < 1 || error.size() < static_points + 2)
        throw MeasureError("step shape needs more points than its static part");

    StepShape shape{};
    for (std::size_t k = error.size() - static_points; k < error.size(); ++k)
        shape.static_error += error[k] / static_cast<double>(static_points);

    // deviations counted positive away from the step
    const double away = step < 0 ? 1 : -1;
    if (!(away * (error[0] - shape.static_error) < 0))
        throw MeasureError("the phase-step series does not start on the side of its step");
    double peak = 0;
    shape.zero_cross = -1;
    for (std::size_t k = 0; k < error.size(); ++k) {
        const double deviation = away * (error[k] - shape.static_error);
        peak = std::max(peak, deviation);
        if (shape.zero_cross < 0 && k > 0 && deviation >= 0) {
            const double before = away * (error[k - 1] - shape.static_error);
            shape.zero_cross = time[k - 1] - time[0] +
                               (0 - before) / (deviation - before) * (time[k] - time[k - 1]);
        }
    }
    if (shape.zero_cross < 0)
        throw MeasureError("the phase-step series never reaches its static error");
    shape.overshoot_pct = 100 * peak / std::fabs(step);
    return shape;
}

Agreement agreement(const Samples& transistor_time, const Samples& transistor_error,
                    const Samples& model_time, const Samples& model_error, double step,
                    std::size_t static_points, std::size_t min_points)
{
    check_lengths(transistor_time, transistor_error);
    check_lengths(model_time, model_error);
    const std::size_t points = std::min(transistor_time.size(), model_time.size());
    if (points < std::max<std::size_t>(min_points, 2))
        throw MeasureError("agreement needs " + std::to_string(min_points) +
                           " points in common, found " + std::to_string(points));

    // the same ref edges: spacing equal to within a quarter of the first spacing
    const double spacing = transistor_time[1] - transistor_time[0];
    if (!(spacing > 0))
        throw MeasureError("the transistor series is not in time order");
    for (std::size_t k = 1; k < points; ++k) {
        const double drift = (transistor_time[k] - transistor_time[0]) -
                             (model_time[k] - model_time[0]);
        if (!(std::fabs(drift) < 0.25 * spacing))
            throw MeasureError("the series do not run on the same ref edges");
    }

    const Samples cut_time(transistor_time.begin(), transistor_time.begin() + points);
    const Samples cut_error(transistor_error.begin(), transistor_error.begin() + points);
    const Samples cut_model_time(model_time.begin(), model_time.begin() + points);
    const Samples cut_model(model_error.begin(), model_error.begin() + points);

    double difference_sum = 0;
    double transistor_sum = 0;
    for (std::size_t k = 0; k < points; ++k) {
        difference_sum += (cut_model[k] - cut_error[k]) * (cut_model[k] - cut_error[k]);
        transistor_sum += cut_error[k] * cut_error[k];
    }
    if (!(transistor_sum > 0))
        throw MeasureError("the transistor series holds no error");

    Agreement result{};
    result.points = points;
    result.error_pct = 100 * std::sqrt(difference_sum / transistor_sum);
    result.transistor = step_shape(cut_time, cut_error, step, static_points);
    result.model = step_shape(cut_model_time, cut_model, step, static_points);
    return result;
}

}  // namespace aboc
