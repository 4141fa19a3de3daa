#include "noise.hpp"

#include "error.hpp"
#include "text.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace sspll::model {

namespace {

const double kPi = std::acos(-1.0);
using cd = std::complex<double>;

using text::split;
using text::trim;
using text::whole_double;

// Linear interpolation of y over x at x0, held at the end values outside.
double interp(const std::vector<double>& x, const std::vector<double>& y, double x0) {
    if (x0 <= x.front()) return y.front();
    if (x0 >= x.back()) return y.back();
    const auto it = std::upper_bound(x.begin(), x.end(), x0);
    const size_t k = static_cast<size_t>(it - x.begin()) - 1;
    return y[k] + (y[k + 1] - y[k]) * (x0 - x[k]) / (x[k + 1] - x[k]);
}

// Periodic linear interpolation of a table over theta in [0, 2 pi).
double interp_periodic(const Table& t, double th) {
    th = std::fmod(th, 2 * kPi);
    if (th < 0) th += 2 * kPi;
    if (th < t.x.front()) {
        const double x0 = t.x.back() - 2 * kPi;
        return t.y.back() + (t.y.front() - t.y.back()) * (th - x0) / (t.x.front() - x0);
    }
    if (th >= t.x.back()) {
        const double x1 = t.x.front() + 2 * kPi;
        return t.y.back() + (t.y.front() - t.y.back()) * (th - t.x.back()) / (x1 - t.x.back());
    }
    return interp(t.x, t.y, th);
}

}  // namespace

// ---- the noise file ----------------------------------------------------------------------------

Noise parse_noise(std::istream& in, const std::string& src) {
    Noise n;
    std::set<std::string> seen;
    std::string line;
    int lineno = 0;
    auto fail = [&](const std::string& why) { throw ModelError(src + ":" + std::to_string(lineno) + ": " + why); };
    const std::map<std::string, double*> scalars = {
        {"temp_k", &n.temp_k},       {"ref_carrier", &n.ref_carrier},         {"osc_f0", &n.osc_f0},
        {"osc_amp", &n.osc_amp},     {"osc_l", &n.osc_l},                     {"sampler_var", &n.sampler_var},
        {"sampler_th_gain", &n.sampler_th_gain}, {"pump_g", &n.pump_g},      {"r1", &n.r1},
    };
    const std::map<std::string, Table*> tables = {
        {"ref_profile", &n.ref_profile}, {"osc_isf", &n.osc_isf},         {"pump_psd", &n.pump_psd},
        {"r1_psd", &n.r1_psd},           {"osc_path_re", &n.osc_path_re}, {"osc_path_im", &n.osc_path_im}};
    double band = -1;
    while (std::getline(in, line)) {
        ++lineno;
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        line = trim(line);
        if (line.empty()) continue;
        const auto tok = split(line);
        if (tok[0] == "table" || tok[0] == "grid") {
            if (tok.size() != 2) fail("expected `" + tok[0] + " NAME`");
            const std::string name = tok[1];
            if (seen.count(name)) fail("repeated entry " + name);
            seen.insert(name);
            const bool grid = tok[0] == "grid";
            if (grid && name != "osc_psd") fail("unknown grid " + name);
            if (!grid && !tables.count(name)) fail("unknown table " + name);
            Table t;
            NoiseGrid g;
            bool closed = false;
            const int start = lineno;
            while (std::getline(in, line)) {
                ++lineno;
                const auto h2 = line.find('#');
                if (h2 != std::string::npos) line.erase(h2);
                line = trim(line);
                if (line.empty()) continue;
                if (line == "end") { closed = true; break; }
                const auto v = split(line);
                if (grid && g.freq.empty()) {
                    if (v.size() < 3 || v[0] != "freq") fail("grid " + name + ": expected `freq f1 f2 ...` first");
                    for (size_t i = 1; i < v.size(); ++i) {
                        double f;
                        if (!whole_double(v[i], f) || !(f > 0)) fail("grid " + name + ": bad frequency " + v[i]);
                        if (!g.freq.empty() && !(f > g.freq.back())) fail("grid " + name + ": frequencies not increasing");
                        g.freq.push_back(f);
                    }
                    continue;
                }
                std::vector<double> num;
                for (const auto& s : v) {
                    double x;
                    if (!whole_double(s, x)) fail(name + ": `" + s + "` is not a number");
                    num.push_back(x);
                }
                if (grid) {
                    if (num.size() != g.freq.size() + 1) fail("grid " + name + ": a row needs theta and one value a frequency");
                    if (!g.theta.empty() && !(num[0] > g.theta.back())) fail("grid " + name + ": theta not increasing");
                    if (num[0] < 0 || num[0] >= 2 * kPi) fail("grid " + name + ": theta outside [0, 2 pi)");
                    g.theta.push_back(num[0]);
                    std::vector<double> row(num.begin() + 1, num.end());
                    for (double s : row) if (s < 0) fail("grid " + name + ": a negative density");
                    g.s.push_back(row);
                } else {
                    if (num.size() != 2) fail("table " + name + ": a point is two numbers");
                    t.x.push_back(num[0]);
                    t.y.push_back(num[1]);
                }
            }
            if (!closed) throw ModelError(src + ":" + std::to_string(start) + ": " + tok[0] + " " + name + " is not closed by `end`");
            if (grid) {
                if (g.theta.size() < 4) fail("grid " + name + ": fewer than four phases");
                n.osc_psd = g;
            } else {
                t.check(src + ": table " + name);
                *tables.at(name) = t;
            }
            continue;
        }
        const auto eq = line.find('=');
        if (eq == std::string::npos) fail("expected `name = value`, `table NAME` or `grid NAME`");
        const std::string name = trim(line.substr(0, eq));
        const std::string val = trim(line.substr(eq + 1));
        double v;
        if (!whole_double(val, v)) fail(name + ": `" + val + "` is not a number");
        if (seen.count(name)) fail("repeated entry " + name);
        seen.insert(name);
        if (name == "band") {
            if (v != std::floor(v) || v < 0 || v > 15) fail("band must be a whole number 0..15");
            band = v;
        } else if (scalars.count(name)) {
            *scalars.at(name) = v;
        } else {
            fail("unknown entry " + name);
        }
    }
    for (const auto& [name, ptr] : scalars)
        if (!seen.count(name)) throw ModelError(src + ": missing entry " + name);
    for (const auto& [name, ptr] : tables)
        if (!seen.count(name)) throw ModelError(src + ": missing table " + name);
    if (!seen.count("osc_psd")) throw ModelError(src + ": missing grid osc_psd");
    if (!seen.count("band")) throw ModelError(src + ": missing entry band");
    n.band = static_cast<int>(band);
    auto pos = [&](double v, const char* what) {
        if (!(v > 0)) throw ModelError(src + ": " + what + " must be positive");
    };
    pos(n.temp_k, "temp_k");
    pos(n.ref_carrier, "ref_carrier");
    pos(n.osc_f0, "osc_f0");
    pos(n.osc_amp, "osc_amp");
    pos(n.osc_l, "osc_l");
    pos(n.sampler_var, "sampler_var");
    pos(n.sampler_th_gain, "sampler_th_gain");
    pos(n.r1, "r1");
    for (double s : n.pump_psd.y) if (s < 0) throw ModelError(src + ": pump_psd: a negative density");
    for (double s : n.r1_psd.y) if (s < 0) throw ModelError(src + ": r1_psd: a negative density");
    for (double s : n.pump_psd.x) if (!(s > 0)) throw ModelError(src + ": pump_psd: frequencies must be positive");
    for (double s : n.r1_psd.x) if (!(s > 0)) throw ModelError(src + ": r1_psd: frequencies must be positive");
    for (double s : n.ref_profile.x) if (!(s > 0)) throw ModelError(src + ": ref_profile: offsets must be positive");
    if (n.osc_isf.x.size() < 4) throw ModelError(src + ": osc_isf: fewer than four kicks");
    if (n.osc_isf.x.front() < 0 || n.osc_isf.x.back() >= 2 * kPi) throw ModelError(src + ": osc_isf: theta outside [0, 2 pi)");
    return n;
}

Noise read_noise(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw ModelError("cannot read the noise file " + path);
    return parse_noise(f, path);
}

// ---- the sources -------------------------------------------------------------------------------

double ktc_variance(double temp_k, double c) { return kBoltzmann * temp_k / c; }

double integrate_log(const std::function<double(double)>& s, double f1, double f2, int n) {
    // (J1)
    if (!(f1 > 0) || !(f2 > f1) || n < 2) throw ModelError("integrate_log: needs 0 < f1 < f2 and n >= 2");
    const double a = std::log(f1), b = std::log(f2), h = (b - a) / (n - 1);
    double sum = 0;
    for (int i = 0; i < n; ++i) {
        const double f = std::exp(a + i * h);
        const double w = (i == 0 || i == n - 1) ? 0.5 : 1.0;
        sum += w * s(f) * f;
    }
    return sum * h;
}

namespace {
// The grid's white part (O2) at each row and the mean over the cycle.
double white_mean(const Noise& n) {
    double m = 0;
    for (const auto& row : n.osc_psd.s) m += row.back();
    return m / n.osc_psd.s.size();
}
// (O3): <sqrt B(theta, f)>_theta, sqrt B interpolated linearly over log f between the grid's
// columns (all but the last, the carrier), held at the ends.
double base_mean_sqrt(const Noise& n, double f) {
    const auto& g = n.osc_psd;
    const size_t nf = g.freq.size() - 1;  // the baseband columns
    std::vector<double> lf(nf);
    for (size_t j = 0; j < nf; ++j) lf[j] = std::log(g.freq[j]);
    const double x = std::log(f);
    double m = 0;
    for (const auto& row : g.s) {
        const double w = row.back();
        std::vector<double> sb(nf);
        for (size_t j = 0; j < nf; ++j) sb[j] = std::sqrt(std::max(0.0, row[j] - w));
        m += (nf >= 2) ? interp(lf, sb, x) : sb[0];
    }
    return m / g.s.size();
}
}  // namespace

double osc_phase_psd(const Noise& n, double f, bool white_only, double base_scale) {
    // (O4) = (O2) + (O3)
    const double w2 = std::pow(2 * kPi * f, 2);
    double s = white_mean(n) / w2;
    if (!white_only) {
        const double b = base_mean_sqrt(n, f);
        s += base_scale * b * b / w2;
    }
    return s;
}

double osc_path_coherence(const Noise& n) {
    // (O6)
    if (n.osc_path_re.x.size() != n.osc_path_im.x.size()) throw ModelError("osc_path_re and osc_path_im differ in length");
    double sr = 0, si = 0, sa = 0;
    for (size_t i = 0; i < n.osc_path_re.x.size(); ++i) {
        sr += n.osc_path_re.y[i];
        si += n.osc_path_im.y[i];
        sa += std::hypot(n.osc_path_re.y[i], n.osc_path_im.y[i]);
    }
    if (!(sa > 0)) return 0;
    return (sr * sr + si * si) / (sa * sa);
}

double osc_k2(const Noise& n) { return white_mean(n) / std::pow(2 * kPi, 2); }

double osc_corner(const Noise& n) {
    // the highest grid frequency (below the carrier column) at which (O3) reaches (O2), refined
    // by bisection on log f between it and the next column
    const auto& g = n.osc_psd;
    const double w = white_mean(n);
    auto over = [&](double f) { const double b = base_mean_sqrt(n, f); return b * b >= w; };
    const size_t nf = g.freq.size() - 1;
    for (size_t j = nf; j-- > 0;) {
        if (over(g.freq[j])) {
            if (j + 1 >= nf) return g.freq[j];
            double lo = g.freq[j], hi = g.freq[j + 1];
            for (int i = 0; i < 60; ++i) {
                const double mid = std::sqrt(lo * hi);
                if (over(mid)) lo = mid; else hi = mid;
            }
            return std::sqrt(lo * hi);
        }
    }
    return 0;
}

double osc_qmax(const Noise& n) {
    // (O5)
    const double cd = 1.0 / (std::pow(2 * kPi * n.osc_f0, 2) * n.osc_l);
    return cd * n.osc_amp;
}

double osc_gamma_rms(const Noise& n) {
    // (O5): <h_tp^2> over the cycle by the trapezoid rule on the periodic table
    const int m = 720;
    double s = 0;
    for (int i = 0; i < m; ++i) {
        const double h = interp_periodic(n.osc_isf, 2 * kPi * i / m);
        s += h * h;
    }
    return osc_qmax(n) * std::sqrt(s / m);
}

double ref_phase_psd(const Noise& n, double f_lock, double f) {
    // (R1)
    std::vector<double> lx(n.ref_profile.x.size());
    for (size_t i = 0; i < lx.size(); ++i) lx[i] = std::log10(n.ref_profile.x[i]);
    const double ldb = interp(lx, n.ref_profile.y, std::log10(f));
    const double ratio = f_lock / n.ref_carrier;
    return 2 * std::pow(10.0, ldb / 10) * ratio * ratio;
}

double sampler_a_held(const Noise& n) { return n.sampler_th_gain * n.osc_amp; }  // (S1)

double sampler_phase_psd(const Noise& n, double f_ref, double f) {
    if (!(f < 0.5 * f_ref)) return 0;
    const double a = sampler_a_held(n);
    const double var_phi = n.sampler_var / (a * a);  // (S2)
    return 2 * var_phi / f_ref;                      // (S3)
}

double pump_current_psd(const Noise& n, double duty, double f) {
    // (P1)
    const double wp = n.pump_psd.y.back();
    std::vector<double> lf(n.pump_psd.x.size());
    for (size_t i = 0; i < lf.size(); ++i) lf[i] = std::log(n.pump_psd.x[i]);
    const double s = interp(lf, n.pump_psd.y, std::log(f));
    return duty * wp + duty * duty * std::max(0.0, s - wp);
}

double r1_voltage_psd(const Noise& n, double f) {
    // (Q1)
    std::vector<double> lf(n.r1_psd.x.size());
    for (size_t i = 0; i < lf.size(); ++i) lf[i] = std::log(n.r1_psd.x[i]);
    return interp(lf, n.r1_psd.y, std::log(f));
}

// ---- the closed loop ---------------------------------------------------------------------------

Shaping shaping(const OpenLoop& g, double w, int k) {
    const cd s(0, w);
    const cd gc = gain_continuous(g, w);
    const cd l = (k > 0) ? gain_sampled(g, w, k) : gc;
    Shaping h;
    h.h_in = gc / (1.0 + l);                              // (C1)
    h.h_osc = 1.0 / (1.0 + l);                            // (C2)
    h.h_v = (g.kvco / s) / (1.0 + l);                     // (C3)
    h.h_i = filter_z(g, w) * h.h_v;                       // (C4)
    const double ct = g.c1 + g.c2, cs = g.c1 * g.c2 / ct;
    h.h_r = (g.c1 / ct) / (1.0 + s * g.r1 * cs) * h.h_v;  // (C5)
    return h;
}

const char* source_name(Source s) {
    switch (s) {
        case kRef: return "ref";
        case kOsc: return "osc";
        case kSampler: return "sampler";
        case kPump: return "pump";
        case kR1: return "r1";
        default: return "?";
    }
}

void output_psd(const OpenLoop& g, const Params& p, const Noise& n, double f, double out[kSources], int k) {
    const Shaping h = shaping(g, 2 * kPi * f, k);
    const double duty = p.sspd_tp / p.t_ref();
    out[kRef] = std::norm(h.h_in) * ref_phase_psd(n, p.f_lock(), f);
    out[kOsc] = std::norm(h.h_osc) * osc_phase_psd(n, f);
    out[kSampler] = std::norm(h.h_in) * sampler_phase_psd(n, p.f_ref, f);
    out[kPump] = std::norm(h.h_i) * pump_current_psd(n, duty, f);
    out[kR1] = std::norm(h.h_r) * r1_voltage_psd(n, f);
}

JitterResult integrate_jitter(const OpenLoop& g, const Params& p, const Noise& nz, double f1, double f2, int n,
                              int k) {
    if (!(f1 > 0) || !(f2 > f1) || n < 2) throw ModelError("integrate_jitter: needs 0 < f1 < f2 and n >= 2");
    JitterResult r;
    // (J1) for all sources at once: one loop evaluation a frequency
    const double a = std::log(f1), b = std::log(f2), hstep = (b - a) / (n - 1);
    for (int i = 0; i < n; ++i) {
        const double f = std::exp(a + i * hstep);
        const double w = (i == 0 || i == n - 1) ? 0.5 : 1.0;
        double o[kSources];
        output_psd(g, p, nz, f, o, k);
        for (int s = 0; s < kSources; ++s) r.var[s] += w * o[s] * f * hstep;
    }
    const double wl = 2 * kPi * p.f_lock();
    for (int s = 0; s < kSources; ++s) {
        r.var_total += r.var[s];
        r.jitter_s[s] = std::sqrt(r.var[s]) / wl;  // (J2)
    }
    r.jitter_total_s = std::sqrt(r.var_total) / wl;
    return r;
}

}  // namespace sspll::model
