#include "../check.hpp"
#include "measure.hpp"
#include "waveform.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace aboc;

using checks::check;
using checks::failed;
using checks::passed;

namespace {

bool throws(const std::function<void()>& action)
{
    try {
        action();
    } catch (const MeasureError&) {
        return true;
    }
    return false;
}

#define CHECK_THROWS(statement) check(throws([&] { statement; }), "throws: " #statement, __LINE__)

const double pi = 3.14159265358979323846;

// SYNTHETIC WAVEFORMS

// Fixed-seed generator, so every run sees the same uneven time grid
class Random {
public:
    double uniform()
    {
        state_ = state_ * 6364136223846793005ULL + 1442695040888963407ULL;
        return static_cast<double>(state_ >> 11) / 9007199254740992.0;
    }

private:
    unsigned long long state_ = 12345;
};

Samples uneven_grid(double stop, double mean_step, Random& random)
{
    Samples time{0.0};
    while (time.back() < stop)
        time.push_back(time.back() + mean_step * (0.5 + random.uniform()));
    return time;
}

Samples sine(const Samples& time, double frequency, double amplitude, double offset,
             double phase = 0)
{
    Samples value;
    for (const double t : time)
        value.push_back(offset + amplitude * std::sin(2 * pi * frequency * t + phase));
    return value;
}

// Square wave with linear edges, high from delay + k*period for width seconds
double square_at(double t, double period, double delay, double width, double edge, double high)
{
    double phase = std::fmod(t - delay, period);
    if (phase < 0)
        phase += period;
    if (phase < edge)
        return high * phase / edge;
    if (phase < width)
        return high;
    if (phase < width + edge)
        return high * (1 - (phase - width) / edge);
    return 0;
}

std::string write_file(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    return path;
}

std::string wrdata_text(const std::vector<std::string>& names, const std::vector<Samples>& columns)
{
    std::ostringstream out;
    out.precision(10);
    out << std::scientific;
    for (const auto& name : names)
        out << ' ' << name << std::string(name.size() < 17 ? 17 - name.size() : 1, ' ');
    out << '\n';
    for (std::size_t row = 0; row < columns[0].size(); ++row) {
        for (const auto& column : columns)
            out << (column[row] < 0 ? "" : " ") << column[row] << ' ';
        out << '\n';
    }
    return out.str();
}

// COMMAND LINE
struct Result {
    int status;
    std::map<std::string, double> figures;
};

std::string tool;
std::string scratch;

Result run_tool(const std::string& arguments)
{
    const std::string output = scratch + "/tool.out";
    const std::string command = "'" + tool + "' " + arguments + " > '" + output + "' 2> '" +
                                scratch + "/tool.err'";
    const int raw = std::system(command.c_str());
    Result result{WIFEXITED(raw) ? WEXITSTATUS(raw) : -1, {}};

    std::ifstream in(output);
    std::string name, equals;
    double value;
    while (in >> name >> equals >> value)
        result.figures[name] = value;
    return result;
}

// TESTS

void test_reader()
{
    // Rows as ngspice 45 writes them: padded names, sign in place of the leading blank
    const std::string text =
        " time              v(p)              i(vdd)            v(xdut.n1)        \n"
        " 0.0000000000e+00  1.8000000000e+00  2.1684043450e-19 -1.8000000000e+00 \n"
        " 1.0000000000e-13  1.7000000000e+00 -4.3368086899e-03  6.2831848938e-04 \n"
        " 2.0000000000e-13  1.6000000000e+00 -4.3368086899e-03  1.2566367307e-03 \n";
    std::istringstream in(text);
    const Waveform wave = parse_waveform(in, "sample");
    CHECK(wave.names.size() == 4);
    CHECK(wave.time().size() == 3);
    CHECK_NEAR(wave.column("v(p)")[2], 1.6, 1e-15);
    CHECK_NEAR(wave.column("I(VDD)")[1], -4.3368086899e-03, 1e-15);
    CHECK_NEAR(wave.column("v(xdut.n1)")[0], -1.8, 1e-15);
    CHECK_THROWS(wave.column("v(n)"));

    std::istringstream partial(text);
    const Waveform some = parse_waveform(partial, "sample", {"v(p)"});
    CHECK(some.column("v(p)").size() == 3);
    CHECK_THROWS(some.column("i(vdd)"));
}

void test_reader_failures()
{
    auto parse = [](const std::string& text) {
        std::istringstream in(text);
        return parse_waveform(in, "bad");
    };
    const std::string header = " time v(a) v(b)\n";

    CHECK_THROWS(read_waveform(scratch + "/no_such_file.txt"));
    CHECK_THROWS(parse(""));
    CHECK_THROWS(parse("\n\n"));
    CHECK_THROWS(parse(header));
    CHECK_THROWS(parse(" frequency v(a) v(a)\n 1e6 0 0\n 2e6 0 0\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n 1e-12 1 2x\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n 1e-12 1 --2\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n 1e-12 1 nan\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n 1e-12 1\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n 1e-12 1 2 3\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n 2e-12 1 2\n 1e-12 1 2\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n 1e-12 1 2\n 1e-12 1 2\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n 1e-12 1 2\n").column("v(c)"));
    CHECK(!throws([&] { parse(header + " 0 1 2\n 1e-12 1 2\n\n"); }));
}

void test_crossings()
{
    const double frequency = 1e9;
    const Samples time = [] {
        Samples grid;
        for (int k = 0; k <= 4000; ++k)
            grid.push_back(k * 1e-12);
        return grid;
    }();
    const double offset = 0.2505e-9;
    const Samples value = sine(time, frequency, 1.0, 0.0, -2 * pi * frequency * offset);

    // Rising through zero at offset + k ns, falling half a period later
    const Samples rising = crossings(time, value, 0.0, Slope::rising);
    const Samples falling = crossings(time, value, 0.0, Slope::falling);
    CHECK(rising.size() == 4);
    CHECK(falling.size() == 4);
    CHECK_NEAR(rising[1], offset + 1e-9, 1e-17);
    CHECK_NEAR(falling[0], offset + 0.5e-9, 1e-17);

    // Level and window
    const Samples high = crossings(time, value, 0.5, Slope::rising, {0.9e-9, 3.1e-9});
    CHECK(high.size() == 2);
    CHECK_NEAR(high[0], offset + 1e-9 + 1e-9 / 12, 1e-15);

    // A sample exactly on the level gives one crossing
    const Samples steps{0, 1, 2, 3, 4};
    const Samples touch{-1, 0, 1, 0, -1};
    CHECK(crossings(steps, touch, 0.0, Slope::rising).size() == 1);
    CHECK(crossings(steps, touch, 0.0, Slope::falling).size() == 1);
}

void test_frequency()
{
    Random random;
    const double frequency = 4.0e9;
    const Samples time = uneven_grid(50e-9, 1.0 / frequency / 60, random);
    const Samples value = sine(time, frequency, 0.4, 0.0, 0.7);
    const double measured = aboc::frequency(time, value, 0.0);
    CHECK_NEAR(measured / frequency, 1.0, 1e-6);

    // Rising crossings only, and counted once each: a doubled count or a swapped
    // sign would be off by a factor of two or by half a cycle
    const Samples rising = crossings(time, value, 0.0, Slope::rising);
    CHECK(rising.size() == 200);
    CHECK_NEAR(rising[0] * frequency, 1.0 - 0.7 / (2 * pi), 1e-5);
    CHECK_NEAR(aboc::frequency(time, sine(time, 2 * frequency, 0.4, 0.0), 0.0) / frequency,
               2.0, 2e-6);

    // Differential, with the level where the difference of 0.8 sin - 0.3 rises through -0.3
    const Samples minus = sine(time, frequency, 0.4, 0.3, 0.7 + pi);
    const Samples differential = difference(value, minus);
    CHECK_NEAR(aboc::frequency(time, differential, -0.3, {10e-9, 40e-9}) / frequency, 1.0, 1e-6);

    // Too few crossings
    CHECK_THROWS(aboc::frequency(time, value, 0.0, {0.0, 0.6e-9}));
    CHECK_THROWS(aboc::frequency(time, value, 0.5));
}

void test_amplitude()
{
    const double frequency = 1e9;
    Samples time;
    for (int k = 0; k <= 10 * 400; ++k)
        time.push_back(k * 2.5e-12);
    const Amplitude steady = amplitude(time, sine(time, frequency, 0.35, 0.9));
    CHECK_NEAR(steady.peak, 0.35, 1e-9);
    CHECK_NEAR(steady.cycle_min, 0.35, 1e-9);
    CHECK_NEAR(steady.cycle_max, 0.35, 1e-9);
    CHECK_NEAR(steady.mean, 0.9, 1e-9);

    // Swing steps by 0.05 at each rising zero, upwards and then downwards
    const Window middle{0.9e-9, 9.1e-9};
    for (const double step : {0.05, -0.05}) {
        Samples stepped;
        for (const double t : time) {
            const double cycle = std::floor(t * frequency + 1e-9);
            const double swing = step > 0 ? 0.2 + step * cycle : 0.65 + step * cycle;
            stepped.push_back(0.5 + swing * std::sin(2 * pi * frequency * t));
        }
        const Amplitude result = amplitude(time, stepped, middle);
        CHECK_NEAR(result.cycle_min, 0.25, 1e-6);
        CHECK_NEAR(result.cycle_max, 0.6, 1e-6);
        CHECK_NEAR(result.peak, 0.6, 1e-6);
    }
}

void test_edges()
{
    const double period = 1e-9;
    Samples time, value;
    for (int k = 0; k <= 10000; ++k) {
        time.push_back(k * 1e-12);
        value.push_back(square_at(time.back(), period, 0.1e-9, 0.3e-9, 20e-12, 1.8));
    }

    // Level 0.9 is crossed half way up each 20 ps edge
    const EdgeStats rising = edge_stats(time, value, 0.9, Slope::rising);
    CHECK(rising.count == 10);
    CHECK_NEAR(rising.first, 0.11e-9, 1e-18);
    CHECK_NEAR(rising.last, 9.11e-9, 1e-18);
    CHECK_NEAR(rising.period, period, 1e-18);
    CHECK_NEAR(rising.duty, 0.3, 1e-9);

    const EdgeStats falling = edge_stats(time, value, 0.9, Slope::falling);
    CHECK_NEAR(falling.first, 0.41e-9, 1e-18);
    CHECK_NEAR(falling.duty, 0.3, 1e-9);

    CHECK_THROWS(edge_stats(time, value, 0.9, Slope::rising, {0.0, 1.0e-9}));
    CHECK_THROWS(edge_stats(time, value, 2.0, Slope::rising));
}

void test_transition()
{
    // Linear edges on an uneven grid: rising edges alternate 100 and 200 ps, falling ones take
    // 150 ps, so 20 to 80% of the swing takes 60 and 120 ps up and 90 ps down
    auto edges = [](double slow_first) {
        Random random;
        const Samples time = uneven_grid(8e-9, 5e-12, random);
        Samples value;
        for (const double t : time) {
            const int cycle = static_cast<int>(t / 2e-9);
            const double phase = t - cycle * 2e-9;
            const double rise = ((cycle % 2 == 0) == slow_first) ? 200e-12 : 100e-12;
            double v = 0;
            if (phase >= 0.5e-9 && phase < 0.5e-9 + rise)
                v = (phase - 0.5e-9) / rise;
            else if (phase >= 0.5e-9 + rise && phase < 1.5e-9)
                v = 1;
            else if (phase >= 1.5e-9 && phase < 1.65e-9)
                v = 1 - (phase - 1.5e-9) / 150e-12;
            value.push_back(1.5 * v);
        }
        return std::make_pair(time, value);
    };

    for (const bool slow_first : {false, true}) {
        const auto [time, value] = edges(slow_first);
        const Transition up = transition_time(time, value, 0.3, 1.2, Slope::rising);
        CHECK(up.count == 4);
        CHECK_NEAR(up.mean, 90e-12, 0.2e-12);
        CHECK_NEAR(up.min, 60e-12, 0.2e-12);
        CHECK_NEAR(up.max, 120e-12, 0.2e-12);

        const Transition down = transition_time(time, value, 0.3, 1.2, Slope::falling);
        CHECK(down.count == 4);
        CHECK_NEAR(down.mean, 90e-12, 0.2e-12);

        // Only edges that end inside the window
        const Transition first = transition_time(time, value, 0.3, 1.2, Slope::rising, {0, 1e-9});
        CHECK(first.count == 1);
        CHECK_NEAR(first.mean, slow_first ? 120e-12 : 60e-12, 0.2e-12);
    }

    // A dip back under the low level while rising starts the edge again
    const Samples time = {0, 10e-12, 20e-12, 30e-12, 40e-12, 50e-12};
    const Samples value = {0, 0.4, 0.2, 0.6, 1.0, 1.0};
    CHECK_NEAR(transition_time(time, value, 0.3, 0.9, Slope::rising).mean, 15e-12, 1e-18);

    const auto [wave_time, wave] = edges(false);
    CHECK_THROWS(transition_time(wave_time, wave, 1.2, 0.3, Slope::rising));
    CHECK_THROWS(transition_time(wave_time, wave, 0.3, 1.6, Slope::rising));
    CHECK_THROWS(transition_time(wave_time, wave, 0.3, 1.2, Slope::rising, {0, 0.55e-9}));
}

void test_delay()
{
    const double period = 1e-9;
    const double delay = 37e-12;
    Samples time, first, second;
    for (int k = 0; k <= 5000; ++k) {
        time.push_back(k * 1e-12);
        first.push_back(square_at(time.back(), period, 0.1e-9, 0.5e-9, 30e-12, 1.8));
        second.push_back(square_at(time.back(), period, 0.1e-9 + delay, 0.5e-9, 30e-12, 1.8));
    }
    const Samples a = crossings(time, first, 0.9, Slope::rising);
    const Samples b = crossings(time, second, 0.9, Slope::rising);

    const DelayStats forward = delay_between(a, b);
    CHECK(forward.count == 5);
    CHECK_NEAR(forward.mean, delay, 1e-18);

    // Reversed, each b edge waits for the next a edge
    const DelayStats backward = delay_between(b, a);
    CHECK(backward.count == 4);
    CHECK_NEAR(backward.mean, period - delay, 1e-18);

    // A different level on the second signal moves the end point along its edge
    const Samples b_low = crossings(time, second, 0.45, Slope::rising);
    CHECK_NEAR(delay_between(a, b_low).mean, delay - 7.5e-12, 1e-18);

    CHECK_THROWS(delay_between({}, b));
    CHECK_THROWS(delay_between({5e-9}, b));
}

void test_worst_pick()
{
    // Delay extremes in either order
    const Samples starts{1e-9, 2e-9, 3e-9};
    const Samples increasing{1.010e-9, 2.020e-9, 3.030e-9};
    const Samples decreasing{1.030e-9, 2.020e-9, 3.010e-9};
    for (const auto* ends : {&increasing, &decreasing}) {
        const DelayStats stats = delay_between(starts, *ends);
        CHECK_NEAR(stats.min, 10e-12, 1e-18);
        CHECK_NEAR(stats.max, 30e-12, 1e-18);
        CHECK_NEAR(stats.mean, 20e-12, 1e-18);
    }

    // Phase error extremes in either order, with the largest |e| negative
    const double period = 8e-9;
    const std::vector<double> errors{-7e-12, 3e-12, 5e-12, 1e-12};
    for (int order = 0; order < 2; ++order) {
        Samples ref, fb;
        for (int k = 0; k < 4; ++k) {
            ref.push_back((k + 1) * period);
            fb.push_back(ref.back() + errors[order == 0 ? k : 3 - k]);
        }
        LockSettings settings;
        settings.cycles = 3;
        settings.ratio = 1;
        const Samples osc{1.5 * period, 2.5 * period, 3.5 * period};
        const LockFigures lock = lock_figures(ref, fb, osc, 0.0, 5 * period, settings);
        CHECK_NEAR(lock.phase_pp, 12e-12, 1e-18);
        CHECK_NEAR(lock.phase_worst, 7e-12, 1e-18);
        CHECK_NEAR(lock.phase_last, order == 0 ? 1e-12 : -7e-12, 1e-18);
    }
}

void test_alternation()
{
    // Edges 3 ps either side of a 1 ns grid: spacings of 994 and 1006 ps
    const double period = 1e-9;
    for (const double sign : {1.0, -1.0}) {
        Samples edges;
        for (int k = 0; k < 17; ++k)
            edges.push_back(k * period + sign * (k % 2 == 0 ? 3e-12 : -3e-12));
        CHECK_NEAR(alternation(edges), sign * -12e-12, 1e-18);

        // An even count of edges leaves an odd spacing, which is dropped
        edges.pop_back();
        CHECK_NEAR(alternation(edges), sign * -12e-12, 1e-18);
    }

    // A pattern four edges long with nothing at half the edge rate reads zero
    const double pattern[4] = {0.0, 1e-12, 0.0, -1e-12};
    Samples slow;
    for (int k = 0; k < 17; ++k)
        slow.push_back(k * period + pattern[k % 4]);
    CHECK_NEAR(alternation(slow), 0.0, 1e-18);

    CHECK_THROWS(alternation({0.0, 1e-9, 2e-9, 3e-9}));
    CHECK_THROWS(alternation({}));
}

void test_peak()
{
    Samples time;
    for (int k = 0; k <= 4000; ++k)
        time.push_back(k * 1e-12);

    // Offset sine whose negative excursion is the larger, and the same turned over
    for (const double sign : {1.0, -1.0}) {
        Samples value = sine(time, 1e9, 1.2 * sign, -0.4 * sign);
        CHECK_NEAR(peak_magnitude(time, value), 1.6, 1e-6);
    }

    // A spike outside the window is not read
    Samples spiked = sine(time, 1e9, 0.5, 0.0);
    spiked[3500] = 1.97;
    CHECK_NEAR(peak_magnitude(time, spiked, {0.0, 3e-9}), 0.5, 1e-6);
    CHECK_NEAR(peak_magnitude(time, spiked), 1.97, 1e-12);
    CHECK_THROWS(peak_magnitude(time, spiked, {5e-9, 6e-9}));

    CHECK_NEAR(larger_magnitude(0.3e-12, -0.7e-12), -0.7e-12, 1e-24);
    CHECK_NEAR(larger_magnitude(-0.7e-12, 0.3e-12), -0.7e-12, 1e-24);
    CHECK_NEAR(larger_magnitude(0.2, 0.5), 0.5, 1e-15);
    CHECK_NEAR(larger_magnitude(0.5, 0.2), 0.5, 1e-15);
}

void test_lock()
{
    const double period = 8e-9;
    const int ratio = 32;
    const int cycles = 10;

    // Ref edges at k*period, fb lagging by a known ramp of errors
    Samples ref, fb;
    for (int k = 1; k <= 14; ++k) {
        ref.push_back(k * period);
        fb.push_back(k * period + (k % 3) * 4e-12 + 2e-12);
    }
    const double start = 0;
    const double stop = 14.4 * period;  // last ref edge too close to the end
    for (int slip : {0, 1, -1}) {
        const double osc_period = cycles * period / (ratio * cycles + slip);
        Samples osc;
        for (double t = 0.5 * osc_period; t < stop; t += osc_period)
            osc.push_back(t);
        LockSettings settings;
        const LockFigures lock = lock_figures(ref, fb, osc, start, stop, settings);
        CHECK_NEAR(lock.count_error, std::abs(slip), 0.0);
        CHECK_NEAR(lock.phase_pp, 8e-12, 1e-18);
        CHECK_NEAR(lock.phase_last, (13 % 3) * 4e-12 + 2e-12, 1e-18);
    }

    // Nearest fb edge, whether it leads or lags
    Samples leading;
    for (const double edge : ref)
        leading.push_back(edge - 3e-12);
    Samples osc;
    for (double t = 0.5 * period / ratio; t < stop; t += period / ratio)
        osc.push_back(t);
    const LockFigures early = lock_figures(ref, leading, osc, start, stop, {});
    CHECK_NEAR(early.phase_last, -3e-12, 1e-18);
    CHECK_NEAR(early.phase_pp, 0.0, 1e-18);
    CHECK_NEAR(early.count_error, 0.0, 0.0);

    // Too few edges
    const Samples short_ref(ref.begin(), ref.begin() + 10);
    CHECK_THROWS(lock_figures(short_ref, fb, osc, start, stop, {}));
    const Samples short_fb(fb.end() - 5, fb.end());
    CHECK_THROWS(lock_figures(ref, short_fb, osc, start, stop, {}));
}

void test_count_window()
{
    // Oscillator edges that straddle the reference edges: the phase wanders by +-12 ps around
    // an edge that coincides with each reference edge. Counted from the reference edges
    // themselves, edges would fall on either side from cycle to cycle and read as 31 and 33.
    const double period = 8e-9;
    Samples ref, fb;
    for (int k = 1; k <= 14; ++k) {
        ref.push_back(k * period);
        fb.push_back(k * period + 1e-12);
    }
    for (int slip : {0, 1, -1}) {
        const double osc_period = 10 * period / (320 + slip);
        Samples osc;
        for (int j = 1; j * osc_period < 14.4 * period; ++j) {
            const double t = j * osc_period;
            osc.push_back(t + 12e-12 * std::sin(2 * M_PI * t / (5 * period)));
        }
        const LockFigures lock = lock_figures(ref, fb, osc, 0.0, 14.4 * period, {});
        CHECK_NEAR(lock.count_error, std::abs(slip), 0.0);
        CHECK(lock.cycle_count_error <= 1.0);
        if (slip == 0)
            CHECK_NEAR(lock.cycle_count_error, 0.0, 0.0);
    }

    // No oscillator edge at all, or none after the counted reference edges
    CHECK_THROWS(lock_figures(ref, fb, Samples{}, 0.0, 14.4 * period, {}));
    CHECK_THROWS(lock_figures(ref, fb, Samples{0.1 * period, 0.2 * period}, 0.0, 14.4 * period, {}));
}

void test_cycle_count()
{
    // 31 and 33 oscillator edges in turn: the ten-cycle count holds, a single cycle does not
    const double period = 8e-9;
    Samples ref, fb, osc;
    for (int k = 1; k <= 14; ++k) {
        ref.push_back(k * period);
        fb.push_back(k * period + 1e-12);
    }
    for (int k = 0; k < 15; ++k) {
        const int count = (k % 2 == 0) ? 31 : 33;
        for (int j = 0; j < count; ++j)
            osc.push_back(k * period + (j + 0.5) * period / count);
    }
    const LockFigures alternating = lock_figures(ref, fb, osc, 0.0, 14.4 * period, {});
    CHECK_NEAR(alternating.count_error, 0.0, 0.0);
    CHECK_NEAR(alternating.cycle_count_error, 1.0, 0.0);

    // one cycle short by two and another long by two, in both orders
    for (int order = 0; order < 2; ++order) {
        Samples uneven;
        for (int k = 0; k < 15; ++k) {
            int count = 32;
            if (k == 6)
                count = order == 0 ? 30 : 34;
            if (k == 9)
                count = order == 0 ? 34 : 30;
            for (int j = 0; j < count; ++j)
                uneven.push_back(k * period + (j + 0.5) * period / count);
        }
        const LockFigures lock = lock_figures(ref, fb, uneven, 0.0, 14.4 * period, {});
        CHECK_NEAR(lock.count_error, 0.0, 0.0);
        CHECK_NEAR(lock.cycle_count_error, 2.0, 0.0);
    }
}

// Errors in ps at 8 ns edges: static 2 ps, 25% overshoot, crossing 402/452 of a cycle after
// the second point
const std::vector<double> step_errors_ps = {-1000, -400, 52, 252, 102, 2, 2, 2};

void step_series(double sign, Samples& time, Samples& error)
{
    time.clear();
    error.clear();
    for (std::size_t k = 0; k < step_errors_ps.size(); ++k) {
        time.push_back(1e-6 + 8e-9 * static_cast<double>(k));
        error.push_back(sign * step_errors_ps[k] * 1e-12);
    }
}

void test_step_shape()
{
    Samples time, error;
    step_series(1, time, error);
    const StepShape shape = step_shape(time, error, -1e-9, 3);
    CHECK_NEAR(shape.static_error, 2e-12, 1e-20);
    CHECK_NEAR(shape.overshoot_pct, 25, 1e-9);
    CHECK_NEAR(shape.zero_cross, 8e-9 * (1 + 402.0 / 452.0), 1e-18);

    // the mirrored step: fb lagging at the start
    step_series(-1, time, error);
    const StepShape mirrored = step_shape(time, error, 1e-9, 3);
    CHECK_NEAR(mirrored.static_error, -2e-12, 1e-20);
    CHECK_NEAR(mirrored.overshoot_pct, 25, 1e-9);
    CHECK_NEAR(mirrored.zero_cross, shape.zero_cross, 1e-18);

    // a step of the wrong sign never crosses; too short; no step
    step_series(1, time, error);
    CHECK_THROWS(step_shape(time, error, 1e-9, 3));
    CHECK_THROWS(step_shape(time, error, -1e-9, 7));
    CHECK_THROWS(step_shape(time, error, 0, 3));
}

void test_agreement()
{
    Samples time, transistor;
    step_series(1, time, transistor);
    Samples model_time, model;
    for (std::size_t k = 0; k < time.size(); ++k) {
        model_time.push_back(8e-9 * static_cast<double>(k));
        model.push_back(1.1 * transistor[k]);
    }

    // 10% over the transistor, and 1/1.1 of it the other way round
    const Agreement result = agreement(time, transistor, model_time, model, -1e-9, 3, 8);
    CHECK_NEAR(result.error_pct, 10, 1e-9);
    CHECK(result.points == 8);
    CHECK_NEAR(result.transistor.overshoot_pct, 25, 1e-9);
    CHECK_NEAR(result.model.overshoot_pct, 27.5, 1e-9);
    const Agreement swapped = agreement(model_time, model, time, transistor, -1e-9, 3, 8);
    CHECK_NEAR(swapped.error_pct, 100 * 0.1 / 1.1, 1e-9);

    // a model of the wrong sign is twice the transistor error away
    Samples inverted;
    for (double e : transistor)
        inverted.push_back(-e);
    Samples mirrored_time = model_time;
    bool threw = false;
    try {
        agreement(time, transistor, mirrored_time, inverted, -1e-9, 3, 8);
    } catch (const MeasureError&) {
        threw = true;  // the inverted model never crosses towards a negative step
    }
    CHECK(threw);

    // the longer series is cut; too few in common; other edges
    Samples long_time = model_time, long_model = model;
    long_time.push_back(8 * 8e-9);
    long_model.push_back(2e-12);
    CHECK(agreement(time, transistor, long_time, long_model, -1e-9, 3, 8).points == 8);
    CHECK_THROWS(agreement(time, transistor, model_time, model, -1e-9, 3, 9));
    Samples stretched;
    for (double t : model_time)
        stretched.push_back(1.5 * t);
    CHECK_THROWS(agreement(time, transistor, stretched, model, -1e-9, 3, 8));
}

void test_phase()
{
    // Fb lags by 1 ns at the start and the error halves every cycle
    const double period = 8e-9;
    Samples ref, fb;
    double error = 1e-9;
    for (int k = 1; k <= 12; ++k) {
        ref.push_back(k * period);
        fb.push_back(k * period + error);
        error *= -0.5;
    }
    const std::vector<PhaseSample> series = phase_errors(ref, fb, 0.0, 12.6 * period);
    CHECK(series.size() == 12);
    CHECK_NEAR(series.front().time, period, 1e-18);
    CHECK_NEAR(series.front().error, 1e-9, 1e-18);
    CHECK_NEAR(series[1].error, -0.5e-9, 1e-18);

    // A leading fb edge gives a negative error
    Samples leading;
    for (const double edge : ref)
        leading.push_back(edge - 40e-12);
    CHECK_NEAR(phase_errors(ref, leading, 0.0, 12.6 * period).back().error, -40e-12, 1e-18);

    // Errors past half a period are followed in edge order, not wrapped
    Samples drifting;
    for (int k = 0; k < 12; ++k)
        drifting.push_back(ref[k] + 1e-9 * (k + 1));
    const std::vector<PhaseSample> drift = phase_errors(ref, drifting, 0.0, 12.6 * period);
    CHECK_NEAR(drift.back().error, 12e-9, 1e-18);
    CHECK_NEAR(drift[5].error, 6e-9, 1e-18);

    // A missing fb edge is a cycle slip of a whole period from there on
    Samples gap(fb.begin(), fb.end());
    gap.erase(gap.begin() + 5);
    const std::vector<PhaseSample> slipped = phase_errors(ref, gap, 0.0, 12.6 * period);
    CHECK(slipped.size() == 11);
    CHECK_NEAR(slipped[5].error, period + fb[6] - ref[6], 1e-18);

    // No fb edge, or none near the first ref edge, fails
    Samples far;
    for (const double edge : ref)
        far.push_back(edge + 0.6 * period);
    CHECK_THROWS(phase_errors(ref, {}, 0.0, 12.6 * period));
    CHECK_THROWS(phase_errors(ref, far, 0.0, 12.6 * period));
    CHECK_THROWS(phase_errors({period}, fb, 0.0, 12.6 * period));
}

void test_tone()
{
    // 3 mV at 125 MHz on 0.9 V, with 5 mV of its second harmonic, on an uneven grid
    Random random;
    const double fref = 125e6;
    const Samples time = uneven_grid(200e-9, 20e-12, random);
    const Samples base = sine(time, fref, 3e-3, 0.9, 0.4);
    const Samples harmonic = sine(time, 2 * fref, 5e-3, 0.0, 1.1);
    Samples value;
    for (std::size_t k = 0; k < time.size(); ++k)
        value.push_back(base[k] + harmonic[k]);
    CHECK_NEAR(tone_amplitude(time, value, fref) / 3e-3, 1.0, 1e-3);
    CHECK_NEAR(tone_amplitude(time, value, 2 * fref) / 5e-3, 1.0, 1e-3);

    // A window that is not a whole number of periods is cut to whole periods
    CHECK_NEAR(tone_amplitude(time, value, fref, {13e-9, 190e-9}) / 3e-3, 1.0, 1e-3);

    // A window of exactly one period of the reference counts as one period
    CHECK_NEAR(tone_amplitude(time, value, fref, {34e-9, 42e-9}) / 3e-3, 1.0, 2e-3);

    // Nothing at a frequency that is not there
    CHECK(tone_amplitude(time, value, 3 * fref) < 3e-5);

    CHECK_THROWS(tone_amplitude(time, value, fref, {10e-9, 15e-9}));
    CHECK_THROWS(tone_amplitude(time, value, -fref));
}

// Differential tank signal with a given envelope and a phase that integrates a given frequency
Samples tank(const Samples& time, const std::function<double(double)>& envelope,
             const std::function<double(double)>& frequency)
{
    Samples value;
    double phase = 0;
    for (std::size_t k = 0; k < time.size(); ++k) {
        if (k > 0) {
            const double middle = 0.5 * (time[k] + time[k - 1]);
            phase += 2 * pi * frequency(middle) * (time[k] - time[k - 1]);
        }
        value.push_back(envelope(time[k]) * std::sin(phase));
    }
    return value;
}

void test_frequency_tone()
{
    // 4 GHz with 50 kHz of deviation in phase with sin and -20 kHz with cos at 10 MHz, on an
    // uneven grid of about 50 points a cycle
    Random random;
    const double carrier = 4.0e9;
    const double tone = 10e6;
    const double omega = 2 * pi * tone;
    const Samples time = uneven_grid(230e-9, 1.0 / carrier / 50, random);
    const auto modulated = [&](double sine, double cosine, double drift) {
        return tank(time, [](double) { return 1.3; }, [&](double t) {
            return carrier + drift * t + sine * std::sin(omega * t) + cosine * std::cos(omega * t);
        });
    };
    const Window window{20e-9, 220e-9};

    const FrequencyTone result = frequency_tone(time, modulated(50e3, -20e3, 0), 0.0, tone, window);
    CHECK_NEAR(result.sine, 50e3, 300);
    CHECK_NEAR(result.cosine, -20e3, 300);
    CHECK_NEAR(result.amplitude, std::hypot(50e3, 20e3), 300);
    CHECK_NEAR(result.carrier, carrier, 2e3);
    CHECK(result.cycles > 790 && result.cycles < 810);

    // Swapped components and signs come back as they went in
    const FrequencyTone swapped = frequency_tone(time, modulated(-20e3, 50e3, 0), 0.0, tone, window);
    CHECK_NEAR(swapped.sine, -20e3, 300);
    CHECK_NEAR(swapped.cosine, 50e3, 300);

    // A carrier drifting by 2 MHz over the record stays out of the tone
    const FrequencyTone drifting =
        frequency_tone(time, modulated(10e3, 0, 2e6 / 230e-9), 0.0, tone, window);
    CHECK_NEAR(drifting.sine, 10e3, 300);
    CHECK_NEAR(drifting.cosine, 0, 300);
    CHECK_NEAR(drifting.carrier, carrier + 2e6 * 120.0 / 230.0, 5e3);

    // No tone, no deviation
    const FrequencyTone clean = frequency_tone(time, modulated(0, 0, 0), 0.0, tone, window);
    CHECK(clean.amplitude < 100);

    CHECK_THROWS(frequency_tone(time, modulated(50e3, 0, 0), 0.0, tone, {20e-9, 110e-9}));

    // One period of the tone is enough
    const FrequencyTone single = frequency_tone(time, modulated(50e3, -20e3, 0), 0.0, tone, {20e-9, 120e-9});
    CHECK_NEAR(single.sine, 50e3, 500);
    CHECK_NEAR(single.cosine, -20e3, 500);
    CHECK_THROWS(frequency_tone(time, modulated(50e3, 0, 0), 0.0, -tone, window));
    CHECK_THROWS(frequency_tone(time, modulated(50e3, 0, 0), 2.0, tone, window));

    // The command takes the difference of two columns and prints every figure
    const Samples positive = modulated(-30e3, 10e3, 0);
    Samples negative;
    for (const double v : positive)
        negative.push_back(-v);
    const std::string file = write_file(scratch + "/fm.txt",
                                        wrdata_text({"time", "v(p)", "v(n)"}, {time, positive, negative}));
    Result command = run_tool("fm " + file + " --signal 'v(p)' --minus 'v(n)' --freq 10meg --from 20n --to 220n");
    CHECK(command.status == 0);
    CHECK_NEAR(command.figures["fm_sin_hz"], -30e3, 300);
    CHECK_NEAR(command.figures["fm_cos_hz"], 10e3, 300);
    CHECK_NEAR(command.figures["carrier_hz"], carrier, 2e3);
    for (const std::string arguments : {" --signal 'v(p)' --from 20n --to 220n",
                                        " --signal 'v(q)' --freq 10meg",
                                        " --signal 'v(p)' --freq 10meg --from 20n --to 100n"}) {
        command = run_tool("fm " + file + arguments);
        check(command.status == 1 && command.figures.empty(), "fm fails:" + arguments, __LINE__);
    }
}

SettleSettings rule()
{
    SettleSettings settings;
    settings.cycles = 5;
    settings.frequency_tolerance = 0.5e6;
    settings.amplitude_tolerance = 5e-3;
    return settings;
}

void test_settle_known()
{
    Random random;
    const double frequency = 4.0e9;
    const Samples time = uneven_grid(10e-9, 1.0 / frequency / 60, random);
    const Samples steady = tank(time, [](double) { return 1.3; }, [&](double) { return frequency; });
    const Settling result = settling(time, steady, rule());
    CHECK(result.settled);
    CHECK(result.windows.size() == 7);
    CHECK_NEAR(result.windows.back().frequency / frequency, 1.0, 1e-6);
    CHECK_NEAR(result.windows.back().peak, 1.3, 3e-3);
    CHECK_NEAR(result.frequency_change, 0.0, 2e4);
    CHECK_NEAR(result.amplitude_change, 0.0, 3e-3);

    // The last window closes on the last rising crossing, 40 cycles from the start
    CHECK_NEAR(result.windows.back().to * frequency, 40.0, 1e-4);
    CHECK_NEAR(result.windows.back().from * frequency, 35.0, 1e-4);

    // A step of 20 mV or 2 MHz exactly at the boundary of the last two windows, both ways
    Samples grid;
    for (int k = 0; k <= 40 * 200 + 20; ++k)
        grid.push_back(k / frequency / 200);
    const double boundary = 35 / frequency;
    for (const double sign : {1.0, -1.0}) {
        const Samples stepped = tank(
            grid, [&](double t) { return t < boundary ? 1.3 : 1.3 + sign * 0.02; },
            [&](double) { return frequency; });
        const Settling amplitude_step = settling(grid, stepped, rule());
        CHECK(!amplitude_step.settled);
        CHECK_NEAR(amplitude_step.amplitude_change, sign * 0.02, 1e-4);
        CHECK_NEAR(amplitude_step.windows.back().peak, 1.3 + sign * 0.02, 1e-4);
        CHECK_NEAR(amplitude_step.frequency_change, 0.0, 1e3);

        const double shifted = frequency + sign * 2e6;
        const Samples detuned = tank(grid, [](double) { return 1.3; },
                                     [&](double t) { return t < boundary ? frequency : shifted; });
        const Settling frequency_step = settling(grid, detuned, rule());
        CHECK(!frequency_step.settled);
        CHECK_NEAR(frequency_step.frequency_change, sign * 2e6, 1e3);
        CHECK_NEAR(frequency_step.windows.back().frequency, shifted, 1e3);
        CHECK_NEAR(frequency_step.amplitude_change, 0.0, 1e-4);
    }
}

void test_settle_envelope()
{
    // Decaying envelope, 1.3 V settled with 0.4 V more at the start and a 1.5 ns time constant.
    // The window-to-window change is 0.4 exp(-t / 1.5 ns) (1 - exp(-1.25 / 1.5)), which falls
    // under 5 mV after about 7.4 ns.
    Random random;
    const double frequency = 4.0e9;
    const Samples time = uneven_grid(20e-9, 1.0 / frequency / 50, random);
    const Samples decaying = tank(
        time, [](double t) { return 1.3 + 0.4 * std::exp(-t / 1.5e-9); },
        [&](double) { return frequency; });
    const Settling early = settling(time, decaying, rule(), {0.0, 4e-9});
    CHECK(!early.settled);
    CHECK(early.amplitude_change < -5e-3);
    CHECK(early.amplitude_change > -0.1);
    const Settling late = settling(time, decaying, rule());
    CHECK(late.settled);
    CHECK_NEAR(late.windows.back().peak, 1.3, 4e-3);

    // A growing envelope, as at start-up, changes sign
    const Samples growing = tank(
        time, [](double t) { return 1.3 * (1 - std::exp(-t / 0.8e-9)); },
        [&](double) { return frequency; });
    const Settling rising = settling(time, growing, rule(), {0.0, 3e-9});
    CHECK(!rising.settled);
    CHECK(rising.amplitude_change > 5e-3);
    CHECK(settling(time, growing, rule()).settled);
}

void test_settle_drift()
{
    Random random;
    const double frequency = 4.0e9;
    const Samples time = uneven_grid(30e-9, 1.0 / frequency / 50, random);

    // 20 MHz high at the start, settling with 3 ns
    const Samples settling_drift = tank(
        time, [](double) { return 1.3; },
        [&](double t) { return frequency + 20e6 * std::exp(-t / 3e-9); });
    const Settling early = settling(time, settling_drift, rule(), {0.0, 5e-9});
    CHECK(!early.settled);
    CHECK(early.frequency_change < -0.5e6);
    const Settling late = settling(time, settling_drift, rule());
    CHECK(late.settled);
    CHECK_NEAR(late.windows.back().frequency / frequency, 1.0, 1e-5);

    // A steady ramp of 1 MHz/ns never settles: successive windows are 1.25 ns apart
    const Samples ramp = tank(time, [](double) { return 1.3; },
                              [&](double t) { return frequency + 1e15 * t; });
    const Settling ramping = settling(time, ramp, rule());
    CHECK(!ramping.settled);
    CHECK_NEAR(ramping.frequency_change, 1.25e6, 0.05e6);
    CHECK_NEAR(ramping.windows.back().frequency, frequency + 1e15 * 29.4e-9, 2e6);

    // A window of one cycle sees the same ramp in steps of 0.25 MHz, inside the tolerance
    SettleSettings single = rule();
    single.cycles = 1;
    const Settling fine = settling(time, ramp, single);
    CHECK(fine.settled);
    CHECK_NEAR(fine.frequency_change, 0.25e6, 0.05e6);
}

void test_settle_failures()
{
    const double frequency = 4.0e9;
    Samples time;
    for (int k = 0; k <= 9 * 50 + 10; ++k)
        time.push_back(k / frequency / 50);
    const Samples nine = tank(time, [](double) { return 1.3; }, [&](double) { return frequency; });

    // Nine whole cycles hold one window of five, not two
    CHECK_THROWS(settling(time, nine, rule()));
    CHECK_THROWS(settling(time, Samples(time.size(), 0.2), rule()));
    CHECK_THROWS(settling(time, Samples(time.size() - 1, 0.2), rule()));
    SettleSettings bad = rule();
    bad.cycles = 0;
    CHECK_THROWS(settling(time, nine, bad));
    bad = rule();
    bad.amplitude_tolerance = 0;
    CHECK_THROWS(settling(time, nine, bad));
    bad = rule();
    bad.frequency_tolerance = std::nan("");
    CHECK_THROWS(settling(time, nine, bad));
    SettleSettings fewer = rule();
    fewer.cycles = 4;
    CHECK(settling(time, nine, fewer).windows.size() == 2);
}

void test_band()
{
    // A first-order rise to 1.5 V with 1 us: within 1% after tau ln(100) = 4.605 us
    Samples time;
    for (int k = 0; k <= 20000; ++k)
        time.push_back(k * 1e-9);
    Samples rise;
    for (const double t : time)
        rise.push_back(1.5 * (1 - std::exp(-t / 1e-6)));
    const BandEntry entry = band_entry(time, rise, 0.01, 18e-6);
    CHECK_NEAR(entry.final, 1.5, 1e-6);
    CHECK_NEAR(entry.settled, 1e-6 * std::log(100.0), 2e-9);
    CHECK_NEAR(band_entry(time, rise, 0.001, 18e-6).settled, 1e-6 * std::log(1000.0), 2e-9);

    // A falling approach from above settles at the same time, and so does a ringing one at its
    // last excursion past the band: 0.3 e^(-t/2us) cos(2 pi t / 1us) on 1.5 V leaves the 15 mV
    // band for the last time near its peak before 6 us
    Samples fall, ring;
    for (const double t : time) {
        fall.push_back(1.5 * (1 + std::exp(-t / 1e-6)));
        ring.push_back(1.5 + 0.3 * std::exp(-t / 2e-6) * std::cos(2 * pi * t / 1e-6));
    }
    CHECK_NEAR(band_entry(time, fall, 0.01, 18e-6).settled, 1e-6 * std::log(100.0), 2e-9);
    const BandEntry ringing = band_entry(time, ring, 0.01, 18e-6);
    CHECK(ringing.settled > 5.5e-6 && ringing.settled < 6.0e-6);

    // Already inside from the window's start
    CHECK_NEAR(band_entry(time, rise, 0.01, 18e-6, {10e-6, 20e-6}).settled, 10e-6, 1e-15);

    // A ramp never settles, and an empty final part or window fails
    Samples ramp;
    for (const double t : time)
        ramp.push_back(t * 1e5);
    CHECK_THROWS(band_entry(time, ramp, 0.01, 18e-6));
    CHECK_THROWS(band_entry(time, rise, 0.01, 20e-6));
    CHECK_THROWS(band_entry(time, rise, 0.01, 18e-6, {30e-6, 40e-6}));
    CHECK_THROWS(band_entry(time, rise, 0.0, 18e-6));
}

void test_power()
{
    // v = 1.8 + 0.1 sin, i = -(1 mA + 0.1 mA sin): the mean of -v*i is 1.805 mW
    const double frequency = 1e9;
    Samples time;
    for (int k = 0; k <= 4000; ++k)
        time.push_back(k * 1e-12);
    const Samples voltage = sine(time, frequency, 0.1, 1.8);
    const Samples current = sine(time, frequency, -1e-4, -1e-3);
    CHECK_NEAR(average_power(time, voltage, current), 1.805e-3, 1e-12);
    CHECK_NEAR(average_power(time, voltage, current, {1.0e-9, 3.0e-9}), 1.805e-3, 1e-12);

    // A window between samples is integrated to its exact ends
    const Samples ramp_time{0, 1, 2};
    const Samples ones{1, 1, 1};
    const Samples ramp{0, -1, -2};
    CHECK_NEAR(average_power(ramp_time, ones, ramp, {0.5, 1.5}), 1.0, 1e-15);
    CHECK_THROWS(average_power(ramp_time, ones, ramp, {3.0, 4.0}));
}

void test_agree_command()
{
    Samples time, transistor;
    step_series(1, time, transistor);
    std::ostringstream series, trajectory;
    series << "time_s error_ps\n";
    series << "0.5e-6 -3.0\n";  // before --from
    for (std::size_t k = 0; k < time.size(); ++k) {
        series << time[k] << ' ' << transistor[k] * 1e12 << '\n';
        trajectory << 8e-9 * static_cast<double>(k) << ' ' << 1.1 * transistor[k] << '\n';
    }
    const std::string series_file = write_file(scratch + "/settle.series", series.str());
    const std::string model_file = write_file(scratch + "/step.txt", trajectory.str());
    const std::string options = " --step -1n --from 0.9u --static 3 --min-points 8";

    Result result = run_tool("agree " + series_file + " --model " + model_file + options);
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["model_err_pct"], 10, 1e-6);
    CHECK_NEAR(result.figures["transistor_overshoot_pct"], 25, 1e-6);
    CHECK_NEAR(result.figures["model_overshoot_pct"], 27.5, 1e-6);
    CHECK_NEAR(result.figures["transistor_static_ps"], 2, 1e-6);

    // the point before --from kept in: the edges no longer pair
    result = run_tool("agree " + series_file + " --model " + model_file +
                      " --step -1n --static 3 --min-points 8");
    CHECK(result.status != 0 && result.figures.empty());

    // garbled and missing inputs
    const std::string no_header = write_file(scratch + "/no_header.series",
                                             series.str().substr(series.str().find('\n') + 1));
    const std::string garbled = write_file(scratch + "/garbled.txt",
                                           trajectory.str() + "1e-6 abc\n");
    for (const std::string& arguments :
         {"agree " + no_header + " --model " + model_file + options,
          "agree " + series_file + " --model " + garbled + options,
          "agree " + series_file + " --model " + scratch + "/none.txt" + options,
          "agree " + series_file + options,
          "agree " + series_file + " --model " + model_file + " --from 0.9u"}) {
        const Result bad = run_tool(arguments);
        check(bad.status != 0 && bad.figures.empty(), "fails: " + arguments, __LINE__);
    }
}

void test_command_line()
{
    // Sine, two delayed square waves and a supply in one wrdata file
    Random random;
    const double frequency = 4.0e9;
    const Samples time = uneven_grid(20e-9, 1.0 / frequency / 60, random);
    Samples a, b, vdd, idd;
    for (const double t : time) {
        a.push_back(square_at(t, 1e-9, 0.1e-9, 0.5e-9, 30e-12, 1.8));
        b.push_back(square_at(t, 1e-9, 0.15e-9, 0.5e-9, 30e-12, 1.8));
        vdd.push_back(1.8);
        idd.push_back(-2e-3);
    }
    const Samples p = sine(time, frequency, 0.3, 0.9);
    const Samples n = sine(time, frequency, 0.3, 0.9, pi);
    const std::string file = write_file(
        scratch + "/wave.txt",
        wrdata_text({"time", "v(p)", "v(n)", "v(a)", "v(xdut.b)", "v(vdd)", "i(vdd)"},
                    {time, p, n, a, b, vdd, idd}));

    Result result = run_tool("freq " + file + " --signal 'v(p)' --minus 'v(n)' --from 2n --to 18n");
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["freq_hz"] / frequency, 1.0, 1e-6);

    result = run_tool("amp " + file + " --signal 'v(p)' --minus 'v(n)'");
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["amp_pk"], 0.6, 1e-3);
    CHECK(result.figures.count("amp_min") == 1 && result.figures.count("mean") == 1);

    result = run_tool("edges " + file + " --signal 'v(a)' --level 0.9");
    CHECK(result.status == 0);
    CHECK(result.figures["count"] == 20);
    CHECK_NEAR(result.figures["duty"], 0.5, 1e-6);

    // The list holds every rising edge in order, half way up each 30 ps edge, one a nanosecond;
    // a single edge is a list too
    result = run_tool("crossings " + file + " --signal 'v(a)' --level 0.9 --from 2n --to 2.5n --list " +
                      scratch + "/one.list");
    CHECK(result.status == 0 && result.figures["count"] == 1);

    const std::string list = scratch + "/edges.list";
    result = run_tool("crossings " + file + " --signal 'v(a)' --level 0.9 --from 2n --list " + list);
    CHECK(result.status == 0);
    CHECK(result.figures["count"] == 18);
    {
        std::ifstream in(list);
        std::vector<double> edges;
        double edge;
        while (in >> edge)
            edges.push_back(edge);
        CHECK(edges.size() == 18);
        if (!edges.empty()) {
            CHECK_NEAR(edges.front(), 2.115e-9, 1e-15);
            CHECK_NEAR(edges.back(), 19.115e-9, 1e-15);
        }
    }

    result = run_tool("delay " + file + " --from-signal 'v(a)' --to-signal 'v(xdut.b)' --level 0.9");
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["delay_s"], 50e-12, 1e-18);
    CHECK_NEAR(result.figures["delay_max_s"], 50e-12, 1e-18);

    // 20 to 80% of a 30 ps linear edge
    result = run_tool("transition " + file + " --signal 'v(a)' --low 0.36 --high 1.44 --from 2n");
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["transition_s"], 18e-12, 0.1e-12);
    CHECK(result.figures["count"] == 18);
    result = run_tool("transition " + file + " --signal 'v(a)' --low 0.36 --high 1.44 --falling");
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["transition_max_s"], 18e-12, 0.1e-12);

    result = run_tool("power " + file + " --voltage 'v(vdd)' --current 'i(vdd)'");
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["power_w"], 3.6e-3, 1e-12);

    result = run_tool("lock " + file + " --ref 'v(a)' --fb 'v(xdut.b)' --level 0.9 --osc 'v(p)' "
                      "--osc-minus 'v(n)' --ratio 4 --cycles 5");
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["phase_last_ps"], 50.0, 1e-6);
    CHECK_NEAR(result.figures["lock_pp_ps"], 0.0, 1e-6);
    CHECK_NEAR(result.figures["count_err"], 0.0, 0.0);

    result = run_tool("lock " + file + " --ref 'v(a)' --fb 'v(xdut.b)' --level 0.9 --osc 'v(p)' "
                      "--osc-minus 'v(n)' --ratio 3 --cycles 5");
    CHECK_NEAR(result.figures["count_err"], 5.0, 0.0);

    const std::string series = scratch + "/series.txt";
    result = run_tool("phase " + file + " --ref 'v(a)' --fb 'v(xdut.b)' --level 0.9 --cycles 5 "
                      "--series " + series);
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["phase_last_ps"], 50.0, 1e-6);
    CHECK_NEAR(result.figures["phase_first_ps"], 50.0, 1e-6);
    CHECK_NEAR(result.figures["lock_pp_ps"], 0.0, 1e-6);
    CHECK(std::filesystem::exists(series));
    result = run_tool("phase " + file + " --ref 'v(xdut.b)' --fb 'v(a)' --level 0.9 --cycles 5");
    CHECK_NEAR(result.figures["phase_last_ps"], -50.0, 1e-6);

    result = run_tool("tone " + file + " --signal 'v(p)' --freq 4g --from 2n");
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["tone_amp"], 0.3, 1e-3);

    result = run_tool("band " + file + " --signal 'v(vdd)' --tolerance 0.01 --final-from 10n");
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["final"], 1.8, 1e-12);
    CHECK_NEAR(result.figures["settled_s"], 0.0, 1e-15);

    result = run_tool("mean " + file + " --signals 'v(p) v(vdd)  i(vdd)' --from 1n --to 3n");
    CHECK(result.status == 0);
    CHECK(result.figures.size() == 3);
    CHECK_NEAR(result.figures["v(p)"], 0.9, 1e-4);
    CHECK_NEAR(result.figures["v(vdd)"], 1.8, 1e-12);
    CHECK_NEAR(result.figures["i(vdd)"], -2e-3, 1e-15);

    // Peak: the larger of two signals in either order, each by its magnitude
    result = run_tool("peak " + file + " --signals 'v(vdd) i(vdd)'");
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["peak"], 1.8, 1e-12);
    CHECK(result.figures["peak_signal"] == 1);
    CHECK_NEAR(result.figures["i(vdd)"], 2e-3, 1e-15);
    result = run_tool("peak " + file + " --signals 'i(vdd) v(vdd)'");
    CHECK_NEAR(result.figures["peak"], 1.8, 1e-12);
    CHECK(result.figures["peak_signal"] == 2);

    // Alternation: rising edges 2 ps either side of their grid, falling edges 5 ps, then the
    // other way round; the worst keeps its sign
    for (const bool rising_larger : {true, false}) {
        const double rise_shift = rising_larger ? 5e-12 : 2e-12;
        const double fall_shift = rising_larger ? 2e-12 : -5e-12;
        Samples clock;
        for (const double t : time) {
            const double cycle = std::floor((t - 0.1e-9) / 1e-9);
            const bool even = static_cast<long>(cycle) % 2 == 0;
            const double rise = 0.1e-9 + (even ? rise_shift : -rise_shift);
            const double fall = 0.5e-9 + (even ? fall_shift : -fall_shift);
            const double phase = t - 0.1e-9 - cycle * 1e-9;
            const double local = phase + 0.1e-9;
            double v = 0;
            if (local < rise)
                v = 0;
            else if (local < rise + 30e-12)
                v = 1.8 * (local - rise) / 30e-12;
            else if (local < fall)
                v = 1.8;
            else if (local < fall + 30e-12)
                v = 1.8 * (1 - (local - fall) / 30e-12);
            clock.push_back(v);
        }
        const std::string alternating = write_file(
            scratch + "/alternating.txt", wrdata_text({"time", "v(c)"}, {time, clock}));
        result = run_tool("alternation " + alternating + " --signal 'v(c)' --level 0.9 --from 1.5n");
        CHECK(result.status == 0);
        CHECK_NEAR(std::fabs(result.figures["alternation_rise_s"]), 4 * rise_shift, 0.05e-12);
        CHECK_NEAR(std::fabs(result.figures["alternation_fall_s"]), 4 * std::fabs(fall_shift),
                   0.05e-12);
        CHECK_NEAR(result.figures["alternation_worst_s"],
                   rising_larger ? result.figures["alternation_rise_s"]
                                 : result.figures["alternation_fall_s"],
                   1e-18);
        CHECK_NEAR(std::fabs(result.figures["alternation_worst_s"]), 20e-12, 0.05e-12);
    }

    // Settling: the tank above is steady, a decaying one settles only late in its record
    const std::string rule_options = " --cycles 5 --freq-tol 0.5e6 --amp-tol 5e-3";
    result = run_tool("settle " + file + " --signal 'v(p)' --minus 'v(n)'" + rule_options);
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["freq_hz"] / frequency, 1.0, 1e-6);
    CHECK_NEAR(result.figures["amp_pk"], 0.6, 2e-3);
    CHECK(result.figures.count("freq_change_hz") == 1 && result.figures.count("amp_change_v") == 1);
    CHECK_NEAR(result.figures["settled_to_s"] - result.figures["settled_from_s"], 10 / frequency,
               1e-14);

    const Samples decaying = tank(
        time, [](double t) { return 1.3 + 0.4 * std::exp(-t / 1.5e-9); },
        [&](double) { return frequency; });
    const std::string envelope =
        write_file(scratch + "/envelope.txt", wrdata_text({"time", "v(d)"}, {time, decaying}));
    result = run_tool("settle " + envelope + " --signal 'v(d)' --to 4n" + rule_options);
    CHECK(result.status == 2);
    CHECK(result.figures.empty());

    // Too short for two windows is curable by a longer run, so it is not settled either
    result = run_tool("settle " + envelope + " --signal 'v(d)' --to 2.2n" + rule_options);
    CHECK(result.status == 2);
    CHECK(result.figures.empty());
    result = run_tool("settle " + envelope + " --signal 'v(d)'" + rule_options);
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["amp_pk"], 1.3, 4e-3);

    // Every failure exits non-zero
    // Subnormal values read as numbers, an overflow does not
    const std::string tiny = write_file(scratch + "/tiny.txt",
                                        " time v(p)\n 0 3.39e-312\n 1e-12 -2e-320\n 2e-12 1\n");
    result = run_tool("amp " + tiny + " --signal 'v(p)'");
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["amp_pk"], 0.5, 1e-12);
    const std::string huge = write_file(scratch + "/huge.txt", " time v(p)\n 0 1\n 1e-12 1e400\n 2e-12 1\n");

    const std::string garbled = write_file(scratch + "/garbled.txt",
                                           " time v(p)\n 0 1\n 1e-12 1.0e-0x3\n 2e-12 1\n");
    const std::string short_row = write_file(scratch + "/short.txt",
                                             " time v(p) v(n)\n 0 1 2\n 1e-12 1\n 2e-12 1 2\n");
    const std::string backwards = write_file(scratch + "/backwards.txt",
                                             " time v(p)\n 0 1\n 2e-12 1\n 1e-12 1\n");
    const std::string empty = write_file(scratch + "/empty.txt", "");
    const std::vector<std::string> failing = {
        "freq " + scratch + "/missing.txt --signal 'v(p)'",
        "freq " + empty + " --signal 'v(p)'",
        "freq " + file + " --signal 'v(q)'",
        "freq " + garbled + " --signal 'v(p)'",
        "amp " + huge + " --signal 'v(p)'",
        "freq " + short_row + " --signal 'v(p)'",
        "freq " + backwards + " --signal 'v(p)'",
        "freq " + file + " --signal 'v(p)' --minus 'v(n)' --to 0.3n",
        "edges " + file + " --signal 'v(a)' --level 2.5",
        "edges " + file + " --signal 'v(a)'",
        "crossings " + file + " --signal 'v(a)' --level 0.9 --list " + scratch + "/no_such_folder/x",
        "crossings " + file + " --signal 'v(a)' --level 2.5 --list " + scratch + "/none.list",
        "crossings " + file + " --signal 'v(a)' --level 0.9",
        "delay " + file + " --from-signal 'v(a)' --to-signal 'v(vdd)' --level 0.9",
        "transition " + file + " --signal 'v(a)' --low 0.36",
        "transition " + file + " --signal 'v(a)' --low 1.44 --high 0.36",
        "transition " + garbled + " --signal 'v(p)' --low 0.2 --high 0.8",
        "lock " + file + " --ref 'v(a)' --fb 'v(xdut.b)' --level 0.9 --osc 'v(p)' --cycles 30",
        "power " + file + " --voltage 'v(vdd)' --current 'i(vdd)' --from 30n",
        "phase " + file + " --ref 'v(a)' --fb 'v(xdut.b)' --level 0.9 --cycles 30",
        "phase " + file + " --ref 'v(a)' --fb 'v(xdut.b)' --level 2.5",
        "tone " + file + " --signal 'v(p)' --freq 1meg",
        "tone " + file + " --signal 'v(p)'",
        "freq " + file + " --signal 'v(p)' --from 1x",
        "freq " + file + " --signal 'v(p)' --bogus 1",
        "spectrum " + file + " --signal 'v(p)'",
        "settle " + file + " --signal 'v(p)' --minus 'v(n)' --to 2.2n" + rule_options,
        "settle " + file + " --signal 'v(p)' --minus 'v(n)' --freq-tol 0.5e6 --amp-tol 5e-3",
        "settle " + file + " --signal 'v(p)' --minus 'v(n)' --cycles 0 --freq-tol 0.5e6 --amp-tol 5e-3",
        "settle " + file + " --signal 'v(p)' --cycles 5 --freq-tol -1 --amp-tol 5e-3",
        "settle " + file + " --signal 'v(p)' --cycles 5 --freq-tol 0.5e6",
        "settle " + garbled + " --signal 'v(p)'" + rule_options,
        "settle " + file + " --signal 'v(q)'" + rule_options,
        "mean " + file + " --signals 'v(p) v(q)'",
        "band " + file + " --signal 'v(a)' --tolerance 0.01 --final-from 10n",
        "band " + file + " --signal 'v(vdd)' --final-from 10n",
        "mean " + file + " --signals ' '",
        "mean " + file + " --signals 'v(p)' --from 30n",
        "peak " + file + " --signals 'v(p) v(q)'",
        "peak " + file + " --signals ' '",
        "peak " + garbled + " --signals 'v(p)'",
        "peak " + file + " --signals 'v(p)' --from 30n",
        "alternation " + file + " --signal 'v(a)' --level 0.9 --from 2n --to 5.5n",
        "alternation " + file + " --signal 'v(a)'",
        "alternation " + file + " --signal 'v(q)' --level 0.9",
        "alternation " + garbled + " --signal 'v(p)' --level 0.5",
    };
    for (const auto& arguments : failing) {
        result = run_tool(arguments);
        check(result.status != 0 && result.status != -1 && result.figures.empty(),
              "command line fails: " + arguments, __LINE__);
    }
}

}  // namespace

int main(int argc, char** argv)
{
    tool = argc > 1 ? argv[1] : "build/bin/aboc_meas";
    tool = std::filesystem::absolute(tool).string();
    char pattern[] = "/tmp/test_meas.XXXXXX";
    if (mkdtemp(pattern) == nullptr) {
        std::printf("cannot create a scratch folder\n0 passed, 1 failed\n");
        return 1;
    }
    scratch = pattern;

    const std::vector<std::pair<const char*, void (*)()>> tests = {
        {"reader", test_reader},       {"reader failures", test_reader_failures},
        {"crossings", test_crossings}, {"frequency", test_frequency},
        {"amplitude", test_amplitude}, {"edges", test_edges},
        {"delay", test_delay},         {"transition", test_transition},         {"worst pick", test_worst_pick},
        {"lock", test_lock},           {"phase", test_phase},
        {"cycle count", test_cycle_count}, {"count window", test_count_window}, {"step shape", test_step_shape},
        {"agreement", test_agreement},
        {"tone", test_tone},           {"frequency tone", test_frequency_tone},
        {"power", test_power},
        {"alternation", test_alternation}, {"peak", test_peak},
        {"settle known", test_settle_known}, {"settle envelope", test_settle_envelope},
        {"settle drift", test_settle_drift}, {"settle failures", test_settle_failures},
        {"band", test_band},
        {"command line", test_command_line},
        {"agree command", test_agree_command},
    };
    for (const auto& [name, test] : tests) {
        try {
            test();
        } catch (const std::exception& error) {
            ++failed;
            std::printf("FAIL %s: unexpected error: %s\n", name, error.what());
        }
    }

    std::filesystem::remove_all(scratch);
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
