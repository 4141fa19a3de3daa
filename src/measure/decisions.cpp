#include "decisions.hpp"

#include "error.hpp"
#include "signal.hpp"

#include <algorithm>
#include <cstdio>
#include <string>

namespace sspll::measure {

namespace {

// 0 or 1 for a value `v` against the clock's levels; throws for a value between the thresholds.
int logic_level(double v, double lo, double swing, const std::string& what, double t) {
    const double u = (v - lo) / swing;
    if (u < 0.3) return 0;
    if (u > 0.7) return 1;
    char buf[160];
    std::snprintf(buf, sizeof buf, "%s at t = %.6e s is at %.0f %% of the clock's swing: neither 0 nor 1",
                  what.c_str(), t, 100.0 * u);
    throw MeasureError(buf);
}

}  // namespace

DecisionCount count_decisions(const Waveform& w, Sign right, const DecisionOptions& opt) {
    if (opt.count < 1) throw MeasureError("decisions: the number of samples to count must be at least 1");
    if (opt.skip < 0) throw MeasureError("decisions: the number of samples to skip must not be negative");
    const std::string clk_name = w.resolve(opt.clk, 'v');
    const std::string up_name = w.resolve(opt.up, 'v');
    const std::string dn_name = w.resolve(opt.dn, 'v');
    const std::vector<double>& t = w.time();
    const std::vector<double>& clk = w.column(clk_name);
    const std::vector<double>& up = w.column(up_name);
    const std::vector<double>& dn = w.column(dn_name);

    const auto mm = std::minmax_element(clk.begin(), clk.end());
    const double lo = *mm.first, swing = *mm.second - *mm.first;
    if (!(swing >= 0.3))
        throw MeasureError(w.origin() + ": clock " + clk_name + " does not switch (swing under 0.3 V)");
    const std::vector<double> fall = crossings(t, clk, lo + 0.5 * swing, Edge::Falling, 0.1 * swing);
    const std::size_t need = static_cast<std::size_t>(opt.skip) + static_cast<std::size_t>(opt.count);
    if (fall.size() < need)
        throw MeasureError(w.origin() + ": " + std::to_string(fall.size()) + " falling edges of " + clk_name +
                           ", fewer than the " + std::to_string(opt.skip) + " skipped and " +
                           std::to_string(opt.count) + " counted");

    DecisionCount c;
    for (std::size_t k = static_cast<std::size_t>(opt.skip); k < need; ++k) {
        const double ts = fall[k];
        const int u = logic_level(interpolate(t, up, ts), lo, swing, up_name, ts);
        const int d = logic_level(interpolate(t, dn, ts), lo, swing, dn_name, ts);
        const int r = right == Sign::Up ? u : d;
        const int x = right == Sign::Up ? d : u;
        if (x) ++c.wrong;
        else if (r) ++c.right;
        else ++c.none;
    }
    c.t_first = fall[static_cast<std::size_t>(opt.skip)];
    c.t_last = fall[need - 1];
    if (c.right + c.wrong == 0)
        throw MeasureError(w.origin() + ": no decision in the " + std::to_string(opt.count) +
                           " samples (both outputs 0 at every one)");
    c.share_pct = 100.0 * c.right / (c.right + c.wrong);
    return c;
}

std::size_t smallest_share(const std::vector<DecisionCase>& cases) {
    if (cases.empty()) throw MeasureError("decisions: no case");
    std::size_t best = 0;
    for (std::size_t k = 1; k < cases.size(); ++k)
        if (cases[k].count.share_pct < cases[best].count.share_pct) best = k;
    return best;
}

}  // namespace sspll::measure
