// Tests of the measurement library and of sspll-measure.
//
//   test_measure [CASES_DIR] [TOOL]
//     CASES_DIR  where the synthetic inputs are written (tests/cases/measure)
//     TOOL       the built program, run to check exit status (build/bin/sspll-measure)
//
// Every check has a known answer, set tight enough to catch a factor of 2, a
// swapped edge or a wrong sign. The last line printed is exactly
// `N passed, M failed`; the exit status is non-zero if any check failed. A
// check that cannot run (e.g. the program is not built) counts as failed.
#include "measure/cli.hpp"
#include "measure/decisions.hpp"
#include "measure/div.hpp"
#include "measure/error.hpp"
#include "measure/loop.hpp"
#include "measure/osc.hpp"
#include "measure/signal.hpp"
#include "measure/waveform.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

using namespace sspll::measure;

namespace {

constexpr double kPi = 3.14159265358979323846;
int g_passed = 0, g_failed = 0;
std::string g_dir = "tests/cases/measure";
std::string g_tool = "build/bin/sspll-measure";

void check(bool ok, const std::string& name, const std::string& detail = "") {
    if (ok) {
        ++g_passed;
        std::cout << "ok    " << name << "\n";
    } else {
        ++g_failed;
        std::cout << "FAIL  " << name << (detail.empty() ? "" : ": " + detail) << "\n";
    }
}

void near(double got, double want, double tol, const std::string& name) {
    std::ostringstream os;
    os.precision(12);
    os << "got " << got << ", want " << want << " +/- " << tol;
    check(std::isfinite(got) && std::fabs(got - want) <= tol, name, os.str());
}

// The call must throw MeasureError whose message contains `needle`.
void throws(const std::function<void()>& f, const std::string& name, const std::string& needle) {
    try {
        f();
        check(false, name, "no exception");
    } catch (const MeasureError& e) {
        const std::string msg = e.what();
        check(msg.find(needle) != std::string::npos, name,
              "message '" + msg + "' lacks '" + needle + "'");
    } catch (const std::exception& e) {
        check(false, name, std::string("wrong exception type: ") + e.what());
    }
}

// A check that must not throw; the exception fails it.
template <class F>
void guarded(const std::string& name, F f) {
    try {
        f();
    } catch (const std::exception& e) {
        check(false, name, std::string("exception: ") + e.what());
    }
}

struct CliRun {
    int rc;
    std::string out, err;
};

CliRun cli(const std::vector<std::string>& args) {
    std::ostringstream out, err;
    const int rc = run_cli(args, out, err);
    return {rc, out.str(), err.str()};
}

// Figure `name` from `name = number` lines; NaN if absent or repeated.
double figure(const std::string& text, const std::string& name) {
    std::istringstream is(text);
    std::string line;
    double v = std::nan("");
    int seen = 0;
    const std::string prefix = name + " = ";
    while (std::getline(is, line))
        if (line.compare(0, prefix.size(), prefix) == 0) {
            v = std::strtod(line.c_str() + prefix.size(), nullptr);
            ++seen;
        }
    return seen == 1 ? v : std::nan("");
}

std::string path(const std::string& name) { return g_dir + "/" + name; }

void write_text(const std::string& name, const std::string& text) {
    std::ofstream f(path(name));
    f << text;
}

// Runs the built program with stdout to OUT_FILE; returns its exit status, or
// -1 if it could not be run.
int run_tool(const std::string& args, const std::string& out_file) {
    const std::string cmd = "'" + g_tool + "' " + args + " > '" + out_file + "' 2> '" + out_file +
                            ".err'";
    const int st = std::system(cmd.c_str());
    if (st == -1 || !WIFEXITED(st)) return -1;
    return WEXITSTATUS(st);
}

std::string read_text(const std::string& p) {
    std::ifstream f(p);
    std::stringstream ss;
    ss << f.rdbuf();
    return ss.str();
}

// ---------------------------------------------------------------------------
// Synthetic transients, written in ngspice's wrdata format (% .8e columns).

struct Signal {
    std::string name;
    std::function<double(double)> f;
};

// Time points from 0 to t_end with a step that wanders between 0.6 and 1.4
// times `step` (ngspice's steps are not uniform either).
void write_wave(const std::string& name, const std::vector<Signal>& sig, double t_end,
                double step) {
    FILE* fp = std::fopen(path(name).c_str(), "w");
    if (!fp) throw std::runtime_error("cannot write " + path(name));
    std::fprintf(fp, " %-15s", "time");
    for (const Signal& s : sig) std::fprintf(fp, " %-15s", s.name.c_str());
    std::fprintf(fp, "\n");
    double t = 0.0;
    for (long k = 0; t <= t_end; ++k) {
        std::fprintf(fp, " % .8e", t);
        for (const Signal& s : sig) std::fprintf(fp, " % .8e", s.f(t));
        std::fprintf(fp, "\n");
        t += step * (1.0 + 0.4 * std::sin(0.37 * static_cast<double>(k)));
    }
    std::fclose(fp);
}

// CMOS reference 0 .. 1.2 V: linear 40 ps edges, rising edges centred on
// t_first + k / f (crossing 0.6 V there), falling edges `duty` of a period later.
double ref_wave(double t, double f, double t_first, double duty) {
    double p = (t - t_first) * f + 0.5;
    p = p - std::floor(p) - 0.5;  // phase in [-0.5, 0.5), rising edge at 0
    const double e = 20e-12 * f;  // half an edge, in periods
    if (std::fabs(p) <= e) return 0.6 + 0.6 * p / e;
    if (p > e && p < duty - e) return 1.2;
    if (std::fabs(p - duty) <= e) return 0.6 - 0.6 * (p - duty) / e;
    return 0.0;
}

constexpr double kFref = 500e6;
constexpr double kFc = 32 * kFref;
constexpr double kRefFirst = 0.5e-9;  // first rising reference edge
constexpr double kTend = 45.7e-9;     // last rising edge at 44.5 ns: window 4.5 .. 44.5 ns
constexpr double kStep = 1.0 / kFc / 30.0;
constexpr double kStart = 3e-9;       // start-up transient ends here, before the window

// Oscillator pair around 1.5 V, 0.5 V differential peak, with phase phi(t).
std::vector<Signal> osc_pair(std::function<double(double)> phi) {
    return {{"v(tp)", [phi](double t) { return 1.5 + 0.25 * std::sin(phi(t)); }},
            {"v(tn)", [phi](double t) { return 1.5 - 0.25 * std::sin(phi(t)); }}};
}

// Phase of a carrier at fc * (1 + err) that runs 5000 ppm fast before kStart.
std::function<double(double)> carrier(double err) {
    return [err](double t) {
        return 2.0 * kPi * kFc * (1.0 + err) * (t + 5000e-6 * std::min(t, kStart));
    };
}

Signal ref_sig(double f = kFref, double duty = 0.3) {
    return {"v(ref)", [f, duty](double t) { return ref_wave(t, f, kRefFirst, duty); }};
}

std::vector<Signal> with_ref(std::vector<Signal> s, Signal r) {
    s.push_back(r);
    return s;
}

LoopResult loop_file(const std::string& name, LoopOptions opt) {
    return measure_loop(Waveform::read_wrdata(path(name)), opt);
}

LoopOptions ref_opts() {
    LoopOptions o;
    o.ref = "v(ref)";
    return o;
}

// ---------------------------------------------------------------------------

void test_crossings() {
    const std::vector<double> t = {0, 1, 2, 3, 5, 6};
    const std::vector<double> y = {0, 0, 1, 1, 0, 0};
    guarded("crossings: rising/falling", [&] {
        auto r = crossings(t, y, 0.5, Edge::Rising, 0.05);
        auto f = crossings(t, y, 0.5, Edge::Falling, 0.05);
        check(r.size() == 1 && f.size() == 1, "crossings: one rising and one falling edge");
        if (r.size() == 1) near(r[0], 1.5, 1e-12, "crossings: rising edge at 1.5");
        if (f.size() == 1) near(f[0], 4.0, 1e-12, "crossings: falling edge at 4.0");
        auto r2 = crossings(t, y, 0.25, Edge::Rising, 0.0);
        auto f2 = crossings(t, y, 0.25, Edge::Falling, 0.0);
        if (r2.size() == 1) near(r2[0], 1.25, 1e-12, "crossings: rising at level 0.25 at 1.25");
        else check(false, "crossings: rising at level 0.25 at 1.25", "count");
        if (f2.size() == 1) near(f2[0], 4.5, 1e-12, "crossings: falling at level 0.25 at 4.5");
        else check(false, "crossings: falling at level 0.25 at 4.5", "count");
    });
    guarded("crossings: hysteresis", [&] {
        const std::vector<double> th = {0, 1, 2, 3, 4, 5, 6, 7, 8, 9};
        const std::vector<double> yh = {0, 0.45, 0.52, 0.48, 0.55, 1, 1, 0.49, 0.51, 0};
        auto r = crossings(th, yh, 0.5, Edge::Rising, 0.1);
        check(r.size() == 1, "crossings: noise near the level counted once with hysteresis",
              std::to_string(r.size()) + " edges");
        if (!r.empty()) near(r[0], 1.0 + 0.05 / 0.07, 1e-12, "crossings: hysteresis keeps the first edge");
        auto r0 = crossings(th, yh, 0.5, Edge::Rising, 0.0);
        check(r0.size() == 3, "crossings: without hysteresis the noise counts 3 times",
              std::to_string(r0.size()));
        auto f = crossings(th, yh, 0.5, Edge::Falling, 0.1);
        check(f.size() == 1, "crossings: one falling edge with hysteresis", std::to_string(f.size()));
        if (!f.empty()) near(f[0], 6.0 + 0.5 / 0.51, 1e-12, "crossings: falling edge time");
    });
    guarded("crossings: difference of two columns", [&] {
        auto w = Waveform::from_columns({"time", "v(p)", "v(n)"},
                                        {{0, 1, 2, 3}, {0, 1, 2, 3}, {1.5, 1.5, 1.5, 1.5}});
        auto d = w.difference("v(p)", "v(n)");
        auto r = crossings(w.time(), d, 0.0, Edge::Rising, 0.0);
        auto f = crossings(w.time(), d, 0.0, Edge::Falling, 0.0);
        check(r.size() == 1 && f.empty(), "crossings: p - n rises once and never falls");
        if (r.size() == 1) near(r[0], 1.5, 1e-12, "crossings: p - n crosses zero at 1.5");
        auto d2 = w.difference("v(n)", "v(p)");
        check(crossings(w.time(), d2, 0.0, Edge::Rising, 0.0).empty() &&
                  crossings(w.time(), d2, 0.0, Edge::Falling, 0.0).size() == 1,
              "crossings: n - p falls instead");
    });
    throws([] { crossings({0, 1}, {0, 1}, 0.5, Edge::Rising, -0.1); },
           "crossings: negative hysteresis is an error", "hysteresis");
}

void test_reader() {
    write_text("gen_good.txt",
               " time            v(tp)           i(vvdd)        \n"
               " 0.00000000e+00  1.00000000e+00 -1.00000000e-03 \n"
               " 1.00000000e-12  2.00000000e+00 -2.00000000e-03 \n"
               " 2.00000000e-12  3.00000000e+00 -3.00000000e-03 \n");
    guarded("reader: good file", [] {
        Waveform w = Waveform::read_wrdata(path("gen_good.txt"));
        check(w.size() == 3, "reader: 3 rows");
        near(w.column("v(tp)")[2], 3.0, 0, "reader: column by name");
        near(w.column("I(VVDD)")[1], -2e-3, 0, "reader: names match without regard to case");
        check(w.resolve("tp", 'v') == "v(tp)" && w.resolve("vvdd", 'i') == "i(vvdd)",
              "reader: bare names resolve to v(...) and i(...)");
    });
    throws([] { Waveform::read_wrdata(path("gen_does_not_exist.txt")); },
           "reader: missing file is an error", "cannot open");
    throws([] { Waveform::read_wrdata(path("gen_good.txt")).column("v(ref)"); },
           "reader: missing column is an error", "no column 'v(ref)'");
    throws([] { Waveform::read_wrdata(path("gen_good.txt")).resolve("ref", 'v'); },
           "reader: unresolvable name is an error", "no column");

    struct Bad {
        const char* file;
        const char* text;
        const char* needle;
        const char* what;
    };
    const Bad bad[] = {
        {"gen_bad_garbled.txt", " time v(tp)\n 0 1\n 1e-12 abc\n", "not a number", "garbled row"},
        {"gen_bad_suffix.txt", " time v(tp)\n 0 1\n 1e-12 2.0x\n", "not a number", "number with junk"},
        {"gen_bad_short.txt", " time v(tp) v(tn)\n 0 1 2\n 1e-12 2\n", "row has 2 values", "short row"},
        {"gen_bad_long.txt", " time v(tp)\n 0 1\n 1e-12 2 3\n", "row has 3 values", "long row"},
        {"gen_bad_nan.txt", " time v(tp)\n 0 1\n 1e-12 nan\n", "holds nan", "NaN"},
        {"gen_bad_inf.txt", " time v(tp)\n 0 1\n 1e-12 inf\n", "holds inf", "infinity"},
        {"gen_bad_tequal.txt", " time v(tp)\n 0 1\n 1e-12 2\n 1e-12 3\n", "does not increase",
         "repeated time"},
        {"gen_bad_tback.txt", " time v(tp)\n 0 1\n 2e-12 2\n 1e-12 3\n", "does not increase",
         "time going back"},
        {"gen_bad_noheader.txt", " 0 1\n 1e-12 2\n", "not vector names", "no header line"},
        {"gen_bad_nottime.txt", " v(tp) v(tn)\n 0 1\n 1 2\n", "expected 'time'", "first column not time"},
        {"gen_bad_multiscale.txt", " time v(tp) time v(tn)\n 0 1 0 2\n", "appears twice",
         "file without wr_singlescale"},
        {"gen_bad_headeronly.txt", " time v(tp)\n", "holds 0 rows", "header only"},
        {"gen_bad_empty.txt", "", "is empty", "empty file"},
        {"gen_bad_twoplots.txt", " time v(tp)\n 0 1\n 1e-12 2\n\n 0 1\n", "blank line",
         "second plot after a blank line"},
    };
    for (const Bad& b : bad) {
        write_text(b.file, b.text);
        throws([&] { Waveform::read_wrdata(path(b.file)); }, std::string("reader: ") + b.what +
               " is an error", b.needle);
    }
    guarded("reader: trailing blank lines", [] {
        write_text("gen_trailing.txt", " time v(tp)\n 0 1\n 1e-12 2\n\n\n");
        check(Waveform::read_wrdata(path("gen_trailing.txt")).size() == 2,
              "reader: trailing blank lines are allowed");
    });
}

void write_loop_cases() {
    write_wave("gen_lock0.txt", with_ref(osc_pair(carrier(0.0)), ref_sig()), kTend, kStep);
    write_wave("gen_lock_p100.txt", with_ref(osc_pair(carrier(100e-6)), ref_sig()), kTend, kStep);
    write_wave("gen_lock_m100.txt", with_ref(osc_pair(carrier(-100e-6)), ref_sig()), kTend, kStep);
    // Reference 50 ppm fast, oscillator at exactly 16 GHz: the ratio is 50 ppm low.
    write_wave("gen_ref_p50.txt", with_ref(osc_pair(carrier(0.0)), ref_sig(kFref * (1 + 50e-6))),
               kTend, kStep);
}

// Oscillator whose crossings lag a locked carrier by delta(t) = d0 exp(-t / tau):
// a phase error that settles.
// With a lock timing tl, the settled crossings stand tl after each reference edge instead of on it.
constexpr double kTau = 5e-9;
std::function<double(double)> settling(double d0, double tl = 0.0) {
    return [d0, tl](double t) { return 2.0 * kPi * kFc * (t - tl - d0 * std::exp(-t / kTau)); };
}

// 85.7 ns: the window (44.5 .. 84.5 ns) starts when delta is down to 2 fs.
constexpr double kTendPhase = 85.7e-9;
void write_phase_cases() {
    write_wave("gen_phase_lag15.txt", with_ref(osc_pair(settling(15e-12)), ref_sig()), kTendPhase,
               kStep);
    write_wave("gen_phase_lead15.txt", with_ref(osc_pair(settling(-15e-12)), ref_sig()),
               kTendPhase, kStep);
    // Lock timings of 20 ps (lag) and 5 ps (lead: the first crossings come before their edges,
    // so d wraps to the next carrier period while e does not).
    write_wave("gen_phase_lock20_lag15.txt", with_ref(osc_pair(settling(15e-12, 20e-12)), ref_sig()),
               kTendPhase, kStep);
    write_wave("gen_phase_lock5_lead15.txt", with_ref(osc_pair(settling(-15e-12, 5e-12)), ref_sig()),
               kTendPhase, kStep);
}

void test_phase() {
    // The crossing that follows the first edge (kRefFirst) lies at kRefFirst + e (lag) or
    // kRefFirst + T_c - e (ahead), where e = 15 ps exp(-t_crossing / tau): solved by iteration.
    const double tc = 1.0 / kFc;
    auto start_error = [tc](double d0) {
        double e = std::fabs(d0);
        for (int i = 0; i < 50; ++i)
            e = std::fabs(d0) * std::exp(-(kRefFirst + (d0 > 0 ? e : tc - e)) / kTau);
        return e;
    };
    // Last edge (kRefFirst + k 2 ns) at which 15 ps exp(-t / tau) still exceeds 1 ps.
    double last = kRefFirst;
    for (int k = 0; kRefFirst + k * 2e-9 < kTendPhase; ++k)
        if (15e-12 * std::exp(-(kRefFirst + k * 2e-9) / kTau) > 1e-12) last = kRefFirst + k * 2e-9;
    const struct { const char* file; double d0; } cases[] = {
        {"gen_phase_lag15.txt", 15e-12}, {"gen_phase_lead15.txt", -15e-12}};
    for (const auto& c : cases) {
        const std::string f = c.file;
        guarded("phase: " + f, [&] {
            LoopOptions o = ref_opts();
            o.phase = true;
            LoopResult r = loop_file(f, o);
            check(r.has_phase, "phase: figures present for " + f);
            near(r.phase_err0, start_error(c.d0), 0.02e-12, "phase: starting error of " + f);
            check(r.phase_dev < 0.01e-12, "phase: nothing left in the window for " + f,
                  std::to_string(r.phase_dev));
            near(r.settle, last - kRefFirst, 1e-15, "phase: settling time of " + f);
        });
    }
    guarded("phase: a carrier 100 ppm off drifts through the window", [] {
        LoopOptions o = ref_opts();
        o.phase = true;
        LoopResult r = loop_file("gen_lock_p100.txt", o);
        // 100 ppm of 40 ns is 4 ps of drift; about its mean it reaches +-2 ps.
        near(r.phase_dev, 2.0e-12, 0.1e-12, "phase: +100 ppm drifts 2 ps either side of its mean");
        LoopResult r0 = loop_file("gen_lock0.txt", o);
        check(r0.phase_dev < 0.05e-12, "phase: an exact carrier has no drift",
              std::to_string(r0.phase_dev));
    });
    throws([] {
        LoopOptions o;
        o.phase = true;
        loop_file("gen_lock0.txt", o);
    }, "phase: tracking without a reference is an error", "needs a reference");
    // The per-edge run of a generated file: --phase on the reference's options; false (with the
    // check failed) unless it gives the 43 edges of the file.
    const auto phase_edges = [&](const std::string& f, LoopResult& r) {
        LoopOptions o = ref_opts();
        o.phase = true;
        r = loop_file(f, o);
        check(r.edge_t.size() == 43 && r.edge_d.size() == 43 && r.edge_e.size() == 43,
              "phase edges: 43 edges in " + f, std::to_string(r.edge_t.size()));
        return r.edge_t.size() == 43;
    };
    // Per-edge timings: 43 reference edges (0.5 .. 84.5 ns); e[k] carries the sign of the lag
    // (later crossing: e > 0) and decays as 15 ps exp(-t / tau).
    for (const auto& c : cases) {
        const std::string f = c.file;
        guarded("phase edges: " + f, [&] {
            LoopResult r;
            if (!phase_edges(f, r)) return;
            const double sign = c.d0 > 0 ? 1.0 : -1.0;
            near(r.edge_e[0], sign * start_error(c.d0), 0.02e-12, "phase edges: signed first error of " + f);
            near(r.edge_t[0], kRefFirst, 0.05e-12, "phase edges: first edge time of " + f);
            near(r.edge_t[42], kRefFirst + 42 * 2e-9, 0.05e-12, "phase edges: last edge time of " + f);
            // edge 5 (10.5 ns): the error at the crossing that follows it (10.5 ns + e for a lag,
            // 10.5 ns + T_c - e ahead), about 1.84 ps (lag) and 1.81 ps (ahead)
            double e5 = std::fabs(c.d0);
            for (int i = 0; i < 50; ++i)
                e5 = std::fabs(c.d0) * std::exp(-(kRefFirst + 10e-9 + (c.d0 > 0 ? e5 : tc - e5)) / kTau);
            near(r.edge_e[5], sign * e5, 0.01e-12, "phase edges: error at edge 5 of " + f);
            near(r.edge_e[42], 0.0, 0.01e-12, "phase edges: settled at the last edge of " + f);
        });
    }
    // Per-edge d and e against the signal's own crossings, for lock timings tl of 0, 20 and 5 ps.
    // The carrier's phase is 2 pi f_c (t - tl - d0 e^{-t/tau}) and every reference edge t_k =
    // 0.5 ns + k 2 ns is a whole number of carrier periods, so the crossing nearest after t_k - tl
    // lies at t_k + x_k with x_k = tl + d0 e^{-(t_k + x_k)/tau} (solved by iteration). Where
    // x_k < 0 the crossing came before its edge and the next one counts: it lies at t_k + y_k,
    // y_k = T_c + tl + d0 e^{-(t_k + y_k)/tau}, and x_k is taken as y_k - T_c. Then
    //   d[k] = x_k, or x_k + T_c where x_k < 0, and e[k] = x_k - tl (the error against the settled
    //   timing, which the wrap into one period keeps continuous); the settled timing (the
    //   circular mean over the window, where d0 e^{-t/tau} is below 2 fs) is tl.
    // Lock timing 20 ps, lag 15 ps: d runs 33.48 -> 20 ps, e 13.48 -> 0 ps. Lock timing 5 ps, lead
    // 15 ps: x_k is -8.43, -3.99, -1.02 ps at the first three edges (d 54.07, 58.51, 61.48 ps),
    // then +0.91 ps (d 0.91 ps) rising to 5 ps; e runs -13.43 -> 0 ps without a jump. A wrong sign
    // gives e of the other sign, a lock timing taken as 0 gives e off by tl, and an e left
    // unwrapped jumps by 62.5 ps. At lock timing 0 the settled crossings stand within 2 fs of
    // their edges, where d may read either side of the period's end: d is compared modulo T_c.
    const struct { const char* file; double d0, tl; } edge_cases[] = {
        {"gen_phase_lag15.txt", 15e-12, 0.0},
        {"gen_phase_lead15.txt", -15e-12, 0.0},
        {"gen_phase_lock20_lag15.txt", 15e-12, 20e-12},
        {"gen_phase_lock5_lead15.txt", -15e-12, 5e-12}};
    for (const auto& c : edge_cases) {
        const std::string f = c.file;
        guarded("phase edges against the signal: " + f, [&] {
            LoopResult r;
            if (!phase_edges(f, r)) return;
            double dl = r.d_lock - c.tl;
            dl -= tc * std::floor(dl / tc + 0.5);
            near(dl, 0.0, 0.01e-12, "phase edges: the settled timing of " + f + " is its lock timing " +
                                        std::to_string(c.tl * 1e12).substr(0, 4) + " ps");
            double worst_d = 0, worst_e = 0;
            int wrapped = 0;
            for (int k = 0; k < 43; ++k) {
                const double tk = kRefFirst + k * 2e-9;
                auto solve = [&](double at) {
                    double y = at;
                    for (int i = 0; i < 50; ++i) y = at + c.d0 * std::exp(-(tk + y) / kTau);
                    return y;
                };
                double x = solve(c.tl);
                if (x < 0) x = solve(tc + c.tl) - tc;
                const double dw = x < 0 ? x + tc : x;
                wrapped += x < 0;
                double dd = r.edge_d[k] - dw;
                dd -= tc * std::floor(dd / tc + 0.5);
                worst_d = std::max(worst_d, std::fabs(dd));
                worst_e = std::max(worst_e, std::fabs(r.edge_e[k] - (x - c.tl)));
            }
            check(worst_d < 0.01e-12, "phase edges: d at every edge of " + f + " against the signal's crossings",
                  "worst " + std::to_string(worst_d * 1e12) + " ps, " + std::to_string(wrapped) + " edges with x < 0");
            check(worst_e < 0.01e-12, "phase edges: e at every edge of " + f + " against x - tl",
                  "worst " + std::to_string(worst_e * 1e12) + " ps");
        });
    }
}

void test_lock() {
    guarded("lock: exact carrier", [] {
        LoopResult r = loop_file("gen_lock0.txt", ref_opts());
        near(r.lock_ppm, 0.0, 0.5, "lock: 32 x 500 MHz gives lock_ppm near 0");
        near(r.f_osc, 16e9, 16e9 * 0.5e-6, "lock: f_osc is 16 GHz");
        near(r.f_ref, 500e6, 500e6 * 1e-7, "lock: f_ref measured from the reference edges");
        near(r.w0, 4.5e-9, 1e-12, "lock: window starts at the (last - 20)th rising ref edge");
        near(r.w1, 44.5e-9, 1e-12, "lock: window ends at the last rising ref edge");
        // 640 carrier periods, not aligned to the window's ends: 640 edges inside.
        check(r.osc_edges == 640, "lock: 640 rising oscillator edges in 20 ref cycles",
              std::to_string(r.osc_edges));
        check(r.spur_dbc < -100.0, "lock: a clean carrier has no reference spur",
              std::to_string(r.spur_dbc));
    });
    guarded("lock: +100 ppm", [] {
        LoopResult r = loop_file("gen_lock_p100.txt", ref_opts());
        near(r.lock_ppm, 100.0, 1.0, "lock: +100 ppm carrier gives lock_ppm 100");
        near(r.f_osc, 16e9 * (1 + 100e-6), 16e9 * 1e-6, "lock: f_osc of the +100 ppm carrier");
        // 100 ppm puts the carrier 0.064 bins off its bin: without the Hann
        // window its leakage 20 bins away would read about -50 dBc.
        check(r.spur_dbc < -90.0, "spur: a clean carrier off its bin shows no spur (Hann window)",
              std::to_string(r.spur_dbc));
    });
    guarded("lock: -100 ppm", [] {
        near(loop_file("gen_lock_m100.txt", ref_opts()).lock_ppm, 100.0, 1.0,
             "lock: -100 ppm carrier gives lock_ppm 100 (absolute)");
    });
    guarded("lock: reference measured", [] {
        LoopResult r = loop_file("gen_ref_p50.txt", ref_opts());
        near(r.lock_ppm, 50.0, 1.0, "lock: a 50 ppm fast reference gives lock_ppm 50");
        near(r.f_ref, 500e6 * (1 + 50e-6), 500e6 * 1e-7, "lock: f_ref follows the reference");
    });
    guarded("lock: no reference, --fref", [] {
        LoopOptions o;  // window = last 20 / 500 MHz of the record
        LoopResult r = loop_file("gen_lock_p100.txt", o);
        near(r.lock_ppm, 100.0, 1.0, "lock: without --ref the given fref is used");
        near(r.w1 - r.w0, 40e-9, 1e-15, "lock: without --ref the window is 20 / fref long");
        o.fref = 500e6 * (1 + 100e-6);
        near(loop_file("gen_lock_p100.txt", o).lock_ppm, 0.0, 1.0,
             "lock: fref scaled by 100 ppm absorbs the +100 ppm carrier");
    });
    guarded("lock: --n", [] {
        LoopOptions o = ref_opts();
        o.n = 16;  // a 16 GHz carrier against 16 x 500 MHz is a factor of 2
        near(loop_file("gen_lock0.txt", o).lock_ppm, 1e6, 1.0, "lock: --n 16 sees a factor of 2");
        o.n = 31;
        near(loop_file("gen_lock0.txt", o).lock_ppm, (32.0 / 31.0 - 1.0) * 1e6, 1.0,
             "lock: --n 31 sees 32/31");
    });
    guarded("lock: --cycles", [] {
        LoopOptions o = ref_opts();
        o.cycles = 10;
        LoopResult r = loop_file("gen_lock_p100.txt", o);
        near(r.w0, 24.5e-9, 1e-12, "lock: --cycles 10 starts the window 10 edges back");
        near(r.lock_ppm, 100.0, 1.0, "lock: --cycles 10 still reads 100 ppm");
    });
}

void test_spur() {
    const double t0 = kRefFirst;
    auto phase_ref = [t0](double t) { return 2.0 * kPi * kFref * (t - t0); };
    // Phase modulation at f_ref with index beta: sidebands J1(beta)/J0(beta).
    const double beta = 0.02;
    const double pm_dbc = 20.0 * std::log10(std::cyl_bessel_j(1.0, beta) / std::cyl_bessel_j(0.0, beta));
    write_wave("gen_spur_pm.txt",
               with_ref(osc_pair([=](double t) {
                            return 2.0 * kPi * kFc * t + beta * std::sin(phase_ref(t));
                        }),
                        ref_sig()),
               kTend, kStep);
    guarded("spur: phase modulation", [=] {
        LoopResult r = loop_file("gen_spur_pm.txt", ref_opts());
        near(pm_dbc, -40.0, 0.01, "spur: the test's modulation index gives -40 dBc");
        near(r.spur_dbc, -40.0, 0.5, "spur: PM sidebands at -40 dBc read -40 dBc");
        near(r.lsb_dbc, r.usb_dbc, 0.1, "spur: PM sidebands are equal");
        // The first and last edges sit up to one carrier period inside the
        // window, where the modulation's phase differs by up to
        // beta * 2 pi / 32 rad; over 640 periods that is up to 0.98 ppm.
        near(r.lock_ppm, 0.0, 1.0, "spur: PM carrier reads locked within 1 ppm");
    });
    // Two explicit tones beside the carrier: -40 dBc on one side, -50 dBc on the other.
    auto tones = [&](double a_lo, double a_up) {
        auto d = [=](double t) {
            const double wc = 2.0 * kPi * kFc * t;
            const double wm = phase_ref(t);
            return 0.5 * (std::sin(wc) + a_lo * std::sin(wc - wm) + a_up * std::sin(wc + wm));
        };
        return std::vector<Signal>{{"v(tp)", [d](double t) { return 1.5 + 0.5 * d(t); }},
                                   {"v(tn)", [d](double t) { return 1.5 - 0.5 * d(t); }}};
    };
    const double a40 = 0.01, a50 = std::pow(10.0, -50.0 / 20.0);
    write_wave("gen_spur_upper.txt", with_ref(tones(a50, a40), ref_sig()), kTend, kStep);
    write_wave("gen_spur_lower.txt", with_ref(tones(a40, a50), ref_sig()), kTend, kStep);
    guarded("spur: upper bigger", [] {
        LoopResult r = loop_file("gen_spur_upper.txt", ref_opts());
        near(r.usb_dbc, -40.0, 0.1, "spur: upper sideband -40 dBc");
        near(r.lsb_dbc, -50.0, 0.1, "spur: lower sideband -50 dBc");
        near(r.spur_dbc, -40.0, 0.1, "spur: upper bigger: the larger is picked");
    });
    guarded("spur: lower bigger", [] {
        LoopResult r = loop_file("gen_spur_lower.txt", ref_opts());
        near(r.lsb_dbc, -40.0, 0.1, "spur: lower sideband -40 dBc");
        near(r.usb_dbc, -50.0, 0.1, "spur: upper sideband -50 dBc");
        near(r.spur_dbc, -40.0, 0.1, "spur: lower bigger: the larger is picked");
    });
}

void test_power() {
    auto sig = osc_pair(carrier(0.0));
    sig.push_back(ref_sig());
    auto ripple = [](double t) { return std::sin(2.0 * kPi * kFc * t); };
    // 1.2 V with 10 mV ripple; the source delivers 10 mA with 2 mA ripple in
    // phase (ngspice: negative current), 50 mA during start-up before the window.
    sig.push_back({"v(vdd)", [=](double t) { return 1.2 + 0.01 * ripple(t); }});
    sig.push_back({"i(vvdd)", [=](double t) {
                       return t < kStart ? -0.050 : -(0.010 + 0.002 * ripple(t));
                   }});
    sig.push_back({"v(vddh)", [](double) { return 2.5; }});
    sig.push_back({"i(vvddh)", [](double) { return -0.008; }});
    sig.push_back({"i(vsink)", [](double) { return 0.004; }});  // absorbs power
    write_wave("gen_power.txt", sig, kTend, kStep);
    // <(1.2 + 0.01 s)(0.010 + 0.002 s)> = 0.012 + 0.00002 * <s^2> = 12.01 mW.
    guarded("power", [] {
        LoopOptions o = ref_opts();
        o.supplies = {{"v(vdd)", "i(vvdd)"}};
        LoopResult r = loop_file("gen_power.txt", o);
        check(r.has_power, "power: supplies given");
        near(r.power_mw, 12.01, 0.002, "power: 1.2 V, -10 mA with ripple gives 12.01 mW");
        o.supplies = {{"v(vdd)", "i(vvdd)"}, {"vddh", "vvddh"}};
        r = loop_file("gen_power.txt", o);
        near(r.power_mw, 32.01, 0.002, "power: two supplies add (12.01 + 20 mW)");
        check(r.supplies.size() == 2 && r.supplies[1].voltage == "v(vddh)" &&
                  r.supplies[1].current == "i(vvddh)",
              "power: bare names resolve to v(vddh), i(vvddh)");
        o.supplies = {{"v(vdd)", "i(vsink)"}};
        near(loop_file("gen_power.txt", o).power_mw, -4.8, 0.001,
             "power: a positive source current is absorbed power (-4.8 mW)");
        o.supplies.clear();
        check(!loop_file("gen_power.txt", o).has_power, "power: no supply, no power figure");
    });
}

void test_loop_errors() {
    write_wave("gen_short.txt", with_ref(osc_pair(carrier(0.0)), ref_sig()), 15e-9, kStep);
    throws([] { loop_file("gen_short.txt", ref_opts()); },
           "loop: too few reference edges (empty window) is an error", "empty window");
    throws([] { loop_file("gen_short.txt", LoopOptions()); },
           "loop: record shorter than 20 / fref (empty window) is an error", "empty window");
    write_wave("gen_flat.txt",
               with_ref({{"v(tp)", [](double) { return 1.5; }}, {"v(tn)", [](double) { return 1.5; }}},
                        ref_sig()),
               kTend, kStep);
    throws([] { loop_file("gen_flat.txt", ref_opts()); },
           "loop: no oscillation is an error", "no oscillation");
    // A carrier that starts oscillating only after the window: no edges inside.
    write_wave("gen_late.txt",
               with_ref(osc_pair([](double t) { return t < 44.6e-9 ? -kPi / 2 : 2 * kPi * kFc * t; }),
                        ref_sig()),
               kTend, kStep);
    throws([] { loop_file("gen_late.txt", ref_opts()); },
           "loop: oscillator edges only outside the window is an error", "");
    write_wave("gen_coarse.txt", with_ref(osc_pair(carrier(0.0)), ref_sig()), kTend,
               1.0 / kFc / 5.0);
    throws([] { loop_file("gen_coarse.txt", ref_opts()); },
           "loop: samples too coarse for the carrier is an error", "1/8 of the carrier period");
    throws([] {
        LoopOptions o = ref_opts();
        o.fref = 400e6;
        o.fref_given = true;
        loop_file("gen_lock0.txt", o);
    }, "loop: --fref far from the measured reference is an error", "differs from --fref");
    throws([] {
        LoopOptions o = ref_opts();
        o.ref = "v(nothere)";
        loop_file("gen_lock0.txt", o);
    }, "loop: missing reference column is an error", "no column");
    throws([] {
        LoopOptions o = ref_opts();
        o.supplies = {{"v(vdd)", "i(vvdd)"}};
        loop_file("gen_lock0.txt", o);
    }, "loop: missing supply column is an error", "no column");
}

// ---------------------------------------------------------------------------
// Oscillator tables.

struct Band {
    double base;  // f at vctl = 0.6 V [Hz]
    double kv;    // slope [Hz/V]
};

const std::vector<double> kVctl = {0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0};

// Log text with one line per point (points of all codes shuffled) and other
// ngspice output between them. `low_amp_code` gets one point with amp 0.123 V.
std::string osc_log(const std::vector<Band>& b, long low_amp_code) {
    std::vector<std::string> lines;
    for (std::size_t c = 0; c < b.size(); ++c)
        for (double v : kVctl) {
            char buf[160];
            const double amp = (static_cast<long>(c) == low_amp_code && v == 0.7) ? 0.123
                                                                                   : 0.4 + 0.01 * c;
            std::snprintf(buf, sizeof buf, "oscpt code=%zu vctl=%g f=%.9e amp=%g", c, v,
                          b[c].base + b[c].kv * (v - 0.6), amp);
            lines.push_back(buf);
        }
    std::string out = "Circuit: oscillator bench\nDoing analysis at TEMP = 27.000000\n";
    for (std::size_t k = 0; k < lines.size(); ++k) {
        out += lines[(k * 37) % lines.size()] + "\n";  // 37 is prime to 144: a permutation
        if (k % 20 == 0) out += "Note: transient run " + std::to_string(k) + " done\n";
    }
    return out;
}

// 16 bands falling with code, 60 MHz apart at 0.6 V; `gap[k]` moves band k
// and all below it further down.
std::vector<Band> bands(const std::vector<std::pair<int, double>>& gaps, bool reverse) {
    std::vector<Band> b(16);
    double shift = 0.0;
    for (int k = 0; k < 16; ++k) {
        for (auto& g : gaps)
            if (g.first == k) shift += g.second;
        b[k] = {16.45e9 - 60e6 * k - shift, 300e6 + 10e6 * k};
    }
    if (reverse) std::reverse(b.begin(), b.end());
    return b;
}

// The figures computed straight from the band lines (independent of the parser).
struct Expect {
    double f_low, f_high, overlap, kvco, vctl16, amp_min;
    long band16, pair;
};

Expect expect(const std::vector<Band>& b, double amp_min) {
    Expect e{1e99, -1e99, 1e99, 0, 0, amp_min, -1, -1};
    double best = 1e99;
    for (std::size_t k = 0; k < b.size(); ++k) {
        const double lo = b[k].base - 0.4 * b[k].kv, hi = b[k].base + 0.4 * b[k].kv;
        e.f_low = std::min(e.f_low, lo);
        e.f_high = std::max(e.f_high, hi);
        if (k + 1 < b.size()) {
            const double lo2 = b[k + 1].base - 0.4 * b[k + 1].kv, hi2 = b[k + 1].base + 0.4 * b[k + 1].kv;
            const double ov = std::min(hi, hi2) - std::max(lo, lo2);
            if (ov < e.overlap) {
                e.overlap = ov;
                e.pair = static_cast<long>(k);
            }
        }
        const double v = 0.6 + (16e9 - b[k].base) / b[k].kv;
        if (v >= 0.2 && v <= 1.0 && std::fabs(v - 0.6) < best) {
            best = std::fabs(v - 0.6);
            e.band16 = static_cast<long>(k);
            e.vctl16 = v;
            e.kvco = b[k].kv;
        }
    }
    return e;
}

void osc_case(const std::string& name, const std::vector<Band>& b, long low_amp_code,
              long want_pair, double want_overlap_mhz) {
    write_text(name, osc_log(b, low_amp_code));
    const Expect e = expect(b, 0.123);
    guarded("osc " + name, [&] {
        const OscResult r = measure_osc(read_osc_log(path(name)));
        check(e.pair == want_pair, "osc " + name + ": the table's worst pair is " +
              std::to_string(want_pair), std::to_string(e.pair));
        near(e.overlap / 1e6, want_overlap_mhz, 1e-6, "osc " + name + ": the table's worst overlap");
        check(r.overlap_code == want_pair, "osc " + name + ": worst overlap found at codes " +
              std::to_string(want_pair) + "/" + std::to_string(want_pair + 1),
              std::to_string(r.overlap_code));
        near(r.overlap / 1e6, want_overlap_mhz, 1e-3, "osc " + name + ": overlap_mhz");
        near(r.f_low / 1e9, e.f_low / 1e9, 1e-9, "osc " + name + ": f_low_ghz");
        near(r.f_high / 1e9, e.f_high / 1e9, 1e-9, "osc " + name + ": f_high_ghz");
        check(r.band16 == e.band16, "osc " + name + ": band16 = " + std::to_string(e.band16),
              std::to_string(r.band16));
        near(r.vctl16, e.vctl16, 1e-6, "osc " + name + ": vctl16");
        near(r.kvco / 1e6, e.kvco / 1e6, 1e-3, "osc " + name + ": kvco_mhz_v");
        near(r.amp_min, 0.123, 1e-12, "osc " + name + ": amp_min_v");
    });
}

void test_osc() {
    // Ordinary overlap: 0.4 V * (kv_k + kv_k+1) - 60 MHz, least at code 0/1 (= 190 MHz).
    // Pair 3/4 loses 200 MHz more and pair 11/12 250 MHz more: 11/12 is worst.
    // kv_3 + kv_4 = 670 MHz/V -> 268 - 60 - 200 = 8 MHz; kv_11 + kv_12 = 830 MHz/V
    // -> 332 - 60 - 250 = 22 MHz. So the worst is 3/4 here ...
    osc_case("gen_osc_a.txt", bands({{4, 200e6}, {12, 250e6}}, false), 9, 3, 8.0);
    // ... and with 11/12 losing 330 MHz it is -58 MHz at 11/12, a gap.
    osc_case("gen_osc_b.txt", bands({{4, 200e6}, {12, 330e6}}, false), 2, 11, -58.0);
    // The same tables with the frequency rising with code.
    osc_case("gen_osc_a_rev.txt", bands({{4, 200e6}, {12, 250e6}}, true), 9, 11, 8.0);
    osc_case("gen_osc_b_rev.txt", bands({{4, 200e6}, {12, 330e6}}, true), 2, 3, -58.0);

    // Choice of the 16 GHz band: nearest crossing to 0.6 V, in both orders.
    auto pick = [](double va, double vb) {
        std::vector<Band> b(16);
        for (int k = 0; k < 16; ++k) b[k] = {k < 5 ? 17e9 + 1e8 * k : 15e9 - 1e8 * k, 100e6};
        b[5] = {16e9 - 500e6 * (va - 0.6), 500e6};   // crosses 16 GHz at va
        b[6] = {16e9 - 350e6 * (vb - 0.6), 350e6};   // crosses 16 GHz at vb
        return b;
    };
    struct Pick {
        double va, vb;
        long band;
        double vctl, kvco_mhz;
    };
    const Pick picks[] = {{0.65, 0.52, 5, 0.65, 500}, {0.68, 0.56, 6, 0.56, 350}};
    int n = 0;
    for (const Pick& p : picks) {
        const std::string name = "gen_osc_pick" + std::to_string(n++) + ".txt";
        write_text(name, osc_log(pick(p.va, p.vb), 0));
        guarded("osc " + name, [&] {
            const OscResult r = measure_osc(read_osc_log(path(name)));
            check(r.band16 == p.band, "osc " + name + ": nearest 16 GHz crossing in code " +
                  std::to_string(p.band), std::to_string(r.band16));
            near(r.vctl16, p.vctl, 1e-6, "osc " + name + ": vctl16");
            near(r.kvco / 1e6, p.kvco_mhz, 1e-3, "osc " + name + ": kvco_mhz_v");
        });
    }
    // Falling tuning slope: Kvco is negative.
    {
        std::vector<Band> b = pick(0.7, 0.3);
        b[5].kv = -b[5].kv;
        b[5].base = 16e9 + 500e6 * 0.1;  // crosses at 0.7 with slope -500 MHz/V
        write_text("gen_osc_neg.txt", osc_log(b, 0));
        guarded("osc gen_osc_neg.txt", [] {
            const OscResult r = measure_osc(read_osc_log(path("gen_osc_neg.txt")));
            near(r.kvco / 1e6, -500.0, 1e-3, "osc: a falling band gives a negative kvco_mhz_v");
            near(r.vctl16, 0.7, 1e-6, "osc: vctl16 of the falling band");
        });
    }

    // Errors.
    const std::string good = osc_log(bands({}, false), 0);
    auto replace_first = [&](const std::string& from, const std::string& to) {
        std::string s = good;
        const auto pos = s.find(from);
        // an edit whose text is not in the good log would test nothing: it fails here, loudly
        if (pos == std::string::npos) {
            check(false, "osc errors: the test's edit finds '" + from + "' in the good log");
            return s;
        }
        s.replace(pos, from.size(), to);
        return s;
    };
    struct Bad {
        std::string file, text, needle, what;
    };
    std::string only15, one_point, gap_code;
    {
        std::istringstream is(good);
        std::string line;
        bool kept_one = false;
        while (std::getline(is, line)) {
            if (line.rfind("oscpt code=15 ", 0) == 0) continue;
            only15 += line + "\n";
        }
        is.clear();
        is.str(good);
        while (std::getline(is, line)) {
            if (line.rfind("oscpt code=7 ", 0) == 0) {
                if (kept_one) continue;
                kept_one = true;
            }
            one_point += line + "\n";
        }
        // codes 0..16 with 7 missing: 16 codes, not consecutive
        is.clear();
        is.str(good);
        while (std::getline(is, line)) {
            if (line.rfind("oscpt code=7 ", 0) == 0) line.replace(11, 1, "16");
            gap_code += line + "\n";
        }
    }
    const Bad bad[] = {
        {"gen_osc_bad_f.txt", replace_first("f=1", "f=x1"), "garbled", "non-numeric f"},
        {"gen_osc_bad_junk.txt", replace_first(" amp=0.4", " amp=0.4V"), "garbled", "number with a unit"},
        {"gen_osc_bad_missing.txt", replace_first(" amp=0.4", ""), "garbled", "missing field"},
        {"gen_osc_bad_extra.txt", replace_first(" amp=0.4", " amp=0.4 x=1"), "garbled", "extra field"},
        {"gen_osc_bad_code.txt", replace_first("code=3 ", "code=3.5 "), "garbled", "non-integer code"},
        {"gen_osc_bad_order.txt", replace_first("oscpt code=3 vctl=", "oscpt vctl=0 code=3 x="),
         "garbled", "fields out of order"},
        {"gen_osc_bad_word.txt", replace_first("oscpt code=3", "oscpt: code=3"), "garbled",
         "a glued first word"},
        {"gen_osc_bad_negf.txt", replace_first("f=1", "f=-1"), "positive", "negative frequency"},
        {"gen_osc_bad_15.txt", only15, "15 codes", "15 codes"},
        {"gen_osc_bad_1pt.txt", one_point, "has 1 point", "a code with one point"},
        {"gen_osc_bad_gap.txt", gap_code, "not consecutive", "a missing code"},
        {"gen_osc_bad_empty.txt", "Circuit: nothing\n", "0 codes", "a log with no oscpt line"},
    };
    for (const Bad& b : bad) {
        check(b.text != good, "osc: case " + b.file + " differs from the good log");
        write_text(b.file, b.text);
        throws([&] { measure_osc(read_osc_log(path(b.file))); }, "osc: " + b.what + " is an error",
               b.needle);
    }
    throws([] { read_osc_log(path("gen_osc_does_not_exist.txt")); },
           "osc: missing log file is an error", "cannot open");

    // No band at 16 GHz (every band 3 GHz low) is a measured table, not an error: its span
    // shows the hole, so the rows still get their figures, and no crossing is made up.
    const std::vector<Band> low = bands({{0, 3e9}}, false);
    write_text("gen_osc_none.txt", osc_log(low, 0));
    const Expect e = expect(low, 0.123);
    guarded("osc none", [&] {
        const OscResult r = measure_osc(read_osc_log(path("gen_osc_none.txt")));
        check(e.band16 == -1, "osc none: the table itself reaches no 16 GHz", std::to_string(e.band16));
        check(r.crossings.empty(), "osc none: no band's crossing", std::to_string(r.crossings.size()));
        check(r.band16 == -1, "osc none: band16 = -1", std::to_string(r.band16));
        near(r.f_low / 1e9, e.f_low / 1e9, 1e-9, "osc none: f_low_ghz");
        near(r.f_high / 1e9, e.f_high / 1e9, 1e-9, "osc none: f_high_ghz");
        check(r.f_high < 16e9, "osc none: the span ends under 16 GHz", std::to_string(r.f_high));
        near(r.overlap, e.overlap, 1e-3, "osc none: overlap");
    });
}

// ---------------------------------------------------------------------------
// Oscillator tables: the 16 GHz crossing of each band (kvco16_bNN, vctl16_bNN).

// Log of 16 codes at kVctl with f = fn(code, vctl).
std::string osc_log_fn(const std::function<double(long, double)>& fn) {
    std::string out = "Circuit: oscillator bench\n";
    for (long c = 0; c < 16; ++c)
        for (double v : kVctl) {
            char buf[160];
            std::snprintf(buf, sizeof buf, "oscpt code=%ld vctl=%g f=%.9e amp=0.5", c, v, fn(c, v));
            out += buf;
            out += "\n";
        }
    return out;
}

void test_osc_bands() {
    // Two bands reach 16 GHz, one rising and one falling, in both orders; the other fourteen
    // stay 960 MHz or more away and must get no figure.
    struct Cross {
        double vx, kv;  // crossing [V], slope [Hz/V]
    };
    auto table = [](Cross c5, Cross c6) {
        std::vector<Band> b(16);
        for (int k = 0; k < 16; ++k) b[k] = {k < 5 ? 17e9 + 1e8 * k : 15e9 - 1e8 * k, 100e6};
        b[5] = {16e9 - c5.kv * (c5.vx - 0.6), c5.kv};
        b[6] = {16e9 - c6.kv * (c6.vx - 0.6), c6.kv};
        return b;
    };
    const Cross up{0.65, 500e6}, down{0.52, -350e6};
    const std::pair<Cross, Cross> orders[] = {{up, down}, {down, up}};
    int n = 0;
    for (const auto& [c5, c6] : orders) {
        const std::string name = "gen_osc_bands" + std::to_string(n++) + ".txt";
        write_text(name, osc_log(table(c5, c6), 0));
        guarded("osc " + name, [&] {
            const OscResult r = measure_osc(read_osc_log(path(name)));
            check(r.crossings.size() == 2, "osc " + name + ": two bands reach 16 GHz",
                  std::to_string(r.crossings.size()));
            if (r.crossings.size() != 2) return;
            check(r.crossings[0].code == 5 && r.crossings[1].code == 6,
                  "osc " + name + ": the crossings are those of codes 5 and 6, in code order");
            near(r.crossings[0].vctl, c5.vx, 1e-9, "osc " + name + ": vctl16 of band 5");
            near(r.crossings[0].kvco / 1e6, c5.kv / 1e6, 1e-3, "osc " + name + ": kvco16 of band 5");
            near(r.crossings[1].vctl, c6.vx, 1e-9, "osc " + name + ": vctl16 of band 6");
            near(r.crossings[1].kvco / 1e6, c6.kv / 1e6, 1e-3, "osc " + name + ": kvco16 of band 6");
            // the chosen crossing is still the one nearest 0.6 V (0.65 V, band of `up`)
            check(r.band16 == (c5.vx == up.vx ? 5 : 6), "osc " + name + ": band16 nearest 0.6 V",
                  std::to_string(r.band16));
            near(r.kvco / 1e6, 500.0, 1e-3, "osc " + name + ": kvco_mhz_v of the chosen band");
        });
        const CliRun cr = cli({"osc", path(name)});
        check(cr.rc == 0, "cli osc " + name + ": exit 0", cr.err);
        near(figure(cr.out, "kvco16_b05_mhz_v"), c5.kv / 1e6, 1e-3,
             "cli osc " + name + ": kvco16_b05_mhz_v printed");
        near(figure(cr.out, "vctl16_b05"), c5.vx, 1e-6, "cli osc " + name + ": vctl16_b05 printed");
        near(figure(cr.out, "kvco16_b06_mhz_v"), c6.kv / 1e6, 1e-3,
             "cli osc " + name + ": kvco16_b06_mhz_v printed");
        near(figure(cr.out, "vctl16_b06"), c6.vx, 1e-6, "cli osc " + name + ": vctl16_b06 printed");
        check(cr.out.find("_b04") == std::string::npos && cr.out.find("_b07") == std::string::npos &&
                  cr.out.find("_b4") == std::string::npos,
              "cli osc " + name + ": no figure for a band that never reaches 16 GHz", cr.out);
    }
    // A band that reaches 16 GHz twice keeps the crossing nearer 0.6 V, in both orders:
    // band 5 rises through 16 GHz at 0.35 V (+2000 MHz/V) and falls through it at 0.75 V
    // (-2000 MHz/V); mirrored in vctl (v -> 1.2 - v), it rises at 0.45 V and falls at 0.85 V.
    auto hump = [](double v) {
        const double fv[] = {15.8e9, 15.9e9, 16.1e9, 16.2e9, 16.2e9, 16.1e9, 15.9e9, 15.8e9, 15.7e9};
        return fv[static_cast<int>(std::lround((v - 0.2) * 10))];
    };
    struct Twice {
        bool mirror;
        double vctl, kvco_mhz;
    };
    const Twice twice[] = {{false, 0.75, -2000.0}, {true, 0.45, 2000.0}};
    for (const Twice& t : twice) {
        const std::string name = std::string("gen_osc_twice") + (t.mirror ? "_mirror" : "") + ".txt";
        write_text(name, osc_log_fn([&](long c, double v) {
            if (c != 5) return c < 5 ? 17e9 + 1e8 * c : 15e9 - 1e8 * c;
            return hump(t.mirror ? 1.2 - v : v);
        }));
        guarded("osc " + name, [&] {
            const OscResult r = measure_osc(read_osc_log(path(name)));
            check(r.crossings.size() == 1 && r.crossings[0].code == 5,
                  "osc " + name + ": one band with a crossing, code 5");
            if (r.crossings.size() != 1) return;
            near(r.crossings[0].vctl, t.vctl, 1e-9, "osc " + name + ": the crossing nearer 0.6 V");
            near(r.crossings[0].kvco / 1e6, t.kvco_mhz, 1e-3, "osc " + name + ": its slope");
        });
    }
    // Tags: two digits; a negative code is an error.
    check(osc_band_tag(8) == "b08" && osc_band_tag(0) == "b00" && osc_band_tag(15) == "b15",
          "osc: band tags b08, b00, b15");
    throws([] { osc_band_tag(-1); }, "osc: a negative band code has no tag", "negative");
    // A garbled line in an otherwise good table prints no figure at all.
    {
        std::string text = osc_log(table(up, down), 0);
        const auto pos = text.find("oscpt code=5 vctl=0.6 f=");
        check(pos != std::string::npos, "osc: the garbled case finds its line");
        if (pos != std::string::npos) text.replace(pos + 24, 1, "#");
        write_text("gen_osc_bands_garbled.txt", text);
        const CliRun cr = cli({"osc", path("gen_osc_bands_garbled.txt")});
        check(cr.rc == 1 && cr.out.empty(), "cli osc: a garbled 16 GHz point fails with no figure",
              "rc " + std::to_string(cr.rc) + ", out '" + cr.out + "'");
    }
}

// ---------------------------------------------------------------------------
// The command line and its output format.

void test_cli() {
    const std::regex line_re("^[a-z][a-z0-9_]* = -?[0-9]+(\\.[0-9]+)?$");
    auto lines = [](const std::string& s) {
        std::vector<std::string> v;
        std::istringstream is(s);
        std::string l;
        while (std::getline(is, l)) v.push_back(l);
        return v;
    };
    {
        const CliRun r = cli({"loop", path("gen_power.txt"), "--osc", "v(tp),v(tn)", "--ref",
                              "v(ref)", "--fref", "500e6", "--n", "32", "--cycles", "20",
                              "--supply", "v(vdd):i(vvdd)", "--supply", "vddh:vvddh"});
        check(r.rc == 0, "cli loop: exit 0", r.err);
        const auto l = lines(r.out);
        const std::vector<std::string> names = {"lock_ppm", "f_osc_ghz", "spur_dbc", "power_mw"};
        bool ok = l.size() == names.size();
        for (std::size_t k = 0; ok && k < l.size(); ++k)
            ok = std::regex_match(l[k], line_re) && l[k].rfind(names[k] + " = ", 0) == 0;
        check(ok, "cli loop: stdout is exactly lock_ppm, f_osc_ghz, spur_dbc, power_mw as "
                  "`name = number`", r.out);
        near(figure(r.out, "power_mw"), 32.01, 0.002, "cli loop: power_mw printed");
        near(figure(r.out, "f_osc_ghz"), 16.0, 1e-5, "cli loop: f_osc_ghz printed");
        near(figure(r.out, "lock_ppm"), 0.0, 0.5, "cli loop: lock_ppm printed");
        check(r.err.find("# window") != std::string::npos, "cli loop: notes go to stderr");
    }
    {
        const CliRun r = cli({"loop", path("gen_lock_p100.txt"), "--ref", "ref"});
        check(r.rc == 0 && lines(r.out).size() == 3, "cli loop: without --supply three figures",
              r.out + r.err);
        near(figure(r.out, "lock_ppm"), 100.0, 1.0, "cli loop: default --osc v(tp),v(tn), +100 ppm");
    }
    {
        const CliRun r = cli({"loop", path("gen_spur_lower.txt"), "--ref", "v(ref)"});
        near(figure(r.out, "spur_dbc"), -40.0, 0.1, "cli loop: spur_dbc printed");
    }
    {
        const std::string out = path("out_edges_lag15.txt");
        std::remove(out.c_str());
        const CliRun r = cli({"loop", path("gen_phase_lag15.txt"), "--ref", "v(ref)", "--phase", "1",
                              "--edges", out});
        check(r.rc == 0, "cli loop --edges: exit 0", r.err);
        std::ifstream f(out);
        std::string l;
        int rows = 0, comments = 0;
        double k0 = -1, t0 = 0, d0 = 0, e0 = 0;
        bool parsed = true;
        while (std::getline(f, l)) {
            if (l.rfind("#", 0) == 0) { ++comments; continue; }
            std::istringstream is(l);
            double k, t, d, e;
            if (!(is >> k >> t >> d >> e)) { parsed = false; break; }
            if (rows == 0) { k0 = k; t0 = t; d0 = d; e0 = e; }
            ++rows;
        }
        check(parsed && rows == 43 && comments >= 1,
              "cli loop --edges: 43 rows of `k t_edge d e` after comment lines",
              std::to_string(rows) + " rows");
        near(k0, 0, 0, "cli loop --edges: rows start at edge 0");
        near(t0, kRefFirst, 0.05e-12, "cli loop --edges: first edge time");
        // lag 15 ps at the start: e about +7.5 ps (15 ps exp(-0.5 ns / 5 ns) at the crossing), d likewise
        near(e0, 15e-12 * std::exp(-(kRefFirst + 13.57e-12) / kTau), 0.05e-12, "cli loop --edges: first error, positive for a lag");
        // the signal's settled crossings stand on the reference edges (lock timing 0), so d is the
        // same 15 ps exp(-(0.5 ns + 13.57 ps) / 5 ns) = 13.57 ps
        near(d0, 15e-12 * std::exp(-(kRefFirst + 13.57e-12) / kTau), 0.05e-12,
             "cli loop --edges: first d, 13.57 ps for a lag 15 ps at lock timing 0");
        f.close();
        std::remove(out.c_str());  // an output, not a test input: not left in the cases folder
    }
    {
        const std::string out = path("out_edges_nophase.txt");
        std::remove(out.c_str());
        const CliRun r = cli({"loop", path("gen_phase_lag15.txt"), "--ref", "v(ref)", "--edges", out});
        check(r.rc != 0 && !std::ifstream(out), "cli loop --edges without --phase fails, no file",
              r.out + r.err);
    }
    {
        const CliRun r = cli({"loop", path("gen_phase_lag15.txt"), "--ref", "v(ref)", "--phase", "1",
                              "--edges", path("no_such_dir/edges.txt")});
        check(r.rc != 0 && r.out.empty(), "cli loop --edges to an unwritable path fails, no figures",
              r.out + r.err);
    }
    {
        const std::string out = path("out_edges_garbled.txt");
        std::remove(out.c_str());
        const CliRun r = cli({"loop", path("gen_phase_lag15.txt"), "--ref", "v(nosuch)", "--phase", "1",
                              "--edges", out});
        check(r.rc != 0 && !std::ifstream(out), "cli loop --edges with a missing column fails, no file",
              r.out + r.err);
    }
    {
        const CliRun r = cli({"osc", path("gen_osc_b.txt")});
        check(r.rc == 0, "cli osc: exit 0", r.err);
        const auto l = lines(r.out);
        std::vector<std::string> names = {"f_low_ghz", "f_high_ghz", "overlap_mhz", "bands16",
                                          "kvco_mhz_v", "band16", "vctl16", "amp_min_v"};
        // then a pair for each band that reaches 16 GHz over 0.2 to 1.0 V, in code order
        const std::vector<Band> tb = bands({{4, 200e6}, {12, 330e6}}, false);
        int reach = 0;
        for (std::size_t c = 0; c < tb.size(); ++c)
            if (std::fabs(16e9 - tb[c].base) <= 0.4 * tb[c].kv) {
                char tag[24];
                std::snprintf(tag, sizeof tag, "b%02zu", c);
                names.push_back(std::string("kvco16_") + tag + "_mhz_v");
                names.push_back(std::string("vctl16_") + tag);
                ++reach;
            }
        check(reach >= 2 && reach <= 6, "cli osc: the test table reaches 16 GHz in 2 to 6 bands",
              std::to_string(reach));
        bool ok = l.size() == names.size();
        for (std::size_t k = 0; ok && k < l.size(); ++k)
            ok = std::regex_match(l[k], line_re) && l[k].rfind(names[k] + " = ", 0) == 0;
        check(ok, "cli osc: stdout is exactly the eight figures and a kvco16/vctl16 pair a band "
                  "that reaches 16 GHz, as `name = number`", r.out);
        near(figure(r.out, "overlap_mhz"), -58.0, 1e-3, "cli osc: overlap_mhz printed");
        near(figure(r.out, "amp_min_v"), 0.123, 1e-6, "cli osc: amp_min_v printed");
    }
    struct Fail {
        std::vector<std::string> args;
        int rc;
        std::string what;
    };
    const Fail fails[] = {
        {{"loop", path("gen_does_not_exist.txt"), "--ref", "v(ref)"}, 1, "missing file"},
        {{"loop", path("gen_lock0.txt"), "--ref", "v(nothere)"}, 1, "missing column"},
        {{"loop", path("gen_lock0.txt"), "--osc", "v(tp),v(x)"}, 1, "missing oscillator column"},
        {{"loop", path("gen_bad_garbled.txt")}, 1, "garbled row"},
        {{"loop", path("gen_short.txt"), "--ref", "v(ref)"}, 1, "empty window"},
        {{"loop", path("gen_lock0.txt"), "--supply", "v(vdd):i(vvdd)"}, 1, "missing supply column"},
        {{"loop", path("gen_lock0.txt"), "--bogus", "1"}, 2, "unknown option"},
        {{"loop", path("gen_lock0.txt"), "--ref"}, 2, "option without value"},
        {{"loop", path("gen_lock0.txt"), "--n", "3x"}, 2, "non-numeric --n"},
        {{"loop", path("gen_lock0.txt"), "--fref", "-5"}, 2, "negative --fref"},
        {{"loop", path("gen_lock0.txt"), "--supply", "v(vdd)"}, 2, "--supply without a colon"},
        {{"loop", path("gen_lock0.txt"), "--ref", "v(ref)", "--phase", "0"}, 2, "zero --phase tolerance"},
        {{"loop", path("gen_lock0.txt"), "--phase", "1"}, 1, "--phase without --ref"},
        {{"loop", path("gen_lock0.txt"), "--osc", "v(tp)"}, 2, "--osc without a comma"},
        {{"osc", path("gen_osc_bad_f.txt")}, 1, "garbled oscpt line"},
        {{"osc", path("gen_osc_does_not_exist.txt")}, 1, "missing log"},
        {{"osc"}, 2, "osc without a file"},
        {{"frobnicate"}, 2, "unknown command"},
        {{}, 2, "no command"},
    };
    for (const Fail& f : fails) {
        const CliRun r = cli(f.args);
        check(r.rc == f.rc && r.out.empty() &&
                  r.err.find("sspll-measure: error: ") != std::string::npos,
              "cli: " + f.what + " exits " + std::to_string(f.rc) + " with no figure",
              "rc " + std::to_string(r.rc) + ", out '" + r.out + "'");
    }
}

void test_tool() {
    const std::string out = path("gen_tool_out.txt");
    const bool present = std::filesystem::exists(g_tool);
    check(present, "tool: " + g_tool + " is built");
    if (!present) return;
    int rc = run_tool("loop '" + path("gen_lock_p100.txt") + "' --ref 'v(ref)' --supply 'v(tp):i(x)'",
                      out);
    check(rc != 0 && rc != -1, "tool: missing supply column exits non-zero", std::to_string(rc));
    rc = run_tool("loop '" + path("gen_does_not_exist.txt") + "'", out);
    check(rc != 0 && rc != -1, "tool: missing file exits non-zero", std::to_string(rc));
    rc = run_tool("loop '" + path("gen_bad_nan.txt") + "'", out);
    check(rc != 0 && rc != -1, "tool: NaN in the file exits non-zero", std::to_string(rc));
    rc = run_tool("loop '" + path("gen_lock_p100.txt") + "' --ref 'v(ref)'", out);
    const std::string text = read_text(out);
    check(rc == 0, "tool: good file exits 0", std::to_string(rc) + " " + read_text(out + ".err"));
    near(figure(text, "lock_ppm"), 100.0, 1.0, "tool: prints lock_ppm = 100");
    rc = run_tool("osc '" + path("gen_osc_a.txt") + "'", out);
    check(rc == 0, "tool: osc exits 0", std::to_string(rc));
    near(figure(read_text(out), "overlap_mhz"), 8.0, 1e-3, "tool: prints overlap_mhz = 8");
    check(figure(read_text(out), "bands16") >= 1, "tool: osc prints bands16 of at least 1");
    check(read_text(out).find("band16 = ") != std::string::npos, "tool: osc prints band16");
    rc = run_tool("osc '" + path("gen_osc_bad_15.txt") + "'", out);
    check(rc != 0 && rc != -1, "tool: 15 codes exits non-zero", std::to_string(rc));
    rc = run_tool("osc '" + path("gen_osc_none.txt") + "'", out);
    check(rc == 0, "tool: osc with no band at 16 GHz exits 0", std::to_string(rc));
    near(figure(read_text(out), "bands16"), 0.0, 1e-12, "tool: no band at 16 GHz prints bands16 = 0");
    check(read_text(out).find("band16 = ") == std::string::npos &&
              read_text(out).find("vctl16 = ") == std::string::npos &&
              read_text(out).find("kvco_mhz_v = ") == std::string::npos,
          "tool: no band at 16 GHz prints no band16, vctl16 or kvco_mhz_v");
    check(read_text(out).find("f_low_ghz = ") != std::string::npos &&
              read_text(out).find("overlap_mhz = ") != std::string::npos,
          "tool: no band at 16 GHz still prints f_low_ghz and overlap_mhz");
}

// ---------------------------------------------------------------------------
// div: quadrature error and duty cycle of the four 8 GHz phases.

constexpr double kTout = 125e-12;  // 8 GHz output period

// A differential trapezoid of +-0.4 V with 10 ps linear edges, so that its zero
// crossings lie exactly at the given times: rising at t0 + k T + rise(k) and
// falling `duty` of a period later (both in periods, at cycle k).
double trap_wave(double t, double t0, const std::function<double(long)>& rise,
                 const std::function<double(long)>& duty) {
    const double e = 5e-12;  // half an edge
    const long k0 = static_cast<long>(std::floor((t - t0) / kTout));
    double best = -0.4;
    for (long k = k0 - 1; k <= k0 + 1; ++k) {
        const double tr = t0 + (k + rise(k)) * kTout;
        const double tf = tr + duty(k) * kTout;
        double v;
        if (t < tr - e || t > tf + e) v = -0.4;
        else if (t < tr + e) v = 0.4 * (t - tr) / e;
        else if (t <= tf - e) v = 0.4;
        else v = -0.4 * (t - tf) / e;
        best = std::max(best, v);
    }
    return best;
}

// I and Q pairs around 2.3 V: I rises at 0, Q at q_deg (degrees of the output),
// with the given duties; cycles k < bad_cycles have Q 20 degrees later.
std::vector<Signal> div_pairs(double q_deg, double duty_i, double duty_q, long bad_cycles = 0,
                              const std::string& qp = "v(ck90)") {
    const double t0 = 40e-12;
    auto di = [](long) { return 0.0; };
    auto dq = [q_deg, bad_cycles](long k) { return (q_deg + (k < bad_cycles ? 20.0 : 0.0)) / 360.0; };
    auto wi = [duty_i](long) { return duty_i / 100.0; };
    auto wq = [duty_q](long) { return duty_q / 100.0; };
    auto i = [=](double t) { return trap_wave(t, t0, di, wi); };
    auto q = [=](double t) { return trap_wave(t, t0, dq, wq); };
    return {{"v(ck0)", [i](double t) { return 2.3 + 0.5 * i(t); }},
            {"v(ck180)", [i](double t) { return 2.3 - 0.5 * i(t); }},
            {qp, [q](double t) { return 2.3 + 0.5 * q(t); }},
            {"v(ck270)", [q](double t) { return 2.3 - 0.5 * q(t); }}};
}

DivResult div_file(const std::string& name, DivOptions o = DivOptions()) {
    return measure_div(Waveform::read_wrdata(path(name)), o);
}

void test_div() {
    const double tend = 36 * kTout;   // 35 whole cycles after the first rise at 40 ps
    const double step = 0.5e-12;      // at most 0.7 ps: 178 samples an output period
    // Known answer: Q 93 degrees after I, I duty 48 %, Q duty 51 %. Spacings
    // 93, 172.8 - 93 = 79.8, 93 + 183.6 - 172.8 = 103.8, 360 - 276.6 = 83.4:
    // the worst is the third, 13.8 degrees; the duty farthest from 50 is I's 48.
    write_wave("gen_div_a.txt", div_pairs(93.0, 48.0, 51.0), tend, step);
    guarded("div: known spacings", [] {
        const DivResult r = div_file("gen_div_a.txt");
        near(r.spacing[0], 93.0, 1e-3, "div: I rise to Q rise 93 deg");
        near(r.spacing[1], 79.8, 1e-3, "div: Q rise to I fall 79.8 deg");
        near(r.spacing[2], 103.8, 1e-3, "div: I fall to Q fall 103.8 deg");
        near(r.spacing[3], 83.4, 1e-3, "div: Q fall to I rise 83.4 deg");
        near(r.quad_err_deg, 13.8, 1e-3, "div: quad_err_deg 13.8 (third spacing)");
        check(r.worst_spacing == 2, "div: the worst spacing is the third");
        near(r.duty_i, 48.0, 1e-3, "div: I duty 48 %");
        near(r.duty_q, 51.0, 1e-3, "div: Q duty 51 %");
        near(r.duty_pct, 48.0, 1e-3, "div: duty_pct is I's 48, sign kept");
        near(1.0 / r.period, 8e9, 1e3, "div: 8 GHz output");
        near(r.swing_i, 0.8, 1e-6, "div: I swing 0.8 V differential");
    });
    // Worst picked in the other order: Q farther from 50 (52.5 against 49), and
    // the first spacing the worst (Q 2 deg late, duties 50: 92, 88+..).
    write_wave("gen_div_b.txt", div_pairs(88.5, 49.0, 52.5), tend, step);
    guarded("div: Q duty farther", [] {
        const DivResult r = div_file("gen_div_b.txt");
        // spacings 88.5, 176.4 - 88.5 = 87.9, 88.5 + 189 - 176.4 = 101.1, 360 - 277.5 = 82.5
        near(r.duty_pct, 52.5, 1e-3, "div: duty_pct is Q's 52.5");
        near(r.quad_err_deg, 11.1, 1e-3, "div: quad_err_deg 11.1 (third spacing)");
    });
    write_wave("gen_div_c.txt", div_pairs(96.0, 50.0, 50.0), tend, step);
    guarded("div: Q late, duties 50", [] {
        const DivResult r = div_file("gen_div_c.txt");
        // spacings 96, 84, 96, 84
        near(r.quad_err_deg, 6.0, 1e-3, "div: Q 6 deg late gives 6");
        near(r.spacing[2], 96.0, 1e-3, "div: I fall to Q fall 96 deg");
        near(r.spacing[1], 84.0, 1e-3, "div: Q rise to I fall 84 deg");
        near(r.duty_pct, 50.0, 1e-3, "div: duty 50 %");
    });
    write_wave("gen_div_d.txt", div_pairs(90.0, 50.5, 50.0), tend, step);
    guarded("div: first spacing exact, I duty above 50", [] {
        const DivResult r = div_file("gen_div_d.txt");
        // spacings 90, 91.8, 88.2, 90: second spacing the worst, 1.8
        near(r.quad_err_deg, 1.8, 1e-3, "div: I duty 50.5 % gives 1.8 deg");
        check(r.worst_spacing == 1, "div: the worst spacing is the second");
        near(r.duty_pct, 50.5, 1e-3, "div: duty_pct 50.5 (above 50 kept)");
    });
    // Q leading I by 90 degrees: spacings 270, -90, 270, -90, an error of 180.
    write_wave("gen_div_lead.txt", div_pairs(270.0, 50.0, 50.0), tend, step);
    guarded("div: Q leading", [] {
        near(div_file("gen_div_lead.txt").quad_err_deg, 180.0, 1e-3, "div: Q leading I gives 180");
    });
    // The settling count leaves out the first cycles (Q 20 degrees late there).
    write_wave("gen_div_settle.txt", div_pairs(90.0, 50.0, 50.0, 10), tend, step);
    guarded("div: settling", [] {
        DivOptions o;
        o.settle = 10;
        near(div_file("gen_div_settle.txt", o).quad_err_deg, 0.0, 1e-3,
             "div: the bad cycles before the window are left out");
        o.settle = 6;
        // window of 8 cycles, 4 of them 20 deg late: mean spacing 100
        near(div_file("gen_div_settle.txt", o).quad_err_deg, 10.0, 1e-3,
             "div: a window over 4 bad cycles of 8 averages them");
    });
    // Failures.
    throws([] { div_file("gen_div_does_not_exist.txt"); }, "div: missing file is an error", "cannot open");
    throws([] { div_file("gen_bad_garbled.txt"); }, "div: garbled file is an error", "not a number");
    write_wave("gen_div_noq.txt", div_pairs(90.0, 50.0, 50.0, 0, "v(ckx)"), tend, step);
    throws([] { div_file("gen_div_noq.txt"); }, "div: missing Q column is an error", "v(ck90)");
    write_wave("gen_div_short.txt", div_pairs(90.0, 50.0, 50.0), 20 * kTout, step);
    throws([] { div_file("gen_div_short.txt"); }, "div: too few cycles is an error", "are needed");
    write_wave("gen_div_coarse.txt", div_pairs(90.0, 50.0, 50.0), tend, 2e-12);
    throws([] { div_file("gen_div_coarse.txt"); }, "div: a coarse step is an error", "time step");
    {
        auto s = div_pairs(90.0, 50.0, 50.0);
        s[2].f = [](double) { return 2.3; };
        s[3].f = [](double) { return 2.3; };
        write_wave("gen_div_qflat.txt", s, tend, step);
    }
    throws([] { div_file("gen_div_qflat.txt"); }, "div: a Q pair that does not switch is an error",
           "Q");
    {
        // Q at twice the frequency: two Q rises in each I cycle.
        auto s = div_pairs(90.0, 50.0, 50.0);
        s[2].f = [](double t) { return 2.3 + 0.2 * std::sin(2 * kPi * 16e9 * t); };
        s[3].f = [](double t) { return 2.3 - 0.2 * std::sin(2 * kPi * 16e9 * t); };
        write_wave("gen_div_q2x.txt", s, tend, step);
    }
    throws([] { div_file("gen_div_q2x.txt"); }, "div: a Q at twice the frequency is an error",
           "more than one");
    // Command line: the figures, and the failures' exit codes.
    {
        const CliRun r = cli({"div", path("gen_div_a.txt")});
        check(r.rc == 0, "cli div: exit 0", r.err);
        near(figure(r.out, "quad_err_deg"), 13.8, 1e-3, "cli div: quad_err_deg printed");
        near(figure(r.out, "duty_pct"), 48.0, 1e-3, "cli div: duty_pct printed");
        const CliRun s = cli({"div", path("gen_div_settle.txt"), "--settle", "6", "--cycles", "8"});
        near(figure(s.out, "quad_err_deg"), 10.0, 1e-3, "cli div: --settle and --cycles");
        const CliRun q = cli({"div", path("gen_div_noq.txt"), "--q", "v(ckx),v(ck270)"});
        near(figure(q.out, "quad_err_deg"), 0.0, 1e-3, "cli div: --q names the Q pair");
    }
    struct DivFail {
        std::vector<std::string> args;
        int rc;
        std::string what;
    };
    const DivFail fails[] = {
        {{"div"}, 2, "div without a file"},
        {{"div", path("gen_div_does_not_exist.txt")}, 1, "div of a missing file"},
        {{"div", path("gen_bad_garbled.txt")}, 1, "div of a garbled file"},
        {{"div", path("gen_div_noq.txt")}, 1, "div with a missing column"},
        {{"div", path("gen_div_a.txt"), "--settle", "-1"}, 2, "div with a negative --settle"},
        {{"div", path("gen_div_a.txt"), "--cycles", "x"}, 2, "div with a garbled --cycles"},
        {{"div", path("gen_div_a.txt"), "--i", "v(ck0)"}, 2, "div --i without a comma"},
        {{"div", path("gen_div_a.txt"), "--cycles", "1"}, 1, "div over one cycle"},
    };
    for (const DivFail& f : fails) {
        const CliRun r = cli(f.args);
        check(r.rc == f.rc && r.out.empty(),
              "cli: " + f.what + " exits " + std::to_string(f.rc) + " with no figure",
              "rc " + std::to_string(r.rc) + ", out '" + r.out + "'");
    }
    if (std::filesystem::exists(g_tool)) {
        const std::string out = path("gen_div_tool_out.txt");
        int rc = run_tool("div '" + path("gen_div_b.txt") + "'", out);
        check(rc == 0, "tool: div exits 0", std::to_string(rc));
        near(figure(read_text(out), "duty_pct"), 52.5, 1e-3, "tool: div prints duty_pct = 52.5");
        rc = run_tool("div '" + path("gen_div_short.txt") + "'", out);
        check(rc != 0 && rc != -1, "tool: div of a short record exits non-zero", std::to_string(rc));
    }
}

// ---------------------------------------------------------------------------
// Counting of the retimed decisions (sspll-measure decisions).

// clk125 (1.2 V, 40 ps edges, 8 ns period, rising at 1 + 8k ns, falling at 5 + 8k ns) with
// dec_up / dec_dn holding pattern[k] from 0.2 ns after rising edge k to 0.2 ns after the next:
// 'U' dec_up, 'D' dec_dn, 'N' neither, 'B' both, 'M' dec_up at mid-rail. Sampled at the
// falling edges, sample k reads pattern[k]; sampled at the rising edges it would read
// pattern[k - 1].
double clk125_wave(double t) {
    double p = (t - 1e-9) / 8e-9 + 0.5;
    p = p - std::floor(p) - 0.5;  // rising edge at 0, falling at 0.5
    const double e = 20e-12 / 8e-9;
    if (std::fabs(p) <= e) return 0.6 + 0.6 * p / e;
    if (p > e && p < 0.5 - e) return 1.2;
    if (std::fabs(p - 0.5) <= e) return 0.6 - 0.6 * (p - 0.5) / e;
    return 0.0;
}

char dec_at(const std::string& pattern, double t) {
    const double k = std::floor((t - 1.2e-9) / 8e-9);
    if (k < 0 || k >= static_cast<double>(pattern.size())) return 'N';
    return pattern[static_cast<std::size_t>(k)];
}

void write_dec(const std::string& name, const std::string& pattern, bool clk_runs = true) {
    const std::string pat = pattern;
    write_wave(name,
               {{"v(clk125)", [clk_runs](double t) { return clk_runs ? clk125_wave(t) : 1.2; }},
                {"v(dec_up)",
                 [pat](double t) {
                     const char c = dec_at(pat, t);
                     return c == 'U' || c == 'B' ? 1.2 : c == 'M' ? 0.6 : 0.0;
                 }},
                {"v(dec_dn)",
                 [pat](double t) {
                     const char c = dec_at(pat, t);
                     return c == 'D' || c == 'B' ? 1.2 : 0.0;
                 }}},
               1e-9 + 8e-9 * static_cast<double>(pattern.size()) + 0.5e-9, 50e-12);
}

void test_decisions() {
    // 13 cycles; skip 2, count 10: samples 2..11 = U U D U N U U U D U (7 U, 2 D, 1 N)
    write_dec("gen_dec_a.txt", "NDUUDUNUUUDUD");
    // samples 2..11 = U D U D U D U D U U (6 U, 4 D): 60 %
    write_dec("gen_dec_b.txt", "DDUDUDUDUDUUU");
    // one sample both high (counted wrong), one none: U B U U N U U U U U -> 8 right, 1 wrong
    write_dec("gen_dec_both.txt", "NNUBUUNUUUUUU");
    write_dec("gen_dec_mid.txt", "NNUUUMUUUUUUU");   // dec_up at mid-rail at sample 5
    write_dec("gen_dec_none.txt", "UUNNNNNNNNNNN");  // decisions only in the skipped samples
    write_dec("gen_dec_noclk.txt", "NNUUUUUUUUUUU", false);
    write_text("gen_dec_garbled.txt", " time v(clk125) v(dec_up) v(dec_dn)\n 0 0 0 0\n 1e-9 1.2 0 1.0x\n"
                                      " 2e-9 0 0 0\n");

    DecisionOptions o;
    o.skip = 2;
    o.count = 10;
    guarded("decisions: known counts", [&] {
        const Waveform w = Waveform::read_wrdata(path("gen_dec_a.txt"));
        const DecisionCount up = count_decisions(w, Sign::Up, o);
        check(up.right == 7 && up.wrong == 2 && up.none == 1,
              "decisions: 7 right, 2 wrong, 1 none with dec_up right (falling-edge samples 2..11)",
              std::to_string(up.right) + "/" + std::to_string(up.wrong) + "/" + std::to_string(up.none));
        near(up.share_pct, 700.0 / 9.0, 1e-9, "decisions: share 77.78 % with dec_up right");
        near(up.t_first, 21e-9, 0.05e-9, "decisions: first sample at the third falling edge (21 ns)");
        const DecisionCount dn = count_decisions(w, Sign::Dn, o);
        check(dn.right == 2 && dn.wrong == 7 && dn.none == 1,
              "decisions: the swapped sign swaps right and wrong");
        near(dn.share_pct, 200.0 / 9.0, 1e-9, "decisions: share 22.22 % with dec_dn right");
        DecisionOptions o0 = o;
        o0.skip = 0;
        const DecisionCount u0 = count_decisions(w, Sign::Up, o0);
        check(u0.right == 6 && u0.wrong == 2 && u0.none == 2, "decisions: skip 0 counts samples 0..9");
    });
    guarded("decisions: both high", [&] {
        const DecisionCount c = count_decisions(Waveform::read_wrdata(path("gen_dec_both.txt")), Sign::Up, o);
        check(c.right == 8 && c.wrong == 1 && c.none == 1, "decisions: both outputs high counts wrong",
              std::to_string(c.right) + "/" + std::to_string(c.wrong) + "/" + std::to_string(c.none));
    });
    guarded("decisions: smallest share", [&] {
        DecisionCase a{"a", Sign::Up, {}}, b{"b", Sign::Up, {}};
        a.count.share_pct = 77.0;
        b.count.share_pct = 60.0;
        check(smallest_share({a, b}) == 1 && smallest_share({b, a}) == 0,
              "decisions: the smaller share is picked in both orders");
    });
    throws([&] { count_decisions(Waveform::read_wrdata(path("gen_dec_mid.txt")), Sign::Up, o); },
           "decisions: an output at mid-rail is an error", "neither 0 nor 1");
    throws([&] { count_decisions(Waveform::read_wrdata(path("gen_dec_none.txt")), Sign::Up, o); },
           "decisions: no decision in the window is an error", "no decision");
    throws([&] { count_decisions(Waveform::read_wrdata(path("gen_dec_noclk.txt")), Sign::Up, o); },
           "decisions: a clock that does not switch is an error", "does not switch");
    throws([&] {
        DecisionOptions o2 = o;
        o2.count = 12;
        count_decisions(Waveform::read_wrdata(path("gen_dec_a.txt")), Sign::Up, o2);
    }, "decisions: too few clock edges is an error", "fewer than");

    // the command line
    const std::string fa = path("gen_dec_a.txt"), fb = path("gen_dec_b.txt");
    for (int order = 0; order < 2; ++order) {
        std::vector<std::string> args = {"decisions", "--skip", "2", "--count", "10"};
        if (order == 0) { args.push_back("sa:up:" + fa); args.push_back("sb:up:" + fb); }
        else { args.push_back("sb:up:" + fb); args.push_back("sa:up:" + fa); }
        const CliRun r = cli(args);
        const std::string tag = order == 0 ? " (a, b)" : " (b, a)";
        check(r.rc == 0, "cli decisions: exit 0" + tag, r.err);
        near(figure(r.out, "dec_share_min_pct"), 60.0, 0.005, "cli decisions: smallest share 60 %" + tag);
        near(figure(r.out, "dec_sa_share_pct"), 77.78, 0.005, "cli decisions: dec_sa_share_pct" + tag);
        near(figure(r.out, "dec_sa_right"), 7.0, 0.0, "cli decisions: dec_sa_right" + tag);
        near(figure(r.out, "dec_sb_wrong"), 4.0, 0.0, "cli decisions: dec_sb_wrong" + tag);
        near(figure(r.out, "dec_sa_none"), 1.0, 0.0, "cli decisions: dec_sa_none" + tag);
    }
    {
        const CliRun r = cli({"decisions", "--skip", "2", "--count", "10", "x:dn:" + fa});
        near(figure(r.out, "dec_x_share_pct"), 22.22, 0.005, "cli decisions: sign dn gives 22.22 %");
    }
    {
        // a later --count applies to the cases after it only: a with 10, b with 8 (samples
        // 2..9 of b: U D U D U D U D, 50 %)
        const CliRun r = cli({"decisions", "--skip", "2", "--count", "10", "a:up:" + fa, "--count", "8",
                              "b:up:" + fb});
        near(figure(r.out, "dec_a_share_pct"), 77.78, 0.005, "cli decisions: first case keeps --count 10");
        near(figure(r.out, "dec_b_share_pct"), 50.0, 0.005, "cli decisions: second case takes --count 8");
        near(figure(r.out, "dec_share_min_pct"), 50.0, 0.005, "cli decisions: smallest of 77.78 and 50");
    }
    struct Fail {
        std::vector<std::string> args;
        int rc;
        std::string what;
    };
    const std::string ga = "a:up:" + fa;
    const Fail fails[] = {
        {{"decisions", "--count", "10", "a:up:" + path("gen_dec_does_not_exist.txt")}, 1, "missing file"},
        {{"decisions", "--count", "2", "a:up:" + path("gen_dec_garbled.txt")}, 1, "garbled row"},
        {{"decisions", "--count", "10", "--up", "v(nothere)", ga}, 1, "missing column"},
        {{"decisions", "--skip", "2", "--count", "12", ga}, 1, "too few edges"},
        {{"decisions", "--skip", "2", "--count", "10", "a:up:" + path("gen_dec_mid.txt")}, 1, "mid-rail output"},
        {{"decisions", "--skip", "2", "--count", "10", ga, "b:up:" + path("gen_dec_none.txt")}, 1,
         "a second case with no decision"},
        {{"decisions", ga}, 2, "no --count"},
        {{"decisions", "--count", "10"}, 2, "no case"},
        {{"decisions", "--count", "10", "a:sideways:" + fa}, 2, "bad sign"},
        {{"decisions", "--count", "10", "a:up"}, 2, "case without a file"},
        {{"decisions", "--count", "10", "A-1:up:" + fa}, 2, "bad case name"},
        {{"decisions", "--count", "10", ga, ga}, 2, "case given twice"},
        {{"decisions", "--skip", "-1", "--count", "10", ga}, 2, "negative --skip"},
        {{"decisions", "--count", "0", ga}, 2, "zero --count"},
        {{"decisions", "--count"}, 2, "option without value"},
        {{"decisions", ga, "--count", "10"}, 2, "a case before any --count"},
    };
    for (const Fail& f : fails) {
        const CliRun r = cli(f.args);
        check(r.rc == f.rc && r.out.empty() && r.err.find("sspll-measure: error: ") != std::string::npos,
              "cli decisions: " + f.what + " exits " + std::to_string(f.rc) + " with no figure",
              "rc " + std::to_string(r.rc) + ", out '" + r.out + "'");
    }
    if (std::filesystem::exists(g_tool)) {
        const std::string out = path("gen_dec_tool_out.txt");
        int rc = run_tool("decisions --skip 2 --count 10 'a:up:" + fa + "'", out);
        check(rc == 0, "tool: decisions exits 0", std::to_string(rc) + " " + read_text(out + ".err"));
        near(figure(read_text(out), "dec_share_min_pct"), 77.78, 0.005, "tool: prints dec_share_min_pct");
        rc = run_tool("decisions --skip 2 --count 10 'a:up:" + path("gen_dec_mid.txt") + "'", out);
        check(rc != 0 && rc != -1, "tool: decisions with a mid-rail output exits non-zero", std::to_string(rc));
    } else {
        check(false, "tool: " + g_tool + " is built (decisions)");
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc > 1) g_dir = argv[1];
    if (argc > 2) g_tool = argv[2];
    try {
        std::filesystem::create_directories(g_dir);
        test_crossings();
        test_reader();
        write_loop_cases();
        test_lock();
        write_phase_cases();
        test_phase();
        test_spur();
        test_power();
        test_loop_errors();
        test_osc();
        test_osc_bands();
        test_cli();
        test_tool();
        test_decisions();
        test_div();
    } catch (const std::exception& e) {
        check(false, "test runner", std::string("stopped by an exception: ") + e.what());
    }
    std::cout << g_passed << " passed, " << g_failed << " failed" << std::endl;
    return g_failed == 0 ? 0 : 1;
}
