// Quadrature error and duty cycle of the divider's four 8 GHz phases from an
// ngspice transient (wrdata file): the I pair (ck0 - ck180) and the Q pair
// (ck90 - ck270), each read at its differential zero crossings.
#pragma once

#include "waveform.hpp"

#include <string>

namespace sspll::measure {

struct DivOptions {
    std::string i_p = "v(ck0)";   // I pair: v(i_p) - v(i_n)
    std::string i_n = "v(ck180)";
    std::string q_p = "v(ck90)";  // Q pair: v(q_p) - v(q_n)
    std::string q_n = "v(ck270)";
    int settle = 24;  // I cycles left out at the start of the record
    int cycles = 8;   // I cycles measured after them
    // Hysteresis of the crossings, as a fraction of the pair's peak-to-peak.
    double hysteresis_fraction = 0.05;
    // Least number of samples an output period inside the window.
    int min_points = 100;
};

struct DivResult {
    double w0 = 0.0, w1 = 0.0;  // window: the I rising crossings that bound it [s]
    double period = 0.0;        // mean I period over the window [s]
    double q_period = 0.0;      // mean Q period over the same number of cycles [s]
    // Mean spacings over the window, in degrees of the output period, in the
    // order I rise -> Q rise -> I fall -> Q fall -> next I rise (90 each when
    // ideal; they add up to 360).
    double spacing[4] = {0.0, 0.0, 0.0, 0.0};
    int worst_spacing = 0;      // index of the spacing farthest from 90
    double quad_err_deg = 0.0;  // |spacing[worst_spacing] - 90|
    double duty_i = 0.0;        // mean duty of the I pair [%]
    double duty_q = 0.0;        // mean duty of the Q pair [%]
    double duty_pct = 0.0;      // the one of duty_i, duty_q farther from 50 (I on a tie)
    double swing_i = 0.0;       // differential peak-to-peak of each pair in the window [V]
    double swing_q = 0.0;
};

// Window: the I pair's rising zero crossings (with hysteresis); the first
// `settle` cycles are left out and the next `cycles` are measured, from the
// (settle)th to the (settle + cycles)th crossing (0-based). In each cycle
// [a, a'] the first Q rise b at or after a, the first I fall c and Q fall d at
// or after a are taken, each wrapped into one cycle as positions b - a, c - a,
// d - a; the spacings are (b - a), (c - a) - (b - a), (d - a) - (c - a) and
// (a' - a) - (d - a), in degrees of that cycle's period. A Q that leads I by 90
// degrees instead of lagging it shows as spacings of 270 and -90 (an error of
// 180 degrees), not as a failure.
//
// Throws MeasureError when a column is missing; a pair swings less than 1 mV
// in the window; there are fewer than settle + cycles + 1 I rising crossings;
// a cycle of the window holds not exactly one Q rise, one I fall and one Q
// fall; the Q period departs from the I period by more than 1 %; or the step
// inside the window is longer than period / min_points.
DivResult measure_div(const Waveform& w, const DivOptions& opt);

}  // namespace sspll::measure
