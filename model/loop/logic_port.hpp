#pragma once

#include <memory>

class VerilatedContext;
class Vaboc_logic;

namespace aboc::model {

struct LogicInputs {
    bool ref_clk = false;
    bool rst_n = false;
    bool tap = false;
    bool amp_hi = false;
    bool late = false;
    bool reg_we = false;
    int reg_addr = 0;
    int reg_wdata = 0;
};

// What the logic drives, clk_logic and reg_rdata left out
struct LogicOutputs {
    bool bias_en = false;
    bool settle = false;
    bool park = true;
    bool cp_en = false;
    int isel = 0;
    int trim = 0;
    int code = 32;
    bool dual = true;
    bool lock = false;
    bool cal_error = false;
};

bool operator==(const LogicOutputs& a, const LogicOutputs& b);
inline bool operator!=(const LogicOutputs& a, const LogicOutputs& b) { return !(a == b); }

// Sequencer steps as STATUS[7:4] numbers them
enum Step { reset_step, coarse_trim, search, fine, final_trim, acquire, locked, error_step };

// The Verilated aboc_logic behind plain structs
class LogicPort {
public:
    LogicPort();
    ~LogicPort();
    LogicPort(const LogicPort&) = delete;
    LogicPort& operator=(const LogicPort&) = delete;

    void evaluate(const LogicInputs& inputs);

    LogicOutputs outputs() const;
    bool clk_logic() const;
    int reg_rdata() const;
    int step() const;
    bool count_enable() const;
    bool window_done() const;
    int window_count() const;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vaboc_logic> top_;
};

}  // namespace aboc::model
