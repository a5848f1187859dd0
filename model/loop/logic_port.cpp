#include "logic_port.hpp"

#include "Vaboc_logic.h"
#include "Vaboc_logic___024root.h"
#include "verilated.h"

namespace aboc::model {

bool operator==(const LogicOutputs& a, const LogicOutputs& b)
{
    return a.bias_en == b.bias_en && a.settle == b.settle && a.park == b.park &&
           a.cp_en == b.cp_en && a.isel == b.isel && a.trim == b.trim && a.code == b.code &&
           a.dual == b.dual && a.lock == b.lock && a.cal_error == b.cal_error;
}

LogicPort::LogicPort()
    : context_(std::make_unique<VerilatedContext>()),
      top_(std::make_unique<Vaboc_logic>(context_.get(), "aboc_logic"))
{
}

// Verilator erases a model's scopes through the thread's current context, which is the one
// made last. With two models alive that may be gone already, so it is pointed at this model's
// own context first.
LogicPort::~LogicPort()
{
    Verilated::threadContextp(context_.get());
    top_->final();
    top_.reset();
}

void LogicPort::evaluate(const LogicInputs& inputs)
{
    top_->ref_clk = inputs.ref_clk;
    top_->rst_n = inputs.rst_n;
    top_->tap = inputs.tap;
    top_->amp_hi = inputs.amp_hi;
    top_->late = inputs.late;
    top_->reg_we = inputs.reg_we;
    top_->reg_addr = static_cast<uint8_t>(inputs.reg_addr & 0xf);
    top_->reg_wdata = static_cast<uint8_t>(inputs.reg_wdata & 0xff);
    top_->eval();
}

LogicOutputs LogicPort::outputs() const
{
    LogicOutputs out;
    out.bias_en = top_->bias_en;
    out.settle = top_->settle;
    out.park = top_->park;
    out.cp_en = top_->cp_en;
    out.isel = top_->isel;
    out.trim = top_->trim;
    out.code = top_->code;
    out.dual = top_->dual;
    out.lock = top_->lock;
    out.cal_error = top_->cal_error;
    return out;
}

bool LogicPort::clk_logic() const
{
    return top_->clk_logic;
}

int LogicPort::reg_rdata() const
{
    return top_->reg_rdata;
}

int LogicPort::step() const
{
    return top_->rootp->aboc_logic__DOT__step;
}

bool LogicPort::count_enable() const
{
    return top_->rootp->aboc_logic__DOT__count_enable;
}

bool LogicPort::window_done() const
{
    return top_->rootp->aboc_logic__DOT__window_done;
}

int LogicPort::window_count() const
{
    return top_->rootp->aboc_logic__DOT__window_count;
}

}  // namespace aboc::model
