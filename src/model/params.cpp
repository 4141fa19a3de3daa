#include "params.hpp"

#include "error.hpp"
#include "text.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace sspll::model {

namespace {

using text::trim;
using text::whole_double;

struct Scalar {
    const char* name;
    std::function<void(Params&, double)> set;
    bool integer;
    bool optional = false;  // absent: the default in params.hpp stands
};

const std::vector<Scalar>& scalars() {
    static const std::vector<Scalar> list = {
        {"f_ref", [](Params& p, double v) { p.f_ref = v; }, false},
        {"sspd_lock_timing", [](Params& p, double v) { p.sspd_lock_timing = v; }, false},
        {"sspd_t_sample", [](Params& p, double v) { p.sspd_t_sample = v; }, false},
        {"sspd_td", [](Params& p, double v) { p.sspd_td = v; }, false},
        {"sspd_tp", [](Params& p, double v) { p.sspd_tp = v; }, false},
        {"lpf_c1", [](Params& p, double v) { p.lpf_c1 = v; }, false},
        {"lpf_c2", [](Params& p, double v) { p.lpf_c2 = v; }, false},
        {"ksens_f", [](Params& p, double v) { p.ksens_f = v; }, false},
        {"div_ratio", [](Params& p, double v) { p.div_ratio = static_cast<int>(v); }, true},
        {"div_delay", [](Params& p, double v) { p.div_delay = v; }, false},
        {"pfd_div", [](Params& p, double v) { p.pfd_div = static_cast<int>(v); }, true},
        {"pfd_first_edge", [](Params& p, double v) { p.pfd_first_edge = static_cast<int>(v); }, true},
        {"pfd_delay", [](Params& p, double v) { p.pfd_delay = v; }, false},
        {"pfd_reset_delay", [](Params& p, double v) { p.pfd_reset_delay = v; }, false},
        {"pfd_min_pulse", [](Params& p, double v) { p.pfd_min_pulse = v; }, false},
        {"fllcp_i_up", [](Params& p, double v) { p.fllcp_i_up = v; }, false},
        {"fllcp_i_dn", [](Params& p, double v) { p.fllcp_i_dn = v; }, false},
        {"fllcp_dead_zone", [](Params& p, double v) { p.fllcp_dead_zone = v; }, false},
        {"hold_v_mid", [](Params& p, double v) { p.hold_v_mid = v; }, false},
        {"hold_r", [](Params& p, double v) { p.hold_r = v; }, false},
        {"refdiv_phase", [](Params& p, double v) { p.refdiv_phase = static_cast<int>(v); }, true},
        {"refdiv_delay", [](Params& p, double v) { p.refdiv_delay = v; }, false},
        {"retime_capture_delay", [](Params& p, double v) { p.retime_capture_delay = v; }, false},
        {"retime_resolution", [](Params& p, double v) { p.retime_resolution = v; }, false},
        {"retime_setup", [](Params& p, double v) { p.retime_setup = v; }, false},
        {"retime_clk_to_q", [](Params& p, double v) { p.retime_clk_to_q = v; }, false},
        {"pump_v_high", [](Params& p, double v) { p.pump_v_high = v; }, false, true},
        {"pump_v_knee", [](Params& p, double v) { p.pump_v_knee = v; }, false, true},
        {"fb_restart_random", [](Params& p, double v) { p.fb_restart_random = static_cast<int>(v); }, true, true},
        {"fb_restart_seed", [](Params& p, double v) { p.fb_restart_seed = static_cast<int>(v); }, true, true},
        {"fb_start_delay", [](Params& p, double v) { p.fb_start_delay = v; }, false, true},
        {"fb_start_random", [](Params& p, double v) { p.fb_start_random = static_cast<int>(v); }, true, true},
        {"fb_start_delay_lo", [](Params& p, double v) { p.fb_start_delay_lo = v; }, false, true},
        {"fb_start_delay_hi", [](Params& p, double v) { p.fb_start_delay_hi = v; }, false, true},
        {"chain_set", [](Params& p, double v) { p.chain_set = static_cast<int>(v); }, true, true},
        {"chain_hdiv4_state", [](Params& p, double v) { p.chain_hdiv4_state = static_cast<int>(v); }, true, true},
        {"chain_tspc4_state", [](Params& p, double v) { p.chain_tspc4_state = static_cast<int>(v); }, true, true},
        {"chain_fcount_state", [](Params& p, double v) { p.chain_fcount_state = static_cast<int>(v); }, true, true},
        {"pfd_ref_release", [](Params& p, double v) { p.pfd_ref_release = static_cast<int>(v); }, true, true},
        {"pfd_release_delay", [](Params& p, double v) { p.pfd_release_delay = v; }, false, true},
        {"fcount_sync_edges", [](Params& p, double v) { p.fcount_sync_edges = static_cast<int>(v); }, true, true},
        {"fcount_settle", [](Params& p, double v) { p.fcount_settle = v; }, false, true},
        {"fcount_delay", [](Params& p, double v) { p.fcount_delay = v; }, false, true},
        {"ld_win_lo_ps", [](Params& p, double v) { p.ld_win_lo_ps = v; }, false},
        {"ld_win_hi_ps", [](Params& p, double v) { p.ld_win_hi_ps = v; }, false},
        {"ld_win2_lo_ps", [](Params& p, double v) { p.ld_win2_lo_ps = v; }, false},
        {"ld_win2_hi_ps", [](Params& p, double v) { p.ld_win2_hi_ps = v; }, false},
        {"ld_latency", [](Params& p, double v) { p.ld_latency = static_cast<int>(v); }, true},
    };
    return list;
}

}  // namespace

const Table& Params::band(int b) const {
    const auto it = vco_band.find(b);
    if (it == vco_band.end()) throw ModelError("no table vco_band_" + std::to_string(b));
    return it->second;
}

double Params::r1(int code) const {
    if (code < 0 || code > 7) throw ModelError("gain code " + std::to_string(code) + " is not 0..7");
    return lpf_r1_code[static_cast<size_t>(code)];
}

void Params::validate() const {
    auto pos = [](double v, const char* n) {
        if (!(v > 0)) throw ModelError(std::string(n) + " must be positive");
    };
    auto nonneg = [](double v, const char* n) {
        if (!(v >= 0)) throw ModelError(std::string(n) + " must not be negative");
    };
    pos(f_ref, "f_ref");
    pos(sspd_tp, "sspd_tp");
    nonneg(sspd_t_sample, "sspd_t_sample");
    nonneg(sspd_td, "sspd_td");
    for (int c = 0; c < 8; ++c)
        if (!(lpf_r1_code[static_cast<size_t>(c)] > 0))
            throw ModelError("lpf_r1_code: the resistance at code " + std::to_string(c) + " must be positive");
    pos(ksens_f, "ksens_f");
    pos(lpf_c1, "lpf_c1");
    pos(lpf_c2, "lpf_c2");
    if (div_ratio < 1) throw ModelError("div_ratio must be at least 1");
    if (pfd_div < 1) throw ModelError("pfd_div must be at least 1");
    if (pfd_first_edge < 1 || pfd_first_edge > pfd_div)
        throw ModelError("pfd_first_edge must lie in 1..pfd_div");
    nonneg(div_delay, "div_delay");
    nonneg(pfd_delay, "pfd_delay");
    nonneg(pfd_reset_delay, "pfd_reset_delay");
    nonneg(pfd_min_pulse, "pfd_min_pulse");
    nonneg(fllcp_i_up, "fllcp_i_up");
    nonneg(fllcp_i_dn, "fllcp_i_dn");
    nonneg(fllcp_dead_zone, "fllcp_dead_zone");
    pos(hold_r, "hold_r");
    if (refdiv_phase < 0 || refdiv_phase > 3) throw ModelError("refdiv_phase must lie in 0..3");
    nonneg(refdiv_delay, "refdiv_delay");
    nonneg(retime_capture_delay, "retime_capture_delay");
    nonneg(retime_resolution, "retime_resolution");
    nonneg(retime_setup, "retime_setup");
    nonneg(retime_clk_to_q, "retime_clk_to_q");
    pos(pump_v_high, "pump_v_high");
    pos(pump_v_knee, "pump_v_knee");
    if (!(2 * pump_v_knee <= pump_v_high)) throw ModelError("pump_v_knee must be at most half of pump_v_high");
    if (fb_restart_random != 0 && fb_restart_random != 1) throw ModelError("fb_restart_random must be 0 or 1");
    if (div_ratio % 4 != 0) throw ModelError("div_ratio must be a multiple of 4 (div2 x hdiv4 before tspc4's 4)");
    if (fb_restart_seed < 0) throw ModelError("fb_restart_seed must not be negative");
    if (chain_set != 0 && chain_set != 1) throw ModelError("chain_set must be 0 or 1");
    if (chain_hdiv4_state < 0 || chain_hdiv4_state > 3) throw ModelError("chain_hdiv4_state must lie in 0..3");
    if (chain_tspc4_state < 0 || chain_tspc4_state > 3) throw ModelError("chain_tspc4_state must lie in 0..3");
    if (chain_fcount_state < 0 || chain_fcount_state > 1) throw ModelError("chain_fcount_state must lie in 0..1");
    if (fb_start_random != 0 && fb_start_random != 1) throw ModelError("fb_start_random must be 0 or 1");
    nonneg(fb_start_delay, "fb_start_delay");
    nonneg(fb_start_delay_lo, "fb_start_delay_lo");
    if (!(fb_start_delay_hi >= fb_start_delay_lo)) throw ModelError("fb_start_delay_hi must not be below fb_start_delay_lo");
    if (pfd_ref_release != 0 && pfd_ref_release != 1) throw ModelError("pfd_ref_release must be 0 or 1");
    nonneg(pfd_release_delay, "pfd_release_delay");
    if (fcount_sync_edges < 1 || fcount_sync_edges > 8) throw ModelError("fcount_sync_edges must lie in 1..8");
    nonneg(fcount_settle, "fcount_settle");
    nonneg(fcount_delay, "fcount_delay");
    if (!(ld_win_hi_ps >= ld_win_lo_ps)) throw ModelError("ld_win_hi_ps must not be below ld_win_lo_ps");
    if (!(ld_win2_hi_ps >= ld_win2_lo_ps)) throw ModelError("ld_win2_hi_ps must not be below ld_win2_lo_ps");
    if (ld_latency < 0 || ld_latency > 64) throw ModelError("ld_latency must lie in 0..64");
    if (!(sspd_t_sample + sspd_td + sspd_tp < t_ref()))
        throw ModelError("the pump pulse (sspd_t_sample + sspd_td + sspd_tp) must end before the next reference edge");
    if (vco_band.empty()) throw ModelError("no vco_band_N table");
    for (const auto& [b, t] : vco_band) {
        for (double f : t.y)
            if (!(f > 0)) throw ModelError("vco_band_" + std::to_string(b) + ": frequencies must be positive");
        // The sampler's crossing must be known before its pulse starts.
        if (!(sspd_t_sample + sspd_td > 1.0 / t.y.front()))
            throw ModelError("the pump pulse must start later than one carrier period after the reference edge");
    }
}

Params parse_params(std::istream& in, const std::string& src) {
    Params p;
    std::set<std::string> seen;
    std::string line;
    int lineno = 0;
    auto fail = [&](const std::string& why) -> void {
        throw ModelError(src + ":" + std::to_string(lineno) + ": " + why);
    };
    bool have_sspd = false, have_r1 = false;
    while (std::getline(in, line)) {
        ++lineno;
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        line = trim(line);
        if (line.empty()) continue;
        if (line.rfind("table", 0) == 0 && (line.size() == 5 || line[5] == ' ' || line[5] == '\t')) {
            const std::string name = trim(line.substr(5));
            if (name.empty() || name.find_first_of(" \t") != std::string::npos) fail("table needs one name");
            if (seen.count(name)) fail("repeated entry '" + name + "'");
            Table t;
            bool closed = false;
            const int start = lineno;
            while (std::getline(in, line)) {
                ++lineno;
                const auto h = line.find('#');
                if (h != std::string::npos) line.erase(h);
                line = trim(line);
                if (line.empty()) continue;
                if (line == "end") { closed = true; break; }
                std::istringstream ls(line);
                std::string a, b, extra;
                ls >> a >> b;
                double x, y;
                if (!whole_double(a, x) || !whole_double(b, y) || (ls >> extra))
                    fail("table " + name + ": expected two numbers, got '" + line + "'");
                t.x.push_back(x);
                t.y.push_back(y);
            }
            if (!closed) {
                lineno = start;
                fail("table " + name + " has no 'end'");
            }
            t.check(src + ":" + std::to_string(start) + ": table " + name);
            if (name == "sspd_current") {
                p.sspd_current = t;
                have_sspd = true;
            } else if (name == "lpf_r1_code") {
                // (E13) 8 rows `code ohm`: the codes 0..7, each once, in order
                if (t.x.size() != 8) fail("table lpf_r1_code needs 8 rows `code ohm` (codes 0..7), got " + std::to_string(t.x.size()));
                for (size_t c = 0; c < 8; ++c) {
                    if (t.x[c] != static_cast<double>(c)) fail("table lpf_r1_code: row " + std::to_string(c + 1) + " must be code " + std::to_string(c));
                    if (!(t.y[c] > 0)) fail("table lpf_r1_code: the resistance at code " + std::to_string(c) + " must be positive");
                    p.lpf_r1_code[c] = t.y[c];
                }
                have_r1 = true;
            } else if (name.rfind("vco_band_", 0) == 0) {
                double b;
                if (!whole_double(name.substr(9), b) || b != std::floor(b) || b < 0 || b > 15)
                    fail("band number of '" + name + "' is not 0..15");
                p.vco_band[static_cast<int>(b)] = t;
            } else {
                fail("unknown table '" + name + "'");
            }
            seen.insert(name);
            continue;
        }
        const auto eq = line.find('=');
        if (eq == std::string::npos) fail("expected 'name = value' or 'table NAME', got '" + line + "'");
        const std::string name = trim(line.substr(0, eq));
        const std::string val = trim(line.substr(eq + 1));
        const Scalar* s = nullptr;
        for (const auto& c : scalars())
            if (name == c.name) s = &c;
        if (!s && name == "lpf_r1")
            fail("'lpf_r1' is no longer an entry: the filter's R1 is table lpf_r1_code (8 rows `code ohm`, R1 at each "
                 "gain code); a file with lpf_r1 is stale");
        if (!s) fail("unknown entry '" + name + "'");
        if (seen.count(name)) fail("repeated entry '" + name + "'");
        double v;
        if (!whole_double(val, v)) fail("value of '" + name + "' is not a number: '" + val + "'");
        if (s->integer && v != std::floor(v)) fail("value of '" + name + "' is not a whole number");
        s->set(p, v);
        seen.insert(name);
    }
    for (const auto& c : scalars())
        if (!c.optional && !seen.count(c.name)) throw ModelError(src + ": missing entry '" + std::string(c.name) + "'");
    // pfd_release_delay is required where the release rule is in force (pfd_ref_release = 1, the
    // default): a file without it fails rather than run on an invented delay
    if (p.pfd_ref_release == 1 && !seen.count("pfd_release_delay"))
        throw ModelError(src + ": missing entry 'pfd_release_delay' (required with pfd_ref_release = 1)");
    if (!have_sspd) throw ModelError(src + ": missing table 'sspd_current'");
    if (!have_r1) throw ModelError(src + ": missing table 'lpf_r1_code' (8 rows `code ohm`: R1 at each gain code)");
    if (p.vco_band.empty()) throw ModelError(src + ": missing table 'vco_band_N' (at least one band)");
    try {
        p.validate();
    } catch (const ModelError& e) {
        throw ModelError(src + ": " + e.what());
    }
    return p;
}

Params read_params(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw ModelError(path + ": cannot open");
    return parse_params(f, path);
}

}  // namespace sspll::model
