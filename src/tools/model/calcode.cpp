// sspll-model calcode PARAMS [--fref F]
// The gain calibration as the logic runs it (rtl/sspll_ctrl.sv, BIAS): the Verilated logic closed
// around the loop model (src/model/closed.hpp) from a cold start as sspll-model cold starts it
// (filter at hold_v_mid, rst_n low for clk125 edges 0..3), at the file's f_ref or F, until the
// first clk125 edge whose STATUS state is past BIAS. In BIAS the logic holds sens_en = 1, the
// sensor clocks fcount (src/model/loop.hpp, E12: ck1 at ksens_f / 2) and the logic opens fcount's
// gate for one round and reads the count; then kcode = its table of the count. Prints
//   ksens_count = M   the count at fcount's pins at the read: the static value the pins showed
//                     after the gate's fall, before the count was cleared again (loop.hpp, K4)
//   gain_code = N     kcode at the first edge past BIAS
// and # lines: BIAS's edges, the gate's times at the pins, KCAL and KCNT as read then (both are
// checked: KCAL[2:0] = N and KCNT = M >> 2, else the run fails). Exit status 1 when the logic
// never left BIAS within 1000 clk125 edges (8 us at 500 MHz), or a check fails; 2 for a bad option.
#include "calcode.hpp"
#include "model.hpp"

#include "../../model/closed.hpp"
#include "../../model/error.hpp"
#include "../../model/vl/ctrl_vl.hpp"

#include <cstdio>
#include <cstdlib>
#include <string>

namespace sspll::tools {

using namespace sspll::model;

namespace {
constexpr int kBias = 1;  // rtl/sspll_ctrl.sv: ST_BIAS, STATUS[3:0]
}

CalCode logic_code(const Params& p_in, const std::string& path, long max_edges) {
    // The oscillator does not act on the calibration: through PD and BIAS the helper is off
    // (fll_en = 0), the counter counts the sensor (E12) and the pump is off, and the run stops at
    // the first edge past BIAS. A file with some bands only (the loop bench's side run, the bench
    // loopgain: model-params.sh --bands B) lacks the reset band's table (band 1000 = 8) that the
    // loop model looks up at every edge, so for this run every band that the file lacks takes the
    // curve of its lowest band; the code does not depend on it.
    Params p = p_in;
    if (p.vco_band.empty()) throw ModelError(path + ": calcode: no band table in the file");
    for (int b = 0; b < 16; ++b)
        if (!p.vco_band.count(b)) p.vco_band[b] = p.vco_band.begin()->second;
    VerilatedCtrl logic;
    InitialState s0;
    s0.filter = FilterState{p.hold_v_mid, p.hold_v_mid};
    ClosedLoop cl(p, s0, logic);
    cl.rst_n_after = [](long k) { return k >= 3; };
    CalCode r;
    bool in_bias = false, past = false;
    while (!past && static_cast<long>(cl.edges.size()) < max_edges) {
        cl.run_edges(1);
        const ClosedEdge& e = cl.edges.back();
        const int st = e.status & 15;
        if (!e.rst_n) continue;
        if (st == kBias) {
            if (!in_bias) r.bias_k0 = e.k;
            in_bias = true;
            r.bias_k1 = e.k;
        } else if (in_bias) {
            past = true;
            r.code = e.out.kcode;
            r.kcal = logic.read(8);
            r.kcnt = logic.read(9);
        }
    }
    r.edges = static_cast<long>(cl.edges.size());
    if (r.bias_k0 < 0) throw ModelError(path + ": calcode: the logic never entered BIAS within " + std::to_string(max_edges) + " clk125 edges");
    if (!past) throw ModelError(path + ": calcode: the logic never left BIAS within " + std::to_string(max_edges) + " clk125 edges");
    // The count at the read: in BIAS, after cnt_en's fall at the pins, the static pins while cnt_clr
    // was low (the controls over the interval before edge i are edge i-1's outputs).
    bool gate_seen = false, gate_closed = false;
    for (size_t i = 1; i < cl.edges.size(); ++i) {
        const ClosedEdge& a = cl.edges[i - 1];
        const ClosedEdge& e = cl.edges[i];
        if (a.k < r.bias_k0 || e.k > r.bias_k1 + 1) continue;
        if (a.out.cnt_en && !gate_seen) {
            gate_seen = true;
            r.gate_t0 = a.t;
        }
        if (gate_seen && !gate_closed && !a.out.cnt_en) {
            gate_closed = true;
            r.gate_t1 = a.t;
        }
        if (gate_closed && !a.out.cnt_clr && e.cnt_static) r.count = e.cnt;
    }
    if (!gate_seen || !gate_closed) throw ModelError(path + ": calcode: no whole gate of fcount (cnt_en) in BIAS");
    if (r.count < 0) throw ModelError(path + ": calcode: fcount's pins never static after the gate in BIAS");
    if ((r.kcal & 7) != r.code)
        throw ModelError(path + ": calcode: KCAL[2:0] reads " + std::to_string(r.kcal & 7) + ", kcode is " + std::to_string(r.code));
    if (r.kcnt != (r.count >> 2))
        throw ModelError(path + ": calcode: KCNT reads " + std::to_string(r.kcnt) + ", the count " + std::to_string(r.count) +
                         " >> 2 is " + std::to_string(r.count >> 2));
    return r;
}

int code_of(const Params& p, const std::string& path, const char* text, std::string& why) {
    if (text) {
        char* end = nullptr;
        const long c = std::strtol(text, &end, 10);
        if (end == text || *end != '\0' || c < 0 || c > 7) throw ModelError("--code takes 0..7, not " + std::string(text));
        why = "--code";
        return static_cast<int>(c);
    }
    const CalCode r = logic_code(p, path);
    char buf[160];
    std::snprintf(buf, sizeof buf, "the logic's at f_ref %.6g Hz (sspll-model calcode: ksens_count %d)", p.f_ref, r.count);
    why = buf;
    return r.code;
}

int cmd_calcode(int argc, char** argv) {
    if (argc < 1) {
        std::fprintf(stderr, "usage: sspll-model calcode PARAMS [--fref F]\n");
        return 2;
    }
    const std::string path = argv[0];
    double fref = 0;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        if (a == "--fref" && i + 1 < argc) {
            char* end = nullptr;
            fref = std::strtod(argv[++i], &end);
            if (end == argv[i] || *end != '\0' || !(fref > 0)) {
                std::fprintf(stderr, "error: --fref needs a positive number, got '%s'\n", argv[i]);
                return 2;
            }
        } else {
            std::fprintf(stderr, "error: unknown or incomplete option '%s'\n", a.c_str());
            return 2;
        }
    }
    Params p = read_params(path);
    if (fref > 0) p.f_ref = fref;
    p.validate();
    const CalCode r = logic_code(p, path);
    std::printf("# parameters %s, f_ref %.6g Hz, ksens_f %.6g Hz (fcount's ck1 at %.6g Hz, loop.hpp E12)\n", path.c_str(), p.f_ref,
                p.ksens_f, 0.5 * p.ksens_f);
    std::printf("# BIAS over clk125 edges %ld..%ld; fcount's gate at the pins from %.3f to %.3f ns (%.3f ns, %.2f ck1 periods)\n",
                r.bias_k0, r.bias_k1, r.gate_t0 * 1e9, r.gate_t1 * 1e9, (r.gate_t1 - r.gate_t0) * 1e9,
                (r.gate_t1 - r.gate_t0) * 0.5 * p.ksens_f);
    std::printf("# KCAL = 0x%02x (code %d, override %s), KCNT = %d (the count >> 2)\n", r.kcal, r.kcal & 7,
                (r.kcal & 0x80) ? "on" : "off", r.kcnt);
    std::printf("# R1 at the code: lpf_r1_code[%d] = %.1f ohm\n", r.code, p.r1(r.code));
    std::printf("ksens_count = %d\n", r.count);
    std::printf("gain_code = %d\n", r.code);
    return 0;
}

}  // namespace sspll::tools
