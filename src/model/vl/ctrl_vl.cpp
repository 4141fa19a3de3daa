#include "ctrl_vl.hpp"

#include "Vsspll_ctrl.h"
#include "verilated.h"

namespace sspll::model {

VerilatedCtrl::VerilatedCtrl() : ctx_(new VerilatedContext) {
    ctx_->randReset(0);  // 2-state start from 0; the reset below sets every flop
    top_.reset(new Vsspll_ctrl(ctx_.get()));
    top_->clk = 0;
    top_->rst_n = 1;
    top_->dec_up = 0;
    top_->dec_dn = 0;
    top_->ld_hi = 1;
    top_->ld_lo = 1;
    top_->cnt = 0;
    top_->reg_we = 0;
    top_->reg_addr = 7;
    top_->reg_wdata = 0;
    top_->eval();
    for (int i = 0; i < 3; ++i) clock(LogicInputs{});
    set_reset(true);
}

VerilatedCtrl::~VerilatedCtrl() {
    top_->final();
}

void VerilatedCtrl::set_reset(bool asserted) {
    top_->rst_n = asserted ? 0 : 1;
    top_->eval();
}

void VerilatedCtrl::clock(const LogicInputs& in) {
    top_->dec_up = in.dec_up;
    top_->dec_dn = in.dec_dn;
    top_->ld_hi = in.ld_hi;
    top_->ld_lo = in.ld_lo;
    top_->cnt = static_cast<uint16_t>(in.cnt & 1023);
    if (we_pending_) {
        top_->reg_we = 1;
        top_->reg_addr = static_cast<uint8_t>(w_addr_ & 15);
        top_->reg_wdata = static_cast<uint8_t>(w_data_ & 255);
    }
    top_->eval();
    top_->clk = 1;
    top_->eval();
    top_->clk = 0;
    top_->reg_we = 0;
    top_->eval();
    we_pending_ = false;
}

LogicOutputs VerilatedCtrl::outputs() {
    LogicOutputs o;
    o.band = top_->band & 15;
    o.pd = top_->pd;
    o.hold = top_->hold;
    o.fll_en = top_->fll_en;
    o.ss_en = top_->ss_en;
    o.fcp_en = top_->fcp_en;
    o.cnt_en = top_->cnt_en;
    o.cnt_clr = top_->cnt_clr;
    o.lock = top_->lock;
    o.lol = top_->lol;
    o.cal_fail = top_->cal_fail;
    o.sens_en = top_->sens_en;
    o.kcode = top_->kcode & 7;
    return o;
}

void VerilatedCtrl::write(int addr, int data) {
    we_pending_ = true;
    w_addr_ = addr;
    w_data_ = data;
}

int VerilatedCtrl::read(int addr) {
    top_->reg_addr = static_cast<uint8_t>(addr & 15);
    top_->eval();
    return top_->reg_rdata;
}

}  // namespace sspll::model
