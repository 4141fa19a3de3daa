#include "filter.hpp"

#include "error.hpp"

#include <cmath>

namespace sspll::model {

double Trajectory::at(double t) const {
    double u = a + b * t;
    for (int i = 0; i < 2; ++i)
        if (c[i] != 0) u += c[i] * std::exp(l[i] * t);
    return u;
}

double Trajectory::integral(double t) const {
    double u = a * t + 0.5 * b * t * t;
    for (int i = 0; i < 2; ++i)
        if (c[i] != 0) u += c[i] * std::expm1(l[i] * t) / l[i];
    return u;
}

void filter_trajectory(const FilterElements& e, const FilterState& s, double i, bool hold,
                       double v_h, double r_h, Trajectory& v, Trajectory& vm) {
    v = Trajectory{};
    vm = Trajectory{};
    const double ct = e.c1 + e.c2;
    if (!hold) {
        // (F3)-(F5)
        const double cs = e.c1 * e.c2 / ct;
        const double tau = e.r1 * cs;
        const double q0 = e.c1 * s.vm + e.c2 * s.v;
        const double d0 = s.v - s.vm;
        const double dinf = i * e.r1 * e.c1 / ct;
        // v = (q0 + I t + C1 (dinf + (d0 - dinf) e^{-t/tau})) / Ct
        v.a = (q0 + e.c1 * dinf) / ct;
        v.b = i / ct;
        v.c[0] = e.c1 * (d0 - dinf) / ct;
        v.l[0] = -1.0 / tau;
        vm.a = (q0 - e.c2 * dinf) / ct;
        vm.b = i / ct;
        vm.c[0] = -e.c2 * (d0 - dinf) / ct;
        vm.l[0] = -1.0 / tau;
        return;
    }
    // (F6)
    const double a11 = -(1.0 / e.r1 + 1.0 / r_h) / e.c2, a12 = 1.0 / (e.r1 * e.c2);
    const double a21 = 1.0 / (e.r1 * e.c1), a22 = -1.0 / (e.r1 * e.c1);
    const double tr = a11 + a22, det = a11 * a22 - a12 * a21;
    const double disc = tr * tr - 4 * det;
    if (!(disc > 0) || !(det > 0)) throw ModelError("filter with hold: eigenvalues not real and distinct");
    const double sq = std::sqrt(disc);
    const double l1 = 0.5 * (tr - sq), l2 = 0.5 * (tr + sq);
    const double xss = v_h + i * r_h;
    const double y0 = s.v - xss, y1 = s.vm - xss;
    // M1 = (A - l2 1)/(l1 - l2), M2 = -(A - l1 1)/(l1 - l2); x - x_ss = e^{l1 t} M1 y + e^{l2 t} M2 y
    const double k = 1.0 / (l1 - l2);
    v.a = xss;
    vm.a = xss;
    v.c[0] = k * ((a11 - l2) * y0 + a12 * y1);
    vm.c[0] = k * (a21 * y0 + (a22 - l2) * y1);
    v.c[1] = -k * ((a11 - l1) * y0 + a12 * y1);
    vm.c[1] = -k * (a21 * y0 + (a22 - l1) * y1);
    v.l[0] = vm.l[0] = l1;
    v.l[1] = vm.l[1] = l2;
}

FilterState filter_advance(const FilterElements& e, const FilterState& s, double i, bool hold,
                           double v_h, double r_h, double t) {
    Trajectory v, vm;
    filter_trajectory(e, s, i, hold, v_h, r_h, v, vm);
    return FilterState{v.at(t), vm.at(t)};
}

}  // namespace sspll::model
