// Piecewise-linear table y(x): points with strictly increasing x, at least two.
// Outside the first and last point the table holds its end value (no
// extrapolation): an oscillator band beyond its control range keeps its end
// frequency, the sampler's current beyond its measured timings its end current.
#pragma once

#include <string>
#include <vector>

namespace sspll::model {

struct Table {
    std::vector<double> x;
    std::vector<double> y;

    // Throws ModelError (naming `what`) unless x is strictly increasing, has at
    // least two points, and every value is finite.
    void check(const std::string& what) const;

    // Segment index of x0: -1 below x[0], n-1 at or above x[n-1], else k with
    // x[k] <= x0 < x[k+1].
    int segment(double x0) const;
    // y = y[k] + s_k (x0 - x[k]) on segment k; the end values outside.
    double eval(double x0) const;
    // Slope dy/dx of segment k (0 outside the table).
    double slope_of(int seg) const;
    // Offset a_k and slope s_k of segment k so that y = a_k + s_k x on it.
    void line_of(int seg, double& a, double& s) const;
    // Slope at x0: of the segment holding x0, or the mean of the two segments
    // when x0 is a breakpoint.
    double slope_at(double x0) const;
    // Smallest x with y(x) = y0 on a monotone rising table; throws if y0 is
    // outside [y.front(), y.back()].
    double invert(double y0, const std::string& what) const;
};

}  // namespace sspll::model
