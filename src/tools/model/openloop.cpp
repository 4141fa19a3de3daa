// sspll-model openloop PARAMS [--band B] [--code C] [--fref HZ]
// The open-loop gain of the sub-sampling loop built from the parameter file (src/model/openloop.hpp,
// G1 and G2) at band B's lock point, where F_B(v) = 32 f_ref. Without --band, the band whose lock
// point lies nearest the middle of its table's control range (the band a search at mid-rail ends
// near; src/tools/model/band.cpp, shared with sspll-model jitter). Prints:
//   bw_mhz   unity-gain frequency of the sampled loop gain (G2), MHz
//   pm_deg   its phase margin, deg
// and, as context lines, the gain code and its R1, the band, its lock vctl, Kpd, Kvco and the
// continuous-time (G1) figures. R1 = lpf_r1_code[C] (src/model/loop.hpp, E13); without --code, C is
// the code the logic picks at the file's f_ref (src/tools/model/calcode.cpp, as sspll-model calcode).
// --fref replaces the file's f_ref (the lock point F_B(v) = 32 f_ref and the sampling period move
// with it; the bench model's reference-range figures, benches/model.sh).
// The delay from sample to charge is counted from the oscillator's crossing at lock (the event
// model's own loop, from_crossing = true): sspd_t_sample + sspd_td - sspd_lock_timing.
#include "model.hpp"

#include "band.hpp"
#include "calcode.hpp"

#include "../../model/error.hpp"
#include "../../model/openloop.hpp"
#include "../../model/params.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>

namespace sspll::tools {

using namespace sspll::model;

int cmd_openloop(int argc, char** argv) {
    if (argc < 1) {
        std::fprintf(stderr, "usage: sspll-model openloop PARAMS [--band B] [--code C] [--fref HZ]\n");
        return 2;
    }
    Params p = read_params(argv[0]);
    int band = -1;
    const char* code_text = nullptr;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        if (a == "--band" && i + 1 < argc) {
            band = parse_band(argv[++i]);
        } else if (a == "--code" && i + 1 < argc) {
            code_text = argv[++i];
        } else if (a == "--fref" && i + 1 < argc) {
            char* end = nullptr;
            const double f = std::strtod(argv[++i], &end);
            if (end == argv[i] || *end != '\0' || !(f > 0)) throw ModelError("openloop: --fref needs a positive number, not " + std::string(argv[i]));
            p.f_ref = f;
        } else {
            throw ModelError("openloop: unknown argument " + a);
        }
    }
    if (band < 0) band = default_band(p, "openloop");
    std::string why;
    const int code = code_of(p, argv[0], code_text, why);
    double v_lock = 0;
    const OpenLoop g = open_loop_from_params(p, band, code, &v_lock, true);
    std::printf("# gain code %d (%s): R1 = lpf_r1_code[%d] = %.1f ohm\n", code, why.c_str(), code, g.r1);
    const Crossover cs = crossover(g, true);
    const Crossover cc = crossover(g, false);
    const double pi = std::acos(-1.0);
    std::printf("# band %d, lock at vctl %.4f V; Kpd %.4g A/rad (%.3f uA/ps), Kvco %.4g MHz/V\n", band, v_lock,
                g.kpd, g.kpd * 2 * pi * p.f_lock() * 1e-6, g.kvco / (2 * pi) / 1e6);
    std::printf("# delay from the crossing to the pulse %.1f ps, pulse %.1f ps; continuous (G1): %.2f MHz, %.2f deg\n",
                g.td * 1e12, g.tp * 1e12, cc.fc / 1e6, cc.pm_deg);
    std::printf("bw_mhz = %.3f\n", cs.fc / 1e6);
    std::printf("pm_deg = %.2f\n", cs.pm_deg);
    return 0;
}

}  // namespace sspll::tools
