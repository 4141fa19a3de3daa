// Tests of the loop model's lock detector read, frequency counter, helper wake, fllcp's enable,
// the pfd's ref-side release and the reference ramp (src/model/loop.hpp: L1-L3, E5, E6, E10,
// E11, K4, R1) against known answers, and of the lockdet entries of the parameter file. Prints
// each check and "N passed, M failed"; exits non-zero on a failure (a check that cannot run, for
// an exception, counts as failed).
//
// The oscillator runs on a flat band table (the same frequency at every vctl), so that the pumps
// cannot move it: its frequency, and so the sampler's timing error and the counter's count, are
// known in closed form.
#include "model/error.hpp"
#include "model/loop.hpp"
#include "model/params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace sspll::model;

namespace {

int g_pass = 0, g_fail = 0;

void check(bool ok, const std::string& name, const std::string& detail = "") {
    (ok ? g_pass : g_fail)++;
    std::printf("%s  %s%s%s\n", ok ? "PASS" : "FAIL", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
}

std::string fmt(const char* f, double a = 0, double b = 0, double c = 0, double d = 0) {
    char buf[256];
    std::snprintf(buf, sizeof buf, f, a, b, c, d);
    return buf;
}

// The core's test parameters (the typ figures of the circuits' headers, as the model's other
// tests take them), the lockdet entries at their placeholders (-4 / +4 ps, +27.25 / +35.25 ps,
// latency 2), a linear detector table with its null at 0, and one flat band at `f_osc`.
// `extra` lines are appended; `edit` may replace or drop (return "") any entry's line.
std::string text(double f_osc, const std::string& extra = "",
                 const std::function<std::string(const std::string&, const std::string&)>& edit = nullptr) {
    const char* lines[][2] = {
        {"f_ref", "500e6"}, {"sspd_lock_timing", "50.5e-12"}, {"sspd_t_sample", "160e-12"},
        {"sspd_td", "153e-12"}, {"sspd_tp", "418e-12"}, {"ksens_f", "1.6e9"}, {"lpf_c1", "8.99e-12"},
        {"lpf_c2", "0.372e-12"}, {"div_ratio", "32"}, {"div_delay", "0"}, {"pfd_div", "4"},
        {"pfd_first_edge", "1"}, {"pfd_delay", "563e-12"}, {"pfd_reset_delay", "121e-12"},
        {"pfd_min_pulse", "434e-12"}, {"fllcp_i_up", "32.4e-6"}, {"fllcp_i_dn", "33.5e-6"},
        {"fllcp_dead_zone", "261e-12"}, {"hold_v_mid", "0.595"}, {"hold_r", "906"}, {"refdiv_phase", "0"},
        {"refdiv_delay", "406e-12"}, {"retime_capture_delay", "136e-12"}, {"retime_resolution", "100e-12"},
        {"retime_setup", "50e-12"}, {"retime_clk_to_q", "167e-12"},
        {"ld_win_lo_ps", "-4"}, {"ld_win_hi_ps", "4"}, {"ld_win2_lo_ps", "27.25"}, {"ld_win2_hi_ps", "35.25"},
        {"ld_latency", "2"},
        // a placeholder: the typ t_rel of the pfd's header (until the parameter files are regenerated)
        {"pfd_release_delay", "1.50e-9"},
    };
    std::ostringstream o;
    o.precision(15);
    for (auto& l : lines) {
        std::string line = std::string(l[0]) + " = " + l[1];
        if (edit) line = edit(l[0], line);
        if (!line.empty()) o << line << "\n";
    }
    o << extra << "\n";
    o << "table sspd_current\n  -31e-12 -105.71e-6\n  31e-12 105.71e-6\nend\n";
    // R1 by gain code: 2206 ohm (lpf.spice's former typ R1) at the reset code 3, (1000 + 90 code) / 1270 of it
    o << "table lpf_r1_code\n  0 1737.0\n  1 1893.3\n  2 2049.7\n  3 2206.0\n  4 2362.3\n  5 2518.7\n  6 2675.0\n  7 2831.3\nend\n";
    o << "table vco_band_7\n  0.0 " << f_osc << "\n  1.2 " << f_osc << "\nend\n";
    return o.str();
}

Params parse(const std::string& t) {
    std::istringstream in(t);
    return parse_params(in, "<test>");
}

bool fails(const std::string& t, std::string& msg) {
    try {
        parse(t);
    } catch (const ModelError& e) {
        msg = e.what();
        return true;
    }
    msg = "parsed without error";
    return false;
}

InitialState start(double phase, Controls c) {
    InitialState s0;
    s0.filter = FilterState{0.6, 0.6};
    s0.phase = phase;
    s0.t_ref0 = 0;
    s0.controls = c;
    return s0;
}

Controls ctl(bool ss_en, bool fll_en, bool hold, bool fcp_en) {
    Controls c;
    c.band = 7;
    c.ss_en = ss_en;
    c.fll_en = fll_en;
    c.hold = hold;
    c.fcp_en = fcp_en;
    return c;
}

// ---------------------------------------------------------------------------
// (E11), (K4): one gate of `w` clk125 cycles. The helper is on from t = 0 (its chain on the
// t = 0 grid unless `extra` says otherwise), cnt_clr at edge 10, cnt_en from edge 12 to edge
// 12 + w; returns the count the pins show at edge 12 + w + 3 (and at every edge in `shown`).
int gate_count(double f_osc, long w, double phase, const std::string& extra = "", std::vector<int>* shown = nullptr,
               long k_on = 12, std::vector<int>* state = nullptr, std::vector<bool>* is_static = nullptr) {
    const Params p = parse(text(f_osc, extra));
    Loop loop(p, start(phase, ctl(false, true, true, false)));
    int out = -1;
    loop.on_clk125 = [&](Loop& l, const ClockEdge& e) {
        if (shown) shown->push_back(e.cnt);
        if (state) state->push_back(l.count());
        if (is_static) is_static->push_back(e.cnt_static);
        if (e.k == k_on - 2) l.controls().cnt_clr = true;
        if (e.k == k_on - 1) l.controls().cnt_clr = false;
        if (e.k == k_on) l.controls().cnt_en = true;
        if (e.k == k_on + w) l.controls().cnt_en = false;
        if (e.k == k_on + w + 3) out = e.cnt;
    };
    loop.run_until((k_on + w + 6) * 8e-9);
    return out;
}

void test_count() {
    // 1 % fast: 1.01 GHz over 48 x 8 ns = 387.84 edges: b - a is 387 or 388 (E11), never 384
    const double f_fast = 16e9 * 1.01;
    const double exact = 1.01e9 * 48 * 8e-9;
    std::vector<int> counts;
    double mean = 0;
    const int n_ph = 25;
    for (int i = 0; i < n_ph; ++i) {
        const int c = gate_count(f_fast, 48, 16.0 * i / n_ph);
        counts.push_back(c);
        mean += c / static_cast<double>(n_ph);
    }
    const int cmin = *std::min_element(counts.begin(), counts.end());
    const int cmax = *std::max_element(counts.begin(), counts.end());
    check(std::fabs(counts.front() - 388) <= 1 && std::fabs(cmin - exact) <= 1 && std::fabs(cmax - exact) <= 1,
          "fcount: f_osc 1 % fast over a gate of 48 clk125 cycles counts 388 +- 1 (f_osc / 16 = 1.01 GHz)",
          fmt("%.0f at phase 0; %.0f to %.0f over %.0f start phases", counts.front(), cmin, cmax, n_ph));
    // the mean over start phases spread over one 1 GHz cycle is the exact count: an edge counted
    // twice or lost at either end of the gate moves it by 1
    check(std::fabs(mean - exact) < 0.1, "fcount: the count's mean over 25 start phases is f_osc / 16 x the gate",
          fmt("mean %.3f against %.3f", mean, exact));
    // at lock, f_osc = 32 f_ref: exactly 8 W
    const int c0 = gate_count(16e9, 48, 0.3);
    check(c0 == 384, "fcount: at lock a gate of W = 48 cycles counts 8 W = 384", fmt("%.0f", c0));
    // 1 % slow: 380.16
    const int cs = gate_count(16e9 * 0.99, 48, 0.3);
    check(std::fabs(cs - 0.99e9 * 384e-9) <= 1, "fcount: f_osc 1 % slow counts 380 +- 1", fmt("%.0f", cs));
    // a gate of 140 cycles at 1 % fast: 1131.52, shown modulo 1024: 107.52
    const int cw = gate_count(f_fast, 140, 0.3);
    check(std::fabs(cw - (1.01e9 * 140 * 8e-9 - 1024)) <= 1, "fcount: the count wraps at 1024 (1131.5 shows as 107.5 +- 1)",
          fmt("%.0f", cw));
    // the synchroniser's length does not change the count (both ends move alike)
    const int c3 = gate_count(16e9, 48, 0.3, "fcount_sync_edges = 3");
    check(c3 == 384, "fcount: a synchroniser of 3 edges still counts 8 W at lock", fmt("%.0f", c3));
    // settle (K4): the gate's fall at the pins comes at edge 12 + 48; the pins are static from
    // fcount_settle after it. The default (6 ns, the header's stated figure): the next edge, 8 ns
    // later, shows the final count; with 10 ns that edge shows the unsettled value (every bit of
    // the count inverted) and the edge after it the final count
    std::vector<int> s10, s6, n6;
    std::vector<bool> st10, st6;
    const int f10 = gate_count(16e9, 48, 0.3, "fcount_settle = 10e-9", &s10, 12, nullptr, &st10);
    const int f6 = gate_count(16e9, 48, 0.3, "", &s6, 12, &n6, &st6);
    const long kf = 12 + 48;
    const bool sz = s10.size() > kf + 3 && s6.size() > kf + 3;
    check(sz && f10 == 384 && f6 == 384 && !st10[kf + 1] && s10[kf + 1] == (~384 & 1023) && st10[kf + 2] &&
              s10[kf + 2] == 384 && st6[kf + 1] && s6[kf + 1] == 384,
          "fcount (K4): the pins static fcount_settle after the gate's fall (6 ns: the next edge; 10 ns: one edge later, "
          "the edge between unsettled)",
          sz ? fmt("10 ns: %.0f then %.0f; 6 ns: %.0f (of 384)", s10[kf + 1], s10[kf + 2], s6[kf + 1]) : "too few edges");
    // counting while the gate is open: at edge 12 + 20 the counter holds between 8 x 20 - 2 sync
    // edges and 8 x 20; the pins are not static (they show its bits inverted)
    check(n6.size() > 32 && n6[32] >= 157 && n6[32] <= 160 && !st6[32] && s6[32] == (~n6[32] & 1023),
          "fcount: while open the count grows 8 a cycle, the pins not static",
          n6.size() > 32 ? fmt("%.0f at 20 cycles, pins %.0f", n6[32], s6[32]) : "too few edges");
    // cnt_clr: the pins show 0 from the edge after it rose
    {
        const Params p = parse(text(16e9));
        Loop loop(p, start(0.3, ctl(false, true, true, false)));
        int before = -1, after = -1;
        loop.on_clk125 = [&](Loop& l, const ClockEdge& e) {
            if (e.k == 5) l.controls().cnt_en = true;
            if (e.k == 25) l.controls().cnt_en = false;
            if (e.k == 29) {
                before = e.cnt;
                l.controls().cnt_clr = true;
            }
            if (e.k == 30) after = e.cnt;
        };
        loop.run_until(32 * 8e-9);
        check(before == 160 && after == 0, "fcount: cnt_clr = 1 clears the count at once", fmt("%.0f then %.0f", before, after));
    }
    // fll_en = 0: no 1 GHz, no count
    {
        const Params p = parse(text(16e9));
        Loop loop(p, start(0.3, ctl(false, false, true, false)));
        int c = -1;
        loop.on_clk125 = [&](Loop& l, const ClockEdge& e) {
            if (e.k == 5) l.controls().cnt_en = true;
            if (e.k == 25) l.controls().cnt_en = false;
            if (e.k == 29) c = e.cnt;
        };
        loop.run_until(32 * 8e-9);
        check(c == 0, "fcount: with fll_en = 0 the prescaler is off: count 0", fmt("%.0f", c));
    }
}

// ---------------------------------------------------------------------------
// (L2) the window read at known timing errors, T = 62.5 ps.
void test_window_read() {
    const Params p = parse(text(16e9));
    const double T = 62.5e-12;
    struct Case {
        double e_ps;
        int want;
    };
    const Case cases[] = {
        {0, 0}, {3.9, 0}, {-3.9, 0}, {4.1, 1}, {-4.1, -1}, {15, 1}, {-15, -1},     // the lock window
        {27.0, 1}, {27.5, 0}, {31.0, 0}, {-31.0, 0}, {-27.5, 0}, {-27.0, -1},      // the opposite one
        {35.0 - 62.5, 0}, {35.5 - 62.5, -1}, {64.5, 0}, {-60.0, 0}, {67.5, 1},     // wrapped
    };
    std::string bad;
    for (const Case& c : cases) {
        const int r = Loop::lockdet_read(p, c.e_ps * 1e-12, T);
        if (r != c.want) bad += fmt(" %.2f ps: %.0f (want %.0f);", c.e_ps, r, c.want);
    }
    check(bad.empty(), "lockdet (L2): in-window at -4..+4 ps and +27.25..+35.25 ps, ld_hi above, ld_lo below, wrapped",
          bad.empty() ? fmt("%.0f timing errors", sizeof cases / sizeof cases[0]) : bad);
    // an asymmetric window: a swap of lo and hi would fail
    const Params q = parse(text(16e9, "", [](const std::string& n, const std::string& l) {
        if (n == "ld_win_lo_ps") return std::string("ld_win_lo_ps = -2");
        if (n == "ld_win_hi_ps") return std::string("ld_win_hi_ps = 5");
        return l;
    }));
    const int a = Loop::lockdet_read(q, 4.5e-12, T), b = Loop::lockdet_read(q, -3e-12, T), c = Loop::lockdet_read(q, -1.5e-12, T);
    check(a == 0 && b == -1 && c == 0, "lockdet (L2): an asymmetric window -2 .. +5 ps reads +4.5 ps in, -3 ps low",
          fmt("%.0f, %.0f, %.0f", a, b, c));
}

// (L1)-(L3) through the loop: the oscillator at `f_osc` with its first crossing e0 after the lock
// timing; returns the clock edges and samples.
void run_read(double f_osc, double e0, long edges, std::vector<ClockEdge>& ce, std::vector<SampleRecord>& sr,
              const std::string& extra = "", bool ss_en = true, long ss_on_k = -1) {
    const Params p = parse(text(f_osc, extra));
    const double f0 = f_osc;
    Loop loop(p, start(1.0 - f0 * (p.sspd_lock_timing + e0), ctl(ss_en, false, true, false)));
    loop.on_clk125 = [&](Loop& l, const ClockEdge& e) {
        if (e.k == ss_on_k) l.controls().ss_en = true;
    };
    loop.run_until(edges * 8e-9 + 1e-9);
    ce = loop.clock_edges;
    sr = loop.samples;
}

void test_loop_read() {
    struct Case {
        double e_ps;
        int want;  // 0 in, 1 hi, -1 lo
    };
    const Case cases[] = {{3, 0}, {-3, 0}, {6, 1}, {-6, -1}, {20, 1}, {-20, -1}, {30, 0}, {-30, 0}, {26, 1}, {-26, -1}};
    std::string bad;
    for (const Case& c : cases) {
        std::vector<ClockEdge> ce;
        std::vector<SampleRecord> sr;
        run_read(16e9, c.e_ps * 1e-12, 12, ce, sr);
        const ClockEdge& e = ce.back();
        const int got = e.ld_hi && e.ld_lo ? 9 : e.ld_hi ? 1 : e.ld_lo ? -1 : 0;
        if (got != c.want || std::fabs(e.ld_error - c.e_ps * 1e-12) > 1e-15)
            bad += fmt(" %.0f ps: %.0f (want %.0f), e_l %.4f ps;", c.e_ps, got, c.want, e.ld_error * 1e12);
    }
    check(bad.empty(), "lockdet (L1-L3): a locked oscillator at known timing errors reads in / high / low at the pins", bad);
    // the pump's null from the table: a table crossing zero at +1 ps
    std::string t = text(16e9);
    const std::string from = "table sspd_current\n  -31e-12 -105.71e-6\n  31e-12 105.71e-6\nend\n";
    t.replace(t.find(from), from.size(), "table sspd_current\n  -29e-12 -1e-4\n  31e-12 1e-4\nend\n");
    const Params q = parse(t);
    Loop lq(q, start(0.0, ctl(false, false, true, false)));
    check(std::fabs(lq.pump_null() - 1e-12) < 1e-18, "lockdet (L1): the pump's null is the table's rising zero crossing",
          fmt("%.6f ps", lq.pump_null() * 1e12));
    // a walking loop: 20 ppm fast walks 2 ns x 20e-6 / 1.00002 = 40 fs a reference edge; from
    // +4.5 ps the 8 ps window holds 8 / 0.04 = 200 reads (+-1)
    std::vector<ClockEdge> ce;
    std::vector<SampleRecord> sr;
    run_read(16e9 * (1 + 20e-6), 4.5e-12, 100, ce, sr);
    long in = 0, first_lo = -1;
    for (const SampleRecord& r : sr) {
        if (!r.ld_hi && !r.ld_lo) ++in;
        if (first_lo < 0 && r.ld_lo) first_lo = r.n;
    }
    const double walk = 2e-9 * 20e-6 / (1 + 20e-6);
    check(std::fabs(in - 8e-12 / walk) <= 1.5, "lockdet: a loop 20 ppm off walks through the 8 ps window in 200 reads",
          fmt("%.0f reads in-window, the first low at reference edge %.0f", in, first_lo));
}

// (L3) the latency: the pins at the clk125 edge after reference edge n show the read of n - L
void test_latency() {
    for (int L : {0, 2, 5}) {
        // walking 200 ppm: every read differs in e_l, so the edge it came from is known by its value
        const std::string lat = "ld_latency = " + std::to_string(L);
        const Params p = parse(text(16e9 * (1 + 200e-6), "", [&](const std::string& n, const std::string& l) {
            return n == "ld_latency" ? lat : l;
        }));
        Loop loop(p, start(1.0 - 16e9 * (1 + 200e-6) * (p.sspd_lock_timing + 5e-12), ctl(true, false, true, false)));
        loop.run_until(40 * 8e-9 + 1e-9);
        std::map<long, const SampleRecord*> by_n;
        for (const SampleRecord& r : loop.samples) by_n[r.n] = &r;
        long good = 0, bad = 0, none = 0;
        for (const ClockEdge& e : loop.clock_edges) {
            const long n_follow = 4 * e.k + p.refdiv_phase;
            const long want = n_follow - L;
            if (want < 0) {
                none += (e.ld_hi && e.ld_lo && e.ld_n < 0) ? 1 : 0;
                continue;
            }
            if (want < 3) {  // fewer than four reads before it: no read
                none += (e.ld_hi && e.ld_lo && e.ld_n < 0) ? 1 : 0;
                continue;
            }
            // the OR over the reads of want - 3 .. want
            bool hi = false, lo = false, all = true;
            for (long m = want - 3; m <= want; ++m) {
                const auto im = by_n.find(m);
                if (im == by_n.end()) { all = false; break; }
                hi = hi || im->second->ld_hi;
                lo = lo || im->second->ld_lo;
            }
            const auto it = by_n.find(want);
            if (all && it != by_n.end() && e.ld_n == want && e.ld_error == it->second->ld_error && e.ld_hi == hi &&
                e.ld_lo == lo)
                ++good;
            else
                ++bad;
        }
        check(bad == 0 && good >= 38, "lockdet (L3): the clk125 edge after reference edge n shows the OR of the reads of n - ld_latency - 3 .. n - ld_latency, ld_latency " + std::to_string(L),
              fmt("%.0f right, %.0f wrong, %.0f edges before any read as no read", good, bad, none));
    }
}

// (L3) the four-edge OR against the alias at 1 / 256: an oscillator 3906 ppm fast (32 f_ref x
// (1 + 1 / 256)) walks its sampled timing 4 x 2 ns x (1/256) / (1 + 1/256) = T / 2 a clk125 cycle:
// every fourth reference edge's read lands in the one window or the other (a read of one edge a
// clk125 cycle would be in-window at every edge), the three between are out, so the OR reads out
// at every edge. A static timing (32 f_ref, at 0 and +3 ps) reads in at every edge.
void test_alias() {
    std::vector<ClockEdge> ce;
    std::vector<SampleRecord> sr;
    // the first crossing 2 walks late, so that the edges 4 k + 2 (those a one-edge read at latency
    // 2 would show) sit at 0, -T/2, -T, ...: in the one window or the other
    run_read(16e9 * (1 + 1.0 / 256), 2 * 2e-9 / 257, 60, ce, sr);
    long out = 0, in = 0, none = 0, every4_in = 0, every4 = 0;
    for (const ClockEdge& e : ce) {
        if (e.ld_n < 0) { ++none; continue; }
        if (e.ld_hi || e.ld_lo) ++out; else ++in;
    }
    for (const SampleRecord& r : sr)
        if (r.n % 4 == 2) {  // the edges a one-edge read at latency 2 would show
            ++every4;
            every4_in += (!r.ld_hi && !r.ld_lo) ? 1 : 0;
        }
    check(in == 0 && out >= 55 && every4_in == every4 && every4 >= 55,
          "lockdet (L3): a walk of half a period a clk125 cycle (3906 ppm) reads out of window at every edge",
          fmt("%.0f out, %.0f in, %.0f no read;", out, in, none) +
              fmt(" one edge a cycle alone: %.0f of %.0f in-window", every4_in, every4));
    std::string bad;
    for (double e0 : {0.0, 3e-12}) {
        run_read(16e9, e0, 60, ce, sr);
        long in_s = 0, out_s = 0;
        for (const ClockEdge& e : ce)
            if (e.ld_n >= 0) (e.ld_hi || e.ld_lo ? out_s : in_s)++;
        if (out_s != 0 || in_s < 55) bad += fmt(" %.0f ps: %.0f in, %.0f out;", e0 * 1e12, in_s, out_s);
    }
    check(bad.empty(), "lockdet (L3): a static timing (0 and +3 ps) reads in-window at every edge", bad);
}

// ss_en = 0: both 1; after ss_en rises, both 1 until a read of an edge with ss_en = 1 shows
void test_no_read() {
    std::vector<ClockEdge> ce;
    std::vector<SampleRecord> sr;
    run_read(16e9, 0.0, 30, ce, sr, "", false);
    bool all = !ce.empty();
    for (const ClockEdge& e : ce) all = all && e.ld_hi && e.ld_lo && e.ld_n < 0;
    check(all && sr.empty(), "lockdet: ss_en = 0 reads ld_hi = ld_lo = 1 at every edge", fmt("%.0f edges", ce.size()));
    run_read(16e9, 0.0, 30, ce, sr, "", false, 10);
    // ss_en rises at edge 10 (after reference edge 40): edges 41 on are read; edge 11 follows
    // reference edge 44 and would show 39..42, of which 39 and 40 have no read: no read; edge 12
    // follows 48 and shows 43..46, all read: in-window (e = 0)
    bool ok = ce.size() > 13 && ce[10].ld_hi && ce[10].ld_lo && ce[11].ld_hi && ce[11].ld_lo && ce[11].ld_n < 0 &&
              !ce[12].ld_hi && !ce[12].ld_lo && ce[12].ld_n == 46;
    check(ok, "lockdet: after ss_en rises, in-window from the first edge whose four reads exist (latency 2)",
          ce.size() > 13 ? fmt("edge 11: %.0f%.0f, edge 12: %.0f%.0f", ce[11].ld_hi, ce[11].ld_lo, ce[12].ld_hi, ce[12].ld_lo) : "too few edges");
}

// ---------------------------------------------------------------------------
// (E10) the wake draw: 8 wakes of the helper (fll_en low 8 edges, high 8), start delay drawn over
// [0, 12] ns and the chain's state drawn
std::vector<WakeRecord> wakes(int seed, const std::string& more = "") {
    const Params p = parse(text(16e9, "fb_start_random = 1\nfb_start_delay_lo = 0\nfb_start_delay_hi = 12e-9\n"
                                      "fb_restart_random = 1\nfb_restart_seed = " + std::to_string(seed) + "\n" + more));
    Loop loop(p, start(0.3, ctl(false, false, true, false)));
    loop.on_clk125 = [&](Loop& l, const ClockEdge& e) {
        if (e.k >= 8 && e.k % 16 == 8) l.controls().fll_en = true;
        if (e.k >= 16 && e.k % 16 == 0) l.controls().fll_en = false;
    };
    loop.run_until(8 * 16 * 8e-9 + 20e-9);
    return loop.wakes;
}

bool same_wakes(const std::vector<WakeRecord>& a, const std::vector<WakeRecord>& b) {
    if (a.size() != b.size()) return false;
    for (size_t i = 0; i < a.size(); ++i)
        if (a[i].delay != b[i].delay || a[i].hdiv4 != b[i].hdiv4 || a[i].tspc4 != b[i].tspc4 || a[i].fcount != b[i].fcount)
            return false;
    return true;
}

void test_wake() {
    const auto a = wakes(11), b = wakes(11), c = wakes(12);
    bool in_range = a.size() == 8;
    std::vector<double> d;
    std::vector<int> st;
    for (const WakeRecord& w : a) {
        in_range = in_range && w.delay >= 0 && w.delay <= 12e-9 && w.hdiv4 >= 0 && w.hdiv4 <= 3 && w.tspc4 >= 0 &&
                   w.tspc4 <= 3 && w.fcount >= 0 && w.fcount <= 1;
        d.push_back(w.delay);
        st.push_back(w.hdiv4 + 4 * w.tspc4 + 16 * w.fcount);
    }
    std::sort(d.begin(), d.end());
    std::sort(st.begin(), st.end());
    const long nd = std::unique(d.begin(), d.end()) - d.begin();
    const long ns = std::unique(st.begin(), st.end()) - st.begin();
    check(in_range && nd == 8 && ns >= 3, "wake (E10a, E10b): 8 wakes draw delays in [0, 12] ns and chain states in range, several values",
          fmt("%.0f wakes, %.0f distinct delays, %.0f distinct states", a.size(), nd, ns));
    check(same_wakes(a, b), "wake (E10): the same seed draws the same delays and states");
    check(!same_wakes(a, c), "wake (E10): another seed draws others",
          a.empty() || c.empty() ? "" : fmt("first delay %.4f ns (seed 11), %.4f ns (seed 12)", a[0].delay * 1e9, c[0].delay * 1e9));
    // the drawn delay acts: a gate opened at the wake counts the 1 GHz edges from the chain's start
    // at lock (E11), 40 ns start delay against none: 40 +- 1 fewer
    auto wake_gate = [](const std::string& extra) {
        const Params p = parse(text(16e9, extra));
        Loop loop(p, start(0.3, ctl(false, false, true, false)));
        int c = -1;
        loop.on_clk125 = [&](Loop& l, const ClockEdge& e) {
            if (e.k == 10) {
                l.controls().fll_en = true;
                l.controls().cnt_en = true;
            }
            if (e.k == 40) l.controls().cnt_en = false;
            if (e.k == 44) c = e.cnt;
        };
        loop.run_until(46 * 8e-9);
        return c;
    };
    const int g0 = wake_gate("chain_set = 1"), g40 = wake_gate("chain_set = 1\nfb_start_delay = 40e-9");
    check(std::abs(g0 - g40 - 40) <= 1 && g0 >= 236 && g0 <= 240, "wake (E10a): a start delay of 40 ns counts 40 +- 1 fewer 1 GHz edges",
          fmt("%.0f without, %.0f with", g0, g40));
}

// (E10b), (E10c): the set chain state moves fb: hdiv4's state by 2 cycles (125 ps) a step, tspc4's
// first stage by Q = 8 cycles (500 ps); read from the first comparison's separation after a wake
// (pfd_ref_release 0, so that ref / 4 and fb / 4 pair off nearest)
void test_chain_state() {
    auto first_sep = [](const std::string& extra) {
        const Params p = parse(text(16e9, "pfd_ref_release = 0\nchain_set = 1\n" + extra, [](const std::string& n, const std::string& l) {
            if (n == "fllcp_i_up") return std::string("fllcp_i_up = 0");
            if (n == "fllcp_i_dn") return std::string("fllcp_i_dn = 0");
            return l;
        }));
        Loop loop(p, start(0.3, ctl(false, false, true, true)));
        loop.on_clk125 = [&](Loop& l, const ClockEdge& e) {
            if (e.k == 8) l.controls().fll_en = true;
        };
        loop.run_until(30 * 8e-9);
        return loop.comparisons.empty() ? 1.0 : loop.comparisons.front().sep;
    };
    const double s0 = first_sep(""), s1 = first_sep("chain_hdiv4_state = 1"), s3 = first_sep("chain_hdiv4_state = 3"),
                 sa = first_sep("chain_tspc4_state = 1");
    check(std::fabs((s0 - s1) - 125e-12) < 1e-15 && std::fabs((s0 - s3) - 375e-12) < 1e-15 && std::fabs((s0 - sa) - 500e-12) < 1e-15,
          "chain (E10c): hdiv4's state moves fb 125 ps a step later, tspc4's first stage 500 ps",
          fmt("separations %.2f, %.2f, %.2f, %.2f ps", s0 * 1e12, s1 * 1e12, s3 * 1e12, sa * 1e12));
}

// ---------------------------------------------------------------------------
// (E5) the ref-side release (pfd.spice, "First comparison"): fb on the t = 0 grid (edges at the
// multiples of 2 ns; fll_en rises at 64.7 ns, so t_f = 66 ns), the reference t0 + 2 ns k. With
// pfd_ref_release = 1 the ref divider counts the reference edges after t_f + pfd_release_delay and
// the first comparison pairs fb's 3rd edge (70 ns) with the 2nd counted one:
//   t0 = 0.3 ns, t_rel 1.5 ns: counted 68.3, 70.3: sep = t_up - t_dn = +0.3 ns;
//   t_rel 2.5 ns: counted 70.3, 72.3: +2.3 ns (a whole reference period later);
//   t_rel 2.3 ns -/+ 1 fs: the edge at 68.3 ns counted / not (strictly later): +0.3 / +2.3 ns;
//   t0 = 1.7 ns (fll_en then rises at 66.1 ns, t_f = 68 ns), t_rel 1.5 ns: counted 69.7, 71.7
//   against fb's 72 ns: -0.3 ns (ref first);
// with 0 both dividers leave reset at fll_en's rise: the 3rd edges, +0.3 ns.
void test_pfd_release() {
    auto first = [](int rel, double t_rel, double t0) {
        char buf[160];
        std::snprintf(buf, sizeof buf, "pfd_ref_release = %d", rel);
        const std::string r = buf;
        std::snprintf(buf, sizeof buf, "pfd_release_delay = %.17g", t_rel);
        const std::string d = buf;
        const Params p = parse(text(16e9, r, [&](const std::string& n, const std::string& l) {
            if (n == "fllcp_i_up") return std::string("fllcp_i_up = 0");
            if (n == "fllcp_i_dn") return std::string("fllcp_i_dn = 0");
            if (n == "pfd_first_edge") return std::string("pfd_first_edge = 3");
            if (n == "pfd_release_delay") return d;
            return l;
        }));
        InitialState s0 = start(0.0, ctl(false, false, true, true));
        s0.t_ref0 = t0;
        Loop loop(p, s0);
        loop.on_clk125 = [&](Loop& l, const ClockEdge& e) {
            if (e.k == 8) l.controls().fll_en = true;
        };
        loop.run_until(30 * 8e-9);
        return loop.comparisons.empty() ? 1.0 : loop.comparisons.front().sep;
    };
    const double a = first(1, 1.5e-9, 0.3e-9), b = first(1, 2.5e-9, 0.3e-9), c = first(1, 2.3e-9 - 1e-15, 0.3e-9),
                 d = first(1, 2.3e-9 + 1e-15, 0.3e-9), e = first(1, 1.5e-9, 1.7e-9), z = first(0, 1.5e-9, 0.3e-9);
    auto near = [](double x, double want) { return std::fabs(x - want) < 1e-14; };
    check(near(a, 0.3e-9) && near(b, 2.3e-9) && near(c, 0.3e-9) && near(d, 2.3e-9) && near(e, -0.3e-9) && near(z, 0.3e-9),
          "pfd (E5): fb's 3rd edge against the 2nd reference edge later than fb's first + t_rel (+0.3, +2.3, +0.3 / +2.3 "
          "at the boundary, -0.3 ns; +0.3 ns without the release)",
          fmt("%.1f, %.1f, %.1f / %.1f ps, ", a * 1e12, b * 1e12, c * 1e12, d * 1e12) + fmt("%.1f; %.1f ps", e * 1e12, z * 1e12));
    // the release delay is required with the rule in force, not without it
    std::string msg;
    const bool f1 = fails(text(16e9, "", [](const std::string& n, const std::string& l) {
        return n == "pfd_release_delay" ? std::string() : l;
    }), msg);
    check(f1 && msg.find("pfd_release_delay") != std::string::npos,
          "params: pfd_ref_release = 1 (the default) without pfd_release_delay fails to load", msg);
    std::string msg0;
    const bool f0 = fails(text(16e9, "pfd_ref_release = 0", [](const std::string& n, const std::string& l) {
        return n == "pfd_release_delay" ? std::string() : l;
    }), msg0);
    check(!f0, "params: pfd_ref_release = 0 loads without pfd_release_delay", msg0);
    std::string msgn;
    const bool fn = fails(text(16e9, "", [](const std::string& n, const std::string& l) {
        return n == "pfd_release_delay" ? std::string("pfd_release_delay = -1e-9") : l;
    }), msgn);
    check(fn && msgn.find("pfd_release_delay") != std::string::npos, "params: a negative pfd_release_delay fails to load", msgn);
}

// (E6) fcp_en: the oscillator 1 % slow, the helper on and hold 0: fllcp pumps up with fcp_en = 1,
// not at all with fcp_en = 0
void test_fcp_en() {
    auto dv = [](bool fcp) {
        const Params p = parse(text(16e9 * 0.99, "", [](const std::string& n, const std::string& l) {
            return n == "pfd_first_edge" ? std::string("pfd_first_edge = 3") : l;  // the circuit's pairing
        }));
        Loop loop(p, start(0.3, ctl(false, true, false, fcp)));
        loop.run_until(400e-9);
        return loop.filter().v - 0.6;
    };
    const double on = dv(true), off = dv(false);
    check(on > 0.05 && off == 0, "fllcp (E6): pumps only with fcp_en = 1 (oscillator 1 % slow: vctl rises)",
          fmt("vctl moved %+.4f V with fcp_en, %+.3g V without", on, off));
}

// ---------------------------------------------------------------------------
// (R1) a ramp from 500 to 500.5 MHz (1000 ppm) over [0.5, 10.5] us: every reference edge where
// theta(t) reaches an integer, theta = f0 t before the ramp, f0 t + (f1 - f0)(t - t0)^2 / (2 T)
// within it, and at the period 1 / f1 after it.
void test_ramp() {
    const Params p = parse(text(16e9));
    Loop loop(p, start(0.0, ctl(false, false, true, false)));
    const double f0 = 500e6, f1 = 500.5e6, t0 = 0.5e-6, t1 = 10.5e-6;
    loop.ramp_reference(t0, t1, f1);
    loop.run_until(12e-6);
    auto theta = [&](double t) {
        if (t <= t0) return f0 * t;
        const double tt = std::min(t, t1);
        double th = f0 * tt + 0.5 * (f1 - f0) / (t1 - t0) * (tt - t0) * (tt - t0);
        if (t > t1) th += f1 * (t - t1);
        return th;
    };
    double worst = 0;
    for (const ClockEdge& e : loop.clock_edges) {
        const double tn = e.t - p.refdiv_delay;
        const double n = 4.0 * e.k + p.refdiv_phase;
        worst = std::max(worst, std::fabs(theta(tn) - n));
    }
    check(loop.clock_edges.size() > 1400 && worst < 1e-6, "reference ramp (R1): every edge at theta(t) = n against the closed form",
          fmt("%.0f clk125 edges, worst |theta - n| = %.3g", loop.clock_edges.size(), worst));
    const ClockEdge& a = loop.clock_edges[loop.clock_edges.size() - 2];
    const ClockEdge& b = loop.clock_edges.back();
    check(std::fabs((b.t - a.t) - 4 / f1) < 1e-17, "reference ramp (R1): after the ramp the period is 1 / f1",
          fmt("%.6f ns against %.6f ns", (b.t - a.t) * 1e9, 4 / f1 * 1e9));
    bool refused = false;
    try {
        loop.ramp_reference(1e-6, 2e-6, 501e6);
    } catch (const ModelError&) {
        refused = true;
    }
    check(refused, "reference ramp (R1): a ramp in the past is refused");
}

// ---------------------------------------------------------------------------
// The lockdet entries of the parameter file: required, numbers, in order
void test_params() {
    std::string msg;
    const bool ok = !fails(text(16e9), msg);
    check(ok, "params: the test parameters with the ld_* entries load", msg);
    const Params p = parse(text(16e9));
    check(p.ld_win_lo_ps == -4 && p.ld_win_hi_ps == 4 && p.ld_win2_lo_ps == 27.25 && p.ld_win2_hi_ps == 35.25 && p.ld_latency == 2,
          "params: ld_* values read as written");
    for (const char* name : {"ld_win_lo_ps", "ld_win_hi_ps", "ld_win2_lo_ps", "ld_win2_hi_ps", "ld_latency"}) {
        const std::string n = name;
        const bool f = fails(text(16e9, "", [&](const std::string& k, const std::string& l) { return k == n ? "" : l; }), msg);
        check(f && msg.find(n) != std::string::npos, "params: a file without " + n + " fails to load", msg);
        const bool g = fails(text(16e9, "", [&](const std::string& k, const std::string& l) { return k == n ? n + " = 4ps" : l; }), msg);
        check(g && msg.find(n) != std::string::npos, "params: a garbled " + n + " fails to load", msg);
    }
    struct Bad {
        const char* what;
        const char* name;
        const char* line;
    };
    const Bad bad[] = {
        {"ld_latency not whole", "ld_latency", "ld_latency = 2.5"},
        {"ld_latency negative", "ld_latency", "ld_latency = -1"},
        {"lock window's hi below lo", "ld_win_hi_ps", "ld_win_hi_ps = -5"},
        {"opposite window's hi below lo", "ld_win2_hi_ps", "ld_win2_hi_ps = 20"},
        {"a repeated ld_win_lo_ps", "ld_win_lo_ps", "ld_win_lo_ps = -4\nld_win_lo_ps = -3"},
    };
    for (const Bad& b : bad) {
        const std::string n = b.name, line = b.line;
        const bool f = fails(text(16e9, "", [&](const std::string& k, const std::string& l) { return k == n ? line : l; }), msg);
        check(f, std::string("params: ") + b.what + " fails to load", msg);
    }
    const bool w = fails(text(16e9, "fb_start_random = 1\nfb_start_delay_lo = 5e-9\nfb_start_delay_hi = 1e-9"), msg);
    check(w, "params: a wake range with hi below lo fails to load", msg);
    const bool s = fails(text(16e9, "chain_hdiv4_state = 4"), msg);
    check(s, "params: a chain state out of range fails to load", msg);
}

}  // namespace

int main() {
    const std::pair<const char*, void (*)()> tests[] = {
        {"params", test_params},       {"count", test_count},         {"window", test_window_read},
        {"loop read", test_loop_read}, {"latency", test_latency},     {"alias", test_alias},
        {"no read", test_no_read},
        {"wake", test_wake},           {"chain", test_chain_state},   {"pfd release", test_pfd_release},
        {"fcp_en", test_fcp_en},       {"ramp", test_ramp},
    };
    for (const auto& [name, fn] : tests) {
        try {
            fn();
        } catch (const std::exception& e) {
            check(false, std::string(name) + ": unexpected exception", e.what());
        }
    }
    std::printf("%d passed, %d failed\n", g_pass, g_fail);
    return g_fail == 0 ? 0 : 1;
}
