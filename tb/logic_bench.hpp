#pragma once

#include "scenario.hpp"
#include "table.hpp"

#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace logic_bench {

using aboc::model::LogicOutputs;
using aboc::model::Scenario;
using aboc::model::Table;

// REPORT
class Report {
public:
    void result(const std::string& case_name, const std::string& check, bool ok,
                const std::string& values);
    int failures() const { return failures_; }
    int checks() const { return checks_; }

private:
    int failures_ = 0;
    int checks_ = 0;
};

class Case {
public:
    Case(Report& report, std::string name) : report_(report), name_(std::move(name)) {}
    bool check(const std::string& check, bool ok, const std::string& values);
    const std::string& name() const { return name_; }

private:
    Report& report_;
    std::string name_;
};

void run_case(Report& report, const std::string& name, const std::function<void(Case&)>& body);

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

// TRACE QUERIES
int step_at(const Scenario& scenario, double time);
LogicOutputs outputs_at(const Scenario& scenario, double time);
// The step in effect at FROM, then every later step up to TO, repeats merged
std::vector<int> step_sequence(const Scenario& scenario, double from, double to);
std::string sequence_text(const std::vector<int>& steps);
double first_output(const Scenario& scenario, double from, double to,
                    const std::function<bool(const LogicOutputs&)>& when);
double first_step(const Scenario& scenario, int step, double from, double to);
int entries(const Scenario& scenario, int step, double from, double to);
double lock_rise(const Scenario& scenario, double from);

struct PhaseSummary {
    double worst_s = 0;
    int edges = 0;
    int unpaired = 0;
};
PhaseSummary phase_summary(const Scenario& scenario, double from);

std::vector<int> read_registers(Scenario& scenario, const std::vector<int>& addresses);

// TABLE
double target_hz(const Table& table);
double fine_count_hz(const Table& table);
double park_frequency(const Table& table, bool dual, int code);
// Adds one amount to MODE_freq_hz so that CODE runs at FREQUENCY at VCTRL. MODE_amp_v is kept,
// so each code keeps its amplitude ratio to the reference code.
void place(Table& table, bool dual, int code, double vctrl, double frequency);
// First trim code whose amplitude at CODE and park trips the detector, 32 when none does
int trip_code(const Table& table, bool dual, int code);
// Scales MODE_amp_v up where needed so that every code of CODES trips by trim 28, and returns
// the factor (1 when the table already does)
double ensure_trips(Table& table, bool dual, const std::vector<int>& codes);

// The final code is right when it is the code whose park frequency (plus OFFSET) lies nearest
// the target, or a neighbour of it no more than one fine count further from the target.
struct CodeRule {
    int nearest = -1;
    std::vector<int> accepted;
    std::vector<double> error_hz;  // per code; NaN where the bank model has no frequency
    bool accepts(int code) const;
    std::string describe(int code) const;
};
CodeRule code_rule(const Table& table, bool dual, double offset_hz = 0);

// CHECK GROUPS
// Every trim ramp that trips starts at 0, climbs one code a step and stops no more than one
// code above its final trim (R3-4)
void check_trims(Case& c, const Scenario& scenario, bool expect_trip = true);

// No count window opens before settle falls, and settle falls rail_settle_s or more after
// bias_en rises, for the start at FROM (reset release)
void check_settle(Case& c, const Scenario& scenario, const Table& table, double from,
                  bool settle_covers_rail = true);

struct Calibration {
    bool dual = true;
    bool fell_back = false;
    double offset_hz = 0;
    std::vector<int> steps;  // expected from FROM to the end of the run
};

void check_locked(Case& c, Scenario& scenario, const Table& table, double from,
                  const Calibration& expected);

void check_error_held(Case& c, Scenario& scenario, double from, bool automatic,
                      double hold_s = 200e-6);

}  // namespace logic_bench
