#include "figures.hpp"
#include "table.hpp"

#include <sys/resource.h>

#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <map>
#include <string>
#include <vector>

using namespace aboc::model;

namespace {

const char* usage =
    "usage: aboc_model TABLE [--trajectory FILE]\n"
    "       aboc_model --step TABLE --code N --trim N --isel N --step-s S --run-s S\n"
    "                  --trajectory FILE\n";

const double run_s = 300e-6;  // each of the cold start and the two relocks

bool complete = true;

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

void missed(const std::string& what, const std::string& why)
{
    std::fprintf(stderr, "aboc_model: %s: %s\n", what.c_str(), why.c_str());
    complete = false;
}

double cpu_seconds()
{
    rusage usage{};
    getrusage(RUSAGE_SELF, &usage);
    return static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
           1e-6 * static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// A rule that is never met prints the run length, so the row fails, and says why
void print_lock(const std::string& name, const LockInstant& instant)
{
    if (instant.met) {
        print(name, (instant.time - instant.from) * 1e6);
        return;
    }
    print(name, run_s * 1e6);
    std::fprintf(stderr, "aboc_model: %s: not met in %.0f us: %s\n", name.c_str(), run_s * 1e6,
                 instant.reason.c_str());
}

void print_mode(const Table& table, const std::string& mode, const Calibration& calibration)
{
    if (!calibration.found) {
        missed(mode + " loop figures", "no locked " + mode + "-core calibration to take them at");
        return;
    }
    const HeldControls& held = calibration.controls;
    print(mode + "_code", held.code);
    print(mode + "_trim", held.trim);
    print(mode + "_isel", held.isel);

    try {
        const LoopFigures loop = loop_figures(table, held);
        print(mode + "_bw_mhz", loop.bandwidth_hz * 1e-6);
        print(mode + "_pm_deg", loop.phase_margin_deg);
        print(mode + "_lsb_mhz", loop.window.lsb_hz * 1e-6);
        print(mode + "_window_vlow_v", loop.window.v_low);
        print(mode + "_window_vhigh_v", loop.window.v_high);
        print(mode + "_kvco_vlow_mhz_v", loop.window.kvco_low * 1e-6);
        print(mode + "_kvco_vhigh_mhz_v", loop.window.kvco_high * 1e-6);
        if (loop.window.clipped)
            std::fprintf(stderr, "aboc_model: %s lock window clipped at the pump's compliance\n",
                         mode.c_str());
    } catch (const std::exception& error) {
        missed(mode + " bandwidth", error.what());
    }

    try {
        std::vector<ToneResult> tones;
        for (double tone_hz : table.tone_hz)
            tones.push_back(tone_response(table, held, tone_hz));
        const ToneResult& worst = tones[worst_tone(tones)];
        print(mode + "_tone_pp_ps", worst.pp_s * 1e12);
        print(mode + "_tone_worst_mhz", worst.tone_hz * 1e-6);
    } catch (const std::exception& error) {
        missed(mode + " supply tone", error.what());
    }
}

void print_step(const Table& table, const Calibration& dual, const std::string& trajectory)
{
    if (!dual.found) {
        missed("phase step", "no locked dual-core calibration to run it at");
        return;
    }
    try {
        const StepResponse response = phase_step(table, dual.controls);
        print("step_overshoot_pct", response.overshoot_pct);
        print("step_zero_cross_us", response.zero_cross_s * 1e6);
        if (trajectory.empty())
            return;
        std::ofstream file(trajectory);
        char line[64];
        for (const PhaseError& point : response.trajectory) {
            std::snprintf(line, sizeof line, "%.6e %.6e\n", point.time, point.error);
            file << line;
        }
        if (!file)
            missed("phase step", "cannot write " + trajectory);
    } catch (const std::exception& error) {
        missed("phase step", error.what());
    }
}

// PHASE STEP ALONE
// From a table for the phase step, at the controls the loop bench preset; every option is needed
int step_alone(int argc, char** argv)
{
    std::map<std::string, std::string> options;
    for (int k = 1; k + 1 < argc; k += 2)
        options[argv[k]] = argv[k + 1];
    const std::vector<std::string> needed = {"--step", "--code", "--trim", "--isel", "--step-s",
                                             "--run-s", "--trajectory"};
    if (argc % 2 != 1 || options.size() != needed.size()) {
        std::fputs(usage, stderr);
        return 2;
    }
    for (const std::string& key : needed)
        if (options.count(key) == 0) {
            std::fputs(usage, stderr);
            return 2;
        }

    try {
        const auto number = [&](const std::string& key) {
            std::size_t used = 0;
            const double value = std::stod(options[key], &used);
            if (used != options[key].size() || !std::isfinite(value))
                throw std::invalid_argument("option " + key + " is not a number");
            return value;
        };
        const auto integer = [&](const std::string& key) {
            const double value = number(key);
            if (value != std::floor(value))
                throw std::invalid_argument("option " + key + " is not an integer");
            return static_cast<int>(value);
        };

        const Table table = read_step_table(options["--step"]);
        HeldControls held;
        held.code = integer("--code");
        held.trim = integer("--trim");
        held.isel = integer("--isel");
        held.dual = true;
        const StepResponse response = phase_step(table, held, number("--step-s"), number("--run-s"));
        print("step_overshoot_pct", response.overshoot_pct);
        print("step_zero_cross_us", response.zero_cross_s * 1e6);
        print("step_static_ps", response.static_error_s * 1e12);

        std::ofstream file(options["--trajectory"]);
        char line[64];
        for (const PhaseError& point : response.trajectory) {
            std::snprintf(line, sizeof line, "%.6e %.6e\n", point.time, point.error);
            file << line;
        }
        if (!file)
            throw std::runtime_error("cannot write " + options["--trajectory"]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "aboc_model: phase step: %s\n", error.what());
        return 1;
    }
    print("cpu_s", cpu_seconds());
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1 && std::string(argv[1]) == "--step")
        return step_alone(argc, argv);

    std::string table_path;
    std::string trajectory;
    for (int k = 1; k < argc; ++k) {
        const std::string word = argv[k];
        if (word == "--trajectory" && k + 1 < argc) {
            trajectory = argv[++k];
        } else if (word.rfind("--", 0) != 0 && table_path.empty()) {
            table_path = word;
        } else {
            std::fputs(usage, stderr);
            return 2;
        }
    }
    if (table_path.empty()) {
        std::fputs(usage, stderr);
        return 2;
    }

    Table table;
    try {
        table = read_table(table_path);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "aboc_model: %s\n", error.what());
        return 1;
    }

    try {
        const SequenceFigures sequence = run_sequence(table, run_s);
        print_lock("cold_lock_us", sequence.cold);
        print_lock("relock_single_us", sequence.relock_single);
        print_lock("relock_dual_us", sequence.relock_dual);

        print_mode(table, "dual", sequence.dual);
        print_mode(table, "single", sequence.single);
        print_step(table, sequence.dual, trajectory);
    } catch (const std::exception& error) {
        missed("run", error.what());
    }

    print("cpu_s", cpu_seconds());
    return complete ? 0 : 1;
}
