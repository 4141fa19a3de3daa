#include "openloop.hpp"

#include "error.hpp"

#include <cmath>

namespace sspll::model {

namespace {
const double kPi = std::acos(-1.0);
using cd = std::complex<double>;
}  // namespace

OpenLoop open_loop_from_params(const Params& p, int band, int code, double* v_lock, bool from_crossing) {
    OpenLoop g;
    const Table& tb = p.band(band);
    const double v = tb.invert(p.f_lock(), "vco_band_" + std::to_string(band));
    if (v_lock) *v_lock = v;
    g.kvco = 2 * kPi * tb.slope_at(v);
    g.kpd = p.sspd_current.slope_at(0.0) / (2 * kPi * p.f_lock());
    g.r1 = p.r1(code);  // (E13)
    g.c1 = p.lpf_c1;
    g.c2 = p.lpf_c2;
    g.td = from_crossing ? p.sspd_t_sample + p.sspd_td - p.sspd_lock_timing : p.sspd_td;
    g.tp = p.sspd_tp;
    g.t_ref = p.t_ref();
    return g;
}

cd filter_z(const OpenLoop& g, double w) {
    const cd s(0, w);
    const double ct = g.c1 + g.c2, cs = g.c1 * g.c2 / ct;
    return (1.0 + s * g.r1 * g.c1) / (s * ct * (1.0 + s * g.r1 * cs));
}

cd hold_delay(const OpenLoop& g, double w) {
    const cd s(0, w);
    cd d = std::exp(-s * g.td);
    if (g.tp > 0) {
        const double x = 0.5 * w * g.tp;  // (1 - e^{-s Tp})/(s Tp) = e^{-s Tp/2} sin(x)/x
        const double sinc = (std::fabs(x) < 1e-8) ? 1.0 : std::sin(x) / x;
        d *= std::exp(-s * (0.5 * g.tp)) * sinc;
    }
    return d;
}

cd gain_continuous(const OpenLoop& g, double w) {
    const cd s(0, w);
    return g.kpd * hold_delay(g, w) * filter_z(g, w) * g.kvco / s;
}

cd gain_sampled(const OpenLoop& g, double w, int k) {
    const double ws = 2 * kPi / g.t_ref;
    cd sum = gain_continuous(g, w);
    for (int i = 1; i <= k; ++i) sum += gain_continuous(g, w + i * ws) + gain_continuous(g, w - i * ws);
    return sum;
}

Crossover crossover(const OpenLoop& g, bool sampled) {
    auto mag = [&](double w) { return std::abs(sampled ? gain_sampled(g, w) : gain_continuous(g, w)); };
    double lo = 2 * kPi * 1e3;
    double hi = sampled ? 0.5 * 2 * kPi / g.t_ref * 0.999 : 2 * kPi * 1e12;
    if (!(mag(lo) > 1) || !(mag(hi) < 1)) throw ModelError("open-loop gain: no unity crossing in the search range");
    for (int i = 0; i < 200; ++i) {
        const double mid = std::sqrt(lo * hi);
        if (mag(mid) > 1) lo = mid; else hi = mid;
        if (hi / lo < 1 + 1e-13) break;
    }
    Crossover c;
    c.wc = std::sqrt(lo * hi);
    c.fc = c.wc / (2 * kPi);
    const cd gw = sampled ? gain_sampled(g, c.wc) : gain_continuous(g, c.wc);
    double ph = std::arg(gw);
    if (ph > 0) ph -= 2 * kPi;
    c.pm_deg = 180.0 + ph * 180.0 / kPi;
    return c;
}

}  // namespace sspll::model
