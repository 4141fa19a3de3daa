// The logic's self-checking bench: rtl/sspll_ctrl.sv Verilated (src/model/vl/) with the loops
// closed around the event-driven loop model (src/model/closed.hpp, loop.hpp). Usage:
//   logic_bench [--case SUBSTRING] [PARAMS...]
// (--case: only the cases whose name holds SUBSTRING, each with its trace, for a look at one;
// the figures are then those of the cases run)
// PARAMS: parameter files in the format of src/model/params.hpp; every case below runs on each
// file in turn (each file's f_ref replaced by the case's reference, its wake entries by the
// case's wake); without a file, on the built-in parameters below. Serial: one case after the
// other in one thread, so a run's output is the same at every run.
//
// What it runs. Each case is a cold start (vctl and the filter discharged at t = 0, rst_n low
// from the start and released after clk125 edge 3, the logic's reset values, no bus write but
// where a case says), of a fixed count of clk125 edges (8 ns each), with the helper's wake as
// the model draws it (loop.hpp, E10): the fb start delay (fll_en's rise to the chain's start)
// and the divider chain's start state (hdiv4's h 0..3, tspc4's two TSPC stages 0..3, fcount's
// TSPC 0..1: 32 states), each fixed or drawn afresh at every wake from a seeded generator; the
// pfd's divide-by-4 phase (pfd_first_edge 1..4; it applies only with pfd_ref_release = 0: under
// the pfd's release rule, the files' and the built-in parameters', the first pair is the
// circuit's, fb's pfd_first_edge-th edge (3) against the 2nd counted reference edge, whatever the
// "pfd Q" a case prints) and refdiv4's phase (which reference edge clk125 follows, refdiv_phase
// 0..3).
//
// Cases (built by this fixed rule from each file's band tables; every seed fixed, nothing drawn
// from the time). f_b(v) is band b's table; "mid" is f_b(0.6 V) / 32, "lo" and "hi" the table's
// ends / 32 (the reach of band b at either end of its control range). Names as printed:
//   bus                  the register block: reset values of addresses 0..6 and of KCAL (8: 0x33),
//                        a write and its readback, STATUS read-only (no model)
//   delay_F_Dns          F = 487.5, 500, 512.5 MHz; the fb start delay D = 0, 0.25, ... 30 ns
//                        (121 values; the chain's wake on transistors is 6 to 28 ns,
//                        hdiv4.spice); with j = D / 0.25 ns the chain state s = 7 j mod 32
//                        (h = s mod 4, tspc4 = s / 4 mod 4, fcount = s / 16), the pfd phase
//                        1 + j mod 4, refdiv4's phase j / 4 mod 4               (363 cases)
//   state_F_hHtTfC_pQ    the 30 ns delay; every chain state (32) with every pfd phase (4) at
//                        500 MHz, and with the pfd phase 1 + s mod 4 at 487.5 and 512.5 MHz;
//                        refdiv4's phase (s + Q) mod 4                            (192 cases)
//   drawn_F_sS, drawn30_F_sS   the delay (uniform over 6 to 28 ns, drawn_; over 0 to 30 ns,
//                        drawn30_) and the chain state drawn afresh at every wake, seeds 1 to 8
//                        at each F                                                  (48 cases)
//   (every other drawn wake below draws its delay over 0 to 30 ns)
//   ref_NAME_fixed, ref_NAME_drawn   references dense around each band's mid-rail frequency
//                        (mid x (1 + d), d = 0, +-0.01, +-0.03, +-0.1, +-0.3 %: NAME = midB+D%)
//                        and around each end of its reach (lo or hi x (1 + d), d = +-0.02,
//                        +-0.05, +-0.1, +-0.2, +-0.4 %: NAME = loB+D%, hiB+D%), those within
//                        487.5 to 512.5 MHz; each three times: _fixed, a fixed wake turned with
//                        the reference's index i (delay 0.25 ns x (13 i mod 121), chain state
//                        5 i mod 32, pfd phase 1 + i mod 4, refdiv4's phase i / 4 mod 4); _drawn,
//                        drawn per wake (seed 100 + i); _late, the 30 ns delay (chain state
//                        (11 i + 3) mod 32, pfd phase 1 + (i + 2) mod 4, refdiv4's phase
//                        (i / 4 + 2) mod 4)   (typ 429, slow 351, fast 471 cases on the files of
//                        commit 098b9f7; the count moves with the files' bands)
//   grid_F               F = 487.5 + 0.1 j MHz, j = 0 to 250 (487.5 to 512.5 MHz); drawn wake,
//                        seed 700 + j                                              (251 cases)
//   bank_lo15+D%, bank_hi0+D%   band 15's bottom and band 0's top x (1 + d), d = +-0.02, +-0.1,
//                        +-0.4 %: the bank's ends, inside and beyond; drawn wake    (12 cases)
//   above_bank, below_bank   3 % above band 0's top, 3 % below band 15's bottom: no band
//                        reaches; drawn wake                                         (2 cases)
//   force_B              500 MHz with BAND = B forced (no search; CTRL = 0x6b after BAND at
//                        edges 8 and 9): B the band whose table holds 16 GHz with the margin
//                        nearest the table's middle frequency (force_6 at typ, force_3 at slow,
//                        force_11 at fast on the present files); force_0_unreach: band 0
//                        forced, which cannot reach 16 GHz (at the three corner files)
//                                                                                    (2 cases)
//   kcal_override_C      500 MHz, C = 1 and 6: KCAL = 0x80 | (C << 4) written at edge 8 (the gain
//                        code's override on, value C); drawn wake (seed 410 + C)       (2 cases)
//   ramp_up_Xppm, ramp_down_Xppm   a cold start at 500 MHz; 2 us after lock rose the reference
//                        ramps at 2000 ppm/us (loop.hpp, R1) to X = 25, 50, 100, 250, 1000 ppm
//                        past the locked band's table top (up) or bottom (down) and stays there
//                                                                                   (10 cases)
//   ramp_slow_Xppm       the same at 500 ppm/us, X = 25 and 100 ppm past the nearer end of the
//                        locked band's table (by vctl against the table's middle)    (2 cases)
//   ramp_follow_F        F = 487.5, 500, 512.5 MHz; 2 us after lock the reference ramps at
//                        2000 ppm/us to 0.1 % inside the nearer end, and stays: the loop must
//                        follow (judged as a reference a band reaches)               (3 cases)
//   reset_search         500 MHz; rst_n low again for 5 edges from edge 153 (a search trial):
//                        every output at its reset value while it is low, then the checks of a
//                        reference a band reaches, from the second release           (1 case)
//   hold_F               100 us at F = 487.5, 490, ... 512.5 MHz, drawn wake (seed 500 + j)
//                                                                                   (11 cases)
// (The counts of N below are those before the two kcal_override cases: each file has 2 more now.)
// Lengths: 1100 edges (8.8 us) where a band reaches, 1600 in the margin zone and for force_B,
// 2000 where none reaches, 2500 for a ramp (5000 for ramp_slow), 12500 for a hold. N (printed
// per file, the bus case among them): typ 1321, slow 1273, fast 1387, 3981 on the three present
// files (the Results run below); on the files of commit 098b9f7 typ 1327, slow 1249, fast 1369,
// 3945 (reach / zone / none: typ 1315 / 6 / 5, slow 1237 / 6 / 5, fast 1357 / 6 / 5, the bus case
// aside); 1300 without a file.
//
// Oracle, per case. A band "reaches" 32 f_ref when its table holds it at least 0.1 % inside both
// of the table's ends (f_lo x 1.001 <= 32 f_ref <= f_hi x 0.999); "no band reaches" when every
// table ends at least 0.1 % short of it; between the two (the margin zone) either outcome is
// allowed. Checks:
//   - every case: every 1 us window (125 edges, slid by one edge) in which lock is high
//     throughout has |f_osc / (32 f_ref) - 1| <= 20 ppm (the oscillator's phase advance over the
//     window against 4 x 32 cycles a clk125 edge: exact under a reference ramp too); and while
//     lock is high the sampled timing error (from the lock timing, wrapped into +-T/2, loop.hpp
//     S1) never jumps by more than T/2 from one reference edge to the next: it never passes
//     +-T/2, so no carrier cycle slips; and on every edge with lock high ss_en = 1, hold = 0,
//     pd = 0 and the helper is off (fll_en = 0, fcp_en = 0: no wake while locked). So lock
//     never rises on an unlocked loop (a lock-flag lie), in the margin zone too.
//   - a band reaches: lock within 4 us of reset release; cal_fail never rises; from lock to the
//     run's end (the hold: at least 4.8 us, 100 us in hold_F) lock stays high and lol never rises.
//     The hold is checked in the margin zone too when lock rose on a locked loop (every window
//     within 20 ppm, no slip).
//   - no band reaches: lock never rises; cal_fail rises within the run (each such case that ends
//     so, without a lock, counts in cal_fail_cases); above_bank, below_bank, force_0_unreach also
//     end in the safe state (cal_fail, pd, hold, fll_en 0, ss_en 0, lock 0).
//   - every case, the gain calibration (rtl/sspll_ctrl.sv, BIAS; loop.hpp E12, E13): after each
//     BIAS the run leaves, kcode = the table's code of the count the logic read (the count from
//     the loop's record: fcount's static pins after the gate's fall in BIAS, before the clear),
//     the table kcode = (count < KT1) + ... + (count < KT7) with KT1..KT7 read from
//     rtl/sspll_ctrl.sv's localparams (Verilator does not show them to C++); KCAL[2:0] reads it,
//     KCNT reads the count >> 2; kcode constant (and in 0..7) from the last BIAS's end through
//     lock to the run's end; with the override (kcal_override_C) kcode = KCAL[2:0] = C from edge
//     10 to the end (and the BIAS check takes C in place of the table's code); at every edge the
//     loop's R1 is lpf_r1_code[kcode] of the edge before. At the start the table's self-test: the
//     logic alone fed each count 0..1023 must give the table's kcode, KCAL and KCNT (a miss, or
//     a file without the thresholds, stops the bench: no case runs, exit 2).
//   - ramp: locked before the ramp; no lol while the reference is inside the band's reach; lol,
//     with lock low at its edge, within the logic's stated time after the ramp's end for a loop
//     walking at e = X (rtl/sspll_ctrl.sv, "Loss of lock": 2 X / e + (LOUT + ld_lat + 2)
//     cycles): (ld_win_hi_ps - ld_win_lo_ps) / e + (2 + ld_lat + 2) cycles, ld_lat the clk125
//     cycles from a read's reference edge to the edge that shows it (1 with the three files).
// Output: one line a case (its reference, class, wake, lock time, cal_fail, end band), a trace of
// each case with a failed check; then each failed check "FAIL  CASE [FILE] WHAT: FIGURE"; then
// "logic_bench: F of N cases failed" per file and in all; then "failures = F" (failed checks, row
// logic_bench), "cal_fail_cases = K" (row logic_cal_fail), "cases = N" and "cases_not_run = R".
// A failed check is a listed miss (exit 0); exit 2 when a case could not run (an exception in the
// model or the logic, a run without its edges); exit 1 for a bad argument or an unreadable file.
//
// Cost (serial, one thread; `time build/bin/logic_bench` on the three corner files of commit
// 098b9f7, on the 8-core machine shared with other runs): 216.2 s user + 5.9 s sys = 3.7
// CPU-minutes for the 3945 cases (3.2 CPU-minutes for 3225 before the wider delays). The run on
// the present files (3981 cases, the Results below) was not timed; without a file (the built-in
// parameters, 1300 cases) not timed either.
//
// Results (build/bin/logic_bench tests/cases/model/params-typ.txt tests/cases/model/params-slow.txt
// tests/cases/model/params-fast.txt, the model's figures, not a circuit run; not timed): on the
// files that benches/model-params.sh wrote in scratch runs of the bench model on the circuits of
// commit b6b23a3 (their first lines name the runs: the lock detector's comparators resized and its
// window re-centred, its windows 8.0 / 9.9 / 8.0 ps wide at typ / slow / fast), with this file,
// rtl/sspll_ctrl.sv and src/model/ of that commit:
//   failures = 4, cal_fail_cases = 15, cases = 3996; 4 cases failed (typ 1, slow 2, fast 1), no
//   gain-calibration check failed. Every miss is a reference next to the bank's ends that locks
//   after 4 us: bank_lo15+0.10% at typ 4.157 us, bank_hi0-0.10% at slow 4.668 us and
//   bank_lo15+0.10% at slow 4.010 us, bank_hi0-0.40% at fast 5.171 us. Not traced further here.
//   Lock times where a band reaches: typ 2.755 / 2.856 / 4.157 us (min / median / max), slow
//   2.765 / 2.896 / 4.668, fast 2.755 / 2.871 / 5.171. The former files' lock-flag lie at typ
//   (ref_mid8-0.01%_drawn) passes on these files, whose typ window is 8.0 ps wide against 10.0
//   (not traced).
//   Built-in (make test-logic): failures = 0 of 1302 cases, cal_fail_cases = 5.
// The results of earlier runs (before the calibration, and with its first placeholder table and
// files): notes/logic-bench-results-history.md.
//   The oracle against a logic that lies was run on an earlier RTL (a scratch copy with CERT's
//   reset value 1, lock on one in-window read and a count; not committed): `logic_bench --case
//   grid_49 tests/cases/model/params-slow.txt` failed 7 of its 100 cases with lock high on a
//   walking loop (windows at 78 to 296 ppm, slips); the oracle's own self-test runs at every start.
#include "model/closed.hpp"
#include "model/error.hpp"
#include "model/params.hpp"
#include "model/vl/ctrl_vl.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

using namespace sspll::model;

namespace {

// ---------------------------------------------------------------------------------------------
// Figures of the oracle (the header's "Oracle")
constexpr double kMargin = 1e-3;        // a band reaches 32 f_ref with margin: inside its table by 0.1 %
constexpr double kLockUs = 4.0;         // lock within 4 us of reset release
constexpr long kWin = 125;              // a 1 us window of clk125 edges
constexpr double kWinPpm = 20.0;        // |f_osc / (32 f_ref) - 1| in every window with lock high
constexpr long kRelease = 3;            // rst_n released after clk125 edge 3
constexpr double kDelayMax = 30e-9;     // the helper's fb start delay tried: 0 to 30 ns
constexpr int kDelaySteps = 120;        // ... in 0.25 ns steps (121 values)
constexpr double kDrawLo = 6e-9;        // the drawn delay's two ranges: 6 to 28 ns (the chain's
constexpr double kDrawHi = 28e-9;       // wake on transistors, hdiv4.spice) and 0 to kDelayMax

// Case lengths, clk125 edges (8 ns each)
constexpr long kEdgesReach = 1100;      // 8.8 us: lock by 4 us, then 4.8 us or more of hold
constexpr long kEdgesZone = 1600;
constexpr long kEdgesUnreach = 2000;
constexpr long kEdgesHold = 12500;      // 100 us
constexpr long kEdgesRamp = 2500;      // 20 us
constexpr long kEdgesRampSlow = 5000;  // 40 us
constexpr long kRampAfter = 250;        // the ramp starts 2 us after lock rose
constexpr double kRampRate = 2e-3 / 1e-6;  // 2000 ppm/us
// The logic's stated time to lol for a loop that walks at e (rtl/sspll_ctrl.sv, "Loss of lock"):
// 2 X / e + (LOUT + ld_lat + 2) cycles; 2 X = ld_win_hi_ps - ld_win_lo_ps (the file's window
// around the lock crossing), LOUT = 2 (LOL[3:0] at reset), ld_lat = the clk125 cycles from the
// read's reference edge to the clk125 edge that shows it: (ld_latency x T_ref + refdiv_delay)
// rounded up to whole cycles (1 with the files' figures).
constexpr int kLout = 2;
double lol_cycles(const Params& p) {
    return kLout + std::ceil((p.ld_latency * p.t_ref() + p.refdiv_delay) / (4 * p.t_ref())) + 2;
}
// The register block (rtl/sspll_ctrl.sv's register map)
constexpr int kCtrlForce = 0x6b;        // CTRL: force_band and restart, the other bits at their reset (0x68)
constexpr int kResetValues[7] = {0x68, 0x88, 0xb0, 0x52, 0x36, 0x50, 0x42};  // addresses 0..6
constexpr int kWinAddr = 2;             // a read-write register written and read back
constexpr int kAddrKcal = 8;            // KCAL: [2:0] the gain code in use, [6:4] its override, [7] the override on
constexpr int kAddrKcnt = 9;            // KCNT: the sensor's last count >> 2
constexpr int kKcalReset = 0x33;        // KCAL at reset: code 3, override value 3, override off
constexpr int kStBias = 1;              // STATUS[3:0] of BIAS

// The gain table (rtl/sspll_ctrl.sv, BIAS): the count's interval n = (count < KT1) + ... +
// (count < KT7) and kcode = KC[n], its thresholds KT1..KT7 and codes KC0..KC7 read from the RTL's
// localparams (they are not visible through Verilator's C++); the bench's self-test checks the
// Verilated logic against it for every count 0..1023.
std::vector<int> g_kt, g_kc;
int table_code(int count) {
    int n = 0;
    for (int t : g_kt) n += count < t;
    return g_kc[static_cast<size_t>(n)];
}

// ---------------------------------------------------------------------------------------------
struct Failure {
    std::string file, name, what, figure;
};
std::vector<Failure> g_failures;
std::string g_file;  // the parameter file's name as given ("built-in" without one)
std::string g_only;  // --case: only the cases whose name holds this
int g_checks = 0;

bool check(bool ok, const std::string& name, const std::string& what, const std::string& figure) {
    ++g_checks;
    if (!ok) g_failures.push_back(Failure{g_file, name, what, figure});
    return ok;
}

std::string fmt(const char* f, double a = 0, double b = 0, double c = 0, double d = 0) {
    char buf[320];
    std::snprintf(buf, sizeof buf, f, a, b, c, d);
    return buf;
}

// A register's value in hex (fmt passes doubles: a %x there would read garbage)
std::string hex2(int v) {
    char buf[16];
    std::snprintf(buf, sizeof buf, "%02x", v & 0xff);
    return buf;
}

// ---------------------------------------------------------------------------------------------
// Built-in parameters (no file given): the core's test parameters (tests/model/test_model.cpp,
// base_text: typ figures of the circuits' headers, a linear detector of 3.41 uA/ps to +-31 ps,
// ksens_f 1.6 GHz and R1 2206 ohm at gain code 3, (1000 + 90 code) / 1270 of it at the others)
// with 16 bands in place of its one: f_b(v) = F0 - b x 170 MHz + g(v), band 0 the highest,
// F0 = 17301.725 MHz; g(v) 0 at 0.6 V, 555 MHz/V from 0.45 to 0.75 V, 296.25 MHz/V from 0.25 to
// 0.45 and 0.75 to 0.95 V (a band spans 285 MHz: 170 MHz a step and 115 MHz of overlap); the lock
// detector's windows +-4 ps around the pump's null and around the opposite crossing, its latency
// 2 reference edges (placeholders of the size the block's target names, not a measurement).
constexpr double kF0 = 17301.725e6;
constexpr double kStep = 170e6;

Params builtin_params() {
    const char* lines[][2] = {
        {"f_ref", "500e6"},
        {"sspd_lock_timing", "50.5e-12"}, {"sspd_t_sample", "160e-12"}, {"sspd_td", "153e-12"},
        {"sspd_tp", "418e-12"}, {"ksens_f", "1.6e9"}, {"lpf_c1", "8.99e-12"}, {"lpf_c2", "0.372e-12"},
        {"div_ratio", "32"}, {"div_delay", "0"}, {"pfd_div", "4"}, {"pfd_first_edge", "3"},
        {"pfd_delay", "563e-12"}, {"pfd_reset_delay", "121e-12"}, {"pfd_min_pulse", "434e-12"},
        {"fllcp_i_up", "32.4e-6"}, {"fllcp_i_dn", "33.5e-6"}, {"fllcp_dead_zone", "261e-12"},
        {"hold_v_mid", "0.595"}, {"hold_r", "906"}, {"refdiv_phase", "0"}, {"refdiv_delay", "406e-12"},
        {"retime_capture_delay", "136e-12"}, {"retime_resolution", "100e-12"}, {"retime_setup", "50e-12"},
        {"retime_clk_to_q", "167e-12"},
        {"ld_win_lo_ps", "-4"}, {"ld_win_hi_ps", "4"}, {"ld_win2_lo_ps", "27.25"}, {"ld_win2_hi_ps", "35.25"},
        {"ld_latency", "2"},
        // a placeholder: the typ t_rel of the pfd's header (until the parameter files are regenerated)
        {"pfd_release_delay", "1.50e-9"},
    };
    std::ostringstream o;
    o.precision(12);
    for (auto& l : lines) o << l[0] << " = " << l[1] << "\n";
    o << "table sspd_current\n  -31e-12 -105.71e-6\n  31e-12 105.71e-6\nend\n";
    // R1 by gain code: 2206 ohm at code 3 (the former built-in R1), (1000 + 90 code) / 1270 of it
    o << "table lpf_r1_code\n  0 1737.0\n  1 1893.3\n  2 2049.7\n  3 2206.0\n  4 2362.3\n  5 2518.7\n  6 2675.0\n  7 2831.3\nend\n";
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

// ---------------------------------------------------------------------------------------------
// The bands' reach
struct Band {
    double lo, mid, hi;  // the table's ends and its frequency at 0.6 V (Hz)
};

std::vector<Band> bands_of(const Params& p) {
    std::vector<Band> out;
    for (int b = 0; b < 16; ++b) {
        const Table& t = p.band(b);
        out.push_back(Band{*std::min_element(t.y.begin(), t.y.end()), t.eval(0.6), *std::max_element(t.y.begin(), t.y.end())});
    }
    return out;
}

enum class Reach { yes, zone, no };
const char* reach_name(Reach r) { return r == Reach::yes ? "reach" : r == Reach::zone ? "zone" : "unreach"; }

// yes: some band's table holds 32 f_ref at least kMargin inside both its ends; no: every table
// ends at least kMargin short of it; zone: neither.
Reach classify(const std::vector<Band>& bs, double f_ref) {
    const double f = 32 * f_ref;
    bool any_near = false;
    for (const Band& b : bs) {
        if (f >= b.lo * (1 + kMargin) && f <= b.hi * (1 - kMargin)) return Reach::yes;
        if (f >= b.lo * (1 - kMargin) && f <= b.hi * (1 + kMargin)) any_near = true;
    }
    return any_near ? Reach::zone : Reach::no;
}

// ---------------------------------------------------------------------------------------------
// The helper's wake
struct Wake {
    bool drawn = false;          // the start delay and the chain's state drawn afresh at each wake
    int seed = 1;                // ... from this seed
    bool narrow = false;         // ... the delay over kDrawLo to kDrawHi (else 0 to kDelayMax)
    double delay = 0;            // fixed start delay (s)
    int hdiv4 = 0, tspc4 = 0, fc = 0;  // fixed chain state
    int pfd_first = -1;          // the pfd's divide-by-4 start (1..4); -1: the file's
    int refdiv = -1;             // which reference edge clk125 follows (0..3); -1: the file's
    std::string text() const {
        std::string s = drawn ? fmt("drawn per wake over %.0f to %.0f ns (seed %.0f)", narrow ? kDrawLo * 1e9 : 0,
                                    narrow ? kDrawHi * 1e9 : kDelayMax * 1e9, seed) :
                                fmt("delay %.2f ns, chain h%.0f t%.0f", delay * 1e9, hdiv4, tspc4) + fmt(" f%.0f", fc);
        if (pfd_first >= 0) s += fmt(", pfd %.0f", pfd_first);
        if (refdiv >= 0) s += fmt(", refdiv %.0f", refdiv);
        return s;
    }
};

void apply_wake(Params& p, const Wake& w) {
    if (w.drawn) {
        p.fb_restart_random = 1;
        p.fb_start_random = 1;
        p.fb_start_delay_lo = w.narrow ? kDrawLo : 0;
        p.fb_start_delay_hi = w.narrow ? kDrawHi : kDelayMax;
        p.fb_restart_seed = w.seed;
    } else {
        p.fb_restart_random = 0;
        p.fb_start_random = 0;
        p.fb_start_delay = w.delay;
        p.chain_set = 1;
        p.chain_hdiv4_state = w.hdiv4;
        p.chain_tspc4_state = w.tspc4;
        p.chain_fcount_state = w.fc;
    }
    // the pfd's start phase is free only for the former pfd (pfd_ref_release = 0); under the
    // release rule the pairing is the circuit's (fb's pfd_first_edge-th edge of the file)
    if (w.pfd_first >= 1 && p.pfd_ref_release == 0) p.pfd_first_edge = w.pfd_first;
    if (w.refdiv >= 0) p.refdiv_phase = w.refdiv;
}

// ---------------------------------------------------------------------------------------------
enum class Kind { cold, hold, ramp, force, bank };

struct Case {
    std::string name;
    Kind kind = Kind::cold;
    double f_ref = 500e6;
    long n_edges = kEdgesReach;
    Wake w;
    int force = -1;              // a forced band (no search)
    int kovr = -1;               // the gain code's override: KCAL = 0x80 | (kovr << 4) at edge 8
    double ramp_ppm = 0;         // ramp: the reference taken this far past the locked band's reach
    int ramp_dir = 0;            // +1: past the table's top, -1: past its bottom, 0: the nearer end
    bool ramp_inside = false;    // ... or to ramp_ppm inside that end (the loop must follow)
    double ramp_rate = kRampRate;  // the ramp's rate (fraction a second)
    long again_k = -1, again_n = 0;  // rst_n low again over edges [again_k, again_k + again_n)
    Reach reach = Reach::yes;    // filled in from the file's tables
};

// ---------------------------------------------------------------------------------------------
struct Run {
    std::vector<ClosedEdge> edges;
    std::vector<SampleRecord> samples;
    Params p;
    long ramp_k0 = -1;               // the edge the ramp starts at (-1: none)
    double ramp_t0 = 0, ramp_t1 = 0; // its start and end
    double ramp_tx = 0;              // the reference passes the locked band's table end
    double ramp_f1 = 0;
    int ramp_band = -1, ramp_dir = 0;
    std::vector<int> kcal, kcnt;     // KCAL and KCNT read after each edge (the gain calibration)
    std::vector<double> r1;          // the loop's R1 over the interval before each edge
};

Run run_case(const Params& base, const Case& c) {
    Run r;
    r.p = base;
    r.p.f_ref = c.f_ref;
    apply_wake(r.p, c.w);
    r.p.validate();
    VerilatedCtrl logic;
    InitialState s0;
    s0.filter = FilterState{0.0, 0.0};  // cold: vctl and the filter discharged
    ClosedLoop cl(r.p, s0, logic);
    const long ak = c.again_k, an = c.again_n;
    cl.rst_n_after = [=](long k) { return k >= kRelease && !(ak >= 0 && k >= ak && k < ak + an); };
    const int force = c.force;
    long locked_for = 0;
    cl.on_edge = [&](ClosedLoop& l, long k) {
        r.kcal.push_back(l.logic().read(kAddrKcal));
        r.kcnt.push_back(l.logic().read(kAddrKcnt));
        r.r1.push_back(l.loop().r1());
        if (c.kovr >= 0 && k == 8) l.logic().write(kAddrKcal, 0x80 | (c.kovr << 4));
        if (force >= 0) {  // BAND = force, then CTRL: force_band with a restart
            if (k == 8) l.logic().write(1, force);
            if (k == 9) l.logic().write(0, kCtrlForce);
        }
        if (c.kind != Kind::ramp || r.ramp_k0 >= 0) return;
        locked_for = l.logic().outputs().lock ? locked_for + 1 : 0;
        if (locked_for < kRampAfter) return;
        // the ramp: from this edge at kRampRate to the locked band's table end, and c.ramp_ppm past it
        const Table& tb = l.params().band(l.logic().outputs().band);
        const int dir = c.ramp_dir ? c.ramp_dir : (l.loop().filter().v > 0.5 * (tb.x.front() + tb.x.back()) ? 1 : -1);
        const double end = dir > 0 ? *std::max_element(tb.y.begin(), tb.y.end()) : *std::min_element(tb.y.begin(), tb.y.end());
        const double f0 = l.loop().reference_frequency(l.loop().time());
        const double f1 = end / 32 * (1 + (c.ramp_inside ? -1 : 1) * dir * c.ramp_ppm * 1e-6);
        const double t0 = l.loop().time(), t1 = t0 + std::fabs(f1 / f0 - 1) / c.ramp_rate;
        l.loop().ramp_reference(t0, t1, f1);
        r.ramp_k0 = k;
        r.ramp_t0 = t0;
        r.ramp_t1 = t1;
        r.ramp_dir = dir;
        r.ramp_tx = c.ramp_inside ? 1e99 : t0 + (t1 - t0) * (end / 32 - f0) / (f1 - f0);
        r.ramp_band = l.logic().outputs().band;
        r.ramp_f1 = f1;
    };
    cl.run_edges(c.n_edges);
    if (static_cast<long>(cl.edges.size()) != c.n_edges) throw ModelError("the run ended without its edges");
    r.edges = std::move(cl.edges);
    r.samples = cl.loop().samples;
    return r;
}

// ---------------------------------------------------------------------------------------------
// The oracle
// The lock-flag oracle on a run's edges and samples: over each stretch of edges with lock high,
// the worst |f_osc / (32 f_ref) - 1| of the 1 us windows (kWin edges, slid by one edge) inside it,
// from the oscillator's phase advance against 4 x 32 cycles a clk125 edge; a stretch shorter than
// a window is judged as one window by its walk (the error times its length against 20 ppm x
// 1 us, reported as the equivalent ppm of a 1 us window); and the slips: consecutive reference
// edges inside a stretch whose timing error (from the lock timing, wrapped into [-T/2, T/2))
// jumps by more than T/2.
struct Oracle {
    double worst_ppm = 0;
    long worst_k = -1;   // the worst window's first edge (-1: lock never high)
    int slips = 0;
    double slip_t = 0;   // the first slip's reference edge
};

Oracle oracle_of(const std::vector<ClosedEdge>& ed, const std::vector<SampleRecord>& samples, double period) {
    Oracle q;
    std::vector<std::pair<long, long>> st;  // lock high over edges [k0, k1)
    long k0 = -1;
    for (size_t i = 0; i < ed.size(); ++i) {
        const bool l = ed[i].out.lock && ed[i].rst_n;
        if (l && k0 < 0) k0 = static_cast<long>(i);
        if (!l && k0 >= 0) {
            st.push_back({k0, static_cast<long>(i)});
            k0 = -1;
        }
    }
    if (k0 >= 0) st.push_back({k0, static_cast<long>(ed.size())});
    auto err = [&](long a, long b) { return (ed[static_cast<size_t>(b)].phase - ed[static_cast<size_t>(a)].phase) / (128.0 * (b - a)) - 1.0; };
    for (const auto& [a0, a1] : st) {
        if (q.worst_k < 0) q.worst_k = a0;
        if (a1 - 1 - a0 >= kWin) {
            for (long a = a0; a + kWin <= a1 - 1; ++a) {
                const double e = std::fabs(err(a, a + kWin)) * 1e6;
                if (e > q.worst_ppm) {
                    q.worst_ppm = e;
                    q.worst_k = a;
                }
            }
        } else if (a1 - 1 > a0) {
            const double e = std::fabs(err(a0, a1 - 1)) * 1e6 * static_cast<double>(a1 - 1 - a0) / kWin;
            if (e > q.worst_ppm) {
                q.worst_ppm = e;
                q.worst_k = a0;
            }
        }
        const double ta = ed[static_cast<size_t>(a0)].t, tb = a1 < static_cast<long>(ed.size()) ? ed[static_cast<size_t>(a1)].t : 1e99;
        const SampleRecord* prev = nullptr;
        for (const SampleRecord& sr : samples) {
            if (sr.t_ref < ta || sr.t_ref >= tb) continue;
            if (prev && sr.n == prev->n + 1 && std::fabs(sr.error - prev->error) > 0.5 * period) {
                if (!q.slips) q.slip_t = sr.t_ref;
                ++q.slips;
            }
            prev = &sr;
        }
    }
    return q;
}

// The oracle's own test, on made-up edges and samples with known answers: a lock stretch of 3 us
// walking at 15 ppm and one at 25 ppm (read 15 and 25 ppm, both orders), a stretch of 0.4 us at
// 60 ppm (its walk: 24 ppm of a 1 us window), 20 ppm with lock low (not judged); a slip (the
// error passing T/2) inside a lock stretch and one outside it. Throws when a reading is off.
void oracle_selftest() {
    const double T = 62.5e-12;
    auto make = [](std::vector<std::pair<long, double>> segs, std::vector<ClosedEdge>& ed) {
        ed.clear();
        double ph = 0;
        long k = 0;
        for (const auto& [n, ppm] : segs) {  // n edges with lock high (ppm >= 0) or low (ppm < 0: |ppm|)
            for (long i = 0; i < n; ++i, ++k) {
                ClosedEdge e{};
                e.k = k;
                e.t = 8e-9 * static_cast<double>(k);
                e.rst_n = true;
                e.out.lock = ppm >= 0;
                e.phase = ph;
                ed.push_back(e);
                ph += 128.0 * (1 + std::fabs(ppm) * 1e-6);
            }
        }
    };
    auto near = [](double a, double b) { return std::fabs(a - b) < 0.05; };
    std::vector<ClosedEdge> ed;
    const std::vector<SampleRecord> none;
    make({{10, -30}, {375, 15}, {10, -30}, {375, 25}, {10, -30}}, ed);
    const Oracle a = oracle_of(ed, none, T);
    make({{10, -30}, {375, 25}, {10, -30}, {375, 15}, {10, -30}}, ed);
    const Oracle b = oracle_of(ed, none, T);
    make({{10, -20}, {50, 60}, {400, -20}}, ed);
    const Oracle c = oracle_of(ed, none, T);
    make({{10, 0}, {400, -20}}, ed);
    const Oracle d = oracle_of(ed, none, T);
    // slips: lock high over edges 100..199 (t 0.8 to 1.6 us); the error passes T/2 at 1.2 us and,
    // outside the stretch, at 0.4 us
    make({{100, -1}, {100, 0}, {100, -1}}, ed);
    std::vector<SampleRecord> sm;
    for (long n = 0; n < 1200; ++n) {
        const double t = 2e-9 * static_cast<double>(n);
        double e = 31.25e-12 + (t - 0.4e-6) * (62.5e-12 / 0.8e-6);  // passes T/2 at 0.4 and 1.2 us
        e -= T * std::floor(e / T + 0.5);
        sm.push_back(SampleRecord{n, t, 0, e, 0, 0, false, false});
    }
    const Oracle e = oracle_of(ed, sm, T);
    const bool ok = near(a.worst_ppm, 25) && near(b.worst_ppm, 25) && near(c.worst_ppm, 60 * 49.0 / 125) && near(d.worst_ppm, 0) &&
                    e.slips == 1 && std::fabs(e.slip_t - 1.2e-6) < 4e-9;
    std::printf("# oracle self-test: %.2f / %.2f ppm (25 expected), short stretch %.2f (%.2f), lock-low %.2f (0), slips %d at %.4f us (1 at 1.2 us): %s\n",
                a.worst_ppm, b.worst_ppm, c.worst_ppm, 60 * 49.0 / 125, d.worst_ppm, e.slips, e.slip_t * 1e6, ok ? "ok" : "FAILED");
    if (!ok) throw ModelError("the oracle's self-test failed");
}

// The gain calibration's checks, every case (the header's "Oracle"): each stretch of BIAS (rst_n
// high) whose end the run reaches: the count at the logic's read, from the loop's record (in BIAS,
// after fcount's gate fell at the pins, the static pins while cnt_clr was low); kcode at the first
// edge past BIAS = the table's code of that count, KCAL[2:0] reads it, KCNT = count >> 2. Then
// kcode constant from the last BIAS's end to lock and to the run's end; with the override
// (c.kovr) kcode = KCAL[2:0] = the override from edge 10 on (written at edge 9, a flop) instead of
// the table's code. Every edge: the loop's R1 over the interval before edge i is
// lpf_r1_code[kcode after edge i - 1].
void judge_gain(const Case& c, const Run& r, long lock_k) {
    const std::string& n = c.name;
    const auto& ed = r.edges;
    long last_end = -1;  // the first edge past the last BIAS
    int stretches = 0;
    std::string bad;
    for (size_t i = 1; i < ed.size(); ++i) {
        const bool b_prev = ed[i - 1].rst_n && (ed[i - 1].status & 15) == kStBias;
        const bool b_now = ed[i].rst_n && (ed[i].status & 15) == kStBias;
        if (!b_prev || b_now || !ed[i].rst_n) continue;
        // ed[i] is the first edge past a BIAS stretch ending at ed[i - 1]
        size_t k0 = i - 1;
        while (k0 > 0 && ed[k0 - 1].rst_n && (ed[k0 - 1].status & 15) == kStBias) --k0;
        int count = -1;
        bool gate = false, closed = false;
        for (size_t j = k0 + 1; j <= i; ++j) {
            const ClosedEdge& a = ed[j - 1];
            if (a.out.cnt_en) gate = true;
            if (gate && !a.out.cnt_en) closed = true;
            if (closed && !a.out.cnt_clr && ed[j].cnt_static) count = ed[j].cnt;
        }
        ++stretches;
        last_end = static_cast<long>(i);
        const int code = ed[i].out.kcode, want = c.kovr >= 0 ? c.kovr : table_code(count);
        std::string why;
        if (count < 0) why = "no static count after the gate in BIAS";
        else if (code != want) why = fmt("kcode %.0f, the table's code of count %.0f is %.0f", code, count, want);
        else if ((r.kcal[i] & 7) != code) why = fmt("KCAL[2:0] reads %.0f, kcode %.0f", r.kcal[i] & 7, code);
        else if (r.kcnt[i] != (count >> 2)) why = fmt("KCNT reads %.0f, count %.0f >> 2 = %.0f", r.kcnt[i], count, count >> 2);
        if (!why.empty() && bad.empty()) bad = fmt("BIAS ending at %.3f us: ", ed[i].t * 1e6) + why;
    }
    const bool any = last_end >= 0;
    check(any && bad.empty(), n, c.kovr >= 0 ? "after BIAS kcode = the override, KCAL[2:0] reads it, KCNT = the count >> 2"
                                             : "after BIAS kcode = the table's code of the count read (KT1..KT7 and KC0..KC7), KCAL[2:0] reads it, KCNT = the count >> 2",
          !any ? "the run never left BIAS" : bad.empty() ? fmt("%.0f calibrations, code %.0f", stretches, ed[static_cast<size_t>(last_end)].out.kcode) : bad);
    if (any) {
        const int code = ed[static_cast<size_t>(last_end)].out.kcode;
        long moved = -1;
        const size_t to = ed.size();
        for (size_t i = static_cast<size_t>(last_end); i < to; ++i)
            if (ed[i].out.kcode != code || ed[i].out.kcode < 0 || ed[i].out.kcode > 7) {
                moved = static_cast<long>(i);
                break;
            }
        check(moved < 0 && code >= 0 && code <= 7, n,
              lock_k >= 0 ? "kcode in 0..7 and constant from BIAS's end through lock to the run's end" : "kcode in 0..7 and constant from BIAS's end to the run's end",
              moved < 0 ? fmt("code %.0f", code) : fmt("code %.0f, then %.0f at %.3f us", code, ed[static_cast<size_t>(moved)].out.kcode, ed[static_cast<size_t>(moved)].t * 1e6));
    }
    if (c.kovr >= 0) {
        long off = -1;
        for (size_t i = 10; i < ed.size(); ++i)
            if (ed[i].out.kcode != c.kovr || (r.kcal[i] & 7) != c.kovr || (r.kcal[i] & 0xf0) != (0x80 | (c.kovr << 4))) {
                off = static_cast<long>(i);
                break;
            }
        check(off < 0, n, "with KCAL = 0x" + hex2(0x80 | (c.kovr << 4)) + fmt(" from edge 9: kcode = KCAL[2:0] = %.0f from edge 10 to the run's end", c.kovr),
              off < 0 ? "held" : fmt("kcode %.0f, KCAL 0x", ed[static_cast<size_t>(off)].out.kcode) + hex2(r.kcal[static_cast<size_t>(off)]) + fmt(" at edge %.0f", off));
    }
    long wrong = -1;
    for (size_t i = 1; i < ed.size(); ++i)
        if (r.r1[i] != r.p.r1(ed[i - 1].out.kcode)) {
            wrong = static_cast<long>(i);
            break;
        }
    check(wrong < 0, n, "the loop's R1 = lpf_r1_code[kcode] at every edge (loop.hpp, E13)",
          wrong < 0 ? "yes" : fmt("%.1f ohm before edge %.0f, kcode %.0f", r.r1[static_cast<size_t>(wrong)], wrong, ed[static_cast<size_t>(wrong) - 1].out.kcode));
}

// KT1..KT7 and KC0..KC7 from the RTL's text: `localparam logic [9:0] KTn = 10'dNNN;`, n = 1..7
// each once, ascending, and `localparam logic [2:0] KCn = 3'dN;`, n = 0..7 each once. A file
// without them, or with the thresholds out of order, throws (no case runs).
void read_thresholds(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw ModelError(path + ": cannot read the gain table's thresholds KT1..KT7");
    const std::regex re(R"(^\s*localparam\s+logic\s*\[9:0\]\s*KT([1-7])\s*=\s*10'd([0-9]+)\s*;)");
    const std::regex rc(R"(^\s*localparam\s+logic\s*\[2:0\]\s*KC([0-7])\s*=\s*3'd([0-7])\s*;)");
    std::vector<int> kt(7, -1), kc(8, -1);
    std::string line;
    std::smatch m;
    while (std::getline(f, line)) {
        if (std::regex_search(line, m, re)) {
            const int i = std::stoi(m[1]) - 1;
            if (kt[static_cast<size_t>(i)] >= 0) throw ModelError(path + ": KT" + m[1].str() + " given twice");
            kt[static_cast<size_t>(i)] = std::stoi(m[2]);
        }
        if (std::regex_search(line, m, rc)) {
            const int i = std::stoi(m[1]);
            if (kc[static_cast<size_t>(i)] >= 0) throw ModelError(path + ": KC" + m[1].str() + " given twice");
            kc[static_cast<size_t>(i)] = std::stoi(m[2]);
        }
    }
    for (int i = 0; i < 7; ++i) {
        if (kt[static_cast<size_t>(i)] < 0) throw ModelError(path + ": no localparam KT" + std::to_string(i + 1));
        if (i > 0 && kt[static_cast<size_t>(i)] <= kt[static_cast<size_t>(i - 1)]) throw ModelError(path + ": KT1..KT7 not ascending");
    }
    for (int i = 0; i < 8; ++i)
        if (kc[static_cast<size_t>(i)] < 0) throw ModelError(path + ": no localparam KC" + std::to_string(i));
    g_kt = kt;
    g_kc = kc;
}

// The table's self-test: the Verilated logic alone, released from reset with cnt[9:0] held at
// each count 0..1023 at every edge, clocked until STATUS leaves BIAS (at most 200 edges); its
// kcode then must be the table's code of that count. Throws at the first count that differs.
void table_selftest() {
    std::string kts;
    for (int t : g_kt) kts += fmt(" %.0f", t);
    kts += ", KC0..KC7 =";
    for (int c : g_kc) kts += fmt(" %.0f", c);
    for (int count = 0; count < 1024; ++count) {
        VerilatedCtrl logic;
        logic.set_reset(false);
        LogicInputs in;
        in.cnt = count;
        bool bias = false, past = false;
        for (int k = 0; k < 200 && !past; ++k) {
            logic.clock(in);
            const int st = logic.read(7) & 15;
            if (st == kStBias) bias = true;
            else if (bias) past = true;
        }
        if (!past) throw ModelError(fmt("the gain table's self-test: the logic never left BIAS (count %.0f)", count));
        const int code = logic.outputs().kcode, want = table_code(count);
        if (code != want || (logic.read(kAddrKcal) & 7) != code || logic.read(kAddrKcnt) != (count >> 2))
            throw ModelError(fmt("the gain table's self-test: count %.0f gives kcode %.0f, KCAL 0x", count, code) + hex2(logic.read(kAddrKcal)) +
                             fmt(", KCNT %.0f", logic.read(kAddrKcnt)) +
                             "; the table (KT1..KT7 =" + kts + ") gives " +
                             std::to_string(want));
    }
    std::printf("# gain table self-test: KT1..KT7 =%s (rtl/sspll_ctrl.sv); the logic alone gives the table's kcode, KCAL and KCNT at every count 0..1023: ok\n",
                kts.c_str());
}

struct CaseOut {
    int failed = 0;
    double lock_us = -1;
    int band = -1;
    bool cal_fail = false;
    double lol_us = -1e9;  // ramp: lol after the ramp's end
};

CaseOut judge(const Case& c, const Run& r) {
    CaseOut o;
    const int f0 = static_cast<int>(g_failures.size());
    const std::string& n = c.name;
    size_t k_rel = kRelease;  // the last edge after which rst_n rose
    for (size_t i = 1; i < r.edges.size(); ++i)
        if (r.edges[i].rst_n && !r.edges[i - 1].rst_n) k_rel = i;
    const double t_rel = r.edges[k_rel].t;
    long lock_k = -1, fail_k = -1, lol_k = -1;
    for (size_t i = k_rel + 1; i < r.edges.size(); ++i) {
        const LogicOutputs& e = r.edges[i].out;
        if (lock_k < 0 && e.lock) lock_k = static_cast<long>(i);
        if (fail_k < 0 && e.cal_fail) fail_k = static_cast<long>(i);
        if (lol_k < 0 && e.lol) lol_k = static_cast<long>(i);
    }
    if (lock_k >= 0) {
        o.lock_us = (r.edges[static_cast<size_t>(lock_k)].t - t_rel) * 1e6;
        o.band = r.edges[static_cast<size_t>(lock_k)].out.band;
    }
    o.cal_fail = fail_k >= 0;

    // Every case: each 1 us window with lock high within 20 ppm; no cycle slip while lock is high.
    const Oracle q = oracle_of(r.edges, r.samples, 1.0 / (32 * c.f_ref));
    const double worst = q.worst_ppm;
    const int slips = q.slips;
    check(q.worst_ppm <= kWinPpm, n, "every 1 us window with lock high within 20 ppm (a shorter stretch: its walk within 20 ps)",
          q.worst_k < 0 ? "no lock" : fmt("worst %.1f ppm in the window from %.3f us", q.worst_ppm, r.edges[static_cast<size_t>(q.worst_k)].t * 1e6));
    {
        // locked: the sub-sampling loop alone (ss_en 1, hold 0), the helper off (fll_en 0,
        // fcp_en 0: no wake while locked)
        long bad = 0, first = -1;
        for (size_t i = 0; i < r.edges.size(); ++i) {
            const LogicOutputs& e = r.edges[i].out;
            if (e.lock && (e.fll_en || e.fcp_en || !e.ss_en || e.hold || e.pd)) {
                if (first < 0) first = static_cast<long>(i);
                ++bad;
            }
        }
        check(bad == 0, n, "while lock is high: ss_en 1, hold 0, pd 0, the helper off (fll_en 0, fcp_en 0)",
              bad ? fmt("%.0f edges otherwise, the first at %.3f us", bad, (r.edges[static_cast<size_t>(first)].t - t_rel) * 1e6) : "0");
    }
    check(q.slips == 0, n, "no cycle slip while lock is high", q.slips ? fmt("%.0f slips, the first at %.3f us", q.slips, q.slip_t * 1e6) : "0");

    if (c.kind == Kind::ramp)
        check(r.ramp_k0 >= 0, n, "locked before the ramp (lock high for 2 us, then the ramp)",
              r.ramp_k0 >= 0 ? fmt("lock at %.3f us, the ramp from %.3f us", o.lock_us, (r.ramp_t0 - t_rel) * 1e6) : "no ramp made");
    if (c.again_k >= 0) {
        // rst_n low again in the search: every output at its reset value while it is low
        bool in_search = false, at_reset = true;
        for (const ClosedEdge& e : r.edges) {
            if (e.k == c.again_k - 1) in_search = (e.status & 15) == 2;
            if (e.k >= c.again_k && e.k < c.again_k + c.again_n) {
                const LogicOutputs& q = e.out;
                if (e.rst_n || q.band != 8 || !q.pd || !q.hold || q.fll_en || q.fcp_en || q.ss_en || q.cnt_en || !q.cnt_clr || q.lock || q.lol ||
                    q.cal_fail)
                    at_reset = false;
            }
        }
        check(in_search, n, "the second reset comes in a search trial", in_search ? "state 2" : "not in state 2");
        check(at_reset, n, "every output at its reset value while rst_n is low again (asynchronous)", at_reset ? "yes" : "no");
    }
    if (c.kind == Kind::ramp && !c.ramp_inside) {
        if (r.ramp_k0 >= 0) {
            const double e = c.ramp_ppm * 1e-6;
            const double w = (r.p.ld_win_hi_ps - r.p.ld_win_lo_ps) * 1e-12;
            const double cyc = lol_cycles(r.p);
            const double t_dead = r.ramp_t1 + w / e + cyc * 4 * r.p.t_ref();
            long lol_after = -1, lol_before = -1;
            for (size_t i = static_cast<size_t>(r.ramp_k0); i < r.edges.size(); ++i) {
                if (!r.edges[i].out.lol) continue;
                if (r.edges[i].t < r.ramp_tx) lol_before = static_cast<long>(i);
                else if (lol_after < 0) lol_after = static_cast<long>(i);
                break;
            }
            check(lol_before < 0, n, "no lol while the ramp is inside the band's reach",
                  lol_before < 0 ? "0" : fmt("lol at %.3f us, %.3f us before the reference left the reach", (r.edges[static_cast<size_t>(lol_before)].t - t_rel) * 1e6,
                                             (r.ramp_tx - r.edges[static_cast<size_t>(lol_before)].t) * 1e6));
            const bool in_time = lol_after >= 0 && r.edges[static_cast<size_t>(lol_after)].t <= t_dead;
            const bool low = lol_after >= 0 && !r.edges[static_cast<size_t>(lol_after)].out.lock;
            check(in_time && low, n, fmt("lol, with lock low, within (window %.2f ps) / e + %.0f cycles of the ramp's end", w * 1e12, cyc) +
                  fmt(" (%.3f us at %.0f ppm)", (t_dead - r.ramp_t1) * 1e6, c.ramp_ppm),
                  lol_after >= 0 ? fmt("lol at %+.3f us from the ramp's end, lock %.0f then", (r.edges[static_cast<size_t>(lol_after)].t - r.ramp_t1) * 1e6,
                                       r.edges[static_cast<size_t>(lol_after)].out.lock)
                                 : fmt("no lol in the %.2f us after the ramp's end", (r.edges.back().t - r.ramp_t1) * 1e6));
            if (lol_after >= 0) o.lol_us = (r.edges[static_cast<size_t>(lol_after)].t - r.ramp_t1) * 1e6;
        }
    } else if (c.reach == Reach::yes || (c.reach == Reach::zone && lock_k >= 0 && worst <= kWinPpm && slips == 0)) {
        if (c.reach == Reach::yes) {
            check(lock_k >= 0 && o.lock_us <= kLockUs, n, c.again_k >= 0 ? "lock within 4 us of the second release" : "lock within 4 us of reset release",
                  lock_k >= 0 ? fmt("%.3f us", o.lock_us) : fmt("no lock in %.1f us", (r.edges.back().t - t_rel) * 1e6));
            check(fail_k < 0, n, "cal_fail never rises", fail_k < 0 ? "0" : fmt("cal_fail at %.3f us", (r.edges[static_cast<size_t>(fail_k)].t - t_rel) * 1e6));
        }
        if (lock_k >= 0) {
            // hold: from the lock to the run's end, lock stays high and lol never rises
            bool fell = false;
            for (size_t i = static_cast<size_t>(lock_k); i < r.edges.size(); ++i)
                if (!r.edges[i].out.lock) fell = true;
            const double hold_us = (r.edges.back().t - r.edges[static_cast<size_t>(lock_k)].t) * 1e6;
            check(!fell && lol_k < 0, n, fmt("lock held and no lol over the hold (%.1f us after the lock)", hold_us),
                  lol_k >= 0 ? fmt("lol at %.3f us", (r.edges[static_cast<size_t>(lol_k)].t - t_rel) * 1e6) : fell ? "lock fell" : "held");
        }
    } else if (c.reach == Reach::no) {
        check(lock_k < 0, n, "lock never rises (no band reaches 32 f_ref)", lock_k < 0 ? "0" : fmt("lock at %.3f us, band %.0f", o.lock_us, o.band));
        check(fail_k >= 0, n, "cal_fail rises", fail_k >= 0 ? fmt("at %.3f us", (r.edges[static_cast<size_t>(fail_k)].t - t_rel) * 1e6) : fmt("none in %.1f us", (r.edges.back().t - t_rel) * 1e6));
    }
    judge_gain(c, r, lock_k);
    if (c.kind == Kind::bank || (c.kind == Kind::force && c.reach == Reach::no)) {
        const ClosedEdge& e = r.edges.back();
        const LogicOutputs& q = e.out;
        const bool safe = q.cal_fail && q.pd && q.hold && !q.fll_en && !q.ss_en && !q.lock;
        check(safe, n, "the safe state at the end (cal_fail, pd, hold, helper and pump off, lock 0)",
              fmt("cal_fail %.0f pd %.0f hold %.0f fll_en %.0f", q.cal_fail, q.pd, q.hold, q.fll_en) + fmt(" ss_en %.0f lock %.0f", q.ss_en, q.lock));
    }
    o.failed = static_cast<int>(g_failures.size()) - f0;
    return o;
}

// ---------------------------------------------------------------------------------------------
// Case list (the header's "Cases")
std::vector<Case> case_list(const Params& p) {
    const std::vector<Band> bs = bands_of(p);
    std::vector<Case> cs;
    auto add = [&](Case c) {
        c.reach = classify(bs, c.f_ref);
        if (c.kind == Kind::cold) c.n_edges = c.reach == Reach::yes ? kEdgesReach : c.reach == Reach::zone ? kEdgesZone : kEdgesUnreach;
        cs.push_back(c);
    };
    // (1) the start delay 0 to 30 ns in 0.25 ns steps at 487.5, 500 and 512.5 MHz; the chain state
    //     and the pfd's and refdiv4's phases turned with the step index j
    const double spec[3] = {487.5e6, 500e6, 512.5e6};
    for (double f : spec)
        for (int j = 0; j <= kDelaySteps; ++j) {
            Case c;
            c.f_ref = f;
            c.w.delay = 0.25e-9 * j;
            const int s = (7 * j) % 32;
            c.w.hdiv4 = s % 4;
            c.w.tspc4 = (s / 4) % 4;
            c.w.fc = s / 16;
            c.w.pfd_first = 1 + j % 4;
            c.w.refdiv = (j / 4) % 4;
            c.name = fmt("delay_%g_%05.2fns", f / 1e6, c.w.delay * 1e9);
            add(c);
        }
    // (2) every chain state (hdiv4 x tspc4 x fcount's TSPC: 32) at the 12 ns delay, each with
    //     every pfd phase at 500 MHz, and with the pfd phase turned at 487.5 and 512.5 MHz
    for (double f : spec)
        for (int s = 0; s < 32; ++s)
            for (int q = 1; q <= 4; ++q) {
                if (f != 500e6 && q != 1 + s % 4) continue;
                Case c;
                c.f_ref = f;
                c.w.delay = kDelayMax;
                c.w.hdiv4 = s % 4;
                c.w.tspc4 = (s / 4) % 4;
                c.w.fc = s / 16;
                c.w.pfd_first = q;
                c.w.refdiv = (s + q) % 4;
                c.name = fmt("state_%g_h%.0ft%.0ff%.0f", f / 1e6, c.w.hdiv4, c.w.tspc4, c.w.fc) + fmt("_p%.0f", q);
                add(c);
            }
    // (3) the delay and the chain state drawn afresh at each wake: 8 seeds at each of the three,
    //     the delay over 6 to 28 ns (drawn_) and over 0 to 30 ns (drawn30_)
    for (int wide = 0; wide <= 1; ++wide)
        for (double f : spec)
            for (int s = 1; s <= 8; ++s) {
                Case c;
                c.f_ref = f;
                c.w.drawn = true;
                c.w.narrow = !wide;
                c.w.seed = s;
                c.name = fmt(wide ? "drawn30_%g_s%.0f" : "drawn_%g_s%.0f", f / 1e6, s);
                add(c);
            }
    // (4) references dense around each band's mid-rail frequency and each end of its table,
    //     within 487.5 to 512.5 MHz; each twice: a fixed wake turned with the reference's index i,
    //     and one drawn per wake (seed 100 + i)
    const double d_mid[] = {-3e-3, -1e-3, -3e-4, -1e-4, 0, 1e-4, 3e-4, 1e-3, 3e-3};
    const double d_end[] = {-4e-3, -2e-3, -1e-3, -5e-4, -2e-4, 2e-4, 5e-4, 1e-3, 2e-3, 4e-3};
    struct Ref {
        double f;
        std::string name;
    };
    std::vector<Ref> refs;
    for (int b = 0; b < 16; ++b) {
        for (double d : d_mid) refs.push_back(Ref{bs[b].mid / 32 * (1 + d), fmt("mid%.0f%+.2f%%", b, d * 100)});
        for (double d : d_end) refs.push_back(Ref{bs[b].lo / 32 * (1 + d), fmt("lo%.0f%+.2f%%", b, d * 100)});
        for (double d : d_end) refs.push_back(Ref{bs[b].hi / 32 * (1 + d), fmt("hi%.0f%+.2f%%", b, d * 100)});
    }
    int i = 0;
    for (const Ref& rf : refs) {
        if (rf.f < 487.5e6 || rf.f > 512.5e6) continue;
        Case c;
        c.f_ref = rf.f;
        c.w.delay = 0.25e-9 * ((13 * i) % (kDelaySteps + 1));
        const int s = (5 * i) % 32;
        c.w.hdiv4 = s % 4;
        c.w.tspc4 = (s / 4) % 4;
        c.w.fc = s / 16;
        c.w.pfd_first = 1 + i % 4;
        c.w.refdiv = (i / 4) % 4;
        c.name = "ref_" + rf.name + "_fixed";
        add(c);
        Case d;
        d.f_ref = rf.f;
        d.w.drawn = true;
        d.w.seed = 100 + i;
        d.name = "ref_" + rf.name + "_drawn";
        add(d);
        Case l = c;
        l.w.delay = kDelayMax;
        const int u = (11 * i + 3) % 32;
        l.w.hdiv4 = u % 4;
        l.w.tspc4 = (u / 4) % 4;
        l.w.fc = u / 16;
        l.w.pfd_first = 1 + (i + 2) % 4;
        l.w.refdiv = (i / 4 + 2) % 4;
        l.name = "ref_" + rf.name + "_late";
        add(l);
        ++i;
    }
    // (4b) a grid over the specification's range: 487.5 to 512.5 MHz in 0.1 MHz steps (251),
    //      each drawn per wake (seed 700 + j)
    for (int j = 0; j <= 250; ++j) {
        Case c;
        c.f_ref = 487.5e6 + 0.1e6 * j;
        c.w.drawn = true;
        c.w.seed = 700 + j;
        c.name = fmt("grid_%.2f", c.f_ref / 1e6);
        add(c);
    }
    // (5) the bank's ends: band 15's bottom and band 0's top, inside and beyond, drawn per wake
    const double d_bank[] = {-4e-3, -1e-3, -2e-4, 2e-4, 1e-3, 4e-3};
    int j = 0;
    for (double d : d_bank) {
        Case c;
        c.f_ref = bs[15].lo / 32 * (1 + d);
        c.w.drawn = true;
        c.w.seed = 200 + j++;
        c.name = fmt("bank_lo15%+.2f%%", d * 100);
        add(c);
        Case e;
        e.f_ref = bs[0].hi / 32 * (1 + d);
        e.w.drawn = true;
        e.w.seed = 200 + j++;
        e.name = fmt("bank_hi0%+.2f%%", d * 100);
        add(e);
    }
    // (6) beyond the bank: 3 % above band 0's top and below band 15's bottom (no band reaches)
    {
        Case c;
        c.kind = Kind::bank;
        c.f_ref = bs[0].hi / 32 * 1.03;
        c.w.drawn = true;
        c.w.seed = 300;
        c.name = "above_bank";
        add(c);
        c.f_ref = bs[15].lo / 32 * 0.97;
        c.w.seed = 301;
        c.name = "below_bank";
        add(c);
    }
    // (7) a forced band that reaches 500 MHz's 16 GHz nearest its table's middle, and band 0 (far
    //     from reaching 16 GHz at every corner file)
    {
        int fb = -1;
        double best = 1e99;
        for (int b = 0; b < 16; ++b)
            if (16e9 >= bs[b].lo * (1 + kMargin) && 16e9 <= bs[b].hi * (1 - kMargin)) {
                const double m = std::fabs(16e9 - 0.5 * (bs[b].lo + bs[b].hi));
                if (m < best) {
                    best = m;
                    fb = b;
                }
            }
        Case c;
        c.kind = Kind::force;
        c.f_ref = 500e6;
        c.w.drawn = true;
        c.w.seed = 400;
        c.n_edges = kEdgesZone;
        c.force = fb < 0 ? 0 : fb;
        c.name = fmt("force_%.0f", c.force);
        c.reach = fb < 0 ? Reach::no : Reach::yes;
        cs.push_back(c);
        const bool b0 = 16e9 < bs[0].lo * (1 - kMargin) || 16e9 > bs[0].hi * (1 + kMargin);
        c.force = 0;
        c.w.seed = 401;
        c.n_edges = kEdgesUnreach;
        c.name = "force_0_unreach";
        c.reach = b0 ? Reach::no : Reach::yes;
        cs.push_back(c);
    }
    // (7b) the gain code's override: KCAL = 0x80 | (C << 4) written at edge 8 (in PD), C = 1 and 6,
    //      500 MHz, drawn wake
    for (int kc : {1, 6}) {
        Case c;
        c.f_ref = 500e6;
        c.w.drawn = true;
        c.w.seed = 410 + kc;
        c.kovr = kc;
        c.name = fmt("kcal_override_%.0f", kc);
        add(c);
    }
    // (8) ramps: a cold start at 500 MHz, then 2 us after lock the reference ramps at 2000 ppm/us
    //     to 25, 50, 100, 250 or 1000 ppm past the locked band's top or bottom, and stays there
    {
        const double xs[] = {25, 50, 100, 250, 1000};
        int k = 0;
        for (int dir : {+1, -1})
            for (double x : xs) {
                Case c;
                c.kind = Kind::ramp;
                c.f_ref = 500e6;
                c.w.drawn = true;
                c.w.seed = 600 + k++;
                c.n_edges = kEdgesRamp;
                c.ramp_ppm = x;
                c.ramp_dir = dir;
                c.reach = classify(bs, c.f_ref);
                c.name = std::string("ramp_") + (dir > 0 ? "up_" : "down_") + fmt("%.0fppm", x);
                cs.push_back(c);
            }
    }
    // (8b) ramps that the loop must follow: 2 us after lock the reference ramps to 0.1 % inside
    //      the locked band's nearer end at 2000 ppm/us, at each F; and slower ramps past the nearer
    //      end at 500 ppm/us, 25 and 100 ppm past it, at 500 MHz
    {
        int k = 0;
        for (double f : spec) {
            Case c;
            c.kind = Kind::ramp;
            c.f_ref = f;
            c.w.drawn = true;
            c.w.seed = 620 + k++;
            c.n_edges = kEdgesRamp;
            c.ramp_ppm = 1000;
            c.ramp_inside = true;
            c.reach = classify(bs, c.f_ref);
            c.name = fmt("ramp_follow_%g", f / 1e6);
            cs.push_back(c);
        }
        for (double x : {25.0, 100.0}) {
            Case c;
            c.kind = Kind::ramp;
            c.f_ref = 500e6;
            c.w.drawn = true;
            c.w.seed = 630 + k++;
            c.n_edges = kEdgesRampSlow;
            c.ramp_ppm = x;
            c.ramp_rate = 500e-6 / 1e-6;
            c.reach = classify(bs, c.f_ref);
            c.name = fmt("ramp_slow_%.0fppm", x);
            cs.push_back(c);
        }
    }
    // (8c) rst_n low again for 5 edges from edge 153 (a search trial), 500 MHz: the outputs at
    //      their reset values at once, then a lock within 4 us of the second release
    {
        Case c;
        c.f_ref = 500e6;
        c.w.drawn = true;
        c.w.seed = 640;
        c.again_k = 153;
        c.again_n = 5;
        c.name = "reset_search";
        add(c);
    }
    // (9) holds: 100 us at 487.5, 490, ... 512.5 MHz (11), drawn per wake
    for (int j = 0; j <= 10; ++j) {
        const double f = 487.5e6 + 2.5e6 * j;
        Case c;
        c.kind = Kind::hold;
        c.f_ref = f;
        c.w.drawn = true;
        c.w.seed = 500 + j;
        c.n_edges = kEdgesHold;
        c.reach = classify(bs, f);
        c.name = fmt("hold_%g", f / 1e6);
        cs.push_back(c);
    }
    return cs;
}

// ---------------------------------------------------------------------------------------------
void print_trace(const Run& r, int max_lines = 40) {
    int last_state = -1, last_band = -1, lines = 0;
    bool last_lock = false, last_fail = false;
    for (const ClosedEdge& e : r.edges) {
        const int st = e.status & 15;
        if (st == last_state && e.out.band == last_band && e.out.lock == last_lock && e.out.cal_fail == last_fail) continue;
        last_state = st;
        last_band = e.out.band;
        last_lock = e.out.lock;
        last_fail = e.out.cal_fail;
        if (++lines > max_lines) {
            std::printf("      ... (trace cut at %d lines)\n", max_lines);
            break;
        }
        std::printf("      edge %5ld %8.3f us  state %2d band %2d  vctl %.4f V  f err %+8.0f ppm  cnt %4d  ld %d%d  ld_err %+6.1f ps%s%s%s%s%s%s\n", e.k,
                    e.t * 1e6, st, e.out.band, e.vctl, (e.f_osc / r.p.f_lock() - 1) * 1e6, e.cnt, e.ld_hi, e.ld_lo,
                    std::isnan(e.ld_error) ? 0.0 : e.ld_error * 1e12, e.out.hold ? "  hold" : "", e.out.fll_en ? "  fll_en" : "",
                    e.out.fcp_en ? "  fcp_en" : "", e.out.lock ? "  lock" : "", e.out.lol ? "  lol" : "", e.out.cal_fail ? "  cal_fail" : "");
    }
}

// The register block through the wrapper: reset values, a write and its readback, STATUS read-only.
void case_bus(const std::string& n) {
    VerilatedCtrl logic;
    logic.set_reset(false);
    for (int i = 0; i < 3; ++i) logic.clock(false, false);
    std::string got;
    bool ok = true;
    for (int a = 0; a < 8; ++a) {
        const int v = logic.read(a);
        got += hex2(v) + " ";
        if (a < 7 && v != kResetValues[a]) ok = false;
    }
    check(ok, n, "reset values of the registers at 0..6 read back", got);
    const int kcal0 = logic.read(kAddrKcal);
    check(kcal0 == kKcalReset && logic.outputs().kcode == 3, n, "KCAL at reset 0x33 (code 3, override value 3, off), kcode 3",
          "KCAL " + hex2(kcal0) + fmt(", kcode %.0f", logic.outputs().kcode));
    const int st0 = logic.read(7);
    logic.write(kWinAddr, 0x40);
    logic.clock(false, false);
    const int w = logic.read(kWinAddr);
    logic.write(7, st0 ^ 0xff);
    logic.clock(false, false);
    const int st1 = logic.read(7);
    check(w == 0x40, n, "a register written and read back", hex2(w) + fmt(" at address %.0f", kWinAddr));
    check((st1 & 0xf0) == (st0 & 0xf0), n, "STATUS ignores a write", hex2(st0) + " before, " + hex2(st1) + " after");
}

struct FileTotals {
    int cases = 0, failed_cases = 0, failures = 0, cal_fail_cases = 0, not_run = 0;
    std::vector<double> lock_us;  // the cold starts' lock times where a band reaches (ramps and holds too)
};

FileTotals run_file(const Params& base) {
    FileTotals t;
    const std::vector<Case> cs = case_list(base);
    std::printf("# %s: N = %zu cases (the bus case among them)\n", g_file.c_str(), cs.size() + 1);
    if (g_only.empty() || std::string("bus").find(g_only) != std::string::npos) {
        ++t.cases;
        const int f0 = static_cast<int>(g_failures.size());
        case_bus("bus");
        const int nf = static_cast<int>(g_failures.size()) - f0;
        std::printf("case %s bus: the register block; %s\n", g_file.c_str(), nf ? fmt("%.0f checks failed", nf).c_str() : "ok");
        t.failures += nf;
        t.failed_cases += nf > 0;
    }
    for (const Case& c : cs) {
        if (!g_only.empty() && c.name.find(g_only) == std::string::npos) continue;
        ++t.cases;
        const int f0 = static_cast<int>(g_failures.size());
        try {
            const Run r = run_case(base, c);
            const CaseOut o = judge(c, r);
            if (c.reach == Reach::no && o.cal_fail && o.lock_us < 0) ++t.cal_fail_cases;
            if (c.reach == Reach::yes && c.force < 0 && o.lock_us >= 0) t.lock_us.push_back(o.lock_us);
            std::printf("case %s %s: f_ref %.6f MHz, %s, %s; lock %s, cal_fail %d, band %d at the end; %s\n", g_file.c_str(), c.name.c_str(),
                        c.f_ref / 1e6, reach_name(c.reach), c.w.text().c_str(),
                        o.lock_us >= 0 ? fmt("%.3f us (band %.0f)", o.lock_us, o.band).c_str() : "none", o.cal_fail ? 1 : 0, r.edges.back().out.band,
                        (o.failed ? fmt("%.0f checks failed", o.failed) : std::string("ok")).c_str());
            if (c.kind == Kind::ramp && o.lol_us > -1e8)
                std::printf("  lol_us[%s %s] = %.3f (after the ramp's end, %.0f ppm past band %d's reach)\n", g_file.c_str(), c.name.c_str(), o.lol_us, c.ramp_ppm, r.ramp_band);
            if (o.failed || !g_only.empty()) print_trace(r, g_only.empty() ? 40 : 400);
        } catch (const std::exception& e) {
            ++t.not_run;
            std::printf("NOT RUN  %s %s: %s\n", g_file.c_str(), c.name.c_str(), e.what());
        }
        const int nf = static_cast<int>(g_failures.size()) - f0;
        t.failures += nf;
        t.failed_cases += nf > 0;
    }
    return t;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        if (a == "--case" && i + 1 < argc) {
            g_only = argv[++i];
        } else if (a.rfind("-", 0) == 0) {
            std::fprintf(stderr, "usage: logic_bench [--case SUBSTRING] [PARAMS...]\n");
            return 1;
        } else {
            args.push_back(a);
        }
    }
    std::vector<Params> bases;
    try {
        for (const std::string& file : args) {
            bases.push_back(read_params(file));
            if (bases.back().vco_band.size() != 16) throw ModelError(file + ": the bench needs 16 band tables");
        }
        if (args.empty()) bases.push_back(builtin_params());
    } catch (const std::exception& e) {
        std::fprintf(stderr, "error: %s\n", e.what());
        return 1;
    }
    try {
        oracle_selftest();
        read_thresholds("rtl/sspll_ctrl.sv");
        table_selftest();
    } catch (const std::exception& e) {
        std::printf("NOT RUN  every case: %s\n", e.what());
        std::printf("cases_not_run = 1\n");
        return 2;
    }
    std::vector<std::pair<std::string, FileTotals>> totals;
    for (size_t i = 0; i < bases.size(); ++i) {
        g_file = args.empty() ? "built-in" : args[i];
        totals.push_back({g_file, run_file(bases[i])});
    }
    std::printf("\n");
    for (const Failure& f : g_failures) std::printf("FAIL  %s [%s] %s: %s\n", f.name.c_str(), f.file.c_str(), f.what.c_str(), f.figure.c_str());
    FileTotals all;
    for (const auto& [file, t] : totals) {
        std::printf("logic_bench: %s: %d of %d cases failed (%d failed checks), %d cal_fail cases, %d not run\n", file.c_str(), t.failed_cases,
                    t.cases, t.failures, t.cal_fail_cases, t.not_run);
        if (!t.lock_us.empty()) {
            std::vector<double> v = t.lock_us;
            std::sort(v.begin(), v.end());
            const size_t over = static_cast<size_t>(std::count_if(v.begin(), v.end(), [](double x) { return x > kLockUs; }));
            std::printf("logic_bench: %s: lock_us over %zu locking cold starts where a band reaches: min %.3f, median %.3f, max %.3f; %zu above 4 us\n",
                        file.c_str(), v.size(), v.front(), v[v.size() / 2], v.back(), over);
        }
        all.cases += t.cases;
        all.failed_cases += t.failed_cases;
        all.failures += t.failures;
        all.cal_fail_cases += t.cal_fail_cases;
        all.not_run += t.not_run;
    }
    std::printf("logic_bench: %d of %d cases failed, %d of %d checks failed\n", all.failed_cases, all.cases, all.failures, g_checks);
    std::printf("failures = %d\n", all.failures);
    std::printf("cal_fail_cases = %d\n", all.cal_fail_cases);
    std::printf("cases = %d\n", all.cases);
    std::printf("cases_not_run = %d\n", all.not_run);
    return all.not_run == 0 ? 0 : 2;
}
