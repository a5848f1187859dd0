#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace aboc::model {

class TableError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct ModeTable {
    int ref_code = 0;
    std::vector<double> vctrl_v;
    std::vector<double> freq_hz;
    std::array<double, 6> bit_inv2{};
    std::vector<double> trim;
    std::vector<double> amp_v;
    double amp_exponent = 2;  // amplitude against f at another code; 2 where the table has none
    std::vector<double> push_hz_v;
};

struct Table {
    std::string source;
    bool step_only = false;  // read for the phase step alone: dual-core at its ref_code
    std::string corner;
    double vdd = 0;
    double temp_c = 0;
    double ref_hz = 0;
    int ratio = 0;
    double step_s = 0;
    ModeTable dual;
    ModeTable single;
    double amp_trip_v = 0;
    std::array<double, 4> icp_up_a{};
    std::array<double, 4> icp_dn_a{};
    double pump_vmin_v = 0;
    double pump_vmax_v = 0;
    double pfd_reset_s = 0;
    double pump_q_zero_c = 0;  // net charge a cycle at equal phase beyond the current mismatch
    double late_s = 0;
    double filter_r_ohm = 0;
    double filter_c1_f = 0;
    double filter_c2_f = 0;
    double cvctrl_f = 0;
    double park_v = 0;
    double park_r_ohm = 0;
    double div_max_hz = 0;
    double rail_settle_s = 0;
    double rail_slow_settle_s = 0;
    std::vector<double> tone_hz;
    std::vector<double> rail_gain;
    double out_delay_vddclk_s_v = 0;
    double out_delay_vdd_s_v = 0;
    double fb_delay_vddclk_s_v = 0;
    double fb_delay_vdd_s_v = 0;

    const ModeTable& mode(bool dual_core) const { return dual_core ? dual : single; }
    ModeTable& mode(bool dual_core) { return dual_core ? dual : single; }
};

// Values replace a key's values as if they had been written in the file
using Overrides = std::map<std::string, std::vector<std::string>>;

Table read_table(const std::string& path, const Overrides& overrides = {});
Table parse_table(const std::string& text, const std::string& source,
                  const Overrides& overrides = {});

// A table for the phase step alone, as the loop bench measures it: the dual-core tuning at its
// ref_code, the pump, the PFD, the filter and the park level. The other keys may be left out; a
// key that is given is read and checked as in a whole table. Without div_max_hz the divider
// has no limit.
Table read_step_table(const std::string& path);
Table parse_step_table(const std::string& text, const std::string& source);

// Ranges and counts that the table reader also applies, for a table changed in memory
void check_table(const Table& table);

}  // namespace aboc::model
