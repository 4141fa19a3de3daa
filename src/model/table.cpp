#include "table.hpp"

#include "error.hpp"

#include <cmath>

namespace sspll::model {

void Table::check(const std::string& what) const {
    if (x.size() != y.size()) throw ModelError(what + ": x and y differ in length");
    if (x.size() < 2) throw ModelError(what + ": a table needs at least two points");
    for (size_t i = 0; i < x.size(); ++i) {
        if (!std::isfinite(x[i]) || !std::isfinite(y[i]))
            throw ModelError(what + ": point " + std::to_string(i + 1) + " is not finite");
        if (i > 0 && !(x[i] > x[i - 1]))
            throw ModelError(what + ": x is not strictly increasing at point " + std::to_string(i + 1));
    }
}

int Table::segment(double x0) const {
    const int n = static_cast<int>(x.size());
    if (x0 < x[0]) return -1;
    if (x0 >= x[n - 1]) return n - 1;
    int lo = 0, hi = n - 1;  // x[lo] <= x0 < x[hi]
    while (hi - lo > 1) {
        const int mid = (lo + hi) / 2;
        if (x0 >= x[mid]) lo = mid; else hi = mid;
    }
    return lo;
}

void Table::line_of(int seg, double& a, double& s) const {
    const int n = static_cast<int>(x.size());
    if (seg < 0) { a = y[0]; s = 0.0; return; }
    if (seg >= n - 1) { a = y[n - 1]; s = 0.0; return; }
    s = (y[seg + 1] - y[seg]) / (x[seg + 1] - x[seg]);
    a = y[seg] - s * x[seg];
}

double Table::slope_of(int seg) const {
    double a, s;
    line_of(seg, a, s);
    return s;
}

double Table::eval(double x0) const {
    double a, s;
    line_of(segment(x0), a, s);
    return a + s * x0;
}

double Table::slope_at(double x0) const {
    const int k = segment(x0);
    if (k >= 0 && x0 == x[k] && k > 0) return 0.5 * (slope_of(k - 1) + slope_of(k));
    if (k == static_cast<int>(x.size()) - 1) return slope_of(k - 1);
    return slope_of(k < 0 ? 0 : k);
}

double Table::invert(double y0, const std::string& what) const {
    for (size_t k = 0; k + 1 < x.size(); ++k) {
        const double ya = y[k], yb = y[k + 1];
        if ((y0 >= ya && y0 <= yb) && yb > ya) return x[k] + (y0 - ya) * (x[k + 1] - x[k]) / (yb - ya);
    }
    throw ModelError(what + ": value " + std::to_string(y0) + " is not reached by the table");
}

}  // namespace sspll::model
