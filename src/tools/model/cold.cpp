// sspll-model cold PARAMS [--fref HZ]... [--edges N] [--trace FILE] [--wake LO_NS HI_NS SEED]
// A cold start of the loop model (src/model/) closed around the Verilated control logic
// (src/model/vl/, rtl/sspll_ctrl.sv with its reset values): the filter starts at mid-rail
// (vctl = v_m = hold_v_mid), the oscillator's phase and the first reference edge at t = 0, rst_n
// low for the first 4 clk125 edges and released after edge 3; the run is N clk125 edges (default
// 1000, 8 us at 500 MHz), the band search included. --fref replaces the file's f_ref; given more
// than once, one cold start runs at each reference in turn (the same file and edges).
// --wake LO_NS HI_NS SEED: the helper's wake drawn afresh at each rise of fll_en (loop.hpp, E10):
// the chain's start delay uniform over [LO_NS, HI_NS] ns and its start state, from the generator
// seeded with SEED (a whole number >= 0; each reference's run starts the generator afresh);
// without it the file's wake entries (by default no delay, the chain on its t = 0 grid).
// Prints, for each reference, # lines: the run's length, the time of each state's first entry
// after the release (the logic's STATUS state codes), the band and the gain code (kcode, the
// calibration's in BIAS, loop.hpp E12 and E13) at lock, the mean frequency error
// after lock (over the edges from the lock to the end of the run, from the phase advance), lock
// and lol at the end, and "# lock_us at f_ref F Hz = X"; then
//   # band at lock = N   of the run at 500 MHz if one was asked, else of the first reference
//   # gain code at lock = N   of the same run
//   lock_us = X          reset release to the first edge whose outputs show lock = 1 (us), the
//                        largest over the references
// --trace FILE (one reference only) writes the run at every clk125 edge k, as the model holds it at
// the edge (loop.hpp, E8): k, t_us (the edge's time after the release, us), vctl_v, band (the
// logic's output), ferr_ppm = the oscillator's mean frequency error since the edge before, from
// its phase advance, ((phi_k - phi_k-1) / (t_k - t_k-1) / (32 f_ref) - 1) 1e6 (from phi = 0 at
// t = 0 for the first edge; vctl at the edge carries the pump's ripple, the phase advance does
// not), theta_ps = the oscillator's phase less 32 f_ref t (both from 0 at t = 0), wrapped into one
// carrier period and given in ps of it (constant once locked), state (the STATUS state code), lock
// and lol; the file is written whether or not the run locks.
// A reference with no lock within the run (or whose logic ends in cal_fail before a lock): a
// message on stderr naming it, no lock_us line, and exit status 1 after every reference has run.
// A file that cannot be read, or a bad option, exits non-zero too.
#include "model.hpp"

#include "../../model/closed.hpp"
#include "../../model/error.hpp"
#include "../../model/params.hpp"
#include "../../model/vl/ctrl_vl.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

namespace sspll::tools {

namespace {

bool parse_number(const char* s, double& v) {
    char* end = nullptr;
    v = std::strtod(s, &end);
    return end != s && *end == '\0';
}

const char* state_name(int s) {
    // rtl/sspll_ctrl.sv's state codes (STATUS[3:0])
    static const char* n[] = {"PD", "BIAS", "TRIAL", "PWAIT", "PULL", "HAND", "CERT", "LOCKED",
                              "FAIL", "9", "10", "11", "12", "13", "14", "15"};
    return n[s & 15];
}

double cold_one(const std::string& path, const model::Params& p, long n, int& band, int& code, const std::string& trace);

}  // namespace

int cmd_cold(int argc, char** argv) {
    if (argc < 1) {
        std::fprintf(stderr, "usage: sspll-model cold PARAMS [--fref HZ] [--edges N] [--trace FILE] [--wake LO_NS HI_NS SEED]\n");
        return 2;
    }
    const std::string path = argv[0];
    double edges = 1000;
    std::vector<double> frefs;
    std::string trace;
    bool wake = false;
    double wake_lo = 0, wake_hi = 0, wake_seed = 0;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        if (a == "--trace" && i + 1 < argc) {
            trace = argv[++i];
        } else if (a == "--wake" && i + 3 < argc) {
            if (!parse_number(argv[i + 1], wake_lo) || !parse_number(argv[i + 2], wake_hi) ||
                !parse_number(argv[i + 3], wake_seed) || !(wake_lo >= 0) || !(wake_hi >= wake_lo) ||
                !(wake_seed >= 0) || wake_seed != std::floor(wake_seed) || wake_seed > 2147483647.0) {
                std::fprintf(stderr, "error: --wake needs LO_NS >= 0, HI_NS >= LO_NS and a whole SEED >= 0\n");
                return 2;
            }
            wake = true;
            i += 3;
        } else if ((a == "--fref" || a == "--edges") && i + 1 < argc) {
            double v;
            if (!parse_number(argv[i + 1], v)) {
                std::fprintf(stderr, "error: %s needs a number, got '%s'\n", a.c_str(), argv[i + 1]);
                return 2;
            }
            if (a == "--fref") {
                if (!(v > 0)) {
                    std::fprintf(stderr, "error: --fref must be positive\n");
                    return 2;
                }
                frefs.push_back(v);
            } else {
                edges = v;
            }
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
    if (!trace.empty() && frefs.size() > 1) {
        std::fprintf(stderr, "error: --trace writes one run: give at most one --fref\n");
        return 2;
    }
    const model::Params base = model::read_params(path);
    if (frefs.empty()) frefs.push_back(base.f_ref);
    for (int b = 0; b < 16; ++b)
        if (!base.vco_band.count(b)) throw model::ModelError(path + ": a cold start needs all 16 band tables; vco_band_" + std::to_string(b) + " is missing");
    const long n = static_cast<long>(edges);
    double worst = -1;
    int band_out = -1, code_out = -1;
    bool band_500 = false, all_locked = true;
    for (size_t r = 0; r < frefs.size(); ++r) {
        model::Params p = base;
        p.f_ref = frefs[r];
        if (wake) {
            p.fb_start_random = 1;
            p.fb_start_delay_lo = wake_lo * 1e-9;
            p.fb_start_delay_hi = wake_hi * 1e-9;
            p.fb_restart_random = 1;
            p.fb_restart_seed = static_cast<int>(wake_seed);
        }
        p.validate();
        int band = -1, code = -1;
        const double us = cold_one(path, p, n, band, code, trace);
        if (us < 0) {
            all_locked = false;
            continue;
        }
        worst = std::max(worst, us);
        const bool at_500 = std::fabs(frefs[r] - 500e6) < 0.5;
        if (band_out < 0 || (at_500 && !band_500)) {
            band_out = band;
            code_out = code;
            band_500 = band_500 || at_500;
        }
    }
    if (!all_locked) {
        std::fprintf(stderr, "error: not every reference locked; no lock_us\n");
        return 1;
    }
    std::printf("# band at lock = %d\n", band_out);
    std::printf("# gain code at lock = %d\n", code_out);
    std::printf("lock_us = %.4f\n", worst);
    return 0;
}

namespace {

// One cold start at p.f_ref: its # lines; returns lock_us, or -1 (a message on stderr) when it
// does not lock.
// --trace: the run at each clk125 edge (the header's columns).
void write_trace(const std::string& out, const std::string& path, const model::Params& p,
                 const std::vector<model::ClosedEdge>& edges, const model::RunSummary& s) {
    std::FILE* f = std::fopen(out.c_str(), "w");
    if (!f) throw model::ModelError("cannot write " + out);
    const double tc = 1.0 / p.f_lock();
    std::fprintf(f, "# sspll-model cold %s: f_ref %.6g Hz, %zu clk125 edges, reset released at edge %ld (%.6f us);"
                    " lock at edge %ld, %.4f us after the release (-1: no lock)\n",
                 path.c_str(), p.f_ref, edges.size(), s.release_k, s.release_t * 1e6, s.lock_k,
                 s.lock_k >= 0 ? s.lock_us() : -1.0);
    std::fprintf(f, "# k t_us vctl_v band ferr_ppm theta_ps state lock lol\n");
    double t0 = 0, phi0 = 0;  // the run starts at t = 0 with phi = 0
    for (const model::ClosedEdge& e : edges) {
        const double ferr = (e.phase - phi0) / (e.t - t0) / p.f_lock() - 1;
        t0 = e.t;
        phi0 = e.phase;
        double th = e.phase - p.f_lock() * e.t;  // carrier cycles
        th -= std::floor(th + 0.5);
        std::fprintf(f, "%ld %.6f %.6f %d %+.3f %+.4f %d %d %d\n", e.k, (e.t - s.release_t) * 1e6, e.vctl,
                     e.out.band, ferr * 1e6, th * tc * 1e12, e.status & 15, e.out.lock ? 1 : 0, e.out.lol ? 1 : 0);
    }
    if (std::fclose(f) != 0) throw model::ModelError("cannot write " + out);
}

double cold_one(const std::string& path, const model::Params& p, long n, int& band, int& code, const std::string& trace) {

    model::VerilatedCtrl logic;
    model::InitialState s0;
    s0.filter = model::FilterState{p.hold_v_mid, p.hold_v_mid};
    s0.phase = 0;
    s0.t_ref0 = 0;
    model::ClosedLoop cl(p, s0, logic);
    cl.rst_n_after = [](long k) { return k >= 3; };
    cl.run_edges(n);
    const model::RunSummary s = model::summarize(cl.edges);
    if (!trace.empty()) write_trace(trace, path, p, cl.edges, s);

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
        std::fprintf(stderr, "error: f_ref %.6g Hz: cal_fail at clk125 edge %ld (band %d), no lock\n", p.f_ref, s.fail_k, cl.edges.back().out.band);
        return -1;
    }
    if (s.lock_k < 0) {
        std::fprintf(stderr, "error: f_ref %.6g Hz: no lock within %ld clk125 edges\n", p.f_ref, n);
        return -1;
    }
    const long after = static_cast<long>(cl.edges.size()) - 1 - s.lock_k;
    band = s.lock_band;
    code = s.lock_code;
    std::printf("# band at lock at f_ref %.6g Hz = %d\n", p.f_ref, s.lock_band);
    std::printf("# gain code at lock at f_ref %.6g Hz = %d\n", p.f_ref, s.lock_code);
    std::printf("# R1 at lock = lpf_r1_code[%d] = %.1f ohm\n", s.lock_code, p.r1(s.lock_code));
    if (after >= 10) {
        const double eps = model::mean_frequency_error(cl.edges, p, after);
        std::printf("# mean frequency error after lock = %+.4g ppm (over %ld edges, lock to the end)\n", eps * 1e6, after);
    } else {
        std::printf("# mean frequency error after lock: fewer than 10 edges after it\n");
    }
    std::printf("# lock = %d at the end, lol = %d\n", cl.edges.back().out.lock, cl.edges.back().out.lol);
    std::printf("# lock_us at f_ref %.6g Hz = %.4f\n", p.f_ref, s.lock_us());
    return s.lock_us();
}

}  // namespace

}  // namespace sspll::tools
