// sspll-model step PARAMS --band B (--vctl V|lock | --vctl-from-lock DV) (--tran FILE | --err0-ps E) [options]
// The loop model's response to a phase step, for the comparison with the closed loop on
// transistors (benches/loop.sh, row agreement).
//
// The core (src/model/loop.hpp) runs with the sub-sampling pump alone (ss_en = 1, fll_en = 0,
// hold = 0) on band B from the filter at rest at V (vctl = v_m = V; with --vctl lock, V is where
// band B's table gives 32 f_ref, the model's own lock voltage; with --vctl-from-lock DV, that lock
// voltage plus DV), with the first reference edge at t_ref0 = 0.1 ns, for N reference edges. Its
// initial phase is set from the first error E: the oscillator's first rising crossing after the
// first edge comes at d_lock + E, d_lock being the model's own settled lock timing (below); since
// d_lock comes from the run itself, the phase is set from sspd_lock_timing first and corrected
// over up to 10 runs until the model's first error is E within 1 fs (it fails if it misses by
// more than 0.01 ps). With the filter at rest at the lock voltage the model sits at its own lock
// before the first edge, so a first error E is a step of the reference's phase by E from lock.
//
// The error at each edge, the same definition for the model and for the transistors
// (sspll-measure loop --edges, src/measure/loop.cpp): d[k] = edge k to the next rising crossing,
// d_lock = the circular mean of d over the final W edges (W = the transistors' window, 20), and
// e[k] = d[k] - d_lock wrapped into one carrier period 1 / (32 f_ref). Each side's error is
// counted from its own settled lock timing, so a fixed difference of lock timing between the
// model and the transistors does not count as disagreement.
//
// With --tran FILE (the transistors' per-edge file: lines `k t_edge d e`, # comments; the loop
// bench gives it the edges from its reference step on), N is the file's edge count unless --edges
// is given, E is --step-ps S if given (the model at its own lock, then the reference's step of S),
// else --err0-ps, else the transistors' e[0], and it prints
//   step_err_pct = max over the file's edges k of |e_model[k] - e_tran[k]| / |S| x 100
// (with |e_tran[0]| in place of |S| without --step-ps).
// Context lines (#): the model's settled lock timing and sspd_lock_timing, its settling (the time
// from the first edge to the last edge with |e| over --tol-ps, 1 ps by default), its largest |e|
// over the window, its frequency at V against 32 f_ref, the vctl at which band B gives 32 f_ref,
// the same figures of the transistors from the file, and the edge of the largest difference.
// --out FILE writes per edge: k t_edge d e vctl (the model's, vctl 1 ps before the edge) and, with
// --tran, e_tran and the difference.
// --lock-vctl VL (with --vctl V): band B's table shifted by a constant so that it gives 32 f_ref at
// VL, so that the model runs at the transistors' own vctl (V their settled vctl before the step, VL
// their vctl at the end) on the table's slope there; the loop bench's 1.25 ps step lowers the
// frequency against the oscillator bench's table by about 1400 ppm, which the shift stands for.
// --vctl-load-f C: the load on vctl besides the filter's C2 (the varactors, the pumps' outputs,
// the wire: the loop bench measures it, benches/params/vctl-load.sp), added to lpf_c2 (printed).
// Diagnostics (never used by the bench; each prints a # line saying so): --x-current X scales the
// table sspd_current by X, --x-td-ps D adds D ps to sspd_td, --x-c2-ff C adds C fF to lpf_c2.
// --code C: the gain code 0..7, R1 = lpf_r1_code[C] (src/model/loop.hpp, E13); without it, the code
// the logic picks at the file's f_ref (as sspll-model calcode, src/tools/model/calcode.cpp); a # line
// names the code and its R1.
// Exit status 0 only when the figures were made; a missing or garbled file or option fails.
#include "model.hpp"

#include "calcode.hpp"

#include "../../model/error.hpp"
#include "../../model/loop.hpp"
#include "../../model/params.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace sspll::tools {

using namespace sspll::model;

namespace {

constexpr double kPi = 3.14159265358979323846;

double number(const std::string& opt, const char* s) {
    char* end = nullptr;
    errno = 0;
    const double v = std::strtod(s, &end);
    if (errno != 0 || end == s || *end != '\0' || !std::isfinite(v))
        throw ModelError(opt + " needs a number, not '" + std::string(s) + "'");
    return v;
}

long whole(const std::string& opt, const char* s, long lo, long hi) {
    char* end = nullptr;
    errno = 0;
    const long v = std::strtol(s, &end, 10);
    if (errno != 0 || end == s || *end != '\0' || v < lo || v > hi)
        throw ModelError(opt + " needs a whole number in " + std::to_string(lo) + ".." + std::to_string(hi) +
                         ", not '" + std::string(s) + "'");
    return v;
}

struct Edges {
    std::vector<double> t, d, e;
};

// The transistors' per-edge file: `k t_edge d e` rows, k = 0, 1, ... in order; # comments.
Edges read_edges(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw ModelError("cannot read " + path);
    Edges r;
    std::string line;
    int ln = 0;
    while (std::getline(f, line)) {
        ++ln;
        const auto a = line.find_first_not_of(" \t\r");
        if (a == std::string::npos || line[a] == '#') continue;
        std::istringstream is(line);
        std::string tok[4], extra;
        if (!(is >> tok[0] >> tok[1] >> tok[2] >> tok[3]) || (is >> extra))
            throw ModelError(path + ":" + std::to_string(ln) + ": a row is `k t_edge d e`");
        const long k = whole(path + ":" + std::to_string(ln) + ": k", tok[0].c_str(), 0, 1000000);
        if (k != static_cast<long>(r.t.size()))
            throw ModelError(path + ":" + std::to_string(ln) + ": edge " + std::to_string(k) + " out of order");
        r.t.push_back(number(path + ":" + std::to_string(ln) + ": t_edge", tok[1].c_str()));
        r.d.push_back(number(path + ":" + std::to_string(ln) + ": d", tok[2].c_str()));
        r.e.push_back(number(path + ":" + std::to_string(ln) + ": e", tok[3].c_str()));
    }
    if (r.t.size() < 2) throw ModelError(path + ": fewer than two edges");
    return r;
}

double wrap(double x, double tc) { return x - tc * std::floor(x / tc + 0.5); }

// d_lock over the final w edges (circular mean) and e = d - d_lock wrapped, as the measurement.
double lock_of(const std::vector<double>& d, int w, double tc) {
    double cs = 0, sn = 0;
    for (std::size_t k = d.size() - static_cast<std::size_t>(w); k < d.size(); ++k) {
        cs += std::cos(2 * kPi * d[k] / tc);
        sn += std::sin(2 * kPi * d[k] / tc);
    }
    double dl = std::atan2(sn, cs) / (2 * kPi) * tc;
    return dl - tc * std::floor(dl / tc);
}

struct Figures {
    double settle = 0;   // first edge to the last edge with |e| > tol
    double dev = 0;      // largest |e| over the final w edges
    double peak_opp = 0; // largest error of the sign opposite to e[0] (overshoot)
};

Figures figures_of(const std::vector<double>& t, const std::vector<double>& e, int w, double tol) {
    Figures f;
    double last_bad = t.front();
    const double s0 = e.front() >= 0 ? 1.0 : -1.0;
    for (std::size_t k = 0; k < e.size(); ++k) {
        if (std::fabs(e[k]) > tol) last_bad = t[k];
        if (k + static_cast<std::size_t>(w) >= e.size()) f.dev = std::max(f.dev, std::fabs(e[k]));
        f.peak_opp = std::max(f.peak_opp, -s0 * e[k]);
    }
    f.settle = last_bad - t.front();
    return f;
}

struct ModelRun {
    std::vector<double> t, d, e, vctl;
    double d_lock = 0;
};

ModelRun run_model(const Params& p, int band, int code, double vctl0, double phase0, double t_ref0, int n, int w) {
    InitialState s0;
    s0.filter = FilterState{vctl0, vctl0};
    s0.phase = phase0;
    s0.t_ref0 = t_ref0;
    s0.controls = Controls{band, true, false, false};
    s0.controls.kcode = code;
    Loop loop(p, s0);
    ModelRun r;
    for (int k = 0; k < n; ++k) {
        loop.run_until(t_ref0 + k * p.t_ref() - 1e-12);
        r.vctl.push_back(loop.filter().v);
    }
    loop.run_until(t_ref0 + n * p.t_ref() - 1e-12);
    if (loop.samples.size() < static_cast<std::size_t>(n))
        throw ModelError("the model sampled " + std::to_string(loop.samples.size()) + " of " + std::to_string(n) +
                         " reference edges");
    const double tc = 1.0 / p.f_lock();
    for (int k = 0; k < n; ++k) {
        const SampleRecord& s = loop.samples[static_cast<std::size_t>(k)];
        if (s.n != k) throw ModelError("the model's samples are out of order");
        r.t.push_back(s.t_ref);
        r.d.push_back(s.dt);
    }
    r.d_lock = lock_of(r.d, w, tc);
    for (double d : r.d) r.e.push_back(wrap(d - r.d_lock, tc));
    return r;
}

}  // namespace

int cmd_step(int argc, char** argv) {
    if (argc < 1) {
        std::fprintf(stderr,
                     "usage: sspll-model step PARAMS --band B (--vctl V|lock | --vctl-from-lock DV) (--tran FILE | --err0-ps E | --step-ps S) "
                     "[--edges N] [--window W] [--tol-ps T] [--lock-vctl VL] [--vctl-load-f C] [--code C] [--out FILE]\n");
        return 2;
    }
    const std::string params_path = argv[0];
    int band = -1, n = -1, w = 20;
    double vctl0 = NAN, err0 = NAN, tol = 1e-12;
    bool vctl_lock = false;
    double vctl_dv = 0.0;
    double x_current = 1.0, x_td = 0.0, x_c2 = 0.0;  // diagnostics (--x-...), 1 / 0 / 0 in the bench
    double step_s = NAN;                              // --step-ps: the reference's step from lock
    double c_load = 0.0;                              // --vctl-load-f: vctl's load besides C2
    double lock_vctl = NAN;                           // --lock-vctl: the band shifted to lock there
    std::string tran_path, out_path;
    const char* code_text = nullptr;                  // --code: the gain code
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        if (i + 1 >= argc) throw ModelError("step: option " + a + " needs a value");
        const char* v = argv[++i];
        if (a == "--band") band = static_cast<int>(whole(a, v, 0, 15));
        else if (a == "--vctl") {
            if (std::string(v) == "lock") vctl_lock = true;
            else vctl0 = number(a, v);
        } else if (a == "--vctl-from-lock") {
            vctl_lock = true;
            vctl_dv = number(a, v);
        }
        else if (a == "--err0-ps") err0 = number(a, v) * 1e-12;
        else if (a == "--tran") tran_path = v;
        else if (a == "--code") code_text = v;
        else if (a == "--edges") n = static_cast<int>(whole(a, v, 2, 100000));
        else if (a == "--window") w = static_cast<int>(whole(a, v, 1, 100000));
        else if (a == "--tol-ps") {
            tol = number(a, v) * 1e-12;
            if (!(tol > 0)) throw ModelError("--tol-ps must be positive");
        } else if (a == "--out") out_path = v;
        else if (a == "--step-ps") {
            step_s = number(a, v) * 1e-12;
            if (!(std::fabs(step_s) > 0)) throw ModelError("--step-ps must not be zero");
        } else if (a == "--lock-vctl") {
            lock_vctl = number(a, v);
        } else if (a == "--vctl-load-f") {
            c_load = number(a, v);
            if (!(c_load >= 0 && c_load < 1e-9)) throw ModelError("--vctl-load-f takes a capacitance in F, 0 to 1 nF");
        } else if (a == "--x-current") x_current = number(a, v);
        else if (a == "--x-td-ps") x_td = number(a, v) * 1e-12;
        else if (a == "--x-c2-ff") x_c2 = number(a, v) * 1e-15;
        else throw ModelError("step: unknown option " + a);
    }
    if (band < 0) throw ModelError("step: --band is required");
    if (std::isnan(vctl0) && !vctl_lock) throw ModelError("step: --vctl is required");
    Params p = read_params(params_path);
    std::string code_why;
    const int code = code_of(p, params_path, code_text, code_why);  // from the file as read
    std::printf("# model: gain code %d (%s): R1 = lpf_r1_code[%d] = %.1f ohm\n", code, code_why.c_str(), code, p.r1(code));
    const bool diag = x_current != 1.0 || x_td != 0.0 || x_c2 != 0.0;
    for (double& y : p.sspd_current.y) y *= x_current;
    p.sspd_td += x_td;
    p.lpf_c2 += x_c2;
    if (diag)
        std::printf("# diagnostic run, not the bench's: sspd_current x %.4g, sspd_td %+.1f ps, lpf_c2 %+.1f fF\n",
                    x_current, x_td * 1e12, x_c2 * 1e15);
    p.lpf_c2 += c_load;
    if (c_load > 0)
        std::printf("# model: vctl's load besides the filter, %.1f fF, added to lpf_c2 (now %.1f fF)\n", c_load * 1e15,
                    p.lpf_c2 * 1e15);
    double df_lock = 0.0;
    if (!std::isnan(lock_vctl)) {
        // the band's table shifted by a constant so that it gives 32 f_ref at lock_vctl
        if (vctl_lock) throw ModelError("step: --lock-vctl goes with --vctl V, not with lock or --vctl-from-lock");
        Table& tbm = p.vco_band.at(band);
        df_lock = p.f_lock() - tbm.eval(lock_vctl);
        if (!(std::fabs(df_lock) < 0.02 * p.f_lock()))
            throw ModelError("step: --lock-vctl would shift the band by more than 2 %");
        for (double& y : tbm.y) y += df_lock;
        std::printf("# model: band %d's table shifted by %+.3f MHz (%+.0f ppm) so that it gives 32 f_ref at vctl %.4f V\n",
                    band, df_lock / 1e6, df_lock / p.f_lock() * 1e6, lock_vctl);
    }
    const Table& tb = p.band(band);
    if (vctl_lock) vctl0 = tb.invert(p.f_lock(), "vco_band_" + std::to_string(band)) + vctl_dv;
    const double tc = 1.0 / p.f_lock();

    Edges tr;
    const bool have_tran = !tran_path.empty();
    if (have_tran) {
        tr = read_edges(tran_path);
        if (!(std::fabs(tr.e.front()) > 1e-15)) throw ModelError(tran_path + ": the transistors' first error is zero");
        if (!std::isnan(step_s)) err0 = step_s;
        else if (std::isnan(err0)) err0 = tr.e.front();
        if (n < 0) n = static_cast<int>(tr.t.size());
        if (n < static_cast<int>(tr.t.size()))
            throw ModelError("step: --edges " + std::to_string(n) + " is shorter than the transistors' " +
                             std::to_string(tr.t.size()) + " edges");
    }
    if (std::isnan(err0) && !std::isnan(step_s)) err0 = step_s;
    if (std::isnan(err0)) throw ModelError("step: --tran, --step-ps or --err0-ps is required");
    if (!(std::fabs(err0) < 0.5 * tc)) throw ModelError("step: the starting error must lie within half a carrier period");
    if (n < 0) n = 50;
    if (w > n) throw ModelError("step: --window is longer than the run");
    if (!(std::fabs(err0) > 0)) throw ModelError("step: a starting error of zero has no step to compare");

    // The first crossing at d_lock + err0 after the first edge, with the filter at rest (vctl
    // constant until the first pulse): phase(t) = phase0 + f0 t reaches an integer there.
    const double t_ref0 = 0.1e-9;
    const double f0 = tb.eval(vctl0);
    double d_target_lock = p.sspd_lock_timing;
    ModelRun m;
    int iters = 0;
    for (;;) {
        double d0 = d_target_lock + err0;
        d0 -= tc * std::floor(d0 / tc);
        if (d0 < 0.01e-12) d0 += tc;  // never exactly on the edge
        double ph = -f0 * (t_ref0 + d0);
        ph -= std::floor(ph);
        m = run_model(p, band, code, vctl0, ph, t_ref0, n, w);
        ++iters;
        const double miss = wrap(m.e.front() - err0, tc);
        if (std::fabs(miss) < 1e-15 || iters >= 10) {
            if (std::fabs(miss) > 0.01e-12)
                throw ModelError("step: the model's first error misses the starting error by " +
                                 std::to_string(miss * 1e12) + " ps");
            break;
        }
        d_target_lock = m.d_lock;
    }

    const Figures fm = figures_of(m.t, m.e, w, tol);
    double v_lock = NAN;
    try {
        v_lock = tb.invert(p.f_lock(), "vco_band_" + std::to_string(band));
    } catch (const ModelError&) {
    }
    std::printf("# model: band %d, vctl %.4f V, %d reference edges, ss_en 1, fll_en 0, hold 0; first error %.3f ps "
                "(%d runs to set it)\n",
                band, vctl0, n, m.e.front() * 1e12, iters);
    std::printf("# model: oscillator at vctl %.4f V: %.6f GHz, %+.0f ppm from 32 f_ref; band %d gives 32 f_ref at "
                "vctl %.4f V\n",
                vctl0, f0 / 1e9, (f0 / p.f_lock() - 1) * 1e6, band, v_lock);
    std::printf("# model: settled lock timing %.3f ps (circular mean over the final %d edges; sspd_lock_timing "
                "%.3f ps); settling %.3f ns (last edge off by more than %.2f ps); largest |e| over the window "
                "%.3f ps; overshoot %.3f ps; vctl at the last edge %.4f V\n",
                m.d_lock * 1e12, w, p.sspd_lock_timing * 1e12, fm.settle * 1e9, tol * 1e12, fm.dev * 1e12,
                fm.peak_opp * 1e12, m.vctl.back());

    std::vector<double> diff;
    double worst = 0;
    std::size_t worst_k = 0;
    if (have_tran) {
        const Figures ft = figures_of(tr.t, tr.e, std::min<int>(w, static_cast<int>(tr.e.size())), tol);
        std::printf("# transistors (%s): %zu edges, first error %.3f ps, settled lock timing %.3f ps, settling "
                    "%.3f ns, largest |e| over the final %d edges %.3f ps, overshoot %.3f ps\n",
                    tran_path.c_str(), tr.e.size(), tr.e.front() * 1e12,
                    lock_of(tr.d, std::min<int>(w, static_cast<int>(tr.d.size())), tc) * 1e12, ft.settle * 1e9, w,
                    ft.dev * 1e12, ft.peak_opp * 1e12);
        for (std::size_t k = 0; k < tr.e.size(); ++k) {
            const double x = m.e[k] - tr.e[k];
            diff.push_back(x);
            if (std::fabs(x) > worst) {
                worst = std::fabs(x);
                worst_k = k;
            }
        }
        std::printf("# largest difference %.3f ps at edge %zu (model %.3f ps, transistors %.3f ps), against a "
                    "%s of %.3f ps (the transistors' first error %.3f ps)\n",
                    worst * 1e12, worst_k, m.e[worst_k] * 1e12, tr.e[worst_k] * 1e12,
                    std::isnan(step_s) ? "starting error" : "step", (std::isnan(step_s) ? tr.e.front() : step_s) * 1e12,
                    tr.e.front() * 1e12);
    }

    if (!out_path.empty()) {
        std::ostringstream os;
        os << "# sspll-model step " << params_path << ": band " << band << ", vctl " << vctl0 << " V, "
           << n << " edges; d_lock " << m.d_lock << " s (final " << w << " edges)\n";
        os << "# k t_edge_s d_s e_s vctl_v" << (have_tran ? " e_tran_s diff_s" : "") << "\n";
        char line[256];
        for (std::size_t k = 0; k < m.e.size(); ++k) {
            std::snprintf(line, sizeof line, "%zu %.12e %.9e %.9e %.6f", k, m.t[k], m.d[k], m.e[k], m.vctl[k]);
            os << line;
            if (have_tran && k < tr.e.size()) {
                std::snprintf(line, sizeof line, " %.9e %.9e", tr.e[k], diff[k]);
                os << line;
            }
            os << "\n";
        }
        std::ofstream f(out_path);
        if (!f) throw ModelError("cannot write " + out_path);
        f << os.str();
        f.close();
        if (!f) throw ModelError("cannot write " + out_path);
    }

    if (have_tran) {
        const double pct = worst / std::fabs(std::isnan(step_s) ? tr.e.front() : step_s) * 100.0;
        if (!std::isfinite(pct)) throw ModelError("step: step_err_pct is not finite");
        std::printf("step_err_pct = %.2f\n", pct);
    }
    return 0;
}

}  // namespace sspll::tools
