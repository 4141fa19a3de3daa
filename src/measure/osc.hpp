// Oscillator band table from the oscillator bench's ngspice log.
//
// The bench prints one line per point, exactly
//   oscpt code=<n> vctl=<volts> f=<hertz> amp=<volts>
// Lines whose first word is not `oscpt` are ignored. A line whose first word
// starts with `oscpt` must have exactly these four fields in this order, with
// a whole non-negative integer code, finite numbers, f > 0 and amp >= 0;
// otherwise it is garbled and parse_osc_log throws MeasureError.
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace sspll::measure {

struct OscPoint {
    long code = 0;
    double vctl = 0.0, f = 0.0, amp = 0.0;
};

// Where one band reaches the target frequency.
struct OscCrossing {
    long code = 0;        // the band
    double vctl = 0.0;    // control voltage of the crossing [V]
    double kvco = 0.0;    // df/dvctl of the segment that straddles it [Hz/V]
};

struct OscResult {
    double f_low = 0.0;       // minimum frequency over all points [Hz]
    double f_high = 0.0;      // maximum frequency over all points [Hz]
    double overlap = 0.0;     // least overlap of adjacent codes [Hz]; < 0 is a gap
    long overlap_code = 0;    // the worst pair is (overlap_code, overlap_code + 1)
    double kvco = 0.0;        // df/dvctl at the chosen 16 GHz crossing [Hz/V]
    long band16 = -1;         // code of that crossing; -1 when no band reaches the target
    double vctl16 = 0.0;      // control voltage of that crossing [V]
    double amp_min = 0.0;     // least amplitude over all points [V]
    int codes = 0;            // number of codes
    // Every band that reaches the target, in code order, each with its crossing nearest to
    // vctl_centre (ties: the lower vctl); bands that never reach it are absent.
    std::vector<OscCrossing> crossings;
};

// Two-digit tag of a band code for figure names: 8 -> "b08", 15 -> "b15".
std::string osc_band_tag(long code);

std::vector<OscPoint> parse_osc_log(std::istream& in, const std::string& origin);
std::vector<OscPoint> read_osc_log(const std::string& path);

// Figures of a table. Throws MeasureError when there are fewer than 16 codes,
// the codes are not consecutive integers, a code has fewer than 2 points or
// two points at the same vctl.
// Kvco is the slope of the straight segment between the two points that
// straddle the crossing; the crossing nearest to vctl = `vctl_centre` (0.6 V)
// is chosen over all bands (ties: the lower code) for kvco/band16/vctl16, and
// each band that reaches the target gets its own crossing in `crossings`.
// When no band crosses `target` (16 GHz), `crossings` is empty and band16 is
// -1: the table is measured, and its span or overlap shows the hole (a band
// table whose adjacent bands all overlap and that spans the target always has
// a crossing), so the rows of f_low, f_high and overlap still get figures.
OscResult measure_osc(const std::vector<OscPoint>& points, double target = 16.0e9,
                      double vctl_centre = 0.6);

}  // namespace sspll::measure
