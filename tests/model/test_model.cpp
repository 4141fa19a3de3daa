// Tests of the loop model (src/model) against known answers. Prints each check
// and "N passed, M failed"; exits non-zero on a failure. Optional argument: a
// directory for the parameter files that the file-reading checks write.
#include "model/closed.hpp"
#include "model/error.hpp"
#include "model/filter.hpp"
#include "model/loop.hpp"
#include "model/openloop.hpp"
#include "model/params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

using namespace sspll::model;

namespace {

int g_pass = 0, g_fail = 0;
const double kPi = std::acos(-1.0);

void check(bool ok, const std::string& name, const std::string& detail = "") {
    (ok ? g_pass : g_fail)++;
    std::printf("%s  %s%s%s\n", ok ? "PASS" : "FAIL", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
}

std::string fmt(const char* f, double a, double b = 0, double c = 0) {
    char buf[256];
    std::snprintf(buf, sizeof buf, f, a, b, c);
    return buf;
}

// A parameter set in the file format, typ figures from the circuits' headers: the filter's element
// values (lpf.spice, C2 with the 50 fF of other loads on vctl), the lock timing (lpf.spice: loop
// timing 50.75 ps at typ; 50.5 ps from notes/loop-lock-tail.md), ref to the end of tracking 160 ps,
// tracking end to pulse 153 ps, Tp 418 ps (sspd.spice, lpf.spice), pfd: ref pin to up 563 ps, reset
// delay 121 ps, minimum pulse 434 ps (pfd.spice), fllcp: source 32.4 uA and sink 33.5 uA at vctl 0.6 V,
// dead zone 261 ps, hold 0.595 V behind 906 ohm (fllcp.spice), refo to clk125 406 ps (refdiv4.spice),
// retime: capture 136 ps, resolution 100 ps, clock-to-output 167 ps (retime.spice); retime_setup
// 50 ps, div_delay 0 and pfd_first_edge 1 are not from a run. A linear detector table (slope
// 3.41 uA/ps, sspd.spice typ at vctl 0.6 V, where the transistor table clips at about +-26 uA
// instead) and a linear band (555 MHz/V through 16 GHz at 0.63 V, lpf.spice). R1 by gain code
// (table lpf_r1_code): 2206 ohm at code 3 (the logic's reset code, the Loop's default), (1000 + 90
// code) / 1270 of it at the others (the trim's design steps); ksens_f 1.6 GHz, near the sensor's typ figure.
// Entries may be replaced through `edit`.
const char* const kR1Table =
    "table lpf_r1_code\n  0 1737.0\n  1 1893.3\n  2 2049.7\n  3 2206.0\n  4 2362.3\n  5 2518.7\n  6 2675.0\n  7 2831.3\nend\n";

// Every code's R1 set to r (for the tests that set the filter by hand)
void set_r1(Params& p, double r) { p.lpf_r1_code.fill(r); }

std::string base_text(const std::function<std::string(const std::string&, const std::string&)>& edit = nullptr) {
    const char* lines[][2] = {
        {"f_ref", "500e6"},
        {"sspd_lock_timing", "50.5e-12"},
        {"sspd_t_sample", "160e-12"},
        {"sspd_td", "153e-12"},
        {"sspd_tp", "418e-12"},
        {"ksens_f", "1.6e9"},
        {"lpf_c1", "8.99e-12"},
        {"lpf_c2", "0.372e-12"},
        {"div_ratio", "32"},
        {"div_delay", "0"},
        {"pfd_div", "4"},
        {"pfd_first_edge", "1"},
        {"pfd_delay", "563e-12"},
        {"pfd_reset_delay", "121e-12"},
        {"pfd_min_pulse", "434e-12"},
        {"fllcp_i_up", "32.4e-6"},
        {"fllcp_i_dn", "33.5e-6"},
        {"fllcp_dead_zone", "261e-12"},
        {"hold_v_mid", "0.595"},
        {"hold_r", "906"},
        {"refdiv_phase", "0"},
        {"refdiv_delay", "406e-12"},
        {"retime_capture_delay", "136e-12"},
        {"retime_resolution", "100e-12"},
        {"retime_setup", "50e-12"},
        {"retime_clk_to_q", "167e-12"},
        // lockdet's windows and latency: placeholders (about +-4 ps and the opposite crossing's
        // +27.25 to +35.25 ps, 2 reference edges) until lockdet's run gives them
        {"ld_win_lo_ps", "-4"},
        {"ld_win_hi_ps", "4"},
        {"ld_win2_lo_ps", "27.25"},
        {"ld_win2_hi_ps", "35.25"},
        {"ld_latency", "2"},
        // the pfd as these tests were written for: both dividers leave reset together at fll_en's
        // rise (the model's default, the pfd's release rule, counts the ref side only after fb's
        // first edge + pfd_release_delay)
        {"pfd_ref_release", "0"},
        // a placeholder (the typ t_rel of the pfd's header), unused with pfd_ref_release = 0
        {"pfd_release_delay", "1.50e-9"},
    };
    std::ostringstream o;
    o << "# test parameters\n";
    for (auto& l : lines) {
        std::string line = std::string(l[0]) + " = " + l[1];
        if (edit) line = edit(l[0], line);
        if (!line.empty()) o << line << "\n";
    }
    std::string t1 = "table sspd_current\n  -31e-12 -105.71e-6\n  31e-12 105.71e-6\nend\n";
    std::string t2 = "table vco_band_7\n  0.0 15.65035e9\n  1.2 16.31635e9\nend\n";
    std::string t3 = kR1Table;
    if (edit) {
        t1 = edit("sspd_current", t1);
        t2 = edit("vco_band_7", t2);
        t3 = edit("lpf_r1_code", t3);
    }
    o << t1 << t3 << t2;  // the band last: a band table without end runs to the end of the file
    return o.str();
}

Params parse(const std::string& text) {
    std::istringstream in(text);
    return parse_params(in, "<test>");
}

bool fails(const std::string& text, std::string& msg) {
    try {
        parse(text);
    } catch (const ModelError& e) {
        msg = e.what();
        return true;
    }
    msg = "parsed without error";
    return false;
}

// ---------------------------------------------------------------------------
void test_params(const std::string& dir) {
    Params p = parse(base_text());
    check(p.f_ref == 500e6 && p.div_ratio == 32 && p.pfd_div == 4 && p.r1(3) == 2206 && p.r1(0) == 1737.0 && p.r1(7) == 2831.3 && p.ksens_f == 1.6e9 &&
              p.vco_band.count(7) == 1 && p.sspd_current.x.size() == 2,
          "params: the base file parses with its values");
    check(std::fabs(p.band(7).eval(0.63) - 16.0e9) < 1.0, "params: band table evaluates (16 GHz at 0.63 V)");

    struct Case {
        const char* name;
        std::function<std::string(const std::string&, const std::string&)> edit;
    };
    const Case cases[] = {
        {"missing entry (hold_r)", [](const std::string& n, const std::string& l) { return n == "hold_r" ? "" : l; }},
        {"garbled number (8.99p)", [](const std::string& n, const std::string& l) { return n == "lpf_c1" ? "lpf_c1 = 8.99p" : l; }},
        {"empty value", [](const std::string& n, const std::string& l) { return n == "lpf_c1" ? "lpf_c1 =" : l; }},
        {"unknown entry", [](const std::string& n, const std::string& l) { return n == "f_ref" ? l + "\nf_rev = 1" : l; }},
        {"repeated entry", [](const std::string& n, const std::string& l) { return n == "sspd_tp" ? l + "\n" + l : l; }},
        {"not a whole number (div_ratio 32.5)", [](const std::string& n, const std::string& l) { return n == "div_ratio" ? "div_ratio = 32.5" : l; }},
        {"line without '='", [](const std::string& n, const std::string& l) { return n == "f_ref" ? "f_ref 500e6" : l; }},
        {"table not increasing", [](const std::string& n, const std::string& l) { return n == "vco_band_7" ? "table vco_band_7\n 0.5 16e9\n 0.4 16.1e9\nend\n" : l; }},
        {"table without end", [](const std::string& n, const std::string& l) { return n == "vco_band_7" ? "table vco_band_7\n 0.0 15.6e9\n 1.2 16.3e9\n" : l; }},
        {"table row of three numbers", [](const std::string& n, const std::string& l) { return n == "sspd_current" ? "table sspd_current\n -31e-12 -1e-4 7\n 31e-12 1e-4\nend\n" : l; }},
        {"table of one point", [](const std::string& n, const std::string& l) { return n == "sspd_current" ? "table sspd_current\n 0 0\nend\n" : l; }},
        {"missing table sspd_current", [](const std::string& n, const std::string& l) { return n == "sspd_current" ? "" : l; }},
        {"bad band number", [](const std::string& n, const std::string& l) { return n == "vco_band_7" ? "table vco_band_x\n 0 15e9\n 1 16e9\nend\n" : l; }},
        {"negative resistance (lpf_r1_code at code 5)", [](const std::string& n, const std::string& l) { return n == "lpf_r1_code" ? "table lpf_r1_code\n 0 1737\n 1 1893\n 2 2050\n 3 2206\n 4 2362\n 5 -2519\n 6 2675\n 7 2831\nend\n" : l; }},
        // (E12), (E13): the gain calibration's entries
        {"missing table lpf_r1_code", [](const std::string& n, const std::string& l) { return n == "lpf_r1_code" ? "" : l; }},
        {"missing entry ksens_f", [](const std::string& n, const std::string& l) { return n == "ksens_f" ? "" : l; }},
        {"garbled ksens_f (1.6G)", [](const std::string& n, const std::string& l) { return n == "ksens_f" ? "ksens_f = 1.6G" : l; }},
        {"ksens_f zero", [](const std::string& n, const std::string& l) { return n == "ksens_f" ? "ksens_f = 0" : l; }},
        {"lpf_r1_code of 7 rows", [](const std::string& n, const std::string& l) { return n == "lpf_r1_code" ? "table lpf_r1_code\n 0 1737\n 1 1893\n 2 2050\n 3 2206\n 4 2362\n 5 2519\n 6 2675\nend\n" : l; }},
        {"lpf_r1_code with codes 1..8", [](const std::string& n, const std::string& l) { return n == "lpf_r1_code" ? "table lpf_r1_code\n 1 1737\n 2 1893\n 3 2050\n 4 2206\n 5 2362\n 6 2519\n 7 2675\n 8 2831\nend\n" : l; }},
        {"lpf_r1_code with a code 2.5", [](const std::string& n, const std::string& l) { return n == "lpf_r1_code" ? "table lpf_r1_code\n 0 1737\n 1 1893\n 2.5 2050\n 3 2206\n 4 2362\n 5 2519\n 6 2675\n 7 2831\nend\n" : l; }},
        {"pulse past the next reference edge", [](const std::string& n, const std::string& l) { return n == "sspd_tp" ? "sspd_tp = 1.8e-9" : l; }},
    };
    for (const Case& c : cases) {
        std::string msg;
        const bool f = fails(base_text(c.edit), msg);
        check(f, std::string("params: garbled file fails: ") + c.name, msg);
    }

    // A stale file: the former scalar lpf_r1 beside the table is rejected, with a message naming it
    {
        std::string msg;
        const bool f = fails(base_text([](const std::string& n, const std::string& l) { return n == "lpf_c1" ? "lpf_r1 = 2206\n" + l : l; }), msg);
        check(f && msg.find("lpf_r1") != std::string::npos && msg.find("stale") != std::string::npos,
              "params: a stale file with the scalar lpf_r1 fails (as stale)", msg);
    }
    {
        bool thrown = false;
        try {
            p.r1(8);
        } catch (const ModelError&) {
            thrown = true;
        }
        check(thrown, "params: R1 at a code outside 0..7 (8) throws");
    }

    // The same through a file
    const std::string good = dir + "/good.params", bad = dir + "/garbled.params";
    std::ofstream(good) << base_text();
    std::ofstream(bad) << base_text([](const std::string& n, const std::string& l) { return n == "pfd_delay" ? "pfd_delay = 5.63e-10e" : l; });
    bool ok = true;
    try {
        read_params(good);
    } catch (const ModelError& e) {
        ok = false;
        std::printf("  %s\n", e.what());
    }
    check(ok, "params: read_params reads a written file", good);
    std::string msg = "read without error";
    bool f = false;
    try {
        read_params(bad);
    } catch (const ModelError& e) {
        f = true;
        msg = e.what();
    }
    check(f, "params: read_params fails on a garbled file", msg);
    f = false;
    try {
        read_params(dir + "/does-not-exist.params");
    } catch (const ModelError&) {
        f = true;
    }
    check(f, "params: read_params fails on a missing file");
}

// ---------------------------------------------------------------------------
void test_filter() {
    const FilterElements e{2206, 8.99e-12, 0.372e-12};
    const double ct = e.c1 + e.c2, cs = e.c1 * e.c2 / ct;
    const double a = e.r1 * e.c1, b = e.r1 * cs;
    const double i = 10e-6;
    // Step of current from rest: inverse Laplace of I/s Z(s):
    //   v(t) = I/Ct (t + (a - b)(1 - e^{-t/b})), a = R1 C1, b = R1 Cs;   v_m = v - I R1 (C1/Ct)(1 - e^{-t/b})
    double worst = 0;
    for (int k = 1; k <= 400; ++k) {
        const double t = k * 0.05e-9;
        const FilterState s = filter_advance(e, FilterState{0, 0}, i, false, 0, 1, t);
        const double v = i / ct * (t + (a - b) * (1 - std::exp(-t / b)));
        const double vm = v - i * e.r1 * (e.c1 / ct) * (1 - std::exp(-t / b));
        worst = std::max({worst, std::fabs(s.v - v), std::fabs(s.vm - vm)});
    }
    check(worst < 1e-12, "filter: current step from rest against the inverse Laplace form of I/s Z(s)",
          fmt("worst error %.3g V over 20 ns", worst));

    // 1000 advances of 20 ps from a charged state (v 0.3 V, v_m 0.5 V) under -3 uA, against the
    // state worked by hand from the charge q = C1 v_m + C2 v and the difference d = v - v_m:
    //   q0 = 8.99 pF x 0.5 V + 0.372 pF x 0.3 V = 4.6066 pC,  q(t) = q0 - 3 uA t;
    //   tau = R1 C1 C2/(C1 + C2) = 2206 x 0.357222 pF = 0.788024 ns,
    //   d_inf = I R1 C1/(C1 + C2) = -3 uA x 2206 x 0.960265 = -6.355033 mV, d0 = -0.2 V,
    //   d(t) = d_inf + (d0 - d_inf) e^{-t/tau};  v = (q + C1 d)/Ct,  v_m = (q - C2 d)/Ct, Ct = 9.362 pF.
    //   At 1 ns (50 steps): e^{-t/tau} = 0.2811135, d = -60.79125 mV, q = 4.6036 pC:
    //     v = 0.4333568 V, v_m = 0.4941481 V.
    //   At 20 ns (1000 steps): e^{-t/tau} = 9.5e-12, d = -6.355033 mV, q = 4.5466 pC:
    //     v = 0.4795416 V, v_m = 0.4858966 V.
    // (A factor 2 in the current moves v at 20 ns by 12.5 mV; a swapped sign by 25 mV.)
    FilterState s{0.3, 0.5};
    FilterState s50{};
    for (int k = 1; k <= 1000; ++k) {
        s = filter_advance(e, s, -3e-6, false, 0, 1, 20e-12);
        if (k == 50) s50 = s;
    }
    check(std::fabs(s50.v - 0.4333568) < 2e-7 && std::fabs(s50.vm - 0.4941481) < 2e-7 &&
              std::fabs(s.v - 0.4795416) < 2e-7 && std::fabs(s.vm - 0.4858966) < 2e-7,
          "filter: 50 and 1000 steps of 20 ps under -3 uA reach the state worked by hand",
          fmt("1 ns: v %.7f, vm %.7f V; ", s50.v, s50.vm) + fmt("20 ns: v %.7f, vm %.7f V", s.v, s.vm));

    // Zero current: charge is conserved, v and vm meet at (C1 vm + C2 v)/Ct
    const FilterState s2 = filter_advance(e, FilterState{0.9, 0.4}, 0, false, 0, 1, 50e-9);
    const double vq = (e.c1 * 0.4 + e.c2 * 0.9) / ct;
    check(std::fabs(s2.v - vq) < 1e-9 && std::fabs(s2.vm - vq) < 1e-9, "filter: zero current relaxes to the shared charge",
          fmt("v %.9f, vm %.9f, expected %.9f", s2.v, s2.vm, vq));

    // Hold on: closed form (F6) against a fine fourth-order Runge-Kutta integration of (F1)-(F2)
    const double vh = 0.595, rh = 906, ih = 3e-6;
    auto deriv = [&](double v, double vm, double& dv, double& dvm) {
        dv = (ih - (v - vm) / e.r1 - (v - vh) / rh) / e.c2;
        dvm = (v - vm) / e.r1 / e.c1;
    };
    double v = 0.30, vm = 0.30;
    const double h = 0.5e-12;
    double worst_h = 0;
    for (int k = 1; k <= 200000; ++k) {  // 100 ns
        double k1v, k1m, k2v, k2m, k3v, k3m, k4v, k4m;
        deriv(v, vm, k1v, k1m);
        deriv(v + 0.5 * h * k1v, vm + 0.5 * h * k1m, k2v, k2m);
        deriv(v + 0.5 * h * k2v, vm + 0.5 * h * k2m, k3v, k3m);
        deriv(v + h * k3v, vm + h * k3m, k4v, k4m);
        v += h / 6 * (k1v + 2 * k2v + 2 * k3v + k4v);
        vm += h / 6 * (k1m + 2 * k2m + 2 * k3m + k4m);
        if (k % 2000 == 0) {
            const FilterState c = filter_advance(e, FilterState{0.30, 0.30}, ih, true, vh, rh, k * h);
            worst_h = std::max({worst_h, std::fabs(c.v - v), std::fabs(c.vm - vm)});
        }
    }
    check(worst_h < 1e-9, "filter: hold (F6) against Runge-Kutta of (F1)-(F2), 100 ns", fmt("worst error %.3g V", worst_h));
    const FilterState sinf = filter_advance(e, FilterState{0.30, 0.30}, ih, true, vh, rh, 2e-6);
    check(std::fabs(sinf.v - (vh + ih * rh)) < 1e-9, "filter: hold settles to V_h + I R_h",
          fmt("%.9f V against %.9f V", sinf.v, vh + ih * rh));
}

// ---------------------------------------------------------------------------
void test_open_loop() {
    // lpf.spice's design equations: wz = wc/g, wp = g wc, C1/C2 = g^2 - 1,
    // C1 + C2 = g Kpd Kvco / wc^2, R1 = g/(wc C1); phase margin atan(g) - atan(1/g).
    const double kpd = 3.4e-5, kvco = 2 * kPi * 555e6, wc = 2 * kPi * 40e6, g = 5;
    const double ct = g * kpd * kvco / (wc * wc);
    const double c2 = ct / (g * g), c1 = ct - c2, r1 = g / (wc * c1);
    OpenLoop ol;
    ol.kpd = kpd;
    ol.kvco = kvco;
    ol.r1 = r1;
    ol.c1 = c1;
    ol.c2 = c2;
    ol.td = 0;
    ol.tp = 0;
    ol.t_ref = 2e-9;
    const double m = std::abs(gain_continuous(ol, wc));
    check(std::fabs(m - 1) < 1e-12, "open loop: |G(j wc)| = 1 at the designed 40 MHz (exact design values)", fmt("|G| = %.15f", m));
    Crossover c = crossover(ol, false);
    const double pm0 = (std::atan(g) - std::atan(1 / g)) * 180 / kPi;
    check(std::fabs(c.fc - 40e6) < 1e-6 * 40e6, "open loop: unity-gain frequency 40 MHz", fmt("%.9g Hz", c.fc));
    check(std::fabs(c.pm_deg - pm0) < 1e-6, "open loop: phase margin atan(g) - atan(1/g) = 67.38 deg", fmt("%.9f deg", c.pm_deg));
    // lpf.spice's rounded values
    OpenLoop ol2 = ol;
    ol2.r1 = 2.21e3;
    ol2.c1 = 9.0e-12;
    ol2.c2 = 0.376e-12;
    const Crossover c2r = crossover(ol2, false);
    check(std::fabs(c2r.fc / 40e6 - 1) < 0.01, "open loop: lpf.spice's rounded R1, C1, C2 cross within 1 % of 40 MHz",
          fmt("%.6g MHz, %.3f deg", c2r.fc / 1e6, c2r.pm_deg));
    // Delay and pulse: phase falls by wc (td + Tp/2) (lpf.spice: about 5 deg for 0.36 ns at 40 MHz)
    OpenLoop ol3 = ol;
    ol3.td = 153e-12;
    ol3.tp = 418e-12;
    const Crossover c3 = crossover(ol3, false);
    const double drop = c.wc * (ol3.td + 0.5 * ol3.tp) * 180 / kPi;
    check(std::fabs((pm0 - c3.pm_deg) - drop) < 0.1, "open loop: delay and pulse (D) take wc (td + Tp/2) off the margin",
          fmt("margin %.3f deg, drop %.3f deg against %.3f", c3.pm_deg, pm0 - c3.pm_deg, drop));
    const Crossover c4 = crossover(ol3, true);
    std::printf("  sampled loop (G2) with td 153 ps, Tp 418 ps, T_ref 2 ns: unity gain %.4g MHz, margin %.3f deg "
                "(continuous with D: %.4g MHz, %.3f deg)\n", c4.fc / 1e6, c4.pm_deg, c3.fc / 1e6, c3.pm_deg);
    check(std::isfinite(c4.pm_deg) && c4.fc > 30e6 && c4.fc < 50e6, "open loop: the sampled sum (G2) converges to a crossover",
          fmt("%.4g MHz, %.3f deg", c4.fc / 1e6, c4.pm_deg));
    // At 100 kHz (x = w/wc = 1/400) against the form worked by hand: with the design values
    // Kpd Kvco/Ct = wc^2/g, R1 C1 = g/wc and R1 Cs = 1/(g wc), so
    //   |G| = (1/(g x^2)) sqrt(1 + g^2 x^2) / sqrt(1 + x^2/g^2) sinc(w Tp/2)
    //       = 32000 x 1.00007812 / 1.000000125 x (1 - 2.9e-9) = 32002.496,
    //   arg G = -180 deg + atan(g x) - atan(x/g) - w (td + Tp/2)
    //         = -180 + 0.716146 - 0.028648 - 0.013032 = -179.325520 deg.
    // The sampled sum (G2) adds aliases of about 1e-6 of that at 100 kHz.
    const double w = 2 * kPi * 1e5;
    const std::complex<double> g1 = gain_continuous(ol3, w), g2 = gain_sampled(ol3, w);
    const double arg1 = std::arg(g1) * 180 / kPi, arg2 = std::arg(g2) * 180 / kPi;
    check(std::fabs(std::abs(g1) / 32002.496 - 1) < 1e-6 && std::fabs(arg1 + 179.325520) < 1e-5,
          "open loop: (G1) at 100 kHz against the form worked by hand (32002.496, -179.32552 deg)",
          fmt("|G| %.3f, arg %.6f deg", std::abs(g1), arg1));
    check(std::fabs(std::abs(g2) / 32002.496 - 1) < 1e-5 && std::fabs(arg2 + 179.325520) < 1e-4,
          "open loop: (G2) at 100 kHz against the same hand-worked form (aliases below 1e-5)",
          fmt("|L| %.3f, arg %.6f deg", std::abs(g2), arg2));
    // From parameters: Kpd from the table slope, Kvco from the band
    Params p = parse(base_text());
    double vl = 0;
    const OpenLoop op = open_loop_from_params(p, 7, 3, &vl);
    const double kpd_exp = (105.71e-6 / 31e-12) / (2 * kPi * 16e9);
    check(std::fabs(op.kpd / kpd_exp - 1) < 1e-12 && std::fabs(op.kvco / (2 * kPi * 555e6) - 1) < 1e-9 && std::fabs(vl - 0.63) < 1e-9,
          "open loop: Kpd from the table's slope, Kvco and the lock vctl from the band",
          fmt("Kpd %.4g A/rad, Kvco/2pi %.4g Hz/V, v %.4f V", op.kpd, op.kvco / (2 * kPi), vl));
    const Crossover cp = crossover(op, false), cps = crossover(op, true);
    const OpenLoop opx = open_loop_from_params(p, 7, 3, nullptr, true);
    const OpenLoop op0 = open_loop_from_params(p, 7, 0, nullptr, true), op7 = open_loop_from_params(p, 7, 7, nullptr, true);
    check(op.r1 == 2206 && op0.r1 == 1737.0 && op7.r1 == 2831.3, "open loop: R1 = lpf_r1_code[code] (E13)",
          fmt("codes 3 / 0 / 7: %.1f / %.1f / %.1f ohm", op.r1, op0.r1, op7.r1));
    check(std::fabs(opx.td - (160e-12 + 153e-12 - 50.5e-12)) < 1e-18 && op.td == 153e-12,
          "open loop: delay from the sampling instant or from the crossing", fmt("%.4g ps / %.4g ps", op.td * 1e12, opx.td * 1e12));
    const Crossover cx = crossover(opx, true);
    std::printf("  base parameters: continuous with D %.4g MHz, %.3f deg; sampled %.4g MHz, %.3f deg; "
                "sampled, delay from the crossing %.4g MHz, %.3f deg\n",
                cp.fc / 1e6, cp.pm_deg, cps.fc / 1e6, cps.pm_deg, cx.fc / 1e6, cx.pm_deg);
}

// ---------------------------------------------------------------------------
// Linear loop and a small phase step against the continuous second-order form.
void test_phase_step() {
    // Slow loop (natural frequency 2 MHz, 1/250 of f_ref) so that the sampled, delayed detector
    // acts as the continuous one: Z ~ R + 1/(s C) with R = R1 C1/Ct, C = Ct (C2 = Ct/2000).
    Params p = parse(base_text());
    const double f0 = p.f_lock();
    const double slope = 105.71e-6 / 31e-12;            // A per s of timing
    const double kpd = slope / (2 * kPi * f0);           // A/rad
    const double kvco = 2 * kPi * 555e6;
    const double K = kpd * kvco;
    const double wn = 2 * kPi * 2e6, zeta = 0.7;
    const double ct = K / (wn * wn), rr = 2 * zeta * wn / K;
    p.lpf_c2 = ct / 2000;
    p.lpf_c1 = ct - p.lpf_c2;
    set_r1(p, rr * ct / p.lpf_c1);
    const double delta = 1e-12;  // 1 ps late
    InitialState s0;
    s0.filter = FilterState{0.63, 0.63};
    s0.t_ref0 = 0;
    s0.phase = 1.0 - f0 * (p.sspd_lock_timing + delta);
    s0.controls = Controls{7, true, false, false};
    Loop loop(p, s0);
    loop.run_until(3e-6);
    // e(t) = Delta e^{-zeta wn t} (cos wd t - zeta/sqrt(1 - zeta^2) sin wd t)
    const double wd = wn * std::sqrt(1 - zeta * zeta);
    double worst = 0, worst_t = 0;
    for (const SampleRecord& r : loop.samples) {
        const double t = r.t_ref + r.dt;
        const double e = delta * std::exp(-zeta * wn * t) * (std::cos(wd * t) - zeta / std::sqrt(1 - zeta * zeta) * std::sin(wd * t));
        if (std::fabs(r.error - e) > worst) {
            worst = std::fabs(r.error - e);
            worst_t = t;
        }
    }
    check(loop.samples.size() == 1500, "phase step: one sample a reference edge", fmt("%.0f samples", loop.samples.size()));
    check(std::fabs(loop.samples.front().error - delta) < 1e-16, "phase step: first sample reads the 1 ps step",
          fmt("%.6g ps", loop.samples.front().error * 1e12));
    // The sampled, pulsed loop differs from the continuous form by its delay (about 0.47 ns from the
    // crossing to the charge's centre, 0.7 deg at 4 MHz) and the pole of C2: about 1 % seen.
    check(worst < 0.02 * delta, "phase step: error within 2 % of the step of the continuous second-order form over 3 us",
          fmt("worst %.4g ps at %.4g us", worst * 1e12, worst_t * 1e6));
    check(std::fabs(loop.filter().v - 0.63) < 1e-6 && std::fabs(loop.samples.back().error) < 1e-3 * delta,
          "phase step: type-II loop returns to the lock vctl with no error",
          fmt("vctl %.9f V, last error %.3g ps", loop.filter().v, loop.samples.back().error * 1e12));
}

// ---------------------------------------------------------------------------
// Exact discrete-time response of the linearised sampled loop at the design filter.
//
// With a linear band (f = f0 + kv u, u = v - v_lock) and a linear detector (I_mean = S e), the phase
// advances by div_ratio cycles between the crossings c_n = t_n + t_lock + e_n and c_{n+1}, and
// f0 T_ref = div_ratio, so
//   (D1)  e_{n+1} = e_n - (kv/f0) int_{c_n}^{c_{n+1}} u dt
//                 ~ e_n - (kv/f0) int_{t_n + t_lock}^{t_{n+1} + t_lock} u dt   (dropped: u (e_{n+1} - e_n), second order)
//   (D2)  over that period the filter sees the pulse I_n = S e_n T_ref / T_p on
//         [t_n + t_sample + t_d, + T_p] and no current elsewhere.
// The map over one period is the product of three matrix exponentials of the augmented system
// z = (u, u_m, y = int u, i): u' = (i - (u - u_m)/R1)/C2, u_m' = (u - u_m)/(R1 C1), y' = u, i' = 0,
// computed here by scaling and squaring of a Taylor series (independent of filter.cpp).
namespace {
using M4 = double[4][4];
void mat_mul(const M4 a, const M4 b, M4 out) {
    double r[4][4] = {};
    for (int i = 0; i < 4; ++i)
        for (int j = 0; j < 4; ++j)
            for (int k = 0; k < 4; ++k) r[i][j] += a[i][k] * b[k][j];
    for (int i = 0; i < 4; ++i)
        for (int j = 0; j < 4; ++j) out[i][j] = r[i][j];
}
void mat_exp(const M4 a, double h, M4 out) {
    double nrm = 0;
    for (int i = 0; i < 4; ++i)
        for (int j = 0; j < 4; ++j) nrm = std::max(nrm, std::fabs(a[i][j] * h));
    int sq = 0;
    while (nrm > 0.05) { nrm /= 2; ++sq; }
    const double hs = h / std::pow(2.0, sq);
    double term[4][4], sum[4][4];
    for (int i = 0; i < 4; ++i)
        for (int j = 0; j < 4; ++j) term[i][j] = sum[i][j] = (i == j);
    for (int k = 1; k <= 20; ++k) {
        double ah[4][4];
        for (int i = 0; i < 4; ++i)
            for (int j = 0; j < 4; ++j) ah[i][j] = a[i][j] * hs / k;
        mat_mul(term, ah, term);
        for (int i = 0; i < 4; ++i)
            for (int j = 0; j < 4; ++j) sum[i][j] += term[i][j];
    }
    for (int s = 0; s < sq; ++s) mat_mul(sum, sum, sum);
    for (int i = 0; i < 4; ++i)
        for (int j = 0; j < 4; ++j) out[i][j] = sum[i][j];
}
void apply(const M4 m, double z[4]) {
    double r[4] = {};
    for (int i = 0; i < 4; ++i)
        for (int j = 0; j < 4; ++j) r[i] += m[i][j] * z[j];
    for (int i = 0; i < 4; ++i) z[i] = r[i];
}
}  // namespace

void test_discrete_step() {
    Params p = parse(base_text());  // lpf.spice's filter, 3.41 uA/ps, 555 MHz/V
    const double f0 = p.f_lock(), T = p.t_ref();
    const double S = 105.71e-6 / 31e-12, kv = 555e6;
    const double R1 = p.r1(3), C1 = p.lpf_c1, C2 = p.lpf_c2;  // the Loop's code: 3
    const double A[4][4] = {{-1 / (R1 * C2), 1 / (R1 * C2), 0, 1 / C2},
                            {1 / (R1 * C1), -1 / (R1 * C1), 0, 0},
                            {1, 0, 0, 0},
                            {0, 0, 0, 0}};
    const double ta = p.sspd_t_sample + p.sspd_td - p.sspd_lock_timing, tb = p.sspd_tp, tc = T - ta - tb;
    double EA[4][4], EB[4][4], EC[4][4];
    mat_exp(A, ta, EA);
    mat_exp(A, tb, EB);
    mat_exp(A, tc, EC);
    for (double delta : {0.1e-12, 5e-12}) {
        InitialState s0;
        s0.filter = FilterState{0.63, 0.63};
        s0.phase = 1.0 - f0 * (p.sspd_lock_timing + delta);
        s0.controls = Controls{7, true, false, false};
        Loop loop(p, s0);
        const int n_cyc = 400;
        loop.run_until(n_cyc * T - 1e-12);
        double e = delta, u = 0, um = 0, worst = 0, peak = 0;
        int n_worst = 0;
        for (int n = 0; n < n_cyc && n < static_cast<int>(loop.samples.size()); ++n) {
            const double d = std::fabs(loop.samples[n].error - e);
            if (d > worst) { worst = d; n_worst = n; }
            peak = std::max(peak, std::fabs(e));
            double z[4] = {u, um, 0, 0};
            apply(EA, z);
            z[3] = S * e * T / tb;  // (D2)
            apply(EB, z);
            z[3] = 0;
            apply(EC, z);
            e -= kv / f0 * z[2];  // (D1)
            u = z[0];
            um = z[1];
        }
        const double tol = delta < 1e-12 ? 1e-4 : 3e-3;
        check(loop.samples.size() == static_cast<size_t>(n_cyc) && worst < tol * delta,
              fmt("discrete step: %.3g ps step at the design filter against the exact linear recursion (D1)-(D2), 400 cycles", delta * 1e12),
              fmt("worst %.3g of the step at cycle %.0f (tolerance %.0e)", worst / delta, n_worst, tol));
        if (delta < 1e-12) {
            // overshoot of the design loop, for the record
            double mn = 0;
            for (const SampleRecord& r : loop.samples) mn = std::min(mn, r.error);
            std::printf("  design loop, %.3g ps step: largest undershoot %.3g of the step\n", delta * 1e12, -mn / delta);
        }
    }
}

// ---------------------------------------------------------------------------
// The oscillator's phase across a breakpoint of its band's table (O2) against the closed form.
void test_phase_breakpoint() {
    Params p = parse(base_text([](const std::string& n, const std::string& l) {
        if (n == "vco_band_7") return std::string("table vco_band_7\n 0 15.5e9\n 0.5 16.0e9\n 1.0 17.5e9\nend\n");
        return l;
    }));
    InitialState s0;
    s0.filter = FilterState{0.2, 0.2};
    s0.phase = 0.25;
    s0.controls = Controls{7, false, false, false};
    Loop loop(p, s0);
    const double i = 5e-6, t_end = 1.2e-6;  // v from 0.2 to about 0.84 V: inside the table
    loop.set_external_current(i);
    loop.run_until(t_end);
    // v(t) = v0 + I/Ct (t + (a - b)(1 - e^{-t/b})); its integral W(t) = v0 t + I/Ct (t^2/2 + (a - b)(t - b (1 - e^{-t/b})))
    const double ct = p.lpf_c1 + p.lpf_c2, a = p.r1(3) * p.lpf_c1, b = p.r1(3) * p.lpf_c1 * p.lpf_c2 / ct;
    auto v = [&](double t) { return 0.2 + i / ct * (t + (a - b) * (1 - std::exp(-t / b))); };
    auto W = [&](double t) { return 0.2 * t + i / ct * (0.5 * t * t + (a - b) * (t - b * (1 - std::exp(-t / b)))); };
    double lo = 0, hi = t_end;  // v rises monotonically: the crossing of 0.5 V
    for (int k = 0; k < 200; ++k) {
        const double m = 0.5 * (lo + hi);
        (v(m) < 0.5 ? lo : hi) = m;
    }
    const double tb = 0.5 * (lo + hi);
    // f = 15.5e9 + 1e9 v below 0.5 V; 16e9 + 3e9 (v - 0.5) above
    const double ph = 0.25 + 15.5e9 * tb + 1e9 * W(tb) + (16e9 - 1.5e9) * (t_end - tb) + 3e9 * (W(t_end) - W(tb));
    check(v(t_end) > 0.5 && v(t_end) < 1.0 && std::fabs(loop.phase() - ph) < 1e-4,
          "oscillator: phase across a band breakpoint against the closed form",
          fmt("%.6f cycles against %.6f (difference %.3g)", loop.phase(), ph, loop.phase() - ph));
    check(std::fabs(loop.filter().v - v(t_end)) < 1e-12, "oscillator: vctl through 600 reference edges against the closed form",
          fmt("%.12f V against %.12f V", loop.filter().v, v(t_end)));
}

// ---------------------------------------------------------------------------
// Above the band's last point the oscillator holds its end frequency.
void test_band_end() {
    Params p = parse(base_text([](const std::string& n, const std::string& l) {
        if (n == "vco_band_7") return std::string("table vco_band_7\n 0 15.5e9\n 0.5 16.0e9\nend\n");
        return l;
    }));
    InitialState s0;
    s0.filter = FilterState{0.6, 0.6};
    s0.phase = 0;
    s0.controls = Controls{7, false, false, false};
    Loop loop(p, s0);
    loop.run_until(1e-6);
    check(std::fabs(loop.phase() - 16.0e9 * 1e-6) < 1e-6, "oscillator: beyond the table the end frequency holds",
          fmt("%.6f cycles in 1 us", loop.phase()));
}

// ---------------------------------------------------------------------------
// hold ties vctl to the mid-rail divider: in the loop, with the helper on and no pump current,
// vctl from 0.30 V (v_m 0.30 V) follows the two-pole relaxation worked by hand. With y = v - V_h,
// y_m = v_m - V_h (V_h 0.595 V, R_h 906 ohm, R1 2206 ohm, C1 8.99 pF, C2 0.372 pF):
//   C2 y' = -(y - y_m)/R1 - y/R_h,  C1 y_m' = (y - y_m)/R1,
//   s^2 + p s + q = 0,  p = (1/R1 + 1/R_h)/C2 + 1/(R1 C1) = 4.236074e9 /s,
//                       q = 1/(R1 R_h C1 C2) = 1.496110e17 /s^2,
//   s1 = -3.561781e7 /s (28.076 ns), s2 = -4.200456e9 /s (0.2381 ns);
//   y(0) = -0.295 V, y'(0) = (0.295 V / R_h)/C2 = 8.752878e8 V/s, so with y = A1 e^{s1 t} + A2 e^{s2 t}:
//   A2 = (y'(0) - s1 y(0))/(s2 - s1) = -0.2076384 V, A1 = y(0) - A2 = -0.0873616 V;
//   v(10 ns) = 0.5338165 V, v(30 ns) = 0.5649903 V, v(60 ns) = 0.5846913 V, v(100 ns) = 0.5925200 V.
// (R_h twice as large gives 0.5354 V at 30 ns; a missing hold leaves vctl at 0.30 V.)
void test_hold_in_loop() {
    Params p = parse(base_text());
    InitialState s0;
    s0.filter = FilterState{0.30, 0.30};
    s0.controls = Controls{7, false, true, true};  // helper on, held
    Loop loop(p, s0);
    const double ts[] = {10e-9, 30e-9, 60e-9, 100e-9};
    const double want[] = {0.5338165, 0.5649903, 0.5846913, 0.5925200};
    double worst = 0;
    std::string got;
    for (int k = 0; k < 4; ++k) {
        loop.run_until(ts[k]);
        worst = std::max(worst, std::fabs(loop.filter().v - want[k]));
        got += fmt("%.7f ", loop.filter().v);
    }
    check(worst < 1e-6, "hold: vctl in the loop follows the two-pole relaxation worked by hand, fllcp off",
          "at 10, 30, 60, 100 ns: " + got + fmt("V (worst error %.3g V)", worst));
}

// ---------------------------------------------------------------------------
// retime's latency: fb 300 ps after ref at a fixed frequency. The comparison completes at
// 0.3 + pfd_delay (0.863 ns), the capture 136 ps later; clk125 edges at 0.406 + 8k ns. Edge 1
// takes it into sync 1, edge 2 into sync 2, so the logic reads dec_up first at edge 3 (retime.spice:
// "after clk rising edge k+1 ... the latest comparison completed before clk edge k").
void test_retime_latency() {
    Params p = parse(base_text());
    const double f0 = p.f_lock();
    InitialState s0;
    s0.filter = FilterState{0.63, 0.63};  // 16 GHz, no current: stays
    s0.phase = 32.0 - f0 * 300e-12;       // the 32nd cycle (first fb edge) 300 ps after the first ref edge
    s0.controls = Controls{7, false, true, true};
    Params ph = p;
    ph.hold_v_mid = 0.63;  // hold at the lock vctl: the frequency stays exact
    Loop loop(ph, s0);
    loop.run_until(100e-9);
    int first = -1;
    bool steady = true;
    for (const ClockEdge& e : loop.clock_edges) {
        if (e.dec_up && first < 0) first = static_cast<int>(e.k);
        if (first >= 0 && (!e.dec_up || e.dec_dn)) steady = false;
    }
    const double sep = loop.comparisons.empty() ? 0 : loop.comparisons.front().sep;
    check(std::fabs(sep + 300e-12) < 1e-15, "retime: the pfd compares ref 300 ps ahead of fb", fmt("sep %.4f ps", sep * 1e12));
    check(first == 3 && steady, "retime: dec_up first read at clk125 edge 3 and held", fmt("first at edge %.0f", first));
    // the opposite sign: fb 300 ps ahead of ref (fb's first edge at 0.1 ns, the first ref edge at 0.4 ns)
    InitialState s1 = s0;
    s1.t_ref0 = 0.4e-9;
    s1.phase = 32.0 - f0 * 0.1e-9;
    Loop lb(ph, s1);
    lb.run_until(100e-9);
    int first_dn = -1;
    bool steady_dn = true;
    for (const ClockEdge& e : lb.clock_edges) {
        if (e.dec_dn && first_dn < 0) first_dn = static_cast<int>(e.k);
        if (first_dn >= 0 && (!e.dec_dn || e.dec_up)) steady_dn = false;
    }
    const double sepb = lb.comparisons.empty() ? 0 : lb.comparisons.front().sep;
    check(std::fabs(sepb - 300e-12) < 1e-15 && first_dn == 3 && steady_dn,
          "retime: fb 300 ps ahead gives dec_dn from clk125 edge 3", fmt("sep %.4f ps, first at edge %.0f", sepb * 1e12, first_dn));
}

// ---------------------------------------------------------------------------
// The helper loop closed (pfd, fllcp, filter, oscillator) from 2.2 % slow: the pump's sign pulls
// the frequency up first. Not a known answer for the settling: the printed figures are the model's.
// Linear estimate of the helper loop on this filter (phase of fb / 4, one comparison per 8 ns):
//   mean current I phi/(2 pi), Kvco / (div_ratio pfd_div) at fb / 4:
//   wn = sqrt(I Kvco / (2 pi 128 Ct)), zeta = wn R1 C1 / 2.
void test_helper_pull_in() {
    Params p = parse(base_text());
    InitialState s0;
    s0.filter = FilterState{0.0, 0.0};  // 15.65 GHz: 2.2 % slow
    s0.controls = Controls{7, false, true, false};
    Loop loop(p, s0);
    loop.run_until(0.2e-6);
    const double eps1 = loop.frequency() / p.f_lock() - 1;
    loop.run_until(20e-6);
    const double eps = loop.frequency() / p.f_lock() - 1;
    const double ct = p.lpf_c1 + p.lpf_c2, kv = 2 * kPi * 555e6;
    const double wn = std::sqrt(p.fllcp_i_up * kv / (2 * kPi * p.div_ratio * p.pfd_div * ct));
    const double zeta = wn * p.r1(3) * p.lpf_c1 / 2;
    std::printf("  helper alone from 15.65 GHz: error %.4g ppm after 0.2 us, %.4g ppm after 20 us (vctl %.4f V); "
                "linear estimate fn %.3g kHz, zeta %.3f\n", eps1 * 1e6, eps * 1e6, loop.filter().v, wn / (2 * kPi) / 1e3, zeta);
    check(eps1 > -0.022 + 0.005, "helper: fllcp pulls the frequency up from 2.2 % slow", fmt("%.4g ppm after 0.2 us", eps1 * 1e6));
}

// ---------------------------------------------------------------------------
// A frequency ramp through the helper's pfd and retime: the retimed decision's sign.
void test_ramp_decisions() {
    Params p = parse(base_text([](const std::string& n, const std::string& l) {
        if (n == "vco_band_7") return std::string("table vco_band_7\n 0 15e9\n 1 17e9\nend\n");  // 2 GHz/V, 16 GHz at 0.5 V
        if (n == "fllcp_i_up") return std::string("fllcp_i_up = 0");  // the ramp alone moves vctl
        if (n == "fllcp_i_dn") return std::string("fllcp_i_dn = 0");
        return l;
    }));
    InitialState s0;
    s0.filter = FilterState{0.26, 0.26};  // 15.52 GHz: fb 3 % slow
    s0.controls = Controls{7, false, true, false};
    Loop loop(p, s0);
    const double ct = p.lpf_c1 + p.lpf_c2;
    loop.set_external_current(ct * 0.48 / 3e-6);  // to 0.74 V (16.48 GHz, 3 % fast) in 3 us
    loop.run_until(3e-6);
    // (no check that dec_up and dec_dn are never both 1: the combine of (E8), ua = sa & !sb and
    // ub = sb & !sa, makes that so by construction)
    int slow_right = 0, slow_wrong = 0, fast_right = 0, fast_wrong = 0;
    for (const ClockEdge& e : loop.clock_edges) {
        if (e.k < 3) continue;
        const double eps = e.f_osc / p.f_lock() - 1;
        if (eps < -0.005) { slow_right += e.dec_up; slow_wrong += e.dec_dn; }
        if (eps > 0.005) { fast_right += e.dec_dn; fast_wrong += e.dec_up; }
    }
    const double sh_slow = 100.0 * slow_right / std::max(1, slow_right + slow_wrong);
    const double sh_fast = 100.0 * fast_right / std::max(1, fast_right + fast_wrong);
    std::printf("  ramp 15.52 -> 16.48 GHz in 3 us: %zu clk125 edges, %zu comparisons; slow: %d right / %d wrong, "
                "fast: %d right / %d wrong\n", loop.clock_edges.size(), loop.comparisons.size(), slow_right, slow_wrong,
                fast_right, fast_wrong);
    check(slow_right > 100 && sh_slow > 85, "ramp: oscillator slow (fb late) gives dec_up", fmt("%.1f %% right of %.0f", sh_slow, slow_right + slow_wrong));
    check(fast_right > 100 && sh_fast > 85, "ramp: oscillator fast (fb early) gives dec_dn", fmt("%.1f %% right of %.0f", sh_fast, fast_right + fast_wrong));
    check(slow_wrong > 0 || fast_wrong > 0, "ramp: the pfd's blind time gives some wrong-sign decisions",
          fmt("%.0f wrong", slow_wrong + fast_wrong));
}

// ---------------------------------------------------------------------------
// (P1) the pumps' compliance: a helper that sees the oscillator always slow (band 7 below 16 GHz
// everywhere) sources until vctl stands at the upper rail, one that sees it always fast sinks to
// 0 V; the sampler's pump with a constant timing error does the same. Ideal current sources would
// carry vctl past either rail (32 uA into 9.36 pF: 3.4 V/us).
void test_pump_compliance() {
    auto with_band = [](const char* tab, const char* extra) {
        return parse(base_text([=](const std::string& n, const std::string& l) {
            if (n == "vco_band_7") return std::string(tab);
            if (n == "retime_clk_to_q" && extra[0]) return l + "\n" + extra;
            return l;
        }));
    };
    {
        // The known answer: fllcp's source sits on vdd, 1.2 V (circuits/fllcp.spice, its ports), so
        // with a file that names no rail vctl ends just below 1.2 V and never above it; the
        // default rail and knee (params.hpp) are what this reads.
        const Params p = with_band("table vco_band_7\n 0 15.0e9\n 1.2 15.5e9\nend\n", "");
        InitialState s0;
        s0.filter = FilterState{0.6, 0.6};
        s0.controls = Controls{7, false, true, false};
        Loop loop(p, s0);
        double vmax = -1;
        loop.on_clk125 = [&](Loop&, const ClockEdge& e) { vmax = std::max(vmax, e.vctl); };
        loop.run_until(20e-6);
        const double v = loop.filter().v;
        check(v > 1.19 && vmax < 1.2 + 1e-3,
              "compliance (P1): fllcp's source stops vctl just below vdd = 1.2 V (helper sees slow for 20 us)",
              fmt("vctl %.4f V at the end, at most %.4f V at a clk125 edge", v, vmax));
    }
    {
        const Params p = with_band("table vco_band_7\n 0 16.5e9\n 1.2 17.0e9\nend\n", "");
        InitialState s0;
        s0.filter = FilterState{0.6, 0.6};
        s0.controls = Controls{7, false, true, false};
        Loop loop(p, s0);
        double vmin = 9;
        loop.on_clk125 = [&](Loop&, const ClockEdge& e) { vmin = std::min(vmin, e.vctl); };
        loop.run_until(20e-6);
        const double v = loop.filter().v;
        check(v < p.pump_v_knee && vmin > -5e-3, "compliance (P1): fllcp's sink stops vctl at 0 V (helper sees fast for 20 us)",
              fmt("vctl %.4f V at the end, at least %.4f V at a clk125 edge", v, vmin));
    }
    {
        const Params p = with_band("table vco_band_7\n 0 15.0e9\n 1.2 15.5e9\nend\n", "pump_v_high = 1.0");
        InitialState s0;
        s0.filter = FilterState{0.6, 0.6};
        s0.controls = Controls{7, false, true, false};
        Loop loop(p, s0);
        loop.run_until(20e-6);
        const double v = loop.filter().v;
        check(p.pump_v_high == 1.0 && v > 0.9 && v < 1.005, "compliance (P1): the optional pump_v_high = 1.0 moves the rail",
              fmt("vctl %.4f V", v));
    }
    {
        // the sampler alone: the oscillator at 16 GHz whatever vctl (a flat table), its crossing
        // 20 ps after the lock timing at every reference edge: a constant mean current of
        // 20 ps x 3.41 uA/ps = 68 uA, sourced.
        Params p = with_band("table vco_band_7\n 0 16.0e9\n 1.2 16.0e9\nend\n", "");
        InitialState s0;
        s0.filter = FilterState{0.6, 0.6};
        s0.phase = 1.0 - 16.0e9 * (p.sspd_lock_timing + 20e-12);  // crossing at lock timing + 20 ps
        s0.t_ref0 = 0;
        s0.controls = Controls{7, true, false, false};
        Loop loop(p, s0);
        loop.run_until(2e-6);
        const double v = loop.filter().v, e0 = loop.samples.front().error, im = loop.samples.back().i_mean;
        check(v > p.pump_v_high - p.pump_v_knee && v < p.pump_v_high + 5e-3 && std::fabs(e0 - 20e-12) < 1e-15 && im > 60e-6,
              "compliance (P1): the sampler's pump (68 uA mean, sourced) stops vctl at the upper rail",
              fmt("vctl %.4f V after 2 us, error %.3f ps, mean current %.3g A", v, e0 * 1e12, im));
    }
}

// ---------------------------------------------------------------------------
// (E9) a step of every band's table: with hold on from mid-rail (vctl stays at 0.595 V), a
// +100 MHz step at 0.5 us adds 100 MHz x 0.5 us = 50 cycles to the phase over 1 us, and the
// frequency reads 100 MHz higher after it; a second step of -30 MHz adds to the first.
void test_band_step() {
    const Params p = parse(base_text());
    InitialState s0;
    s0.filter = FilterState{p.hold_v_mid, p.hold_v_mid};
    s0.controls = Controls{7, false, false, true};
    Loop loop(p, s0);
    const double f0 = loop.frequency();
    loop.step_bands_at(0.5e-6, 100e6);
    loop.run_until(1e-6);
    const double ph = loop.phase(), want = f0 * 1e-6 + 100e6 * 0.5e-6;
    const double f1 = loop.frequency();
    loop.step_bands_at(1.2e-6, -30e6);
    loop.run_until(1.5e-6);
    const double f2 = loop.frequency();
    check(std::fabs(ph - want) < 1e-6 && std::fabs(f1 - f0 - 100e6) < 1e-3 && std::fabs(f2 - f0 - 70e6) < 1e-3 &&
              loop.band_offset() == 70e6,
          "band step (E9): +100 MHz at 0.5 us adds 50 cycles over 1 us; -30 MHz more reads +70 MHz",
          fmt("phase off by %.3g cycles; f - f0 = %.6f then %.6f MHz", ph - want, (f1 - f0) / 1e6, (f2 - f0) / 1e6));
    bool threw = false;
    try {
        loop.step_bands_at(1.0e-6, 1e6);
    } catch (const ModelError&) {
        threw = true;
    }
    check(threw, "band step (E9): a step in the past is refused");
}

// ---------------------------------------------------------------------------
// (E10) the divider chain's wake: the oscillator at 16 GHz whatever vctl (a flat table), the
// helper woken 8 times (fll_en low for 8 clk125 edges, then high for 8); the first comparison after
// each wake gives the ref-to-fb separation. Without fb_restart_random every wake gives the same
// separation; with it, the separations differ by whole multiples of 2 oscillator cycles (125 ps)
// and take several values. With fb_start_delay = 4 ns no comparison completes within 4 ns plus
// the pfd's delay of a wake.
void test_helper_wake() {
    auto run = [](const std::string& extra, std::vector<double>& seps, std::vector<double>& lag) {
        const Params p = parse(base_text([&](const std::string& n, const std::string& l) {
            if (n == "vco_band_7") return std::string("table vco_band_7\n 0 16.0e9\n 1.2 16.0e9\nend\n");
            if (n == "fllcp_i_up") return std::string("fllcp_i_up = 0");  // vctl stays: the pumps off
            if (n == "fllcp_i_dn") return std::string("fllcp_i_dn = 0");
            if (n == "retime_clk_to_q" && !extra.empty()) return l + "\n" + extra;
            return l;
        }));
        InitialState s0;
        s0.filter = FilterState{0.6, 0.6};
        s0.phase = 0.3;
        s0.controls = Controls{7, false, false, false};
        Loop loop(p, s0);
        double t_wake = -1;
        size_t seen = 0;
        loop.on_clk125 = [&](Loop& l, const ClockEdge& e) {
            if (e.k >= 8 && e.k % 16 == 8) {
                l.controls().fll_en = true;
                t_wake = e.t;
            }
            if (e.k >= 16 && e.k % 16 == 0) l.controls().fll_en = false;
            if (l.comparisons.size() > seen) {
                if (t_wake >= 0) {
                    seps.push_back(l.comparisons[seen].sep);
                    lag.push_back(l.comparisons[seen].t - t_wake);
                    t_wake = -1;
                }
                seen = l.comparisons.size();
            }
        };
        loop.run_until(8 * 16 * 8e-9 + 20e-9);
    };
    std::vector<double> a, la, b, lb, c, lc;
    run("", a, la);
    run("fb_restart_random = 1\nfb_restart_seed = 7", b, lb);
    run("fb_start_delay = 4e-9", c, lc);
    bool same = a.size() == 8;
    // The known answer: the oscillator at exactly 16 GHz from phase 0.3, so fb's edges (phase a
    // multiple of 32) come at (32 - 0.3)/16 GHz + 2 m ns = 1.98125 + 2 m ns; the reference's at 2 n ns.
    // The first wake, at clk125 edge 8 (0.406 + 64 ns = 64.406 ns), takes the pfd's first ref edge at
    // 66 ns and its first fb edge at 65.98125 ns: separation +18.75 ps (fb first), the later rise at
    // 66 + 0.563 ns, 2.157 ns after the wake. Every wake is 128 ns (64 reference periods) later.
    for (double x : a) same = same && std::fabs(x - 18.75e-12) < 1e-15;
    const double lag0 = la.empty() ? 0 : la.front();
    for (double x : la) same = same && std::fabs(x - 2.157e-9) < 1e-15;
    check(same, "helper wake (E10): off, every wake gives the separation worked by hand, +18.75 ps, 2.157 ns after it",
          fmt("%.0f wakes, first separation %.4f ps, ", a.size(), a.empty() ? 0 : a.front() * 1e12) +
              fmt("first comparison %.4f ns after the wake", lag0 * 1e9));
    int distinct = 0;
    bool even = b.size() == 8;
    for (size_t i = 0; i < b.size(); ++i) {
        bool fresh = true;
        for (size_t j = 0; j < i; ++j)
            if (std::fabs(b[i] - b[j]) < 1e-15) fresh = false;
        distinct += fresh;
        const double q = (b[i] - a.front()) / 125e-12;
        // mod the divided period (8 ns = 64 steps of 125 ps): whole steps only
        even = even && std::fabs(q - std::round(q)) < 1e-3;
    }
    check(even && distinct >= 3, "helper wake (E10): fb_restart_random moves fb by whole 125 ps steps, several values",
          fmt("%.0f distinct separations of %.0f", distinct, b.size()));
    double least = 1;
    for (double x : lc) least = std::min(least, x);
    double least0 = 1;
    for (double x : la) least0 = std::min(least0, x);
    // With fb_start_delay 4 ns the first fb edge taken is the one after 64.406 + 4 ns, at 69.98125 ns:
    // the later rise at 69.98125 + 0.563 ns, 6.13825 ns after the wake (the ref edge at 66 ns is
    // taken, as without the delay).
    check(lc.size() == 8 && least >= 4e-9 + 563e-12 && std::fabs(least - 6.13825e-9) < 1e-15 &&
              std::fabs(least0 - 2.157e-9) < 1e-15,
          "helper wake (E10): fb_start_delay 4 ns: the first comparison 6.13825 ns after a wake (worked by hand), none within 4 ns + pfd_delay",
          fmt("first comparison %.3f ns after a wake at the earliest (%.3f ns without the delay)", least * 1e9, least0 * 1e9));
}


// ---------------------------------------------------------------------------
// The gain calibration (loop.hpp, E12 and E13; closed.hpp, C3).
// (E12) The sensor's count: sens_en = 1 from t = 0 (fll_en = 0), ck1 at ksens_f / 2 on the grid
// t_j = 1 / (2 ksens_f) + 2 j / ksens_f; the gate open at the pins from t_r to t_r + 256 ns (32
// cycles of 8 ns, the logic's round in BIAS). The known answer: b - a, E_a the first grid edge
// after t_r, E_b the first after t_f: at 1.6 GHz with t_r = 16 ns, a = 13 (16.5625 ns), b = 218
// (272.8125 ns): 205; with t_r = 16.6 ns, a = 14, b = 218: 204. At 0.8 GHz (half): 102 or 103.
int sensor_count(double ksens_f, double t_r, bool sens_en, int* pins = nullptr, bool* pins_static = nullptr) {
    Params p = parse(base_text());
    p.ksens_f = ksens_f;
    InitialState s0;
    s0.filter = FilterState{0.6, 0.6};
    s0.controls = Controls{7, false, false, false};
    s0.controls.sens_en = sens_en;
    Loop loop(p, s0);
    loop.run_until(t_r);
    loop.controls().cnt_en = true;
    loop.run_until(t_r + 256e-9);
    loop.controls().cnt_en = false;
    loop.run_until(t_r + 256e-9 + 30e-9);  // past fcount_settle (6 ns) and a clk125 edge
    if (pins) *pins = loop.clock_edges.back().cnt;
    if (pins_static) *pins_static = loop.clock_edges.back().cnt_static;
    return loop.count();
}

int grid_count(double f, double t_r, double t_f) {
    auto first_after = [&](double t) { return static_cast<int>(std::floor((t - 0.5 / f) / (2.0 / f))) + 1; };
    return first_after(t_f) - first_after(t_r);
}

void test_gain_calibration() {
    int pins = -1;
    bool st = false;
    const int n205 = sensor_count(1.6e9, 16e-9, true, &pins, &st);
    check(n205 == 205 && grid_count(1.6e9, 16e-9, 272e-9) == 205 && pins == 205 && st,
          "E12: the sensor's count at 1.6 GHz over 32 cycles of 8 ns from 16 ns: 205 (pins static, the same)",
          fmt("%.0f counts, pins %.0f (static %.0f)", n205, pins, st));
    const int n204 = sensor_count(1.6e9, 16.6e-9, true);
    check(n204 == 204 && grid_count(1.6e9, 16.6e-9, 272.6e-9) == 204, "E12: the same gate from 16.6 ns: 204 (the grid's phase)",
          fmt("%.0f counts", n204));
    const int n08 = sensor_count(0.8e9, 16e-9, true);
    check(n08 == grid_count(0.8e9, 16e-9, 272e-9) && (n08 == 102 || n08 == 103), "E12: at 0.8 GHz half the count (102 or 103)",
          fmt("%.0f counts (grid %.0f)", n08, grid_count(0.8e9, 16e-9, 272e-9)));
    const int n0 = sensor_count(1.6e9, 16e-9, false);
    check(n0 == 0, "E12: sens_en = 0 and fll_en = 0: no edge, the count stays 0 with the gate open", fmt("%.0f counts", n0));
    {
        bool thrown = false;
        std::string msg = "no exception";
        try {
            Params p = parse(base_text());
            InitialState s0;
            s0.filter = FilterState{0.6, 0.6};
            s0.controls = Controls{7, false, true, false};
            s0.controls.sens_en = true;
            Loop loop(p, s0);
            loop.run_until(20e-9);
        } catch (const ModelError& e) {
            thrown = true;
            msg = e.what();
        }
        check(thrown, "E12: sens_en and fll_en both high throws (fbhf OR ring not modelled)", msg);
    }
    // (E13) R1 follows kcode: the filter under a constant 10 uA into vctl, hold off, no pump; after
    // 30 ns (tau = R1 Cs under 1.1 ns) d = v - v_m = I R1 C1 / (C1 + C2): at code 0 (1737.0 ohm)
    // 16.68 mV, at code 7 (2831.3 ohm) 27.19 mV. At the change v and v_m are kept, and v's slope
    // jumps from about I / (C1 + C2) to (I - d / R1_new) / C2 (R1 at code 7).
    {
        Params p = parse(base_text());
        const double I = 10e-6, ct = p.lpf_c1 + p.lpf_c2;
        InitialState s0;
        s0.filter = FilterState{0.5, 0.5};
        s0.controls = Controls{7, false, false, false};
        s0.controls.kcode = 0;
        Loop loop(p, s0);
        loop.set_external_current(I);
        loop.run_until(30e-9);
        const FilterState a = loop.filter();
        const double d0 = a.v - a.vm, d0x = I * 1737.0 * p.lpf_c1 / ct;
        loop.controls().kcode = 7;
        loop.run_until(30e-9);
        const FilterState b = loop.filter();
        loop.run_until(30e-9 + 1e-12);
        const FilterState c = loop.filter();
        const double slope = (c.v - b.v) / 1e-12, slope_x = (I - d0 / 2831.3) / p.lpf_c2;
        loop.run_until(60e-9);
        const FilterState e = loop.filter();
        const double d7 = e.v - e.vm, d7x = I * 2831.3 * p.lpf_c1 / ct;
        check(std::fabs(d0 / d0x - 1) < 1e-3, "E13: R1 at code 0: d = I R1 C1 / (C1 + C2)", fmt("%.4f mV (%.4f expected)", d0 * 1e3, d0x * 1e3));
        check(b.v == a.v && b.vm == a.vm, "E13: a change of kcode keeps v and v_m (C1's charge)",
              fmt("v %.6f -> %.6f, v_m %.6f", a.v, b.v, a.vm) + fmt(" -> %.6f", b.vm));
        check(std::fabs(slope / slope_x - 1) < 0.02, "E13: v's slope just after the change is (I - d / R1(7)) / C2",
              fmt("%.4g V/s (%.4g expected; %.4g with R1 unchanged)", slope, slope_x, (I - d0 / 1737.0) / p.lpf_c2));
        check(std::fabs(d7 / d7x - 1) < 1e-3, "E13: R1 at code 7 after the change: d = I R1 C1 / (C1 + C2)",
              fmt("%.4f mV (%.4f expected)", d7 * 1e3, d7x * 1e3));
        bool thrown = false;
        try {
            loop.controls().kcode = 8;
            loop.run_until(61e-9);
        } catch (const ModelError&) {
            thrown = true;
        }
        check(thrown, "E13: a code outside 0..7 (8) throws");
    }
    // (C3) the logic's sens_en and kcode into the controls (sens_en not forced by pd)
    {
        LogicOutputs o;
        o.pd = true;
        o.sens_en = true;
        o.kcode = 6;
        const Controls c = controls_from(o);
        LogicOutputs r;
        const Controls cr = controls_from(r);
        check(c.sens_en && c.kcode == 6 && !cr.sens_en && cr.kcode == 3, "C3: sens_en and kcode from the logic's outputs (reset: 0 and 3)",
              fmt("sens_en %.0f kcode %.0f; at reset %.0f", c.sens_en, c.kcode, cr.sens_en) + fmt(" %.0f", cr.kcode));
    }
}
}  // namespace

int main(int argc, char** argv) {
    const std::string dir = argc > 1 ? argv[1] : ".";
    try {
        test_params(dir);
        test_filter();
        test_open_loop();
        test_phase_step();
        test_discrete_step();
        test_phase_breakpoint();
        test_band_end();
        test_hold_in_loop();
        test_retime_latency();
        test_helper_pull_in();
        test_ramp_decisions();
        test_pump_compliance();
        test_band_step();
        test_helper_wake();
        test_gain_calibration();
    } catch (const std::exception& e) {
        check(false, "unexpected exception", e.what());
    }
    std::printf("%d passed, %d failed\n", g_pass, g_fail);
    return g_fail == 0 ? 0 : 1;
}
