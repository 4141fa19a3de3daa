// sspll-model openloop PARAMS [--band B]
// The open-loop gain of the sub-sampling loop built from the parameter file (src/model/openloop.hpp,
// G1 and G2) at band B's lock point, where F_B(v) = 32 f_ref. Without --band, the band whose lock
// point lies nearest the middle of its table's control range (the band a search at mid-rail ends
// near; src/tools/model/band.cpp, shared with sspll-model jitter). Prints:
//   bw_mhz   unity-gain frequency of the sampled loop gain (G2), MHz
//   pm_deg   its phase margin, deg
// and, as context lines, the band, its lock vctl, Kpd, Kvco and the continuous-time (G1) figures.
// The delay from sample to charge is counted from the oscillator's crossing at lock (the event
// model's own loop, from_crossing = true): sspd_t_sample + sspd_td - sspd_lock_timing.
#include "model.hpp"

#include "band.hpp"

#include "../../model/error.hpp"
#include "../../model/openloop.hpp"
#include "../../model/params.hpp"

#include <cmath>
#include <cstdio>
#include <string>

namespace sspll::tools {

using namespace sspll::model;

int cmd_openloop(int argc, char** argv) {
    if (argc < 1) {
        std::fprintf(stderr, "usage: sspll-model openloop PARAMS [--band B]\n");
        return 2;
    }
    const Params p = read_params(argv[0]);
    int band = -1;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        if (a == "--band" && i + 1 < argc) {
            band = parse_band(argv[++i]);
        } else {
            throw ModelError("openloop: unknown argument " + a);
        }
    }
    if (band < 0) band = default_band(p, "openloop");
    double v_lock = 0;
    const OpenLoop g = open_loop_from_params(p, band, &v_lock, true);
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
