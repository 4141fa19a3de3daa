// Quadrature error and duty cycle of the four 8 GHz phases (see div.hpp).
//
// The crossings are those of the differential pairs through zero, found by
// linear interpolation between samples, with a Schmitt hysteresis of a few
// per cent of the pair's swing so that a wobble near zero counts once. Each of
// the four spacings and the two duties is averaged over the window's cycles;
// quad_err_deg is the largest |mean spacing - 90| and duty_pct the mean duty
// farther from 50 %, printed as it is (e.g. 48.7, not 1.3).
#include "div.hpp"

#include "error.hpp"
#include "signal.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <vector>

namespace sspll::measure {

namespace {

constexpr double kMinSwing = 1e-3;         // volts: less is no signal
constexpr double kPeriodTolerance = 0.01;  // Q period against I period

std::string num(double v) {
    std::ostringstream os;
    os.precision(9);
    os << v;
    return os.str();
}

// The first element of `x` at or after `t0`, if it lies before `t1`; throws
// otherwise, and also when a second one lies before `t1`.
double one_in(const std::vector<double>& x, double t0, double t1, const std::string& what,
              const std::string& origin) {
    const auto it = std::lower_bound(x.begin(), x.end(), t0);
    if (it == x.end() || *it >= t1)
        throw MeasureError(origin + ": no " + what + " in the I cycle from " + num(t0) + " to " +
                           num(t1) + " s");
    if (it + 1 != x.end() && *(it + 1) < t1)
        throw MeasureError(origin + ": more than one " + what + " in the I cycle from " + num(t0) +
                           " to " + num(t1) + " s");
    return *it;
}

}  // namespace

DivResult measure_div(const Waveform& w, const DivOptions& opt) {
    if (opt.settle < 0) throw MeasureError("the settling count must be zero or more");
    if (opt.cycles < 2) throw MeasureError("at least 2 cycles must be measured");
    if (!(opt.hysteresis_fraction >= 0.0 && opt.hysteresis_fraction < 0.5))
        throw MeasureError("hysteresis fraction must lie in [0, 0.5)");
    if (opt.min_points < 8) throw MeasureError("at least 8 samples a period");

    const std::vector<double>& t = w.time();
    const std::string ip = w.resolve(opt.i_p, 'v'), in = w.resolve(opt.i_n, 'v');
    const std::string qp = w.resolve(opt.q_p, 'v'), qn = w.resolve(opt.q_n, 'v');
    const std::vector<double> di = w.difference(ip, in);
    const std::vector<double> dq = w.difference(qp, qn);

    // Hysteresis from each pair's swing over the whole record after its start.
    const auto mmi = std::minmax_element(di.begin(), di.end());
    const auto mmq = std::minmax_element(dq.begin(), dq.end());
    const double hi_i = (*mmi.second - *mmi.first) * opt.hysteresis_fraction;
    const double hi_q = (*mmq.second - *mmq.first) * opt.hysteresis_fraction;

    const std::vector<double> ir = crossings(t, di, 0.0, Edge::Rising, hi_i);
    const std::vector<double> ifl = crossings(t, di, 0.0, Edge::Falling, hi_i);
    const std::vector<double> qr = crossings(t, dq, 0.0, Edge::Rising, hi_q);
    const std::vector<double> qf = crossings(t, dq, 0.0, Edge::Falling, hi_q);

    const std::size_t need = static_cast<std::size_t>(opt.settle) + opt.cycles + 1;
    if (ir.size() < need)
        throw MeasureError(w.origin() + ": " + ip + " - " + in + " has " +
                           std::to_string(ir.size()) + " rising zero crossings, " +
                           std::to_string(need) + " are needed for " +
                           std::to_string(opt.settle) + " settling and " +
                           std::to_string(opt.cycles) + " measured cycles");

    DivResult r;
    const std::size_t k0 = static_cast<std::size_t>(opt.settle);
    const std::size_t k1 = k0 + static_cast<std::size_t>(opt.cycles);
    r.w0 = ir[k0];
    r.w1 = ir[k1];
    r.period = (r.w1 - r.w0) / opt.cycles;

    // The samples must resolve the edges.
    std::size_t count = 0;
    const double step = max_step_in(t, r.w0, r.w1, count);
    if (step > r.period / opt.min_points)
        throw MeasureError(w.origin() + ": time step " + num(step) + " s inside the window exceeds " +
                           "1/" + std::to_string(opt.min_points) + " of the output period " +
                           num(r.period) + " s; rerun with a smaller maximum step");

    double lo = 0.0, hi = 0.0;
    range_in(t, di, r.w0, r.w1, lo, hi);
    r.swing_i = hi - lo;
    range_in(t, dq, r.w0, r.w1, lo, hi);
    r.swing_q = hi - lo;
    if (r.swing_i < kMinSwing)
        throw MeasureError(w.origin() + ": " + ip + " - " + in + " swings only " + num(r.swing_i) +
                           " V in the window");
    if (r.swing_q < kMinSwing)
        throw MeasureError(w.origin() + ": " + qp + " - " + qn + " swings only " + num(r.swing_q) +
                           " V in the window: the Q pair does not switch");

    double sum[4] = {0.0, 0.0, 0.0, 0.0};
    double sum_di = 0.0, sum_dq = 0.0;
    std::vector<double> qrise;
    for (std::size_t k = k0; k < k1; ++k) {
        const double a = ir[k], a1 = ir[k + 1];
        const double per = a1 - a;
        const double b = one_in(qr, a, a1, "Q rising crossing", w.origin()) - a;
        const double c = one_in(ifl, a, a1, "I falling crossing", w.origin()) - a;
        const double d = one_in(qf, a, a1, "Q falling crossing", w.origin()) - a;
        qrise.push_back(a + b);
        const double s[4] = {b, c - b, d - c, per - d};
        for (int j = 0; j < 4; ++j) sum[j] += s[j] / per * 360.0;
        sum_di += c / per * 100.0;
        // Q's duty: from its rise to its fall, wrapped into one cycle.
        const double dqk = d >= b ? d - b : d - b + per;
        sum_dq += dqk / per * 100.0;
    }
    r.q_period = (qrise.back() - qrise.front()) / (qrise.size() - 1);
    if (std::fabs(r.q_period / r.period - 1.0) > kPeriodTolerance)
        throw MeasureError(w.origin() + ": the Q period " + num(r.q_period) +
                           " s differs from the I period " + num(r.period) + " s by more than 1%");

    const double n = static_cast<double>(opt.cycles);
    for (int j = 0; j < 4; ++j) {
        r.spacing[j] = sum[j] / n;
        if (std::fabs(r.spacing[j] - 90.0) > std::fabs(r.spacing[r.worst_spacing] - 90.0))
            r.worst_spacing = j;
    }
    r.quad_err_deg = std::fabs(r.spacing[r.worst_spacing] - 90.0);
    r.duty_i = sum_di / n;
    r.duty_q = sum_dq / n;
    r.duty_pct = std::fabs(r.duty_q - 50.0) > std::fabs(r.duty_i - 50.0) ? r.duty_q : r.duty_i;
    return r;
}

}  // namespace sspll::measure
