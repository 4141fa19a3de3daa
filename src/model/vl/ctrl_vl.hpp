// The control logic (rtl/sspll_ctrl.sv) Verilated, behind the model's Logic interface
// (closed.hpp). Built apart from src/model/*.cpp because it needs Verilator's generated code and
// its runtime; scripts/build-vl.sh builds both with this file into build/vl/libctrl.a.
#pragma once

#include "../closed.hpp"

#include <memory>

class VerilatedContext;
class Vsspll_ctrl;

namespace sspll::model {

class VerilatedCtrl : public Logic {
public:
    // Powers up with rst_n high, clocks three edges (the synchroniser fills), then asserts rst_n:
    // every flop of the design is cleared through the asynchronous path, and the logic is left
    // in reset (call set_reset(false) to release it).
    VerilatedCtrl();
    ~VerilatedCtrl() override;
    void set_reset(bool asserted) override;
    void clock(const LogicInputs& in) override;
    using Logic::clock;  // clock(dec_up, dec_dn)
    LogicOutputs outputs() override;
    void write(int addr, int data) override;
    int read(int addr) override;

private:
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vsspll_ctrl> top_;
    bool we_pending_ = false;
    int w_addr_ = 0, w_data_ = 0;
};

}  // namespace sspll::model
