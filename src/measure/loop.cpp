// Closed-loop figures over the final reference periods of a transient.
//
// Window: the reference's rising crossings at mid-level (half-way between its
// minimum and maximum over the record, with hysteresis); the window runs from
// the (last - cycles)th to the last of them, so it holds exactly `cycles`
// reference periods and f_ref = cycles / window length. Without a reference
// column the window is the last cycles / fref seconds of the record.
//
// Frequency: rising zero crossings of v(p) - v(n) inside the window;
// f_osc = (count - 1) / (last - first).
//
// Spur: v(p) - v(n) resampled on a uniform grid over the window (linear
// interpolation, at least 8 points a carrier cycle), times a periodic Hann
// window, DFT at f_c = n f_ref and f_c -/+ f_ref. The window holds whole
// reference periods, so the three frequencies fall on bins (n cycles and
// (n -/+ 1) cycles); the Hann window's coherent gain cancels in the ratio.
//
// Phase (with --phase): at each rising reference edge k, d[k] is the time from
// the edge to the oscillator's next rising zero crossing (edges before the
// oscillator runs, where that gap exceeds 1.5 carrier periods, are left out).
// The lock point d_lock is the circular mean of d over the window's edges (as
// angles 2 pi d / T_c, T_c = 1 / (n f_ref)), and e[k] = d[k] - d_lock wrapped
// into [-T_c / 2, T_c / 2). The figures are |e| at the first edge (the phase
// error that the loop starts from), the largest |e| over the window (what is
// left of it at the end) and the time from the first edge to the last edge
// whose |e| exceeds the settling tolerance. Every edge's time, d[k] and e[k]
// are kept (edge_t, edge_d, edge_e), for `--edges FILE`.
//
// Power: ngspice gives the current of a voltage source as flowing into its
// positive terminal, so a supply source that delivers power reports a
// negative current; the power a supply delivers is therefore -v * i. It is
// averaged over the window.
#include "loop.hpp"

#include "error.hpp"
#include "signal.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace sspll::measure {

namespace {

// A swing smaller than this (volts) is taken as no signal at all.
constexpr double kMinSwing = 1e-3;
// A reference period may differ from the window's mean period by this much.
constexpr double kRefPeriodTolerance = 0.10;
// With both --ref and --fref, the measured reference must agree this closely.
constexpr double kRefAgreement = 0.01;
// Floor of a sideband that the DFT finds exactly zero.
constexpr double kFloorDbc = -300.0;
constexpr double kPi = 3.14159265358979323846;

std::string num(double v) {
    std::ostringstream os;
    os.precision(9);
    os << v;
    return os.str();
}

double dbc(double side, double carrier) {
    if (side <= 0.0) return kFloorDbc;
    return std::max(kFloorDbc, 20.0 * std::log10(side / carrier));
}

}  // namespace

LoopResult measure_loop(const Waveform& w, const LoopOptions& opt) {
    if (opt.n < 2) throw MeasureError("--n must be at least 2");
    if (opt.cycles < 1) throw MeasureError("--cycles must be at least 1");
    if (!(opt.fref > 0.0) || !std::isfinite(opt.fref)) throw MeasureError("--fref must be positive");
    if (opt.points_per_cycle < 8) throw MeasureError("at least 8 DFT points a carrier cycle");
    if (!(opt.hysteresis_fraction >= 0.0 && opt.hysteresis_fraction < 0.5))
        throw MeasureError("hysteresis fraction must lie in [0, 0.5)");

    const std::vector<double>& t = w.time();
    const std::string pname = w.resolve(opt.osc_p, 'v');
    const std::string nname = w.resolve(opt.osc_n, 'v');
    const std::vector<double> diff = w.difference(pname, nname);

    LoopResult r;
    const int cycles = opt.cycles;
    if (opt.phase && opt.ref.empty()) throw MeasureError("phase tracking needs a reference column");
    if (!(opt.settle_tol > 0.0)) throw MeasureError("settling tolerance must be positive");
    std::vector<double> rc;  // the reference's rising crossings over the whole record

    // --- window from the reference ---
    if (!opt.ref.empty()) {
        const std::string rname = w.resolve(opt.ref, 'v');
        const std::vector<double>& yr = w.column(rname);
        const auto mm = std::minmax_element(yr.begin(), yr.end());
        const double swing = *mm.second - *mm.first;
        if (swing < kMinSwing)
            throw MeasureError(w.origin() + ": reference '" + rname + "' swings only " + num(swing) +
                               " V over the record");
        const double mid = 0.5 * (*mm.first + *mm.second);
        rc = crossings(t, yr, mid, Edge::Rising, opt.hysteresis_fraction * swing);
        if (rc.size() < static_cast<std::size_t>(cycles) + 1)
            throw MeasureError(w.origin() + ": empty window: reference '" + rname + "' has " +
                               std::to_string(rc.size()) + " rising crossings at " + num(mid) +
                               " V, " + std::to_string(cycles + 1) + " are needed for " +
                               std::to_string(cycles) + " cycles");
        const std::size_t last = rc.size() - 1;
        const std::size_t first = last - static_cast<std::size_t>(cycles);
        r.w0 = rc[first];
        r.w1 = rc[last];
        const double mean = (r.w1 - r.w0) / cycles;
        for (std::size_t k = first; k < last; ++k) {
            const double period = rc[k + 1] - rc[k];
            if (std::fabs(period / mean - 1.0) > kRefPeriodTolerance)
                throw MeasureError(w.origin() + ": reference period " + num(period) + " s at t = " +
                                   num(rc[k]) + " s departs from the window's mean " + num(mean) +
                                   " s by more than 10%");
        }
        r.f_ref = cycles / (r.w1 - r.w0);
        if (opt.fref_given && std::fabs(r.f_ref / opt.fref - 1.0) > kRefAgreement)
            throw MeasureError(w.origin() + ": measured reference " + num(r.f_ref) +
                               " Hz differs from --fref " + num(opt.fref) + " Hz by more than 1%");
    } else {
        r.f_ref = opt.fref;
        r.w1 = t.back();
        r.w0 = r.w1 - cycles / opt.fref;
        if (r.w0 < t.front())
            throw MeasureError(w.origin() + ": empty window: the record spans " +
                               num(t.back() - t.front()) + " s, " + std::to_string(cycles) +
                               " reference cycles need " + num(cycles / opt.fref) + " s");
    }

    // --- sampling must resolve the carrier ---
    const double fc = opt.n * r.f_ref;
    std::size_t in_window = 0;
    const double step = max_step_in(t, r.w0, r.w1, in_window);
    if (step > 1.0 / (8.0 * fc))
        throw MeasureError(w.origin() + ": time step " + num(step) +
                           " s inside the window exceeds 1/8 of the carrier period " +
                           num(1.0 / fc) + " s; rerun with a smaller maximum step");

    // --- oscillator frequency ---
    double lo = 0.0, hi = 0.0;
    range_in(t, diff, r.w0, r.w1, lo, hi);
    const double pp = hi - lo;
    if (pp < kMinSwing)
        throw MeasureError(w.origin() + ": " + pname + " - " + nname + " swings only " + num(pp) +
                           " V in the window: no oscillation");
    const std::vector<double> z_all =
        crossings(t, diff, 0.0, Edge::Rising, opt.hysteresis_fraction * pp);
    std::vector<double> z;
    for (double tc : z_all)
        if (tc >= r.w0 && tc <= r.w1) z.push_back(tc);
    if (z.size() < 2)
        throw MeasureError(w.origin() + ": empty window: " + std::to_string(z.size()) +
                           " rising zero crossings of " + pname + " - " + nname +
                           " in the window, at least 2 are needed");
    r.osc_edges = static_cast<int>(z.size());
    r.f_osc = (z.size() - 1) / (z.back() - z.front());
    r.lock_ppm = std::fabs(r.f_osc / fc - 1.0) * 1e6;

    // --- phase tracking ---
    if (opt.phase) {
        const double tc = 1.0 / fc;
        std::vector<double> edge, d;
        for (double e : rc) {
            const auto it = std::lower_bound(z_all.begin(), z_all.end(), e);
            if (it == z_all.end()) continue;
            if (*it - e > 1.5 * tc) continue;  // the oscillator does not run yet
            edge.push_back(e);
            d.push_back(*it - e);
        }
        double cs = 0.0, sn = 0.0;
        int inwin = 0;
        for (std::size_t k = 0; k < edge.size(); ++k) {
            if (edge[k] < r.w0 || edge[k] >= r.w1) continue;
            cs += std::cos(2.0 * kPi * d[k] / tc);
            sn += std::sin(2.0 * kPi * d[k] / tc);
            ++inwin;
        }
        if (inwin < cycles)
            throw MeasureError(w.origin() + ": phase tracking found " + std::to_string(inwin) +
                               " reference edges with an oscillator crossing in the window, " +
                               std::to_string(cycles) + " are needed");
        const double d_lock = std::atan2(sn, cs) / (2.0 * kPi) * tc;
        auto wrap = [tc](double x) { return x - tc * std::floor(x / tc + 0.5); };
        r.phase_err0 = std::fabs(wrap(d.front() - d_lock));
        double last_bad = edge.front();
        r.d_lock = d_lock - tc * std::floor(d_lock / tc);
        for (std::size_t k = 0; k < edge.size(); ++k) {
            const double es = wrap(d[k] - d_lock);
            r.edge_t.push_back(edge[k]);
            r.edge_d.push_back(d[k]);
            r.edge_e.push_back(es);
            const double e = std::fabs(es);
            if (edge[k] >= r.w0 && edge[k] < r.w1) r.phase_dev = std::max(r.phase_dev, e);
            if (e > opt.settle_tol) last_bad = edge[k];
        }
        r.settle = last_bad - edge.front();
        r.phase_edges = static_cast<int>(edge.size());
        r.has_phase = true;
    }

    // --- reference sidebands ---
    const std::size_t grid =
        std::max(static_cast<std::size_t>(opt.points_per_cycle) * opt.n * cycles, in_window);
    std::vector<double> x = resample_uniform(t, diff, r.w0, r.w1, grid);
    const std::vector<double> win = hann(grid);
    for (std::size_t k = 0; k < grid; ++k) x[k] *= win[k];
    const unsigned long bc = static_cast<unsigned long>(opt.n) * cycles;
    const double c = std::abs(dft_bin(x, bc));
    const double l = std::abs(dft_bin(x, bc - cycles));
    const double u = std::abs(dft_bin(x, bc + cycles));
    if (!(c > 0.0)) throw MeasureError(w.origin() + ": no carrier at n * f_ref");
    r.dft_points = grid;
    r.lsb_dbc = dbc(l, c);
    r.usb_dbc = dbc(u, c);
    r.spur_dbc = std::max(r.lsb_dbc, r.usb_dbc);

    // --- supply power ---
    for (const auto& s : opt.supplies) {
        SupplyPower sp;
        sp.voltage = w.resolve(s.first, 'v');
        sp.current = w.resolve(s.second, 'i');
        const std::vector<double>& v = w.column(sp.voltage);
        const std::vector<double>& i = w.column(sp.current);
        std::vector<double> p(v.size());
        // Delivered power: the source's current is negative when it delivers.
        for (std::size_t k = 0; k < v.size(); ++k) p[k] = -v[k] * i[k];
        sp.power_mw = time_average(t, p, r.w0, r.w1) * 1e3;
        r.power_mw += sp.power_mw;
        r.supplies.push_back(sp);
    }
    r.has_power = !opt.supplies.empty();
    return r;
}

}  // namespace sspll::measure
