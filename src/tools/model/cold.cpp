// sspll-model cold PARAMS [--fref HZ] [--edges N]
// A cold start of the loop model (src/model/) closed around the Verilated control logic
// (src/model/vl/, rtl/sspll_ctrl.sv with its reset values): the filter starts at mid-rail
// (vctl = v_m = hold_v_mid), the oscillator's phase and the first reference edge at t = 0, rst_n
// low for the first 4 clk125 edges and released after edge 3; the run is N clk125 edges (default
// 1000, 8 us at 500 MHz), the band search included. --fref replaces the file's f_ref.
// Prints
//   lock_us = X      reset release to the first edge whose outputs show lock = 1 (us)
// and # lines: the band at lock, the mean frequency error after lock (over the edges from the
// lock to the end of the run, from the phase advance), the run's length, and the time of each
// state's first entry after the release (the logic's STATUS state codes).
// No lock within the run: no lock_us line, a message on stderr and exit status 1 (also when the
// logic ends in cal_fail). A file that cannot be read, or a bad option, exits non-zero too.
#include "model.hpp"

#include "../../model/closed.hpp"
#include "../../model/error.hpp"
#include "../../model/params.hpp"
#include "../../model/vl/ctrl_vl.hpp"

#include <cstdio>
#include <cstdlib>
#include <string>

namespace sspll::tools {

namespace {

bool parse_number(const char* s, double& v) {
    char* end = nullptr;
    v = std::strtod(s, &end);
    return end != s && *end == '\0';
}

const char* state_name(int s) {
    static const char* n[] = {"PD", "BIAS", "SWAIT", "SCOUNT", "EWAIT", "ECOUNT", "PWAIT", "PCOUNT",
                              "HAND", "LSETTLE", "LOCKED", "CWAIT", "CCOUNT", "FAIL", "VCOUNT", "LWATCH"};
    return n[s & 15];
}

}  // namespace

int cmd_cold(int argc, char** argv) {
    if (argc < 1) {
        std::fprintf(stderr, "usage: sspll-model cold PARAMS [--fref HZ] [--edges N]\n");
        return 2;
    }
    const std::string path = argv[0];
    double fref = -1, edges = 1000;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        if ((a == "--fref" || a == "--edges") && i + 1 < argc) {
            double v;
            if (!parse_number(argv[i + 1], v)) {
                std::fprintf(stderr, "error: %s needs a number, got '%s'\n", a.c_str(), argv[i + 1]);
                return 2;
            }
            (a == "--fref" ? fref : edges) = v;
            ++i;
        } else {
            std::fprintf(stderr, "error: unknown or incomplete option '%s'\n", a.c_str());
            return 2;
        }
    }
    if (!(edges >= 10) || edges != static_cast<long>(edges)) {
        std::fprintf(stderr, "error: --edges must be a whole number of at least 10\n");
        return 2;
    }
    model::Params p = model::read_params(path);
    if (fref > 0) p.f_ref = fref;
    else if (fref != -1) {
        std::fprintf(stderr, "error: --fref must be positive\n");
        return 2;
    }
    p.validate();
    for (int b = 0; b < 16; ++b)
        if (!p.vco_band.count(b)) throw model::ModelError(path + ": a cold start needs all 16 band tables; vco_band_" + std::to_string(b) + " is missing");

    model::VerilatedCtrl logic;
    model::InitialState s0;
    s0.filter = model::FilterState{p.hold_v_mid, p.hold_v_mid};
    s0.phase = 0;
    s0.t_ref0 = 0;
    model::ClosedLoop cl(p, s0, logic);
    cl.rst_n_after = [](long k) { return k >= 3; };
    const long n = static_cast<long>(edges);
    cl.run_edges(n);
    const model::RunSummary s = model::summarize(cl.edges);

    std::printf("# parameters %s, f_ref %.6g Hz, %ld clk125 edges (%.3f us), vctl from %.4f V (hold_v_mid)\n",
                path.c_str(), p.f_ref, n, n * 4 / p.f_ref * 1e6, p.hold_v_mid);
    int last = -1;
    for (const model::ClosedEdge& e : cl.edges) {
        if (e.k <= s.release_k) continue;
        const int st = e.status & 15;
        if (st != last)
            std::printf("# state %-7s from edge %5ld, %8.3f us after release, band %2d\n", state_name(st), e.k,
                        (e.t - s.release_t) * 1e6, e.out.band);
        last = st;
        if (s.lock_k >= 0 && e.k > s.lock_k + 2) break;  // the states up to the lock
    }
    if (s.fail_k >= 0 && (s.lock_k < 0 || s.fail_k < s.lock_k)) {
        std::fprintf(stderr, "error: cal_fail at clk125 edge %ld (band %d), no lock\n", s.fail_k, cl.edges.back().out.band);
        return 1;
    }
    if (s.lock_k < 0) {
        std::fprintf(stderr, "error: no lock within %ld clk125 edges\n", n);
        return 1;
    }
    const long after = static_cast<long>(cl.edges.size()) - 1 - s.lock_k;
    std::printf("# band at lock = %d\n", s.lock_band);
    if (after >= 10) {
        const double eps = model::mean_frequency_error(cl.edges, p, after);
        std::printf("# mean frequency error after lock = %+.4g ppm (over %ld edges, lock to the end)\n", eps * 1e6, after);
    } else {
        std::printf("# mean frequency error after lock: fewer than 10 edges after it\n");
    }
    std::printf("# lock = %d at the end, lol = %d\n", cl.edges.back().out.lock, cl.edges.back().out.lol);
    std::printf("lock_us = %.4f\n", s.lock_us());
    return 0;
}

}  // namespace sspll::tools
