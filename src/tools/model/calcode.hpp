// The gain code the logic picks (calcode.cpp), shared by sspll-model calcode and the default
// --code of sspll-model openloop, step and jitter.
#pragma once

#include "../../model/params.hpp"

#include <string>

namespace sspll::tools {

struct CalCode {
    int count = -1;        // the sensor's count at fcount's pins at the logic's read (static)
    int code = -1;         // kcode at the first edge past BIAS
    int kcal = -1;         // KCAL (address 8) read then
    int kcnt = -1;         // KCNT (address 9) read then: the count >> 2
    long bias_k0 = -1;     // BIAS's first and last clk125 edge (the edges' indices)
    long bias_k1 = -1;
    double gate_t0 = 0;    // cnt_en at the pins in BIAS: its rise and fall (s)
    double gate_t1 = 0;
    long edges = 0;        // clk125 edges run
};

// The Verilated logic (rtl/sspll_ctrl.sv) closed around the loop model from a cold start (the
// filter at hold_v_mid, rst_n low for clk125 edges 0..3 as sspll-model cold) at p.f_ref, run
// until the first edge whose STATUS state is past BIAS (at most max_edges). Throws ModelError
// naming `path` when the logic never entered or never left BIAS, when the count at the read
// cannot be found static, or when KCAL[2:0] or KCNT do not read the code and the count >> 2.
CalCode logic_code(const sspll::model::Params& p, const std::string& path, long max_edges = 1000);

// The gain code for sspll-model openloop, step and jitter: `text` (0..7, from --code) if not null,
// else logic_code(p).code; `why` says which (a context line's words).
int code_of(const sspll::model::Params& p, const std::string& path, const char* text, std::string& why);

}  // namespace sspll::tools
