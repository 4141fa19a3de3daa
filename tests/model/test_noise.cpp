// Tests of the jitter estimate (src/model/noise.hpp) against known answers: the integrator on a
// 1/f^2 profile and on kT/C, a flat source through a first-order loop against its closed form,
// the sampled loop's gain, phase margin and oscillator transfer against the loop's exact discrete
// recursion (built in this file), the reference's share through the typ filter against the
// closed-form integral of a third-order system, R1's divider against a direct solve of the network, each
// source's conversion from a synthetic noise file, the jitter of a stated profile through a stated
// loop against integrals worked by hand (in the comment of that check), and missing or garbled
// files, which must fail.
// Prints each check and "N passed, M failed"; exits non-zero on a failure.
#include "model/error.hpp"
#include "model/noise.hpp"
#include "model/openloop.hpp"
#include "model/params.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>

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

bool rel(double a, double b, double tol) { return std::fabs(a - b) <= tol * std::fabs(b); }

// A noise file: white density w at every phase of the oscillator, a baseband excess `base` at the
// lowest grid frequency of the first row only; the reference flat at ldb; the other sources as
// given. `edit` may replace the text.
std::string noise_text(double w = 4.0, double base = 0.0, double ldb = -140.0) {
    std::ostringstream s;
    s << "# synthetic noise file\n"
      << "temp_k = 300\nband = 7\nref_carrier = 500e6\n"
      << "table ref_profile\n 1e3 " << ldb << "\n 1e9 " << ldb << "\nend\n"
      << "osc_f0 = 16e9\nosc_amp = 1.0\nosc_l = 400e-12\n"
      << "table osc_isf\n 0 1e12\n 1.5708 -1e12\n 3.1416 1e12\n 4.7124 -1e12\nend\n"
      << "grid osc_psd\nfreq 1e3 1e6 1e9 16e9\n";
    for (int r = 0; r < 4; ++r) {
        s << (r * kPi / 2) << " " << (w + (r == 0 ? base : 0)) << " " << w << " " << w << " " << w << "\n";
    }
    s << "end\n"
      << "table osc_path_re\n 0 1e13\n 0.7854 1e13\n 1.5708 1e13\n 2.3562 -1e13\nend\n"
      << "table osc_path_im\n 0 0\n 0.7854 0\n 1.5708 0\n 2.3562 0\nend\n"
      << "sampler_var = 1e-6\nsampler_th_gain = 0.5\npump_g = 1e-3\n"
      << "table pump_psd\n 1e3 1e-20\n 1e9 1e-22\nend\n"
      << "r1 = 2000\ntable r1_psd\n 1e3 3.3e-17\n 1e9 3.3e-17\nend\n";
    return s.str();
}

Noise parse(const std::string& text) {
    std::istringstream in(text);
    return parse_noise(in, "test");
}

bool throws(const std::string& text, const std::string& want) {
    try {
        parse(text);
    } catch (const ModelError& e) {
        return std::string(e.what()).find(want) != std::string::npos;
    }
    return false;
}

// Replaces the first `a` in s by `b`; a pattern that is not there is an error of the test itself
// (the edit it stands for would not be made), so it throws and main reports it as a failure.
struct EditMissing : std::runtime_error {
    using std::runtime_error::runtime_error;
};
std::string replace(std::string s, const std::string& a, const std::string& b) {
    const auto k = s.find(a);
    if (k == std::string::npos) throw EditMissing("replace: the pattern '" + a + "' is not in the text");
    s.replace(k, a.size(), b);
    return s;
}

// The typ loop of tests/cases/model/good.params as an OpenLoop (Kpd 3.392e-5 A/rad,
// Kvco 2 pi 555 MHz/V, lpf.spice's elements, delay 262.5 ps, pulse 418 ps).
OpenLoop typ_loop() {
    OpenLoop g;
    g.kpd = 3.392e-5;
    g.kvco = 2 * kPi * 555e6;
    g.r1 = 2206;
    g.c1 = 8.99e-12;
    g.c2 = 0.372e-12;
    g.td = 262.5e-12;
    g.tp = 418e-12;
    g.t_ref = 2e-9;
    return g;
}

// A parameter file of the typ loop with band 7 (f_ref 500 MHz, 32 f_ref = 16 GHz, T_p 418 ps).
Params test_params() {
    std::istringstream pin(
        "f_ref = 500e6\nsspd_lock_timing = 50.5e-12\nsspd_t_sample = 160e-12\nsspd_td = 153e-12\nsspd_tp = 418e-12\n"
        "ksens_f = 1.6e9\nlpf_c1 = 8.99e-12\nlpf_c2 = 0.372e-12\ndiv_ratio = 32\ndiv_delay = 0\npfd_div = 4\n"
        "pfd_first_edge = 1\npfd_delay = 563e-12\npfd_reset_delay = 121e-12\npfd_min_pulse = 434e-12\n"
        "fllcp_i_up = 32.4e-6\nfllcp_i_dn = 33.5e-6\nfllcp_dead_zone = 261e-12\nhold_v_mid = 0.595\nhold_r = 906\n"
        "refdiv_phase = 0\nrefdiv_delay = 406e-12\nretime_capture_delay = 136e-12\nretime_resolution = 100e-12\n"
        "retime_setup = 50e-12\nretime_clk_to_q = 167e-12\n"
        "ld_win_lo_ps = -4\nld_win_hi_ps = 4\nld_win2_lo_ps = 27.25\nld_win2_hi_ps = 35.25\nld_latency = 2\n"
        // the pfd's release delay: a placeholder, the typ t_rel of the pfd's header
        "pfd_release_delay = 1.50e-9\n"
        "table sspd_current\n -31e-12 -105.71e-6\n 31e-12 105.71e-6\nend\n"
        "table vco_band_7\n 0.0 15.65035e9\n 1.2 16.31635e9\nend\n"
        // R1 by gain code: 2206 ohm at code 3, the code of the jitter check below
        "table lpf_r1_code\n  0 1737.0\n  1 1893.3\n  2 2049.7\n  3 2206.0\n  4 2362.3\n  5 2518.7\n  6 2675.0\n  7 2831.3\nend\n");
    return parse_params(pin, "test params");
}

// A first-order loop: Z -> R1 (C1 huge, its pole far below the band; C2 negligible), no delay, no
// pulse, so G = wc/s with wc = Kpd R1 Kvco = 2 pi 10 MHz.
OpenLoop first_order_loop() {
    OpenLoop g;
    g.kpd = 1e-4;
    g.kvco = 2 * kPi * 1e9;
    g.r1 = 100.0;
    g.c1 = 1e3;
    g.c2 = 1e-30;
    g.td = 0;
    g.tp = 0;
    g.t_ref = 2e-9;
    return g;
}

// The sampled loop as an exact discrete recursion, built here without openloop.cpp's alias sum
// (G2): the states x = (v, vm, theta) (vctl on C2, the node between R1 and C1, the oscillator's
// phase) obey C2 dv/dt = i - (v - vm)/R1, C1 dvm/dt = (v - vm)/R1, dtheta/dt = Kvco v. A phase
// error e sampled at t = 0 gives the charge Kpd e T_ref as a current pulse Kpd e T_ref / T_p from
// t_d to t_d + T_p (the pump's pulse, openloop.hpp D). Over one period x_{n+1} = Phi x_n + Gamma e_n,
// with Phi and Gamma from a fourth-order Runge-Kutta integration of the three equations over the
// period (8000 steps a segment, the segments split at the pulse's edges), so the open loop seen at
// the samples is L(z) = theta-row of (z I - Phi)^-1 Gamma, exactly the quantity (G2) sums (the
// impulse response of G is continuous at 0, so the alias sum converges to the z-transform).
struct Discrete {
    double phi[3][3];
    double gam[3];
    double t_ref;
};

Discrete discrete_loop(const OpenLoop& g) {
    auto rk4 = [&](double x[3], double i, double t, int n) {
        const double h = t / n;
        auto f = [&](const double y[3], double d[3]) {
            d[0] = (i - (y[0] - y[1]) / g.r1) / g.c2;
            d[1] = (y[0] - y[1]) / g.r1 / g.c1;
            d[2] = g.kvco * y[0];
        };
        for (int k = 0; k < n; ++k) {
            double k1[3], k2[3], k3[3], k4[3], y[3];
            f(x, k1);
            for (int j = 0; j < 3; ++j) y[j] = x[j] + 0.5 * h * k1[j];
            f(y, k2);
            for (int j = 0; j < 3; ++j) y[j] = x[j] + 0.5 * h * k2[j];
            f(y, k3);
            for (int j = 0; j < 3; ++j) y[j] = x[j] + h * k3[j];
            f(y, k4);
            for (int j = 0; j < 3; ++j) x[j] += h / 6 * (k1[j] + 2 * k2[j] + 2 * k3[j] + k4[j]);
        }
    };
    const int n = 8000;
    Discrete d;
    d.t_ref = g.t_ref;
    for (int c = 0; c < 3; ++c) {  // free evolution of each unit state: Phi's columns
        double x[3] = {0, 0, 0};
        x[c] = 1;
        rk4(x, 0, g.t_ref, 3 * n);
        for (int r = 0; r < 3; ++r) d.phi[r][c] = x[r];
    }
    double x[3] = {0, 0, 0};  // the pulse of a unit sampled error from rest: Gamma
    rk4(x, 0, g.td, n);
    rk4(x, g.kpd * g.t_ref / g.tp, g.tp, n);
    rk4(x, 0, g.t_ref - g.td - g.tp, n);
    for (int r = 0; r < 3; ++r) d.gam[r] = x[r];
    return d;
}

// L(e^{jwT}) of the recursion: solve (z I - Phi) y = Gamma by Cramer's rule, L = y[2].
std::complex<double> discrete_gain(const Discrete& d, double w) {
    using cd = std::complex<double>;
    const cd z = std::exp(cd(0, w * d.t_ref));
    cd m[3][3];
    for (int r = 0; r < 3; ++r)
        for (int c = 0; c < 3; ++c) m[r][c] = (r == c ? z : cd(0)) - d.phi[r][c];
    auto det = [](cd a[3][3]) {
        return a[0][0] * (a[1][1] * a[2][2] - a[1][2] * a[2][1]) - a[0][1] * (a[1][0] * a[2][2] - a[1][2] * a[2][0]) +
               a[0][2] * (a[1][0] * a[2][1] - a[1][1] * a[2][0]);
    };
    cd m2[3][3];
    for (int r = 0; r < 3; ++r)
        for (int c = 0; c < 3; ++c) m2[r][c] = (c == 2) ? cd(d.gam[r]) : m[r][c];
    return det(m2) / det(m);
}

}  // namespace

int run_checks();

int main() {
    try {
        run_checks();
    } catch (const std::exception& e) {
        check(false, "a check could not run", e.what());
    }
    std::printf("%d passed, %d failed\n", g_pass, g_fail);
    return g_fail == 0 ? 0 : 1;
}

int run_checks() {
    // --- the integrator (J1) ---
    {
        const double f1 = 1e4, f2 = 1e8;
        const double got = integrate_log([](double f) { return 1.0 / (f * f); }, f1, f2, 2001);
        const double want = 1 / f1 - 1 / f2;
        check(rel(got, want, 1e-5), "J1: int 1/f^2 from 10 kHz to 100 MHz = 1/f1 - 1/f2", fmt("%.8g vs %.8g", got, want));
        const double g3 = integrate_log([](double f) { return 1.0 / (f * f * f); }, f1, f2, 2001);
        const double w3 = 0.5 * (1 / (f1 * f1) - 1 / (f2 * f2));
        check(rel(g3, w3, 1e-5), "J1: int 1/f^3 = (1/f1^2 - 1/f2^2)/2", fmt("%.8g vs %.8g", g3, w3));
        const double gf = integrate_log([](double) { return 2.5; }, f1, f2, 2001);
        check(rel(gf, 2.5 * (f2 - f1), 1e-5), "J1: a flat density integrates to S (f2 - f1)", fmt("%.8g", gf));
        bool bad = false;
        try { integrate_log([](double) { return 1.0; }, 1e4, 1e3, 11); } catch (const ModelError&) { bad = true; }
        check(bad, "J1: f2 below f1 fails");
    }
    // --- kT/C against its formula: a resistor's 4kTR through the RC low-pass, integrated ---
    {
        const double t = 300.0, r = 1e3, c = 10e-15, fc = 1 / (2 * kPi * r * c);
        const double got = integrate_log(
            [&](double f) { return 4 * kBoltzmann * t * r / (1 + std::pow(f / fc, 2)); }, fc * 1e-4, fc * 1e5, 20001);
        const double closed = ktc_variance(t, c) * (2 / kPi) * (std::atan(1e5) - std::atan(1e-4));
        check(rel(got, closed, 1e-5), "kT/C: int 4kTR/(1 + (f/fc)^2) against kT/C (2/pi)(atan(1e5) - atan(1e-4))",
              fmt("%.6g vs %.6g V^2", got, closed));
    }
    // --- a flat source through a first-order loop (C1, C2 with k = 0) ---
    {
        // Z -> R1: C1 huge (its pole far below the band), C2 negligible; no delay, no pulse.
        const OpenLoop g = first_order_loop();
        const double wc = g.kpd * g.r1 * g.kvco, fc = wc / (2 * kPi);  // L = wc / s
        const double s0 = 1e-12, f1 = 1e4, f2 = 1e8;
        const double lo = integrate_log([&](double f) { return s0 * std::norm(shaping(g, 2 * kPi * f, 0).h_in); }, f1, f2, 4001);
        const double lo_closed = s0 * fc * (std::atan(f2 / fc) - std::atan(f1 / fc));
        check(rel(lo, lo_closed, 1e-4), "C1: flat input through wc/s, int S0/(1 + (f/fc)^2) = S0 fc (atan(f2/fc) - atan(f1/fc))",
              fmt("fc %.4g MHz: %.6g vs %.6g", fc / 1e6, lo, lo_closed));
        const double hi = integrate_log([&](double f) { return s0 * std::norm(shaping(g, 2 * kPi * f, 0).h_osc); }, f1, f2, 4001);
        const double hi_closed = s0 * ((f2 - f1) - fc * (std::atan(f2 / fc) - std::atan(f1 / fc)));
        check(rel(hi, hi_closed, 1e-4), "C2: flat oscillator noise through s/(s + wc) = S0 ((f2 - f1) - fc (atan ...))",
              fmt("%.6g vs %.6g", hi, hi_closed));
        // 1/f^2 oscillator noise through the same loop: S0/f^2 f^2/(f^2 + fc^2) = S0/(f^2 + fc^2)
        const double o2 = integrate_log([&](double f) { return s0 / (f * f) * std::norm(shaping(g, 2 * kPi * f, 0).h_osc); }, f1, f2, 4001);
        const double o2_closed = s0 / fc * (std::atan(f2 / fc) - std::atan(f1 / fc));
        check(rel(o2, o2_closed, 1e-4), "C2: 1/f^2 oscillator noise through s/(s + wc) = (S0/fc)(atan(f2/fc) - atan(f1/fc))",
              fmt("%.6g vs %.6g", o2, o2_closed));
    }
    // --- the transfers on the typ loop ---
    {
        const OpenLoop g = typ_loop();
        // (G2) and (C2) against the loop's exact discrete recursion (discrete_loop above, which
        // shares no code with openloop.cpp or noise.cpp): the alias sum of 400 terms a side and
        // the oscillator's transfer 1/(1 + L) at the samples, from 100 kHz to 200 MHz
        const Discrete dl = discrete_loop(g);
        double worst_l = 0, worst_h = 0;
        for (double f : {1e5, 1e6, 1e7, 4e7, 1e8, 2e8}) {
            const double w = 2 * kPi * f;
            const std::complex<double> lx = discrete_gain(dl, w);
            worst_l = std::max(worst_l, std::abs(gain_sampled(g, w) / lx - 1.0));
            worst_h = std::max(worst_h, std::abs(shaping(g, w).h_osc * (1.0 + lx) - 1.0));
        }
        check(worst_l < 1e-6, "G2: the alias sum against the loop's exact discrete recursion (100 kHz to 200 MHz)",
              fmt("worst relative difference %.3g", worst_l));
        check(worst_h < 1e-6, "C2: H_osc against 1/(1 + L) of the exact discrete recursion", fmt("worst relative difference %.3g", worst_h));
        // the sampled loop's unity-gain frequency and phase margin (openloop.cpp's crossover on
        // G2) against the same found here on the recursion by bisection on log w
        double lo = 2 * kPi * 1e3, hi = kPi / g.t_ref * 0.999;
        for (int i = 0; i < 200 && hi / lo > 1 + 1e-13; ++i) {
            const double mid = std::sqrt(lo * hi);
            if (std::abs(discrete_gain(dl, mid)) > 1) lo = mid; else hi = mid;
        }
        const double wx = std::sqrt(lo * hi);
        double ph = std::arg(discrete_gain(dl, wx));
        if (ph > 0) ph -= 2 * kPi;
        const double pm_x = 180 + ph * 180 / kPi;
        const Crossover cs = crossover(g, true);
        check(rel(cs.wc, wx, 1e-5) && std::fabs(cs.pm_deg - pm_x) < 1e-3,
              "G2: sampled unity-gain frequency and phase margin against the exact discrete recursion",
              fmt("%.6g MHz, %.4f deg against %.6g MHz", cs.fc / 1e6, cs.pm_deg, wx / (2 * kPi) / 1e6) + fmt(", %.4f deg", pm_x));
        // (C4): far inside the loop the pump's noise current is read back as a phase i/Kpd
        const Shaping h4 = shaping(g, 2 * kPi * 1e4, 400);
        check(rel(std::abs(h4.h_i) * g.kpd, 1.0, 1e-3), "C4: |H_i| Kpd -> 1 far inside the loop (10 kHz)",
              fmt("%.6f", std::abs(h4.h_i) * g.kpd));
        // (C5) against a direct solve: e_n in series with R1, C1 to ground; C2 from vctl to ground
        double worst5 = 0;
        for (double f : {1e5, 3e7, 1e9}) {
            const double w = 2 * kPi * f;
            const std::complex<double> s(0, w);
            const std::complex<double> ybr = 1.0 / (g.r1 + 1.0 / (s * g.c1));   // the R1-C1 branch
            const std::complex<double> v = ybr / (s * g.c2 + ybr);              // vctl per volt of e_n
            const Shaping h = shaping(g, w, 0);
            worst5 = std::max(worst5, std::abs(h.h_r / h.h_v - v) / std::abs(v));
        }
        check(worst5 < 1e-12, "C5: R1's noise voltage to vctl against the network solved directly", fmt("worst rel %.3g", worst5));
        // (C2) far outside the loop the oscillator is free-running; far inside it is suppressed
        const double out = std::abs(shaping(g, 2 * kPi * 1e9 * 0.2, 400).h_osc);
        const double in = std::abs(shaping(g, 2 * kPi * 1e5, 400).h_osc);
        check(in < 1e-4 && out > 0.9, "C2: the oscillator is high-passed (|H_osc| at 100 kHz and 200 MHz)",
              fmt("%.3g, %.3f", in, out));
    }
    // --- each source's conversion on a synthetic noise file ---
    {
        const Noise n = parse(noise_text());
        const double f = 1e6;
        check(rel(osc_phase_psd(n, f), 4.0 / std::pow(2 * kPi * f, 2), 1e-12), "O2: a white W = 4 (rad/s)^2/Hz gives W/(2 pi f)^2",
              fmt("%.6g", osc_phase_psd(n, f)));
        // (O2) on rows of unequal white parts W = 1, 3, 5, 7 (rad/s)^2/Hz at the carrier, with
        // other densities in the lower columns: the mean over the cycle is 4, so k2 = 4 / (2 pi)^2
        // = 0.1013212 rad^2 Hz (worked by hand) and S_phi(1 MHz) = 1.013212e-13 rad^2/Hz, L =
        // -132.95 dBc/Hz. A mean over another column, or over one row, gives another figure.
        {
            std::string t = noise_text();
            t = replace(t, "\n0 4 4 4 4\n", "\n0 9 6 2 1\n");
            t = replace(t, "\n1.5708 4 4 4 4\n", "\n1.5708 8 5 3 3\n");
            t = replace(t, "\n3.14159 4 4 4 4\n", "\n3.14159 7 6 5 5\n");
            t = replace(t, "\n4.71239 4 4 4 4\n", "\n4.71239 9 8 7 7\n");
            const Noise nw = parse(t);
            check(rel(osc_k2(nw), 0.1013212, 1e-6) && rel(osc_phase_psd(nw, 1e6, true), 1.013212e-13, 1e-6),
                  "O2: rows with W = 1, 3, 5, 7 at the carrier: k2 = 0.1013212 rad^2 Hz, S(1 MHz) = 1.013212e-13 rad^2/Hz",
                  fmt("k2 %.7g, S(1 MHz) %.7g", osc_k2(nw), osc_phase_psd(nw, 1e6, true)));
        }
        // (O3): excess B = 16 at 1 kHz on one row of four: <sqrt B> = 1, so S adds 1/(2 pi f)^2
        const Noise nb = parse(noise_text(4.0, 16.0));
        const double f3 = 1e3;
        check(rel(osc_phase_psd(nb, f3) - osc_phase_psd(nb, f3, true), 1.0 / std::pow(2 * kPi * f3, 2), 1e-9),
              "O3: the baseband bound (<sqrt B>)^2/(2 pi f)^2 (one row of four with B = 16: 1)",
              fmt("%.6g", (osc_phase_psd(nb, f3) - osc_phase_psd(nb, f3, true)) * std::pow(2 * kPi * f3, 2)));
        // interpolated halfway (in log f) between 1 kHz (sqrt B = 4) and 1 MHz (0): sqrt B = 2, <> = 0.5
        const double fm = std::sqrt(1e3 * 1e6);
        check(rel((osc_phase_psd(nb, fm) - osc_phase_psd(nb, fm, true)) * std::pow(2 * kPi * fm, 2), 0.25, 1e-9),
              "O4: sqrt B interpolated over log f (halfway: 0.25)",
              fmt("%.6g", (osc_phase_psd(nb, fm) - osc_phase_psd(nb, fm, true)) * std::pow(2 * kPi * fm, 2)));
        // B = 256 at 1 kHz on one row of four: (<sqrt B>)^2 = 16 (1 - t)^2 with t the log-f fraction
        // towards 1 MHz, equal to W = 4 at t = 1/2: the corner at sqrt(1e3 1e6) = 31.6 kHz
        const Noise nc = parse(noise_text(4.0, 256.0));
        check(rel(osc_corner(nc), std::sqrt(1e3 * 1e6), 1e-6), "O3: the 1/f^3 corner of the bound (known at 31.6 kHz)",
              fmt("%.6g Hz", osc_corner(nc)));
        check(osc_corner(nb) == 0, "O3: a bound below the white part at every frequency gives no corner");
        check(osc_corner(n) == 0, "O3: no baseband excess, no corner");
        // (O5): C_d = 1/((2 pi 16 GHz)^2 400 pH) = 247 fF; q_max = 247 fC at 1 V; Gamma_rms = q_max 1e12
        const double cdv = 1 / (std::pow(2 * kPi * 16e9, 2) * 400e-12);
        check(rel(osc_qmax(n), cdv, 1e-12), "O5: q_max = C_d A", fmt("%.5g C", osc_qmax(n)));
        check(rel(osc_gamma_rms(n), cdv * 1e12 / std::sqrt(3.0), 1e-3),
              "O5: Gamma_rms of the table's +-1e12 triangle (linear between four kicks) is q_max 1e12 / sqrt(3)",
              fmt("%.5g", osc_gamma_rms(n)));
        // (O6): H = 1, 1, 1, -1 (x 1e13): |<H>|^2/<|H|>^2 = 0.25; all alike: 1; alternating: 0
        check(rel(osc_path_coherence(n), 0.25, 1e-12), "O6: rho of (1, 1, 1, -1) is 0.25", fmt("%.6g", osc_path_coherence(n)));
        const Noise na = parse(replace(noise_text(), " 2.3562 -1e13", " 2.3562 1e13"));
        check(rel(osc_path_coherence(na), 1.0, 1e-12), "O6: rho of one sign everywhere is 1", fmt("%.6g", osc_path_coherence(na)));
        const Noise nz = parse(replace(noise_text(), " 0.7854 1e13", " 0.7854 -1e13"));
        check(std::fabs(osc_path_coherence(nz)) < 1e-12, "O6: rho of alternating signs (1, -1, 1, -1) is 0", fmt("%.3g", osc_path_coherence(nz)));
        check(rel(osc_phase_psd(nb, f3, false, 0.25) - osc_phase_psd(nb, f3, true), 0.25 / std::pow(2 * kPi * f3, 2), 1e-9),
              "O6: the scale multiplies the baseband part only");
        // (R1): -140 dBc/Hz at 500 MHz seen at 16 GHz: 2 1e-14 32^2
        check(rel(ref_phase_psd(n, 16e9, 1e5), 2e-14 * 1024, 1e-9), "R1: L = -140 dBc/Hz, x32: S = 2 L 32^2",
              fmt("%.6g", ref_phase_psd(n, 16e9, 1e5)));
        // (S1)-(S3): var 1e-6 V^2, A_held 0.5 V/rad: sigma_phi^2 = 4e-6, S = 8e-6 / f_ref
        check(rel(sampler_phase_psd(n, 500e6, 1e6), 8e-6 / 500e6, 1e-12), "S1-S3: 2 (var/A^2)/f_ref",
              fmt("%.6g", sampler_phase_psd(n, 500e6, 1e6)));
        check(rel(integrate_log([&](double ff) { return sampler_phase_psd(n, 500e6, ff); }, 1e-3, 249.999999e6, 20001), 4e-6, 1e-6),
              "S3: the sampled density integrates to sigma_phi^2 over the Nyquist band",
              fmt("%.6g", integrate_log([&](double ff) { return sampler_phase_psd(n, 500e6, ff); }, 1e-3, 249.999999e6, 20001)));
        check(sampler_phase_psd(n, 500e6, 300e6) == 0, "S3: nothing above f_ref/2");
        // (P1): duty 0.2: white 1e-22 -> 2e-23; at 1 kHz add 0.04 (1e-20 - 1e-22)
        check(rel(pump_current_psd(n, 0.2, 1e9), 2e-23, 1e-12), "P1: the white part scales by d", fmt("%.6g", pump_current_psd(n, 0.2, 1e9)));
        check(rel(pump_current_psd(n, 0.2, 1e3), 2e-23 + 0.04 * (1e-20 - 1e-22), 1e-12), "P1: the slow part scales by d^2",
              fmt("%.6g", pump_current_psd(n, 0.2, 1e3)));
        check(rel(r1_voltage_psd(n, 1e6), 3.3e-17, 1e-12), "Q1: R1's density from its table", fmt("%.6g", r1_voltage_psd(n, 1e6)));
    }
    // --- the integration over all sources ---
    {
        const Params p = test_params();
        const Noise n = parse(noise_text());
        const OpenLoop g = open_loop_from_params(p, 7, 3, nullptr, true);
        const JitterResult r = integrate_jitter(g, p, n, 1e4, 1e8, 2001);
        bool allpos = true;
        for (int s = 0; s < kSources; ++s) allpos = allpos && r.var[s] > 0;
        check(allpos, "every source contributes");
    }
    // --- the reference's share through the typ filter, continuous, against a closed form ---
    {
        // The typ loop (typ_loop: Kpd 3.392e-5 A/rad, Kvco 2 pi 555 MHz/V, R1 2206 ohm, C1 8.99 pF,
        // C2 0.372 pF) without delay or pulse and without aliases (k = 0): with k = Kpd Kvco/Ct,
        // a = R1 C1, b = R1 Cs,
        //   H_in = G/(1 + G) = (k a s + k) / (b s^3 + s^2 + k a s + k).
        // The table integral of a third-order system, H = (b0 s^2 + b1 s + b2)/(a0 s^3 + a1 s^2 +
        // a2 s + a3):  (1/2 pi) int_-inf^inf |H(jw)|^2 dw = (b0^2 a2 a3 + (b1^2 - 2 b0 b2) a0 a3 +
        // b2^2 a0 a1) / (2 a0 a3 (a1 a2 - a0 a3)); here b0 = 0, b1 = k a, b2 = k, a0 = b, a1 = 1,
        // a2 = k a, a3 = k, so it is (k a^2 + 1)/(2 (a - b)), and over f from 0 to infinity
        //   B_n = int_0^inf |H_in|^2 df = (k a^2 + 1) / (4 (a - b)).
        // k = 1.263456e16 /s^2, a = 19.83194 ns, b = 0.7880241 ns, k a^2 = 4.969246:
        //   B_n = 5.969246 / (4 x 19.04392 ns) = 78.36158 MHz.
        // The reference flat at -140 dBc/Hz seen at 16 GHz: S = 2e-14 x 32^2 = 2.048e-11 rad^2/Hz,
        // so var = S B_n = 1.604845e-3 rad^2 over 100 Hz to 10 GHz (the tails outside add 1.6e-6).
        const Params p = test_params();
        const Noise n = parse(noise_text());
        OpenLoop g = typ_loop();
        g.td = 0;
        g.tp = 0;
        const JitterResult r = integrate_jitter(g, p, n, 1e2, 1e10, 8001, 0);
        check(rel(r.var[kRef], 1.604845e-3, 1e-4),
              "J1: the reference's share through the typ filter (continuous) against S (k a^2 + 1)/(4 (a - b)) = 1.604845e-3 rad^2",
              fmt("%.7g rad^2", r.var[kRef]));
    }
    // --- the jitter of a stated profile through a stated loop, worked by hand ---
    {
        // The loop: the first-order loop of the C1/C2 checks above (Kpd 1e-4 A/rad, Kvco 2 pi
        // 1 GHz/V, R1 100 ohm, C1 1e3 F, C2 1e-30 F, no delay or pulse), so G = wc/s with wc =
        // Kpd R1 Kvco = 2 pi 10 MHz (fc = 10 MHz), continuous (k = 0). Then |H_in|^2 = fc^2/(f^2 +
        // fc^2), |H_osc|^2 = f^2/(f^2 + fc^2), Z = R1 (1/(w C1) and w R1 Cs vanish), H_v = Kvco/(jw
        // + wc), |H_i|^2 = (1/Kpd^2) fc^2/(f^2 + fc^2), |H_r|^2 = |H_v|^2 = (Kvco/2 pi)^2/(f^2 + fc^2).
        // The profile (the synthetic noise file with these values), from 10 kHz to 100 MHz, with
        // A = atan(f2/fc) - atan(f1/fc) = atan(10) - atan(1e-3) = 1.470127675:
        //   reference -160 dBc/Hz at 500 MHz, flat: S = 2 1e-16 32^2 = 2.048e-13 rad^2/Hz,
        //     var = S fc A = 3.010821e-6 rad^2
        //   oscillator white W = 400 (rad/s)^2/Hz: S = k2/f^2, k2 = 400/(2 pi)^2 = 10.132118,
        //     var = k2 A / fc = 1.489551e-6
        //   sampler var 1e-5 V^2, A_held 0.5 V/rad: S = 2 (1e-5/0.25) / 500 MHz = 1.6e-13,
        //     var = S fc A = 2.352204e-6
        //   pump 1e-20 A^2/Hz flat, duty 418 ps / 2 ns = 0.209: S = 2.09e-21,
        //     var = (S / Kpd^2) fc A = 3.072567e-6
        //   R1 3.3e-17 V^2/Hz: var = 3.3e-17 (1e9)^2 A / fc = 4.851421e-6
        //   total 1.477656e-5 rad^2, t = sqrt(total) / (2 pi 16 GHz) = 0.03823727 ps.
        const Params p = test_params();
        std::string t = noise_text(400.0, 0.0, -160.0);
        t = replace(t, "sampler_var = 1e-6", "sampler_var = 1e-5");
        t = replace(t, " 1e3 1e-20\n 1e9 1e-22", " 1e3 1e-20\n 1e9 1e-20");
        const Noise n = parse(t);
        const OpenLoop g = first_order_loop();
        const JitterResult r = integrate_jitter(g, p, n, 1e4, 1e8, 2001, 0);
        const double want[kSources] = {3.010821e-6, 1.489551e-6, 2.352204e-6, 3.072567e-6, 4.851421e-6};
        for (int s = 0; s < kSources; ++s)
            check(rel(r.var[s], want[s], 2e-5), std::string("J1: ") + source_name(static_cast<Source>(s)) +
                                                    "'s variance through the first-order loop against the hand-worked integral",
                  fmt("%.7g rad^2 against %.7g", r.var[s], want[s]));
        check(rel(r.jitter_total_s, 0.03823727e-12, 2e-5), "J1, J2: the total jitter against the hand-worked 0.03823727 ps",
              fmt("%.7g ps", r.jitter_total_s * 1e12));
    }
    // --- missing or garbled files fail ---
    {
        const std::string t = noise_text();
        check(!throws(t, "x"), "the synthetic file parses");
        check(throws(replace(t, "temp_k = 300\n", ""), "missing entry temp_k"), "a missing scalar fails");
        check(throws(replace(t, "osc_amp = 1.0", "osc_amp = 1.0V"), "not a number"), "a garbled number fails");
        check(throws(replace(t, "r1 = 2000\n", "r1 = 2000\nr1 = 2000\n"), "repeated"), "a repeated entry fails");
        check(throws(replace(t, "16e9\n0 4", "16e9\n0 4 4"), "one value a frequency"), "a grid row of the wrong length fails");
        check(throws(t.substr(0, t.size() - 4), "not closed"), "an unclosed table fails");
        check(throws(replace(t, "band = 7", "band = 7.5"), "band"), "a fractional band fails");
        check(throws(replace(t, "sampler_var = 1e-6", "sampler_var = 0"), "positive"), "a zero variance fails");
        check(throws(replace(t, " 1e3 1e-20\n 1e9 1e-22", " 1e9 1e-20\n 1e3 1e-22"), "increasing"), "a table out of order fails");
        check(throws(t + "foo = 1\n", "unknown entry"), "an unknown entry fails");
        check(throws(replace(t, "table osc_path_im", "table osc_path_xx"), "unknown table"), "an unknown table fails");
        bool missing = false;
        try { read_noise("/nonexistent/noise.txt"); } catch (const ModelError&) { missing = true; }
        check(missing, "a missing file fails");
    }
    // The helper itself: a pattern that is not in the text must not pass silently.
    bool loud = false;
    try {
        replace(noise_text(), "no such line", "x");
    } catch (const EditMissing&) {
        loud = true;
    }
    check(loud, "the test's replace() fails on a pattern that is not in the text");
    return 0;
}
