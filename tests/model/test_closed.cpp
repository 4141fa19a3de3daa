// The loop model closed around the Verilated control logic (src/model/closed.hpp,
// src/model/vl/): self-checking cases from reset release. Prints each check, each case's
// outcome and figures, then "N passed, M failed", "closed_failures = M" and "cal_fail_cases = K".
// A failed check is a listed miss, not an error of the runner: the exit status is 0 when every
// case ran, non-zero only when a case could not run (an exception in the model or the logic, or
// a run that ended without the edges it was given).
//
// Parameters: the core's test parameters (tests/model/test_model.cpp, base_text: typ figures of
// the circuits' headers, a linear detector), with 16 bands in place of its one:
//   (B1) f_b(v) = F0 - b * 170 MHz + g(v), band 0 the highest; F0 = 17301.725 MHz puts 16.0 GHz in
//        band 8 at 0.705 V (vco.spice, typ: "band holding 16 GHz nearest 0.6 V: 8 at 0.705 V").
//   (B2) g(v): 0 at 0.6 V, 555 MHz/V from 0.45 to 0.75 V (the core's test Kvco), 296.25 MHz/V from
//        0.25 to 0.45 and 0.75 to 0.95 V; held at its end values outside 0.25 to 0.95 V (vco.spice's
//        usable control range). So a band spans 285 MHz: 170 MHz a step plus 115 MHz of overlap
//        (osc bench: 114.7 MHz least overlap at slow, 165.4 at typ).
// The bank then spans 14.609 (band 15, 0.25 V) to 17.444 GHz (band 0, 0.95 V).
// Cases (every run length a count of clk125 edges; rst_n low from the start, released after edge 3):
//   bus          the register block through the wrapper: reset values, a write and its readback
//   cold_500     cold start, f_ref 500 MHz (16.0 GHz)
//   cold_487.5   cold start, f_ref 487.5 MHz (15.6 GHz)
//   cold_512.5   cold start, f_ref 512.5 MHz (16.4 GHz)
//   reset_search cold start at 500 MHz, rst_n low again for 5 edges at edge 153 (in the search)
//   cold_500_pull15  cold_500 with PULL written to 0xf8 through the bus (15 pull-in windows a band)
//   cold_*_one_window  the three cold starts with CTRL written to 0x44 (one balanced pull-in window
//                ends the pull-in in place of two in a row)
//   lock_check_phases  the model alone, in lock, with the helper woken as the lock check does, at
//                each of the 32 phases of the helper's fb against the locked crossing
//   above_bank   f_ref 550 MHz (17.6 GHz, above band 0's top): must end in cal_fail at band 0
//   below_bank   f_ref 450 MHz (14.4 GHz, below band 15's bottom): must end in cal_fail at band 15
#include "model/closed.hpp"
#include "model/error.hpp"
#include "model/params.hpp"
#include "model/vl/ctrl_vl.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

using namespace sspll::model;

namespace {

int g_pass = 0, g_fail = 0, g_not_run = 0;
std::vector<std::string> g_misses;

void check(bool ok, const std::string& name, const std::string& detail = "") {
    (ok ? g_pass : g_fail)++;
    if (!ok) g_misses.push_back(name);
    std::printf("%s  %s%s%s\n", ok ? "PASS" : "FAIL", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
}

std::string fmt(const char* f, double a = 0, double b = 0, double c = 0, double d = 0) {
    char buf[256];
    std::snprintf(buf, sizeof buf, f, a, b, c, d);
    return buf;
}

constexpr double kF0 = 17301.725e6;   // (B1)
constexpr double kStep = 170e6;

// The core's test parameters (test_model.cpp, base_text), 16 bands (B1)-(B2), reference f_ref.
Params make_params(double f_ref) {
    const char* lines[][2] = {
        {"sspd_lock_timing", "50.5e-12"}, {"sspd_t_sample", "160e-12"}, {"sspd_td", "153e-12"},
        {"sspd_tp", "418e-12"}, {"lpf_r1", "2206"}, {"lpf_c1", "8.99e-12"}, {"lpf_c2", "0.372e-12"},
        {"div_ratio", "32"}, {"div_delay", "0"}, {"pfd_div", "4"}, {"pfd_first_edge", "1"},
        {"pfd_delay", "563e-12"}, {"pfd_reset_delay", "121e-12"}, {"pfd_min_pulse", "434e-12"},
        {"fllcp_i_up", "32.4e-6"}, {"fllcp_i_dn", "33.5e-6"}, {"fllcp_dead_zone", "261e-12"},
        {"hold_v_mid", "0.595"}, {"hold_r", "906"}, {"refdiv_phase", "0"}, {"refdiv_delay", "406e-12"},
        {"retime_capture_delay", "136e-12"}, {"retime_resolution", "100e-12"}, {"retime_setup", "50e-12"},
        {"retime_clk_to_q", "167e-12"},
    };
    std::ostringstream o;
    o.precision(12);
    o << "f_ref = " << f_ref << "\n";
    for (auto& l : lines) o << l[0] << " = " << l[1] << "\n";
    o << "table sspd_current\n  -31e-12 -105.71e-6\n  31e-12 105.71e-6\nend\n";
    const double v[4] = {0.25, 0.45, 0.75, 0.95};
    const double g[4] = {-142.5e6, -83.25e6, 83.25e6, 142.5e6};
    for (int b = 0; b < 16; ++b) {
        o << "table vco_band_" << b << "\n";
        for (int i = 0; i < 4; ++i) o << "  " << v[i] << " " << kF0 - b * kStep + g[i] << "\n";
        o << "end\n";
    }
    std::istringstream in(o.str());
    return parse_params(in, "<test_closed>");
}

struct CaseResult {
    std::vector<ClosedEdge> edges;
    RunSummary s;
    Params p;
};

struct BusWrite {
    long k;  // queued after edge k, made at edge k + 1
    int addr, data;
};

// A run from reset: rst_n low until after edge 3 (and again over [again_k, again_k + again_n)),
// with register writes through the bus.
CaseResult run_case(double f_ref, long n_edges, long again_k = -1, long again_n = 0,
                    const std::vector<BusWrite>& writes = {}) {
    CaseResult r{{}, {}, make_params(f_ref)};
    VerilatedCtrl logic;
    InitialState s0;
    s0.filter = FilterState{0.0, 0.0};  // cold: vctl and the filter discharged
    s0.phase = 0;
    s0.t_ref0 = 0;
    ClosedLoop cl(r.p, s0, logic);
    cl.rst_n_after = [=](long k) { return k >= 3 && !(again_k >= 0 && k >= again_k && k < again_k + again_n); };
    cl.on_edge = [&writes](ClosedLoop& c, long k) {
        for (const BusWrite& w : writes)
            if (w.k == k) c.logic().write(w.addr, w.data);
    };
    cl.run_edges(n_edges);
    if (static_cast<long>(cl.edges.size()) != n_edges) throw ModelError("run ended without its edges");
    r.edges = cl.edges;
    r.s = summarize(r.edges);
    return r;
}

const char* state_name(int s) {
    static const char* n[] = {"PD", "BIAS", "SWAIT", "SCOUNT", "EWAIT", "ECOUNT", "PWAIT", "PCOUNT",
                              "HAND", "LSETTLE", "LOCKED", "CWAIT", "CCOUNT", "FAIL", "14", "15"};
    return n[s & 15];
}

// The state sequence: each change of state (or band) from the release on, with vctl and the
// frequency error at that edge; the searching and pull-in states print their band.
void print_trace(const CaseResult& r, int max_lines = 60) {
    int last_state = -1, last_band = -1, lines = 0;
    double vmin = 1e9, vmax = -1e9;
    for (const ClosedEdge& e : r.edges)
        if (!e.out.hold) {
            vmin = std::min(vmin, e.vctl);
            vmax = std::max(vmax, e.vctl);
        }
    if (vmin <= vmax)
        std::printf("    vctl with hold released: %.4f to %.4f V (the bands' tables end at 0.25 and 0.95 V; the core's "
                    "pumps are ideal currents, so vctl is not bounded by the rails)\n", vmin, vmax);
    for (const ClosedEdge& e : r.edges) {
        const int st = e.status & 15;
        if (st == last_state && e.out.band == last_band) continue;
        last_state = st;
        last_band = e.out.band;
        if (++lines > max_lines) {
            std::printf("    ... (trace cut at %d lines)\n", max_lines);
            break;
        }
        std::printf("    edge %5ld  %8.3f us  %-7s band %2d  vctl %.4f V  f err %+8.0f ppm%s%s%s\n", e.k, e.t * 1e6,
                    state_name(st), e.out.band, e.vctl, (e.f_osc / r.p.f_lock() - 1) * 1e6, e.out.lock ? "  lock" : "",
                    e.out.lol ? "  lol" : "", e.out.cal_fail ? "  cal_fail" : "");
    }
}

// Pull-in windows and their nets from the decisions at the edges in PCOUNT (for the record; the
// logic's own count is one edge later, through its input flop, so a window here may differ from
// the logic's by the decision at each end).
void print_pull_windows(const CaseResult& r, int max_windows = 24) {
    int net = 0, n = 0, shown = 0;
    bool in = false;
    for (size_t i = 0; i + 1 < r.edges.size(); ++i) {
        const int st = r.edges[i].status & 15;
        if (st == 7) {
            if (!in) { in = true; net = 0; n = 0; }
            net += r.edges[i].dec_up - r.edges[i].dec_dn;
            ++n;
            if (n == 32) {
                if (shown++ < max_windows)
                    std::printf("    pull-in window ending edge %5ld: net %+3d of 32 (band %d, f err %+.0f ppm)\n",
                                r.edges[i].k, net, r.edges[i].out.band, (r.edges[i].f_osc / r.p.f_lock() - 1) * 1e6);
                net = 0;
                n = 0;
            }
        } else in = false;
    }
}

bool reset_values(const ClosedEdge& e) {
    const LogicOutputs& o = e.out;
    return o.band == 8 && o.pd && o.hold && !o.fll_en && !o.ss_en && !o.lock && !o.lol && !o.cal_fail &&
           e.status == 0;
}

// ---------------------------------------------------------------------------
void case_bus() {
    std::printf("case bus: the register block through the wrapper\n");
    VerilatedCtrl logic;
    logic.set_reset(false);
    logic.clock(false, false);
    logic.clock(false, false);
    const int want[8] = {0x4c, 0x88, 0x40, 0x52, 0x6a, 0x68, 0x64, 0x00};
    bool ok = true;
    std::string got;
    for (int a = 0; a < 8; ++a) {
        const int v = logic.read(a);
        char hx[8];
        std::snprintf(hx, sizeof hx, "%02x ", v);
        got += hx;
        if (a < 7 && v != want[a]) ok = false;
        if (a == 7 && (v & 0xf0) != 0) ok = false;
    }
    check(ok, "bus: reset values of CTRL..HAND read back (STATUS flags 0)", got);
    logic.write(2, 0x20);
    logic.clock(false, false);
    const int win = logic.read(2);
    logic.write(7, 0xff);
    logic.clock(false, false);
    const int status = logic.read(7);
    char d[64];
    std::snprintf(d, sizeof d, "WIN %02x, STATUS %02x", win, status);
    check(win == 0x20 && (status & 0xe0) == 0, "bus: WIN written and read back; STATUS ignores a write", d);
}

// ---------------------------------------------------------------------------
std::vector<std::string> g_lock_lines;

void case_cold(const char* name, double f_ref, long n_edges, const std::vector<BusWrite>& writes = {}) {
    std::printf("case %s: cold start, f_ref %.4g MHz (%.4g GHz), %ld clk125 edges\n", name, f_ref / 1e6,
                32 * f_ref / 1e9, n_edges);
    for (const BusWrite& w : writes) std::printf("  bus write after edge %ld: register %d = 0x%02x\n", w.k, w.addr, w.data);
    const CaseResult r = run_case(f_ref, n_edges, -1, 0, writes);
    print_trace(r);
    print_pull_windows(r);
    const RunSummary& s = r.s;
    const bool locked = s.lock_k >= 0;
    check(locked, std::string(name) + ": lock output rises after reset release",
          locked ? fmt("lock at edge %.0f, band %.0f", s.lock_k, s.lock_band) : "no lock in the run");
    check(locked && s.lock_us() <= 4.0, std::string(name) + ": lock within 4.0 us of reset release (lock_time row)",
          locked ? fmt("%.3f us", s.lock_us()) : "no lock");
    if (locked && s.lock_k + 100 < static_cast<long>(r.edges.size())) {
        const std::vector<ClosedEdge> after(r.edges.begin(), r.edges.begin() + s.lock_k + 101);
        const double eps = mean_frequency_error(after, r.p, 100);
        check(std::fabs(eps) < 20e-6, std::string(name) + ": lock rises on a locked loop (mean frequency within 20 ppm over the 100 edges after it)",
              fmt("%+.4g ppm", eps * 1e6));
    } else {
        check(false, std::string(name) + ": lock rises on a locked loop (mean frequency within 20 ppm over the 100 edges after it)",
              locked ? "the run ends within 100 edges of the lock" : "no lock");
    }
    check(s.fail_k < 0, std::string(name) + ": no cal_fail", s.fail_k < 0 ? "" : fmt("cal_fail at edge %.0f", s.fail_k));
    if (locked) {
        const double eps = mean_frequency_error(r.edges, r.p, 250);
        const bool still = r.edges.back().out.lock;
        check(still && std::fabs(eps) < 20e-6, std::string(name) + ": locked at the end, mean frequency within 20 ppm over the last 250 edges",
              fmt("%+.4g ppm, lock %.0f at the end", eps * 1e6, still));
    } else {
        check(false, std::string(name) + ": locked at the end, mean frequency within 20 ppm over the last 250 edges",
              fmt("not locked; %+.4g ppm over the last 250 edges", mean_frequency_error(r.edges, r.p, 250) * 1e6));
    }
    check(locked && s.checks_done >= 1 && !s.lost_after_lock && !s.lol_seen,
          std::string(name) + ": lock held through the first lock check (lol 0)",
          !locked ? "no lock" : s.checks_done < 1 ? "the run reached no lock check" :
          fmt("%.0f checks done, lock lost %.0f, lol %.0f", s.checks_done, s.lost_after_lock, s.lol_seen));
    char line[160];
    if (locked) std::snprintf(line, sizeof line, "lock_us[%s] = %.3f", name, s.lock_us());
    else std::snprintf(line, sizeof line, "lock_us[%s] = none (no lock in %ld edges)", name, n_edges);
    g_lock_lines.push_back(line);
    std::printf("  %s\n", line);
}

// ---------------------------------------------------------------------------
void case_reset_search(long n_edges) {
    const long at = 153, len = 5;
    std::printf("case reset_search: f_ref 500 MHz, rst_n low again for %ld edges from edge %ld, %ld clk125 edges\n",
                len, at, n_edges);
    const CaseResult r = run_case(500e6, n_edges, at, len);
    print_trace(r);
    bool during = true, before_in_search = false;
    int n_low = 0;
    for (const ClosedEdge& e : r.edges) {
        if (e.k == at - 1) before_in_search = ((e.status & 15) == 2 || (e.status & 15) == 3);
        if (e.k >= at && e.k < at + len) {
            ++n_low;
            if (e.rst_n || !reset_values(e)) during = false;
        }
    }
    check(before_in_search, "reset_search: the reset comes during the band search (SWAIT or SCOUNT before it)");
    check(during && n_low == len, "reset_search: every output at its reset value from the assertion on (asynchronous) while rst_n is low",
          fmt("%.0f edges low", n_low));
    const RunSummary& s = r.s;
    const bool relock = s.release_k == at + len;  // the second release is the last one
    check(relock && s.lock_k >= 0, "reset_search: locks after the second release",
          s.lock_k >= 0 ? fmt("lock at edge %.0f, band %.0f", s.lock_k, s.lock_band) : "no lock in the run");
    check(s.lock_k >= 0 && s.lock_us() <= 4.0, "reset_search: lock within 4.0 us of the second release",
          s.lock_k >= 0 ? fmt("%.3f us", s.lock_us()) : "no lock");
    char line[160];
    if (s.lock_k >= 0) std::snprintf(line, sizeof line, "lock_us[reset_search, from the second release] = %.3f", s.lock_us());
    else std::snprintf(line, sizeof line, "lock_us[reset_search, from the second release] = none");
    g_lock_lines.push_back(line);
    std::printf("  %s\n", line);
}

// ---------------------------------------------------------------------------
int g_cal_fail_cases = 0;

void case_unreachable(const char* name, double f_ref, int end_band, long n_edges) {
    ++g_cal_fail_cases;
    std::printf("case %s: f_ref %.4g MHz (%.4g GHz, outside the bank's %.4g to %.4g GHz), %ld clk125 edges\n", name,
                f_ref / 1e6, 32 * f_ref / 1e9, (kF0 - 15 * kStep - 142.5e6) / 1e9, (kF0 + 142.5e6) / 1e9, n_edges);
    const CaseResult r = run_case(f_ref, n_edges);
    print_trace(r);
    const RunSummary& s = r.s;
    const ClosedEdge& e = r.edges.back();
    check(s.fail_k >= 0, std::string(name) + ": ends in cal_fail",
          s.fail_k >= 0 ? fmt("cal_fail at edge %.0f, %.3f us from release", s.fail_k,
                              (r.edges[static_cast<size_t>(s.fail_k)].t - s.release_t) * 1e6) : "no cal_fail in the run");
    check(s.lock_k < 0, std::string(name) + ": never locks");
    const LogicOutputs& o = e.out;
    check(o.cal_fail && (e.status & 15) == 13 && o.pd && o.hold && !o.fll_en && !o.ss_en && !o.lock,
          std::string(name) + ": the safe state at the end (FAIL: pd, hold, helper and pump off, lock 0)",
          fmt("state %.0f, pd %.0f hold %.0f fll_en %.0f", e.status & 15, o.pd, o.hold, o.fll_en) + fmt(" ss_en %.0f", o.ss_en));
    check(o.band == end_band, std::string(name) + ": the search ended at the end band", fmt("band %.0f, expected %.0f", o.band, end_band));
}

// ---------------------------------------------------------------------------
// The lock check on a locked loop, with the logic's counts (CWAIT: retime wait 2 + helper wake 4 +
// 2 flops = 8 edges; CCOUNT: 64 decisions; lol when |net| > 24) but without the logic: the model
// starts in lock at band 8 (vctl 0.705 V, the oscillator's crossing at the lock timing), ss_en on,
// and after 100 edges the helper is woken (fll_en 1, hold 0, as in CWAIT). The helper's fb edges
// sit j oscillator cycles (62.5 ps each) from the crossing that the sampler locks, j = 0..31: the
// phase that the dividers hold after the acquisition. Counts how many of the 32 read balanced.
void case_lock_check_phases() {
    std::printf("case lock_check_phases: a locked loop, helper woken as in CWAIT/CCOUNT, fb at each of 32 phases\n");
    const Params p = make_params(500e6);
    const double f0 = p.f_lock(), lt = p.sspd_lock_timing;
    const long k_wake = 100, wait = 8, win = 64, thr = 24;
    int balanced = 0;
    std::string nets;
    for (int j = 0; j < 32; ++j) {
        InitialState s0;
        s0.filter = FilterState{0.705, 0.705};
        s0.phase = j + 1.0 - f0 * lt;  // integer j + 1 at t = lt; fb (phase 32) 31 - j cycles later
        s0.controls = Controls{8, true, false, false};
        Loop loop(p, s0);
        int net = 0;
        loop.on_clk125 = [&](Loop& l, const ClockEdge& e) {
            if (e.k == k_wake) l.controls().fll_en = true;
            // the logic's input flop takes the decision at edge k and counts it from k + 1
            if (e.k >= k_wake + wait && e.k < k_wake + wait + win) net += e.dec_up - e.dec_dn;
        };
        const long n_edges = k_wake + wait + win + 4;
        loop.run_until((4.0 * n_edges + 1) * p.t_ref());
        if (static_cast<long>(loop.clock_edges.size()) < n_edges) throw ModelError("lock_check_phases: run too short");
        const double fb_after = std::fmod((31 - j) * 1.0 / f0, p.t_ref()) + lt;
        if (std::abs(net) <= thr) ++balanced;
        char b[64];
        std::snprintf(b, sizeof b, "%s%d:%+d(%.0fps)", j ? " " : "", j, net, fb_after * 1e12);
        nets += b;
    }
    std::printf("  j:net(fb after the ref edge) %s\n", nets.c_str());
    check(balanced == 32, "lock_check_phases: a locked loop reads balanced (|net| <= 24 of 64) at every divider phase",
          fmt("%.0f of 32 phases balanced", balanced));
}

// ---------------------------------------------------------------------------
void case_tables() {
    const Params p = make_params(500e6);
    double least = 1e99, most = -1e99, step_lo = 1e99, step_hi = -1e99;
    for (int b = 0; b + 1 < 16; ++b) {
        const double ov = p.band(b + 1).y.back() - p.band(b).y.front();
        least = std::min(least, ov);
        most = std::max(most, ov);
        const double st = p.band(b).eval(0.6) - p.band(b + 1).eval(0.6);
        step_lo = std::min(step_lo, st);
        step_hi = std::max(step_hi, st);
    }
    const double v16 = p.band(8).invert(16e9, "band 8");
    check(std::fabs(least - 115e6) < 1 && std::fabs(most - 115e6) < 1 && std::fabs(step_lo - 170e6) < 1 &&
              std::fabs(step_hi - 170e6) < 1 && std::fabs(v16 - 0.705) < 1e-9,
          "tables: 16 bands 170 MHz apart, 115 MHz overlap, 16 GHz in band 8 at 0.705 V",
          fmt("overlap %.1f to %.1f MHz, step %.1f MHz, 16 GHz at %.4f V", least / 1e6, most / 1e6, step_lo / 1e6, v16));
}

}  // namespace

int main() {
    struct Run {
        const char* name;
        std::function<void()> f;
    };
    const long n_cold = 3000;  // 24 us at 500 MHz: a lock by about 5 us and its first lock check
    const std::vector<Run> runs = {
        {"tables", [] { case_tables(); }},
        {"bus", [] { case_bus(); }},
        {"cold_500", [=] { case_cold("cold_500", 500e6, n_cold); }},
        {"cold_487.5", [=] { case_cold("cold_487.5", 487.5e6, n_cold); }},
        {"cold_512.5", [=] { case_cold("cold_512.5", 512.5e6, n_cold); }},
        {"reset_search", [=] { case_reset_search(n_cold); }},
        // PULL = 0xf8: 15 pull-in windows a band in place of 6 (balance threshold 8 kept)
        {"cold_500_pull15", [=] { case_cold("cold_500_pull15", 500e6, n_cold, {{6, 5, 0xf8}}); }},
        // CTRL = 0x44: one balanced pull-in window ends the pull-in (CTRL[3] = 0), the rest default
        {"cold_500_one_window", [=] { case_cold("cold_500_one_window", 500e6, n_cold, {{6, 0, 0x44}}); }},
        {"cold_487.5_one_window", [=] { case_cold("cold_487.5_one_window", 487.5e6, n_cold, {{6, 0, 0x44}}); }},
        {"cold_512.5_one_window", [=] { case_cold("cold_512.5_one_window", 512.5e6, n_cold, {{6, 0, 0x44}}); }},
        {"lock_check_phases", [] { case_lock_check_phases(); }},
        {"above_bank", [] { case_unreachable("above_bank", 550e6, 0, 1500); }},
        {"below_bank", [] { case_unreachable("below_bank", 450e6, 15, 1500); }},
    };
    std::vector<std::string> not_run;
    for (const Run& r : runs) {
        const int f0 = g_fail;
        try {
            r.f();
        } catch (const std::exception& e) {
            ++g_not_run;
            not_run.push_back(r.name);
            std::printf("NOT RUN  %s: %s\n", r.name, e.what());
            continue;
        }
        std::printf("case %s: %s\n", r.name, g_fail == f0 ? "all checks passed" : fmt("%.0f checks failed", g_fail - f0).c_str());
    }
    std::printf("\n");
    for (const std::string& l : g_lock_lines) std::printf("%s\n", l.c_str());
    for (const std::string& m : g_misses) std::printf("miss: %s\n", m.c_str());
    for (const std::string& n : not_run) std::printf("not run: %s\n", n.c_str());
    std::printf("%d passed, %d failed\n", g_pass, g_fail);
    std::printf("closed_failures = %d\n", g_fail);
    std::printf("cal_fail_cases = %d\n", g_cal_fail_cases);
    std::printf("cases_not_run = %d\n", g_not_run);
    return g_not_run == 0 ? 0 : 2;
}
