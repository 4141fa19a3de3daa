// The logic's self-checking bench: rtl/sspll_ctrl.sv Verilated (src/model/vl/) with the loops
// closed around the event-driven loop model (src/model/closed.hpp). Usage:
//   logic_bench [--wake] [PARAMS...]
// PARAMS: parameter files in the format of src/model/params.hpp (each file's f_ref is replaced by
// each case's reference); every case runs on each file in turn, and with more than one file each
// check, lock line and miss is named "FILE: " first (FILE as given); without a file, the built-in
// test parameters below. --wake runs every case with
// the helper's divider chain waking as silicon's is expected to (loop.hpp, E10: a drawn restart
// state at every wake, seed 11, fb's first edges 4 ns late); without it only the wake_* cases do. Prints each check (PASS or
// FAIL), each case's trace and figures, then "lock_us[CASE] = X" for each lock, the misses,
// "failures = N" (failed checks), "cal_fail_cases = K" (cases where calibration can't succeed that
// did end in cal_fail) and "cases_not_run = R". A failed check is a listed miss, not an error of
// the bench: the exit status is 0 when every case ran, 2 when a case could not run (an exception
// in the model or the logic, or a run that ended without the edges it was given), 1 for a bad
// argument or an unreadable parameter file (no case is run then). With more than one file the
// counts are the sums over the files, and a "# FILE: failures = N, cal_fail_cases = K" line gives
// each file's.
//
// Built-in parameters: the core's test parameters (tests/model/test_model.cpp, base_text: typ
// figures of the circuits' headers, a linear detector of 3.41 uA/ps to +-31 ps), with 16 bands
// in place of its one:
//   (B1) f_b(v) = F0 - b * 170 MHz + g(v), band 0 the highest; F0 = 17301.725 MHz puts 16.0 GHz in
//        band 8 at 0.705 V (vco.spice, typ: "band holding 16 GHz nearest 0.6 V: 8 at 0.705 V").
//   (B2) g(v): 0 at 0.6 V, 555 MHz/V from 0.45 to 0.75 V (the core's test Kvco), 296.25 MHz/V from
//        0.25 to 0.45 and 0.75 to 0.95 V; held at its end values outside 0.25 to 0.95 V (vco.spice's
//        usable control range). So a band spans 285 MHz: 170 MHz a step plus 115 MHz of overlap
//        (osc bench: 114.7 MHz least overlap at slow, 165.4 at typ).
// The bank then spans 14.609 (band 15, 0.25 V) to 17.444 GHz (band 0, 0.95 V). With a file, the
// bank's span is read from its tables.
//
// Cases (every run a count of clk125 edges; rst_n low from the start, released after edge 3;
// the filter discharged, vctl 0 V, at t = 0; the logic's reset values throughout but where a case
// writes a register):
//   tables        (built-in parameters only) the band tables as (B1)-(B2) state
//   bus           the register block through the wrapper: reset values, a write and its readback
//   cold_500, cold_487.5, cold_512.5   cold starts at the reference's middle and both ends: lock
//                 within 4.0 us of reset release (row lock_time), on a locked loop, no cal_fail,
//                 locked at the end, and lock held without lol over the lock checks in the run
//   sweep_*       cold starts at 490, 492.5, ... 510 MHz (the same checks but the lock checks)
//   slowish_500, fastish_500  cold starts at 500 MHz with the helper's and the detector's figures
//                 moved towards a slow and a fast corner (not measured corners: fllcp -25 % / +25 %,
//                 dead zone 365 / 185 ps, retime resolution 150 / 70 ps, pfd delays +20 % / -20 %,
//                 detector gain -30 % / +30 %, as the circuits' headers span them; the slow one's
//                 detector also clipped at +-26 uA, as the transistor table clips)
//   reset_search  cold start at 500 MHz with rst_n low again for 5 edges in the band search: the
//                 outputs at their reset values at once, then a lock within 4.0 us of the second
//                 release
//   lock_hold     500 MHz for 80 us: at least six lock checks on a locked loop, none sets lol
//   lol_step_down, lol_step_up   500 MHz; after the first lock check every band's table steps by
//                 -400 / +400 MHz (more than a band's reach from its lock point): lol must be set,
//                 and the loop must lock again, on a locked loop, within 8 us of lol
//   small_step    500 MHz; every table steps by 40 MHz after the first check, in the sign that
//                 moves the locked vctl towards its band's middle (inside the band's reach): the
//                 sub-sampling loop follows, lock stays and no lol is set over the checks after it
//   lol_residual  500 MHz; after the first check the tables step so that the locked band's nearer
//                 end lies 10 MHz (625 ppm) beyond the target: lol within 80 us, then a new lock
//   force_8       BAND forced to 8 at 500 MHz (no search, the pull-in with proof): a cold start's
//                 checks. With a file the forced band is the file's band that reaches 16 GHz with
//                 its control voltage nearest the middle of the table (the band lock_check_phases
//                 locks in; band 8 reaches 16 GHz only at typ), and the case is named force_N after
//                 it (force_8 at typ, force_4 at slow, force_12 at fast, with the corner files
//                 that benches/model-params.sh made on 2026-12-19)
//   edge_498.3, edge_498.6, edge_498.9   cold starts with the target 6.7, 16.3 and 25.9 MHz above
//                 band 8's mid-rail frequency, where the search may end at band 7, which cannot
//                 reach below 15969 MHz (the logic's first blind spot): a cold start's checks
//   lock_check_phases  the model alone, in lock at 500 MHz, the helper woken as the lock check does,
//                 the helper's fb at each of the 32 phases of its dividers against the locked
//                 crossing: no phase may read as a walking phase (the lol test of CCOUNT)
//   above_bank, below_bank   a reference 3 % above band 0's top and 3 % below band 15's bottom: no
//                 band reaches it, so each must end in cal_fail in the safe state at that end band
//   wake_cold_500, wake_cold_487.5, wake_cold_512.5, wake_lock_hold   the cold starts and
//                 lock_hold again with the helper's divider chain restarting in a drawn state at
//                 every wake (fb moved by 2k oscillator cycles, seed 11) and its first fb edges
//                 4 ns late (loop.hpp, E10: fb_restart_random, fb_start_delay), as hdiv4 and tspc4
//                 do in silicon
//   force_unreach with BAND forced to 0 at 500 MHz (no search; band 0 cannot reach 16 GHz): must
//                 end in cal_fail after the pull-in and the neighbour step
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

int g_pass = 0, g_fail = 0, g_not_run = 0, g_cal_fail_cases = 0;
std::vector<std::string> g_misses, g_lock_lines;
std::string g_tag;  // "FILE: " with more than one parameter file, else empty

void check(bool ok, const std::string& name, const std::string& detail = "") {
    (ok ? g_pass : g_fail)++;
    if (!ok) g_misses.push_back(g_tag + name);
    std::printf("%s  %s%s%s%s\n", ok ? "PASS" : "FAIL", g_tag.c_str(), name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
}

std::string fmt(const char* f, double a = 0, double b = 0, double c = 0, double d = 0) {
    char buf[256];
    std::snprintf(buf, sizeof buf, f, a, b, c, d);
    return buf;
}

constexpr double kF0 = 17301.725e6;   // (B1)
constexpr double kStep = 170e6;

// The register block's reset values (rtl/sspll_ctrl.sv, register map).
constexpr int kResetValues[7] = {0x4c, 0x88, 0x30, 0x52, 0x6a, 0x84, 0x06};

// Lock-check counts of the reset values (rtl/sspll_ctrl.sv): CWAIT = retime wait 2 + helper wake 4
// + 2 flops = 8 edges, CCOUNT = 4 x WIN = 192 decisions, a walking phase when each sign is seen
// more than HAND[7:4] = 0 times (at least once each).
constexpr long kCheckWait = 8, kCheckWin = 192, kMixThr = 0;

bool g_file = false;
bool g_wake = false;  // --wake: every case with the silicon-like wake of the helper (E10)
Params g_base;

// The core's test parameters (test_model.cpp, base_text), 16 bands (B1)-(B2).
Params builtin_params() {
    const char* lines[][2] = {
        {"f_ref", "500e6"},
        {"sspd_lock_timing", "50.5e-12"}, {"sspd_t_sample", "160e-12"}, {"sspd_td", "153e-12"},
        {"sspd_tp", "418e-12"}, {"lpf_r1", "2206"}, {"lpf_c1", "8.99e-12"}, {"lpf_c2", "0.372e-12"},
        {"div_ratio", "32"}, {"div_delay", "0"}, {"pfd_div", "4"}, {"pfd_first_edge", "1"},
        {"pfd_delay", "563e-12"}, {"pfd_reset_delay", "121e-12"}, {"pfd_min_pulse", "434e-12"},
        {"fllcp_i_up", "32.4e-6"}, {"fllcp_i_dn", "33.5e-6"}, {"fllcp_dead_zone", "261e-12"},
        {"hold_v_mid", "0.595"}, {"hold_r", "906"}, {"refdiv_phase", "0"}, {"refdiv_delay", "406e-12"},
        {"retime_capture_delay", "136e-12"}, {"retime_resolution", "100e-12"}, {"retime_setup", "50e-12"},
        {"retime_clk_to_q", "167e-12"},
        {"ld_win_lo_ps", "-4"}, {"ld_win_hi_ps", "4"}, {"ld_win2_lo_ps", "27.25"}, {"ld_win2_hi_ps", "35.25"},
        {"ld_latency", "2"},
    };
    std::ostringstream o;
    o.precision(12);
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
    return parse_params(in, "<logic_bench>");
}

Params params_at(double f_ref, const std::function<void(Params&)>& edit = nullptr) {
    Params p = g_base;
    p.f_ref = f_ref;
    if (g_wake) {
        p.fb_restart_random = 1;
        p.fb_restart_seed = 11;
        p.fb_start_delay = 4e-9;
    }
    if (edit) edit(p);
    p.validate();
    return p;
}

// The bank's span: the lowest and highest frequency any band reaches.
void bank_span(const Params& p, double& lo, double& hi) {
    lo = 1e99;
    hi = -1e99;
    for (const auto& [b, t] : p.vco_band) {
        lo = std::min(lo, *std::min_element(t.y.begin(), t.y.end()));
        hi = std::max(hi, *std::max_element(t.y.begin(), t.y.end()));
    }
}

struct BusWrite {
    long k;  // queued after edge k, made at edge k + 1
    int addr, data;
};

struct CaseSpec {
    double f_ref = 500e6;
    long n_edges = 3000;
    long again_k = -1, again_n = 0;            // rst_n low again over [again_k, again_k + again_n)
    std::vector<BusWrite> writes;
    double step_df = 0;                         // band-table step (E9) ...
    int step_after_checks = -1;                 // ... after this many lock checks have ended (-1: none)
    int step_mode = 0;                          // 0: df as given; 1: |df| in the sign that moves the
                                                // locked vctl towards its band's middle; 2: the step
                                                // that puts the band's nearer end |df| beyond the target
    std::function<void(Params&)> edit;          // parameter edits of the case
};

struct CaseResult {
    std::vector<ClosedEdge> edges;
    RunSummary s;
    Params p;
    long step_k = -1;      // edge after which the tables stepped
    double step_t = 0;
    double step_df = 0;    // the step made
};

CaseResult run_case(const CaseSpec& c) {
    CaseResult r{{}, {}, params_at(c.f_ref, c.edit)};
    VerilatedCtrl logic;
    InitialState s0;
    s0.filter = FilterState{0.0, 0.0};  // cold: vctl and the filter discharged
    s0.phase = 0;
    s0.t_ref0 = 0;
    ClosedLoop cl(r.p, s0, logic);
    const long ak = c.again_k, an = c.again_n;
    cl.rst_n_after = [=](long k) { return k >= 3 && !(ak >= 0 && k >= ak && k < ak + an); };
    int checks = 0;
    bool in_check = false;
    cl.on_edge = [&](ClosedLoop& l, long k) {
        for (const BusWrite& w : c.writes)
            if (w.k == k) l.logic().write(w.addr, w.data);
        if (c.step_after_checks >= 0 && r.step_k < 0) {
            const int st = l.logic().read(7) & 15;
            if (st == 12) in_check = true;
            if (in_check && st != 12) {
                in_check = false;
                ++checks;
            }
            if (checks >= c.step_after_checks) {
                r.step_k = k;
                r.step_t = l.loop().time();
                double df = c.step_df;
                const Table& tb = l.params().band(l.logic().outputs().band);
                const double v = l.loop().filter().v, mid = 0.5 * (tb.x.front() + tb.x.back());
                const double fl = l.params().f_lock() - l.loop().band_offset();
                if (c.step_mode == 1) df = (v > mid ? 1 : -1) * std::fabs(c.step_df);
                if (c.step_mode == 2) df = v < mid ? (fl - tb.y.front()) + std::fabs(c.step_df) : (fl - tb.y.back()) - std::fabs(c.step_df);
                r.step_df = df;
                l.loop().step_bands_at(l.loop().time(), df);
            }
        }
    };
    cl.run_edges(c.n_edges);
    if (static_cast<long>(cl.edges.size()) != c.n_edges) throw ModelError("run ended without its edges");
    r.edges = cl.edges;
    r.s = summarize(r.edges);
    return r;
}

const char* state_name(int s) {
    static const char* n[] = {"PD", "BIAS", "SWAIT", "SCOUNT", "EWAIT", "ECOUNT", "PWAIT", "PCOUNT",
                              "HAND", "LSETTLE", "LOCKED", "CWAIT", "CCOUNT", "FAIL", "VCOUNT", "LWATCH"};
    return n[s & 15];
}

// The decisions of each window the logic judges by its counts of up, dn and none (VCOUNT, LWATCH,
// CCOUNT), of the end check (ECOUNT, its whole window; the logic counts its second half) and of
// each stretch of pull-in (PCOUNT, its windows together), as the model shows them at the edges in that state (the
// logic's own count is one edge later, through its input flop).
void print_windows(const CaseResult& r, long k0, int max_lines = 24) {
    int nup = 0, ndn = 0, nno = 0, lines = 0, last = -1;
    long k_start = 0;
    for (const ClosedEdge& e : r.edges) {
        if (e.k < k0) continue;
        const int st = e.status & 15;
        if (st != last && (last == 14 || last == 15 || last == 12 || last == 7 || last == 5)) {
            if (++lines <= max_lines)
                std::printf("    %s window edges %ld-%ld: up %d, dn %d, none %d\n",
                            last == 14 ? "VCOUNT" : last == 15 ? "LWATCH" : last == 12 ? "CCOUNT" : last == 5 ? "ECOUNT" : "PCOUNT",
                            k_start, e.k - 1, nup, ndn, nno);
        }
        if (st != last) {
            nup = ndn = nno = 0;
            k_start = e.k;
        }
        nup += e.dec_up && !e.dec_dn;
        ndn += e.dec_dn && !e.dec_up;
        nno += e.dec_up == e.dec_dn;
        last = st;
    }
    if (lines > max_lines) std::printf("    ... (%d windows, %d shown)\n", lines, max_lines);
}

// Each change of state or band from edge k0 on, with vctl and the frequency error at that edge.
void print_trace(const CaseResult& r, long k0 = 0, int max_lines = 50) {
    int last_state = -1, last_band = -1, lines = 0;
    double vmin = 1e9, vmax = -1e9;
    for (const ClosedEdge& e : r.edges) {
        vmin = std::min(vmin, e.vctl);
        vmax = std::max(vmax, e.vctl);
    }
    std::printf("    vctl over the run: %.4f to %.4f V\n", vmin, vmax);
    for (const ClosedEdge& e : r.edges) {
        if (e.k < k0) continue;
        const int st = e.status & 15;
        if (st == last_state && e.out.band == last_band) continue;
        if ((st == 10 || st == 11 || st == 12) && (last_state == 10 || last_state == 11 || last_state == 12) &&
            e.out.band == last_band) {
            last_state = st;
            continue;  // lock checks are counted, not traced
        }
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
    print_windows(r, k0);
}

bool reset_values(const ClosedEdge& e) {
    const LogicOutputs& o = e.out;
    return o.band == 8 && o.pd && o.hold && !o.fll_en && !o.ss_en && !o.lock && !o.lol && !o.cal_fail &&
           e.status == 0;
}

double mean_err_after(const CaseResult& r, long k, long n) {
    const std::vector<ClosedEdge> part(r.edges.begin(), r.edges.begin() + k + n + 1);
    return mean_frequency_error(part, r.p, n);
}

// Lock checks that ended (CCOUNT left for LOCKED) after edge k0, and whether lock fell or lol rose.
void checks_after(const CaseResult& r, long k0, int& done, bool& lock_fell, bool& lol_rose) {
    done = 0;
    lock_fell = lol_rose = false;
    bool in = false;
    for (const ClosedEdge& e : r.edges) {
        if (e.k <= k0) continue;
        const int st = e.status & 15;
        if (!e.out.lock) lock_fell = true;
        if (e.out.lol) lol_rose = true;
        if (st == 12) in = true;
        if (in && st != 12) {
            in = false;
            ++done;
        }
    }
}

void lock_line(const std::string& name, const RunSummary& s, long n_edges) {
    char line[200];
    const std::string n = g_tag + name;
    if (s.lock_k >= 0) std::snprintf(line, sizeof line, "lock_us[%s] = %.3f", n.c_str(), s.lock_us());
    else std::snprintf(line, sizeof line, "lock_us[%s] = none (no lock in %ld edges)", n.c_str(), n_edges);
    g_lock_lines.push_back(line);
    std::printf("  %s\n", line);
}

// ---------------------------------------------------------------------------
void case_tables() {
    const Params p = params_at(500e6);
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

void case_bus() {
    VerilatedCtrl logic;
    logic.set_reset(false);
    logic.clock(false, false);
    logic.clock(false, false);
    bool ok = true;
    std::string got;
    for (int a = 0; a < 8; ++a) {
        const int v = logic.read(a);
        char hx[8];
        std::snprintf(hx, sizeof hx, "%02x ", v);
        got += hx;
        if (a < 7 && v != kResetValues[a]) ok = false;
        if (a == 7 && (v & 0xf0) != 0) ok = false;
    }
    check(ok, "bus: reset values of CTRL..HAND read back (STATUS flags 0)", got);
    logic.write(2, 0x40);
    logic.clock(false, false);
    const int win = logic.read(2);
    logic.write(7, 0xff);
    logic.clock(false, false);
    const int status = logic.read(7);
    char d[64];
    std::snprintf(d, sizeof d, "WIN %02x, STATUS %02x", win, status);
    check(win == 0x40 && (status & 0xe0) == 0, "bus: WIN written and read back; STATUS ignores a write", d);
}

// ---------------------------------------------------------------------------
// A cold start: lock within 4.0 us, on a locked loop, no cal_fail, locked at the end; with
// min_checks > 0 also the lock checks in the run (at least min_checks, none losing lock).
void case_cold(const std::string& name, CaseSpec c, int min_checks) {
    std::printf("  cold start, f_ref %.4g MHz (%.4g GHz), %ld clk125 edges\n", c.f_ref / 1e6, 32 * c.f_ref / 1e9, c.n_edges);
    const CaseResult r = run_case(c);
    print_trace(r);
    const RunSummary& s = r.s;
    const bool locked = s.lock_k >= 0;
    check(locked, name + ": lock output rises after reset release",
          locked ? fmt("lock at edge %.0f, band %.0f", s.lock_k, s.lock_band) : "no lock in the run");
    check(locked && s.lock_us() <= 4.0, name + ": lock within 4.0 us of reset release (row lock_time)",
          locked ? fmt("%.3f us", s.lock_us()) : "no lock");
    if (locked && s.lock_k + 100 < static_cast<long>(r.edges.size())) {
        const double eps = mean_err_after(r, s.lock_k, 100);
        check(std::fabs(eps) < 20e-6, name + ": lock rises on a locked loop (mean frequency within 20 ppm over the 100 edges after it)",
              fmt("%+.4g ppm", eps * 1e6));
    } else {
        check(false, name + ": lock rises on a locked loop (mean frequency within 20 ppm over the 100 edges after it)",
              locked ? "the run ends within 100 edges of the lock" : "no lock");
    }
    check(s.fail_k < 0, name + ": no cal_fail", s.fail_k < 0 ? "" : fmt("cal_fail at edge %.0f", s.fail_k));
    const double eps_end = mean_frequency_error(r.edges, r.p, 250);
    const bool still = r.edges.back().out.lock;
    check(locked && still && std::fabs(eps_end) < 20e-6, name + ": locked at the end, mean frequency within 20 ppm over the last 250 edges",
          fmt("%+.4g ppm, lock %.0f at the end", eps_end * 1e6, still));
    if (min_checks > 0) {
        int done = 0;
        bool fell = false, lol = false;
        if (locked) checks_after(r, s.lock_k, done, fell, lol);
        check(locked && done >= min_checks && !fell && !lol,
              name + fmt(": lock held over at least %.0f lock checks (lock stays 1, lol 0)", min_checks),
              !locked ? "no lock" : fmt("%.0f checks done, lock fell %.0f, lol %.0f", done, fell, lol));
    }
    lock_line(name, s, c.n_edges);
}

// ---------------------------------------------------------------------------
void case_reset_search() {
    const long at = 153, len = 5;
    CaseSpec c;
    c.again_k = at;
    c.again_n = len;
    std::printf("  f_ref 500 MHz, rst_n low again for %ld edges from edge %ld, %ld clk125 edges\n", len, at, c.n_edges);
    const CaseResult r = run_case(c);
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
    const bool second = s.release_k == at + len;
    check(second && s.lock_k >= 0, "reset_search: locks after the second release",
          s.lock_k >= 0 ? fmt("lock at edge %.0f, band %.0f", s.lock_k, s.lock_band) : "no lock in the run");
    check(s.lock_k >= 0 && s.lock_us() <= 4.0, "reset_search: lock within 4.0 us of the second release",
          s.lock_k >= 0 ? fmt("%.3f us", s.lock_us()) : "no lock");
    if (s.lock_k >= 0) {
        const double eps = mean_err_after(r, s.lock_k, 100);
        check(std::fabs(eps) < 20e-6, "reset_search: lock on a locked loop (20 ppm over 100 edges)", fmt("%+.4g ppm", eps * 1e6));
    } else {
        check(false, "reset_search: lock on a locked loop (20 ppm over 100 edges)", "no lock");
    }
    lock_line("reset_search, from the second release", s, c.n_edges);
}

// ---------------------------------------------------------------------------
// Loss of lock by a step of every band's table after the first lock check.
void case_lol_step(const std::string& name, double df, int mode = 0, long n_edges = 6000, double relock_max_us = 8.0) {
    CaseSpec c;
    c.n_edges = n_edges;
    c.step_df = df;
    c.step_mode = mode;
    c.step_after_checks = 1;
    if (mode == 2)
        std::printf("  f_ref 500 MHz; after the first lock check every band's table steps so that the locked band's nearer end "
                    "lies %.0f MHz beyond the target; %ld edges\n", df / 1e6, c.n_edges);
    else
        std::printf("  f_ref 500 MHz; every band's table steps by %+.0f MHz after the first lock check; %ld edges\n", df / 1e6,
                    c.n_edges);
    const CaseResult r = run_case(c);
    print_trace(r);
    std::printf("  step %+.1f MHz after edge %ld\n", r.step_df / 1e6, r.step_k);
    const RunSummary& s = r.s;
    check(s.lock_k >= 0 && r.step_k > s.lock_k, name + ": locked before the step", r.step_k >= 0 ? fmt("step after edge %.0f", r.step_k) : "no step made");
    if (r.step_k < 0) return;
    long lol_k = -1, relock_k = -1;
    for (const ClosedEdge& e : r.edges) {
        if (e.k <= r.step_k) continue;
        if (lol_k < 0 && e.out.lol) lol_k = e.k;
        if (lol_k >= 0 && relock_k < 0 && e.out.lock && !r.edges[static_cast<size_t>(e.k - 1)].out.lock) relock_k = e.k;
    }
    const double lol_us = lol_k >= 0 ? (r.edges[static_cast<size_t>(lol_k)].t - r.step_t) * 1e6 : -1;
    check(lol_k >= 0, name + ": lol set after the step", lol_k >= 0 ? fmt("lol at edge %.0f, %.3f us after the step", lol_k, lol_us) : "no lol");
    const double relock_us = (lol_k >= 0 && relock_k >= 0) ? (r.edges[static_cast<size_t>(relock_k)].t - r.edges[static_cast<size_t>(lol_k)].t) * 1e6 : -1;
    check(relock_k >= 0 && relock_us <= relock_max_us, name + fmt(": lock again within %.0f us of lol", relock_max_us),
          relock_k >= 0 ? fmt("lock at edge %.0f, band %.0f, %.3f us after lol", relock_k, r.edges[static_cast<size_t>(relock_k)].out.band, relock_us)
                        : "no new lock");
    if (relock_k >= 0 && relock_k + 100 < static_cast<long>(r.edges.size())) {
        const double eps = mean_err_after(r, relock_k, 100);
        check(std::fabs(eps) < 20e-6, name + ": the new lock on a locked loop (20 ppm over 100 edges)", fmt("%+.4g ppm", eps * 1e6));
    } else {
        check(false, name + ": the new lock on a locked loop (20 ppm over 100 edges)", "no new lock, or too late in the run");
    }
    const double eps_end = mean_frequency_error(r.edges, r.p, 250);
    check(r.edges.back().out.lock && r.edges.back().out.lol && std::fabs(eps_end) < 20e-6,
          name + ": locked at the end (lol kept, sticky), 20 ppm over the last 250 edges", fmt("%+.4g ppm", eps_end * 1e6));
    char line[160];
    std::snprintf(line, sizeof line, "lol_us[%s%s] = %.3f (step to lol), relock_us = %.3f (lol to lock)", g_tag.c_str(), name.c_str(), lol_us, relock_us);
    g_lock_lines.push_back(line);
    std::printf("  %s\n", line);
}

void case_small_step() {
    CaseSpec c;
    c.n_edges = 7000;
    c.step_df = 40e6;
    c.step_mode = 1;
    c.step_after_checks = 1;
    std::printf("  f_ref 500 MHz; every band's table steps by 40 MHz after the first lock check, in the sign that moves the "
                "locked vctl towards its band's middle; %ld edges\n", c.n_edges);
    const CaseResult r = run_case(c);
    print_trace(r);
    std::printf("  step %+.1f MHz after edge %ld\n", r.step_df / 1e6, r.step_k);
    check(r.s.lock_k >= 0 && r.step_k > r.s.lock_k, "small_step: locked before the step");
    if (r.step_k < 0) return;
    int done = 0;
    bool fell = false, lol = false;
    checks_after(r, r.step_k, done, fell, lol);
    const double eps_end = mean_frequency_error(r.edges, r.p, 250);
    check(done >= 3 && !fell && !lol && std::fabs(eps_end) < 20e-6,
          "small_step: the sub-sampling loop follows a 40 MHz step inside its band's reach: lock held, no lol over 3 or more checks after it",
          fmt("%.0f checks, lock fell %.0f, lol %.0f", done, fell, lol) + fmt(", %+.4g ppm at the end", eps_end * 1e6));
}

// ---------------------------------------------------------------------------
// The lock check on a locked loop at each divider phase, without the logic: the model starts in
// lock at 500 MHz (the band whose table reaches 16 GHz nearest its middle, vctl there, the
// crossing at the lock timing), ss_en on; after 100 edges the helper is woken (fll_en 1, hold 0,
// as in CWAIT). The helper's fb edges sit j oscillator cycles (62.5 ps each) from the crossing
// that the sampler locks, j = 0..31. Each phase's check window is judged as CCOUNT does.
// The band whose table reaches p's lock frequency with its control voltage nearest the middle of
// the table's range (-1 when none reaches it), and that voltage.
int band_nearest_middle(const Params& p, double& vl) {
    const double f0 = p.f_lock();
    int band = -1;
    double best = 1e99;
    for (const auto& [b, t] : p.vco_band) {
        if (f0 < t.y.front() || f0 > t.y.back()) continue;
        const double v = t.invert(f0, "band");
        const double mid = 0.5 * (t.x.front() + t.x.back());
        if (std::fabs(v - mid) < best) {
            best = std::fabs(v - mid);
            band = b;
            vl = v;
        }
    }
    return band;
}

void case_lock_check_phases() {
    const Params p = params_at(500e6);
    const double f0 = p.f_lock(), lt = p.sspd_lock_timing;
    double vl = 0;
    const int band = band_nearest_middle(p, vl);
    if (band < 0) throw ModelError("lock_check_phases: no band reaches 16 GHz");
    std::printf("  locked at band %d, vctl %.4f V; check window %ld decisions after %ld edges, walking when two kinds each > %ld\n", band,
                vl, kCheckWin, kCheckWait, kMixThr);
    const long k_wake = 100;
    int walking = 0;
    std::string nets;
    for (int j = 0; j < 32; ++j) {
        InitialState s0;
        s0.filter = FilterState{vl, vl};
        s0.phase = j + 1.0 - f0 * lt;
        s0.controls = Controls{band, true, false, false};
        Loop loop(p, s0);
        int nup = 0, ndn = 0, nno = 0;
        loop.on_clk125 = [&](Loop& l, const ClockEdge& e) {
            if (e.k == k_wake) l.controls().fll_en = true;
            if (e.k >= k_wake + kCheckWait && e.k < k_wake + kCheckWait + kCheckWin) {
                nup += e.dec_up && !e.dec_dn;
                ndn += e.dec_dn && !e.dec_up;
                nno += e.dec_up == e.dec_dn;
            }
        };
        const long n_edges = k_wake + kCheckWait + kCheckWin + 4;
        loop.run_until((4.0 * n_edges + 1) * p.t_ref());
        if (static_cast<long>(loop.clock_edges.size()) < n_edges) throw ModelError("lock_check_phases: run too short");
        if ((nup > kMixThr) + (ndn > kMixThr) + (nno > kMixThr) >= 2) ++walking;
        char b[64];
        std::snprintf(b, sizeof b, "%s%d:%d/%d/%d", j ? " " : "", j, nup, ndn, nno);
        nets += b;
    }
    std::printf("  j:up/dn/none %s\n", nets.c_str());
    check(walking == 0, "lock_check_phases: a locked loop never reads as a walking phase (two kinds of up, dn, none each seen in 192) at any divider phase",
          fmt("%.0f of 32 phases read walking", walking));
}

// ---------------------------------------------------------------------------
void case_unreachable(const std::string& name, double f_ref, int end_band, long n_edges, int force = -1) {
    double lo, hi;
    bank_span(params_at(500e6), lo, hi);
    CaseSpec c;
    c.f_ref = f_ref;
    c.n_edges = n_edges;
    if (force >= 0) {  // BAND = force, then CTRL: force_band with a restart
        c.writes.push_back(BusWrite{8, 1, force});
        c.writes.push_back(BusWrite{9, 0, 0x4f});
    }
    std::printf("  f_ref %.4g MHz (%.4g GHz; the bank spans %.4g to %.4g GHz)%s, %ld clk125 edges\n", f_ref / 1e6,
                32 * f_ref / 1e9, lo / 1e9, hi / 1e9, force >= 0 ? fmt(", band forced to %.0f", force).c_str() : "", n_edges);
    const CaseResult r = run_case(c);
    print_trace(r);
    const RunSummary& s = r.s;
    const ClosedEdge& e = r.edges.back();
    const bool failed = s.fail_k >= 0;
    check(failed, name + ": ends in cal_fail",
          failed ? fmt("cal_fail at edge %.0f, %.3f us from release", s.fail_k,
                       (r.edges[static_cast<size_t>(s.fail_k)].t - s.release_t) * 1e6) : "no cal_fail in the run");
    check(s.lock_k < 0, name + ": never locks");
    const LogicOutputs& o = e.out;
    const bool safe = o.cal_fail && (e.status & 15) == 13 && o.pd && o.hold && !o.fll_en && !o.ss_en && !o.lock;
    check(safe, name + ": the safe state at the end (FAIL: pd, hold, helper and pump off, lock 0)",
          fmt("state %.0f, pd %.0f hold %.0f fll_en %.0f", e.status & 15, o.pd, o.hold, o.fll_en) + fmt(" ss_en %.0f", o.ss_en));
    if (end_band >= 0)
        check(o.band == end_band, name + ": ended at the end band", fmt("band %.0f, expected %.0f", o.band, end_band));
    if (failed && safe && s.lock_k < 0) ++g_cal_fail_cases;
}


// Every case on g_base (the built-in parameters, or the file `file`).
void run_all(const std::string& file, std::vector<std::string>& not_run) {
    std::printf("# parameters: %s%s\n", g_file ? file.c_str() : "built-in (the core's test parameters, 16 linear bands)",
                g_wake ? "; every case with the silicon-like wake (fb_restart_random 1, seed 11, fb_start_delay 4 ns)" : "");
    double lo, hi;
    bank_span(g_base, lo, hi);
    const double above = hi * 1.03 / 32, below = lo * 0.97 / 32;

    struct Run {
        std::string name;
        std::function<void()> f;
    };
    std::vector<Run> runs;
    if (!g_file) runs.push_back({"tables", [] { case_tables(); }});
    runs.push_back({"bus", [] { case_bus(); }});
    for (double f : {500e6, 487.5e6, 512.5e6}) {
        CaseSpec c;
        c.f_ref = f;
        c.n_edges = 4500;
        const std::string n = fmt("cold_%g", f / 1e6);
        runs.push_back({n, [=] { case_cold(n, c, 2); }});
    }
    for (double f = 490e6; f <= 510.01e6; f += 2.5e6) {
        if (std::fabs(f - 500e6) < 1) continue;
        CaseSpec c;
        c.f_ref = f;
        c.n_edges = 1200;
        const std::string n = fmt("sweep_%g", f / 1e6);
        runs.push_back({n, [=] { case_cold(n, c, 0); }});
    }
    {
        CaseSpec c;
        c.n_edges = 4500;
        c.edit = [](Params& p) {
            p.fllcp_i_up *= 0.75;
            p.fllcp_i_dn *= 0.75;
            p.fllcp_dead_zone = 365e-12;
            p.retime_resolution = 150e-12;
            p.pfd_delay *= 1.2;
            p.pfd_reset_delay *= 1.2;
            p.pfd_min_pulse *= 1.2;
            // 2.39 uA/ps, clipped at +-26 uA beyond +-10.9 ps (the transistor table's clip, sspd.spice)
            p.sspd_current.x = {-31e-12, -10.88e-12, 10.88e-12, 31e-12};
            p.sspd_current.y = {-26e-6, -26e-6, 26e-6, 26e-6};
        };
        runs.push_back({"slowish_500", [=] { case_cold("slowish_500", c, 2); }});
        CaseSpec d = c;
        d.edit = [](Params& p) {
            p.fllcp_i_up *= 1.25;
            p.fllcp_i_dn *= 1.25;
            p.fllcp_dead_zone = 185e-12;
            p.retime_resolution = 70e-12;
            p.pfd_delay *= 0.8;
            p.pfd_reset_delay *= 0.8;
            p.pfd_min_pulse *= 0.8;
            for (double& y : p.sspd_current.y) y *= 1.3;
        };
        runs.push_back({"fastish_500", [=] { case_cold("fastish_500", d, 2); }});
    }
    runs.push_back({"reset_search", [] { case_reset_search(); }});
    {
        CaseSpec c;
        c.n_edges = 10000;
        runs.push_back({"lock_hold", [=] { case_cold("lock_hold", c, 6); }});
    }
    runs.push_back({"lol_step_down", [] { case_lol_step("lol_step_down", -400e6); }});
    runs.push_back({"lol_step_up", [] { case_lol_step("lol_step_up", 400e6); }});
    runs.push_back({"small_step", [] { case_small_step(); }});
    // the locked band's nearer end 10 MHz (625 ppm) beyond the target: the smallest loss of lock
    // the case asks the check to see, over 80 us (about nine checks)
    runs.push_back({"lol_residual", [] { case_lol_step("lol_residual", 10e6, 2, 11000, 80.0); }});
    runs.push_back({"lock_check_phases", [] { case_lock_check_phases(); }});
    runs.push_back({"above_bank", [=] { case_unreachable("above_bank", above, 0, 1500); }});
    runs.push_back({"below_bank", [=] { case_unreachable("below_bank", below, 15, 1500); }});
    {
        // built-in: band 8 (16 GHz at 0.705 V); a file: its band that reaches 16 GHz nearest the
        // middle of its control range
        double vf = 0.705;
        const int fb = g_file ? band_nearest_middle(params_at(500e6), vf) : 8;
        const std::string n = fb >= 0 ? fmt("force_%.0f", fb) : "force_band";
        runs.push_back({n, [=] {
            if (fb < 0) throw ModelError("no band of the file reaches 16 GHz");
            CaseSpec c;
            c.n_edges = 4500;
            c.writes.push_back(BusWrite{8, 1, fb});  // BAND = fb, then CTRL: force_band with a restart
            c.writes.push_back(BusWrite{9, 0, 0x4f});
            std::printf("  band forced to %d (no search; it reaches 16 GHz at %.3f V)\n", fb, vf);
            case_cold(n, c, 2);
        }});
    }
    for (double f : {498.3e6, 498.6e6, 498.9e6}) {
        CaseSpec c;
        c.f_ref = f;
        c.n_edges = 4500;
        const std::string n = fmt("edge_%g", f / 1e6);
        runs.push_back({n, [=] { case_cold(n, c, 2); }});
    }
    // the helper's divider chain restarting in a drawn state at every wake, its first fb edges
    // 4 ns late (loop.hpp, E10), as hdiv4 and tspc4 do in silicon
    auto wake = [](Params& p) {
        p.fb_restart_random = 1;
        p.fb_restart_seed = 11;
        p.fb_start_delay = 4e-9;
    };
    for (double f : {500e6, 487.5e6, 512.5e6}) {
        CaseSpec c;
        c.f_ref = f;
        c.n_edges = 4500;
        c.edit = wake;
        const std::string n = fmt("wake_cold_%g", f / 1e6);
        runs.push_back({n, [=] { case_cold(n, c, 2); }});
    }
    {
        CaseSpec c;
        c.n_edges = 10000;
        c.edit = wake;
        runs.push_back({"wake_lock_hold", [=] { case_cold("wake_lock_hold", c, 6); }});
    }
    runs.push_back({"force_unreach", [] { case_unreachable("force_unreach", 500e6, -1, 4000, 0); }});

    for (const Run& r : runs) {
        std::printf("case %s%s\n", g_tag.c_str(), r.name.c_str());
        const int f0 = g_fail;
        try {
            r.f();
        } catch (const std::exception& e) {
            ++g_not_run;
            not_run.push_back(g_tag + r.name);
            std::printf("NOT RUN  %s%s: %s\n", g_tag.c_str(), r.name.c_str(), e.what());
            continue;
        }
        std::printf("case %s%s: %s\n", g_tag.c_str(), r.name.c_str(), g_fail == f0 ? "all checks passed" : fmt("%.0f checks failed", g_fail - f0).c_str());
    }
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (!args.empty() && args.front() == "--wake") {
        g_wake = true;
        args.erase(args.begin());
    }
    for (const std::string& a : args)
        if (a.rfind("--", 0) == 0) {
            std::fprintf(stderr, "usage: logic_bench [--wake] [PARAMS...]\n");
            return 1;
        }
    // every file is read before any case runs
    std::vector<Params> bases;
    try {
        for (const std::string& file : args) {
            bases.push_back(read_params(file));
            if (bases.back().vco_band.size() != 16) throw ModelError(file + ": the bench needs 16 band tables");
        }
    } catch (const std::exception& e) {
        std::fprintf(stderr, "error: %s\n", e.what());
        return 1;
    }
    std::vector<std::string> not_run, per_file;
    if (args.empty()) {
        g_base = builtin_params();
        run_all("", not_run);
    }
    for (size_t i = 0; i < args.size(); ++i) {
        g_base = bases[i];
        g_file = true;
        g_tag = args.size() > 1 ? args[i] + ": " : "";
        const int f0 = g_fail, c0 = g_cal_fail_cases, n0 = g_not_run;
        run_all(args[i], not_run);
        per_file.push_back("# " + args[i] + fmt(": failures = %.0f, cal_fail_cases = %.0f, cases_not_run = %.0f", g_fail - f0, g_cal_fail_cases - c0, g_not_run - n0));
    }
    g_tag.clear();
    std::printf("\n");
    for (const std::string& l : g_lock_lines) std::printf("%s\n", l.c_str());
    for (const std::string& m : g_misses) std::printf("miss: %s\n", m.c_str());
    for (const std::string& n : not_run) std::printf("not run: %s\n", n.c_str());
    if (per_file.size() > 1)
        for (const std::string& l : per_file) std::printf("%s\n", l.c_str());
    std::printf("%d passed, %d failed\n", g_pass, g_fail);
    std::printf("failures = %d\n", g_fail);
    std::printf("cal_fail_cases = %d\n", g_cal_fail_cases);
    std::printf("cases_not_run = %d\n", g_not_run);
    return g_not_run == 0 ? 0 : 2;
}
