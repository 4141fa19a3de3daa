// Closed-loop figures of the PLL from an ngspice transient (wrdata file):
// frequency error against n * f_ref, the reference spur, and supply power,
// all over the final `cycles` reference periods.
#pragma once

#include "waveform.hpp"

#include <string>
#include <utility>
#include <vector>

namespace sspll::measure {

struct LoopOptions {
    std::string osc_p = "v(tp)";  // oscillator pair: v(p) - v(n) is measured
    std::string osc_n = "v(tn)";
    std::string ref;               // reference column; empty: use fref
    double fref = 500e6;           // reference frequency when ref is empty [Hz]
    bool fref_given = false;       // with ref: measured f_ref must agree within 1%
    int n = 32;                    // carrier = n * f_ref
    int cycles = 20;               // reference periods in the window
    // (voltage column, current column) of each supply; power = -v * i.
    std::vector<std::pair<std::string, std::string>> supplies;
    // Hysteresis of the crossings, as a fraction of the signal's peak-to-peak.
    double hysteresis_fraction = 0.05;
    // Points per carrier cycle of the uniform grid for the spur DFT (>= 8).
    int points_per_cycle = 16;
    // Phase tracking (needs ref): the oscillator's timing at each reference edge.
    bool phase = false;
    double settle_tol = 1e-12;     // |timing error| that counts as settled [s]
};

struct SupplyPower {
    std::string voltage, current;
    double power_mw = 0.0;
};

struct LoopResult {
    double w0 = 0.0, w1 = 0.0;   // window [s]
    double f_ref = 0.0;          // reference frequency used [Hz]
    double f_osc = 0.0;          // oscillator frequency [Hz]
    int osc_edges = 0;           // rising oscillator crossings in the window
    double lock_ppm = 0.0;       // |f_osc / (n f_ref) - 1| * 1e6
    double lsb_dbc = 0.0;        // sideband at f_c - f_ref [dBc]
    double usb_dbc = 0.0;        // sideband at f_c + f_ref [dBc]
    double spur_dbc = 0.0;       // max(lsb_dbc, usb_dbc)
    std::size_t dft_points = 0;  // uniform grid size of the DFT
    // Phase tracking: d[k] = first rising oscillator crossing at or after reference
    // edge k, minus that edge; e[k] = d[k] - d_lock wrapped into one carrier period,
    // d_lock being the circular mean of d over the window's edges.
    bool has_phase = false;
    double phase_err0 = 0.0;     // |e| at the first reference edge with oscillation [s]
    double phase_dev = 0.0;      // largest |e| over the window's edges [s]
    double settle = 0.0;         // last edge with |e| > settle_tol, less the first edge [s]
    int phase_edges = 0;         // reference edges with an oscillator crossing
    double d_lock = 0.0;         // circular mean of d over the window's edges, in [0, T_c) [s]
    // Per edge (each reference edge with an oscillator crossing, in time order): the edge's
    // time, d[k] and e[k] as above [s].
    std::vector<double> edge_t, edge_d, edge_e;
    bool has_power = false;      // true when at least one supply was given
    double power_mw = 0.0;       // sum over supplies
    std::vector<SupplyPower> supplies;
};

// Throws MeasureError when a column is missing, the reference has fewer than
// cycles + 1 rising crossings (or, without a reference, the record is shorter
// than cycles / fref), the reference edges are irregular, the oscillator has
// fewer than two rising crossings in the window, or the samples are too coarse
// (a step longer than 1/8 of a carrier period inside the window). With
// opt.phase, also when no reference is given.
LoopResult measure_loop(const Waveform& w, const LoopOptions& opt);

}  // namespace sspll::measure
