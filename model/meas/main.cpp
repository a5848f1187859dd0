#include "measure.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace aboc;

namespace {

const char* usage =
    "usage:\n"
    "  aboc_meas freq  FILE --signal S [--minus S] [--from T] [--to T] [--level V]\n"
    "  aboc_meas amp   FILE --signal S [--minus S] [--from T] [--to T]\n"
    "  aboc_meas edges FILE --signal S --level V [--minus S] [--from T] [--to T] [--falling]\n"
    "  aboc_meas crossings FILE --signal S --level V --list OUT [--minus S] [--from T] [--to T]\n"
    "                       [--falling]\n"
    "  aboc_meas transition FILE --signal S --low V --high V [--minus S] [--from T] [--to T]\n"
    "                       [--falling]\n"
    "  aboc_meas delay FILE --from-signal A --to-signal B --level V [--level-to V]\n"
    "                       [--from T] [--to T]\n"
    "  aboc_meas tone  FILE --signal S --freq F [--minus S] [--from T] [--to T]\n"
    "  aboc_meas fm    FILE --signal S --freq F [--minus S] [--level V] [--from T] [--to T]\n"
    "  aboc_meas power FILE --voltage S --current S [--from T] [--to T]\n"
    "  aboc_meas phase FILE --ref S --fb S --level V [--cycles N] [--series OUT]\n"
    "                       [--from T] [--to T]\n"
    "  aboc_meas lock  FILE --ref S --fb S --level V --osc S [--osc-minus S] [--osc-level V]\n"
    "                       [--cycles N] [--ratio N] [--from T] [--to T]\n"
    "  aboc_meas band  FILE --signal S --tolerance R --final-from T [--from T] [--to T]\n"
    "  aboc_meas mean  FILE --signals \"S1 S2 ...\" [--from T] [--to T]\n"
    "  aboc_meas peak  FILE --signals \"S1 S2 ...\" [--from T] [--to T]\n"
    "  aboc_meas alternation FILE --signal S --level V [--from T] [--to T]\n"
    "  aboc_meas settle FILE --signal S --cycles N --freq-tol F --amp-tol V [--minus S]\n"
    "                       [--level V] [--from T] [--to T]\n"
    "  aboc_meas agree SERIES --model TRAJECTORY --step S [--from T] [--static N]\n"
    "                       [--min-points N]\n"
    "    SERIES from phase --series (time_s error_ps), TRAJECTORY from aboc_model (s s)\n"
    "exit status: 0 done, 1 error, 2 settle ran but the last two windows disagree or the\n"
    "record holds fewer than two\n";

class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& allowed)
    {
        for (int k = 3; k < argc; ++k) {
            const std::string key = argv[k];
            if (allowed.count(key) == 0)
                throw MeasureError("unknown option '" + key + "'");
            if (key == "--falling") {
                values_[key] = "";
                continue;
            }
            if (k + 1 >= argc)
                throw MeasureError("option " + key + " needs a value");
            values_[key] = argv[++k];
        }
    }

    bool has(const std::string& key) const { return values_.count(key) != 0; }

    std::string text(const std::string& key) const
    {
        if (!has(key))
            throw MeasureError("option " + key + " is required");
        return values_.at(key);
    }

    // Takes the SPICE scale suffixes as well (5n, 2.5u, 1meg)
    double number(const std::string& key) const
    {
        static const std::map<std::string, double> scales = {
            {"", 1},      {"t", 1e12},  {"g", 1e9},   {"meg", 1e6}, {"k", 1e3},
            {"m", 1e-3},  {"u", 1e-6},  {"n", 1e-9},  {"p", 1e-12}, {"f", 1e-15}};

        const std::string value = text(key);
        char* end = nullptr;
        errno = 0;
        const double mantissa = std::strtod(value.c_str(), &end);
        std::string suffix = end;
        for (auto& c : suffix)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        const auto scale = scales.find(suffix);
        if (end == value.c_str() || scale == scales.end() || errno == ERANGE ||
            !std::isfinite(mantissa))
            throw MeasureError("option " + key + ": cannot read number '" + value + "'");
        return mantissa * scale->second;
    }

    double number(const std::string& key, double fallback) const
    {
        return has(key) ? number(key) : fallback;
    }

    int count(const std::string& key, int fallback) const
    {
        if (!has(key))
            return fallback;
        const double value = number(key);
        if (value < 1 || value != std::floor(value) || value > 1e9)
            throw MeasureError("option " + key + " must be a positive whole number");
        return static_cast<int>(value);
    }

    Window window() const
    {
        Window result;
        result.from = number("--from", result.from);
        result.to = number("--to", result.to);
        if (!(result.to > result.from))
            throw MeasureError("--to must be later than --from");
        return result;
    }

private:
    std::map<std::string, std::string> values_;
};

void print(const char* name, double value)
{
    std::printf("%s = %.9g\n", name, value);
}

// PHASE SERIES FILES
// Two numbers a line; HEADER, when given, must be the first line. The error is scaled to s.
void read_series(const std::string& path, const std::string& header, double error_scale,
                 Samples& time, Samples& error)
{
    std::FILE* file = std::fopen(path.c_str(), "r");
    if (file == nullptr)
        throw MeasureError("cannot read " + path);
    char buffer[256];
    long line = 0;
    std::string problem;
    while (problem.empty() && std::fgets(buffer, sizeof buffer, file) != nullptr) {
        ++line;
        std::string text(buffer);
        while (!text.empty() && (text.back() == '\n' || text.back() == '\r'))
            text.pop_back();
        if (line == 1 && !header.empty()) {
            if (text != header)
                problem = "first line is not '" + header + "'";
            continue;
        }
        std::istringstream words(text);
        double t = 0;
        double e = 0;
        std::string extra;
        if (!(words >> t >> e) || (words >> extra) || !std::isfinite(t) || !std::isfinite(e))
            problem = "line " + std::to_string(line) + " is not two numbers";
        else if (!time.empty() && !(t > time.back()))
            problem = "line " + std::to_string(line) + " is out of time order";
        time.push_back(t);
        error.push_back(e * error_scale);
    }
    std::fclose(file);
    if (!problem.empty())
        throw MeasureError(path + ": " + problem);
    if (time.empty())
        throw MeasureError(path + ": no points");
}

// Signal, less the minus signal when one is given
Samples signal(const Waveform& wave, const Options& options, const std::string& key,
               const std::string& minus_key)
{
    const Samples& plus = wave.column(options.text(key));
    if (!options.has(minus_key))
        return plus;
    return difference(plus, wave.column(options.text(minus_key)));
}

// The names of --signals, split at spaces; an empty list fails
std::vector<std::string> signal_list(const Options& options)
{
    std::vector<std::string> names;
    std::istringstream list(options.text("--signals"));
    std::string name;
    while (list >> name)
        names.push_back(name);
    if (names.empty())
        throw MeasureError("option --signals names no signal");
    return names;
}

std::vector<std::string> wanted(const Options& options, const std::vector<std::string>& keys)
{
    std::vector<std::string> names;
    for (const auto& key : keys)
        if (options.has(key))
            names.push_back(options.text(key));
    return names;
}

int run(int argc, char** argv)
{
    if (argc < 3)
        throw MeasureError("too few arguments");
    const std::string command = argv[1];
    const std::string path = argv[2];
    const std::set<std::string> window_keys = {"--from", "--to"};

    auto allow = [&](std::set<std::string> keys) {
        keys.insert(window_keys.begin(), window_keys.end());
        return Options(argc, argv, keys);
    };

    if (command == "freq") {
        const Options options = allow({"--signal", "--minus", "--level"});
        const Waveform wave = read_waveform(path, wanted(options, {"--signal", "--minus"}));
        const Samples value = signal(wave, options, "--signal", "--minus");
        print("freq_hz",
              frequency(wave.time(), value, options.number("--level", 0.0), options.window()));
        return 0;
    }

    if (command == "amp") {
        const Options options = allow({"--signal", "--minus"});
        const Waveform wave = read_waveform(path, wanted(options, {"--signal", "--minus"}));
        const Samples value = signal(wave, options, "--signal", "--minus");
        const Amplitude result = amplitude(wave.time(), value, options.window());
        print("amp_pk", result.peak);
        print("amp_min", result.cycle_min);
        print("amp_max", result.cycle_max);
        print("mean", result.mean);
        return 0;
    }

    if (command == "edges") {
        const Options options = allow({"--signal", "--minus", "--level", "--falling"});
        const Waveform wave = read_waveform(path, wanted(options, {"--signal", "--minus"}));
        const Samples value = signal(wave, options, "--signal", "--minus");
        const Slope slope = options.has("--falling") ? Slope::falling : Slope::rising;
        const EdgeStats result =
            edge_stats(wave.time(), value, options.number("--level"), slope, options.window());
        print("count", static_cast<double>(result.count));
        print("first_s", result.first);
        print("last_s", result.last);
        print("period_s", result.period);
        print("duty", result.duty);
        return 0;
    }

    if (command == "transition") {
        const Options options = allow({"--signal", "--minus", "--low", "--high", "--falling"});
        const Waveform wave = read_waveform(path, wanted(options, {"--signal", "--minus"}));
        const Slope slope = options.has("--falling") ? Slope::falling : Slope::rising;
        const Transition result =
            transition_time(wave.time(), signal(wave, options, "--signal", "--minus"),
                            options.number("--low"), options.number("--high"), slope,
                            options.window());
        print("transition_s", result.mean);
        print("transition_min_s", result.min);
        print("transition_max_s", result.max);
        print("count", static_cast<double>(result.count));
        return 0;
    }

    if (command == "delay") {
        const Options options = allow({"--from-signal", "--to-signal", "--level", "--level-to"});
        const Waveform wave = read_waveform(path, wanted(options, {"--from-signal", "--to-signal"}));
        const double level = options.number("--level");
        const Window window = options.window();
        const Samples start = crossings(wave.time(), wave.column(options.text("--from-signal")),
                                        level, Slope::rising, window);
        // End edges may fall after the window, so a late start edge still finds its end
        const Window open_end{window.from, std::numeric_limits<double>::infinity()};
        const Samples end = crossings(wave.time(), wave.column(options.text("--to-signal")),
                                      options.number("--level-to", level), Slope::rising,
                                      open_end);
        const DelayStats result = delay_between(start, end);
        print("delay_s", result.mean);
        print("delay_min_s", result.min);
        print("delay_max_s", result.max);
        return 0;
    }

    if (command == "tone") {
        const Options options = allow({"--signal", "--minus", "--freq"});
        const Waveform wave = read_waveform(path, wanted(options, {"--signal", "--minus"}));
        print("tone_amp", tone_amplitude(wave.time(), signal(wave, options, "--signal", "--minus"),
                                         options.number("--freq"), options.window()));
        return 0;
    }

    if (command == "fm") {
        const Options options = allow({"--signal", "--minus", "--freq", "--level"});
        const Waveform wave = read_waveform(path, wanted(options, {"--signal", "--minus"}));
        const FrequencyTone result = frequency_tone(
            wave.time(), signal(wave, options, "--signal", "--minus"),
            options.number("--level", 0.0), options.number("--freq"), options.window());
        print("carrier_hz", result.carrier);
        print("fm_sin_hz", result.sine);
        print("fm_cos_hz", result.cosine);
        print("fm_hz", result.amplitude);
        print("cycles", static_cast<double>(result.cycles));
        return 0;
    }

    if (command == "power") {
        const Options options = allow({"--voltage", "--current"});
        const Waveform wave = read_waveform(path, wanted(options, {"--voltage", "--current"}));
        print("power_w", average_power(wave.time(), wave.column(options.text("--voltage")),
                                       wave.column(options.text("--current")), options.window()));
        return 0;
    }

    if (command == "lock") {
        const Options options = allow({"--ref", "--fb", "--level", "--osc", "--osc-minus",
                                       "--osc-level", "--cycles", "--ratio"});
        const Waveform wave =
            read_waveform(path, wanted(options, {"--ref", "--fb", "--osc", "--osc-minus"}));
        const Samples& time = wave.time();
        const double level = options.number("--level");
        const Window window = options.window();

        const Samples ref = crossings(time, wave.column(options.text("--ref")), level,
                                      Slope::rising, window);
        const Samples fb = crossings(time, wave.column(options.text("--fb")), level, Slope::rising);
        const Samples osc = crossings(time, signal(wave, options, "--osc", "--osc-minus"),
                                      options.number("--osc-level", 0.0), Slope::rising);

        LockSettings settings;
        settings.cycles = options.count("--cycles", settings.cycles);
        settings.ratio = options.count("--ratio", settings.ratio);
        const LockFigures result = lock_figures(ref, fb, osc, time.front(), time.back(), settings);
        print("lock_pp_ps", result.phase_pp * 1e12);
        print("phase_last_ps", result.phase_last * 1e12);
        print("phase_worst_ps", result.phase_worst * 1e12);
        print("count_err", result.count_error);
        print("cycle_count_err", result.cycle_count_error);
        return 0;
    }

    if (command == "phase") {
        const Options options = allow({"--ref", "--fb", "--level", "--cycles", "--series"});
        const Waveform wave = read_waveform(path, wanted(options, {"--ref", "--fb"}));
        const Samples& time = wave.time();
        const double level = options.number("--level");
        const Samples ref = crossings(time, wave.column(options.text("--ref")), level,
                                      Slope::rising, options.window());
        const Samples fb = crossings(time, wave.column(options.text("--fb")), level, Slope::rising);
        const std::vector<PhaseSample> series = phase_errors(ref, fb, time.front(), time.back());

        const std::size_t cycles = static_cast<std::size_t>(options.count("--cycles", 10));
        if (series.size() < cycles + 1)
            throw MeasureError("phase needs " + std::to_string(cycles + 1) + " ref edges, found " +
                               std::to_string(series.size()));
        double low = series.back().error;
        double high = low;
        for (std::size_t k = series.size() - cycles - 1; k < series.size(); ++k) {
            low = std::min(low, series[k].error);
            high = std::max(high, series[k].error);
        }

        if (options.has("--series")) {
            FILE* out = std::fopen(options.text("--series").c_str(), "w");
            if (out == nullptr)
                throw MeasureError("cannot write " + options.text("--series"));
            std::fprintf(out, "time_s error_ps\n");
            for (const PhaseSample& sample : series)
                std::fprintf(out, "%.12g %.6f\n", sample.time, sample.error * 1e12);
            if (std::fclose(out) != 0)
                throw MeasureError("cannot write " + options.text("--series"));
        }
        print("lock_pp_ps", (high - low) * 1e12);
        print("phase_first_ps", series.front().error * 1e12);
        print("phase_last_ps", series.back().error * 1e12);
        print("phase_worst_ps", std::max(std::fabs(low), std::fabs(high)) * 1e12);
        print("edges", static_cast<double>(series.size()));
        return 0;
    }

    if (command == "crossings") {
        const Options options = allow({"--signal", "--minus", "--level", "--falling", "--list"});
        const std::string list = options.text("--list");
        const Waveform wave = read_waveform(path, wanted(options, {"--signal", "--minus"}));
        const Slope slope = options.has("--falling") ? Slope::falling : Slope::rising;
        const Samples found = crossings(wave.time(), signal(wave, options, "--signal", "--minus"),
                                        options.number("--level"), slope, options.window());
        if (found.empty())
            throw MeasureError("no crossing in the window");
        FILE* out = std::fopen(list.c_str(), "w");
        if (out == nullptr)
            throw MeasureError("cannot write " + list);
        for (const double edge : found)
            std::fprintf(out, "%.12g\n", edge);
        if (std::fclose(out) != 0)
            throw MeasureError("cannot write " + list);
        print("count", static_cast<double>(found.size()));
        return 0;
    }

    if (command == "band") {
        const Options options = allow({"--signal", "--tolerance", "--final-from"});
        const Waveform wave = read_waveform(path, wanted(options, {"--signal"}));
        const BandEntry result = band_entry(wave.time(), wave.column(options.text("--signal")),
                                            options.number("--tolerance"),
                                            options.number("--final-from"), options.window());
        print("final", result.final);
        print("settled_s", result.settled);
        return 0;
    }

    if (command == "mean") {
        const Options options = allow({"--signals"});
        const std::vector<std::string> names = signal_list(options);
        const Waveform wave = read_waveform(path, names);
        const Window window = options.window();
        std::vector<double> means;
        for (const auto& name : names)
            means.push_back(time_average(wave.time(), wave.column(name), window));
        for (std::size_t k = 0; k < names.size(); ++k)
            print(names[k].c_str(), means[k]);
        return 0;
    }

    if (command == "peak") {
        const Options options = allow({"--signals"});
        const std::vector<std::string> names = signal_list(options);
        const Waveform wave = read_waveform(path, names);
        const Window window = options.window();
        std::vector<double> peaks;
        for (const auto& name : names)
            peaks.push_back(peak_magnitude(wave.time(), wave.column(name), window));
        double largest = 0;
        std::size_t which = 0;
        for (std::size_t k = 0; k < names.size(); ++k) {
            print(names[k].c_str(), peaks[k]);
            if (peaks[k] > largest) {
                largest = peaks[k];
                which = k;
            }
        }
        print("peak", largest);
        print("peak_signal", static_cast<double>(which + 1));
        return 0;
    }

    if (command == "alternation") {
        const Options options = allow({"--signal", "--level"});
        const Waveform wave = read_waveform(path, wanted(options, {"--signal"}));
        const Samples& value = wave.column(options.text("--signal"));
        const double level = options.number("--level");
        const Window window = options.window();
        const double rising =
            alternation(crossings(wave.time(), value, level, Slope::rising, window));
        const double falling =
            alternation(crossings(wave.time(), value, level, Slope::falling, window));
        print("alternation_rise_s", rising);
        print("alternation_fall_s", falling);
        print("alternation_worst_s", larger_magnitude(rising, falling));
        return 0;
    }

    if (command == "settle") {
        const Options options =
            allow({"--signal", "--minus", "--level", "--cycles", "--freq-tol", "--amp-tol"});
        const Waveform wave = read_waveform(path, wanted(options, {"--signal", "--minus"}));
        if (!options.has("--cycles"))
            throw MeasureError("option --cycles is required");
        SettleSettings settings;
        settings.cycles = options.count("--cycles", settings.cycles);
        settings.frequency_tolerance = options.number("--freq-tol");
        settings.amplitude_tolerance = options.number("--amp-tol");
        settings.level = options.number("--level", 0.0);
        Settling result;
        try {
            result = settling(wave.time(), signal(wave, options, "--signal", "--minus"), settings,
                              options.window());
        } catch (const TooShort& error) {
            std::fprintf(stderr, "aboc_meas: %s not settled: %s\n", path.c_str(), error.what());
            return 2;
        }
        const SettleWindow& last = result.windows.back();

        // Not settled is a verdict rather than an error, so it has its own status. No figure
        // is printed, so a caller that only reads figures cannot take an unsettled value.
        if (!result.settled) {
            std::fprintf(stderr,
                         "aboc_meas: %s not settled at %.6g s: the last two windows of %d cycles "
                         "differ by %.6g Hz and %.6g V (limits %.6g Hz, %.6g V)\n",
                         path.c_str(), last.to, settings.cycles, result.frequency_change,
                         result.amplitude_change, settings.frequency_tolerance,
                         settings.amplitude_tolerance);
            return 2;
        }
        print("freq_hz", last.frequency);
        print("amp_pk", last.peak);
        print("freq_change_hz", result.frequency_change);
        print("amp_change_v", result.amplitude_change);
        print("settled_from_s", result.windows[result.windows.size() - 2].from);
        print("settled_to_s", last.to);
        print("windows", static_cast<double>(result.windows.size()));
        return 0;
    }

    if (command == "agree") {
        const Options options = allow({"--model", "--step", "--static", "--min-points"});
        Samples transistor_time;
        Samples transistor_error;
        read_series(path, "time_s error_ps", 1e-12, transistor_time, transistor_error);
        Samples model_time;
        Samples model_error;
        read_series(options.text("--model"), "", 1, model_time, model_error);

        // transistor points from --from on
        const Window window = options.window();
        Samples kept_time;
        Samples kept_error;
        for (std::size_t k = 0; k < transistor_time.size(); ++k)
            if (transistor_time[k] >= window.from && transistor_time[k] <= window.to) {
                kept_time.push_back(transistor_time[k]);
                kept_error.push_back(transistor_error[k]);
            }
        const Agreement result =
            agreement(kept_time, kept_error, model_time, model_error, options.number("--step"),
                      static_cast<std::size_t>(options.count("--static", 10)),
                      static_cast<std::size_t>(options.count("--min-points", 100)));
        print("model_err_pct", result.error_pct);
        print("points", static_cast<double>(result.points));
        print("transistor_overshoot_pct", result.transistor.overshoot_pct);
        print("transistor_zero_cross_us", result.transistor.zero_cross * 1e6);
        print("transistor_static_ps", result.transistor.static_error * 1e12);
        print("model_overshoot_pct", result.model.overshoot_pct);
        print("model_zero_cross_us", result.model.zero_cross * 1e6);
        print("model_static_ps", result.model.static_error * 1e12);
        return 0;
    }

    throw MeasureError("unknown command '" + command + "'");
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "aboc_meas: %s\n", error.what());
        if (argc < 3)
            std::fputs(usage, stderr);
        return 1;
    }
}
