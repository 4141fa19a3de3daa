#include "osc.hpp"

#include "error.hpp"
#include "numparse.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>

namespace sspll::measure {

namespace {

// Value of `key=<number>` in token `tok`; throws if the token is anything else.
double field(const std::string& tok, const std::string& key, const std::string& where) {
    const std::string prefix = key + "=";
    double v = 0.0;
    if (tok.compare(0, prefix.size(), prefix) != 0 || !parse_double(tok.substr(prefix.size()), v) ||
        !std::isfinite(v))
        throw MeasureError(where + ": garbled oscpt line: expected " + key + "=<number>, found '" +
                           tok + "'");
    return v;
}

}  // namespace

std::string osc_band_tag(long code) {
    if (code < 0) throw MeasureError("band code " + std::to_string(code) + " is negative");
    std::string d = std::to_string(code);
    if (d.size() < 2) d = "0" + d;
    return "b" + d;
}

std::vector<OscPoint> parse_osc_log(std::istream& in, const std::string& origin) {
    std::vector<OscPoint> pts;
    std::string line;
    long lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        std::istringstream is(line);
        std::vector<std::string> tok;
        std::string s;
        while (is >> s) tok.push_back(s);
        if (tok.empty() || tok[0].compare(0, 5, "oscpt") != 0) continue;
        const std::string where = origin + ":" + std::to_string(lineno);
        if (tok[0] != "oscpt" || tok.size() != 5)
            throw MeasureError(where + ": garbled oscpt line (expected `oscpt code=<n> vctl=<V> "
                               "f=<Hz> amp=<V>`): " + line);
        OscPoint p;
        long code = 0;
        if (tok[1].compare(0, 5, "code=") != 0 || !parse_long(tok[1].substr(5), code) || code < 0)
            throw MeasureError(where + ": garbled oscpt line: expected code=<integer>, found '" +
                               tok[1] + "'");
        p.code = code;
        p.vctl = field(tok[2], "vctl", where);
        p.f = field(tok[3], "f", where);
        p.amp = field(tok[4], "amp", where);
        if (!(p.f > 0.0)) throw MeasureError(where + ": oscpt frequency must be positive: " + line);
        if (p.amp < 0.0) throw MeasureError(where + ": oscpt amplitude is negative: " + line);
        pts.push_back(p);
    }
    return pts;
}

std::vector<OscPoint> read_osc_log(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError("cannot open log file '" + path + "'");
    return parse_osc_log(in, path);
}

OscResult measure_osc(const std::vector<OscPoint>& points, double target, double vctl_centre) {
    std::map<long, std::vector<OscPoint>> bands;
    for (const OscPoint& p : points) bands[p.code].push_back(p);
    OscResult r;
    r.codes = static_cast<int>(bands.size());
    if (bands.size() < 16)
        throw MeasureError("oscillator table has " + std::to_string(bands.size()) +
                           " codes, at least 16 are needed");
    const long cmin = bands.begin()->first;
    const long cmax = bands.rbegin()->first;
    if (cmax - cmin + 1 != static_cast<long>(bands.size()))
        throw MeasureError("oscillator codes " + std::to_string(cmin) + ".." + std::to_string(cmax) +
                           " are not consecutive (a code is missing)");

    r.f_low = std::numeric_limits<double>::infinity();
    r.f_high = -std::numeric_limits<double>::infinity();
    r.amp_min = std::numeric_limits<double>::infinity();
    std::map<long, std::pair<double, double>> span;  // code -> (fmin, fmax)
    for (auto& [code, pts] : bands) {
        if (pts.size() < 2)
            throw MeasureError("oscillator code " + std::to_string(code) + " has " +
                               std::to_string(pts.size()) + " point, at least 2 are needed");
        std::sort(pts.begin(), pts.end(),
                  [](const OscPoint& a, const OscPoint& b) { return a.vctl < b.vctl; });
        double fmin = pts.front().f, fmax = pts.front().f;
        for (std::size_t k = 0; k < pts.size(); ++k) {
            if (k > 0 && pts[k].vctl == pts[k - 1].vctl)
                throw MeasureError("oscillator code " + std::to_string(code) +
                                   " has two points at vctl = " + std::to_string(pts[k].vctl));
            fmin = std::min(fmin, pts[k].f);
            fmax = std::max(fmax, pts[k].f);
            r.amp_min = std::min(r.amp_min, pts[k].amp);
        }
        span[code] = {fmin, fmax};
        r.f_low = std::min(r.f_low, fmin);
        r.f_high = std::max(r.f_high, fmax);
    }

    r.overlap = std::numeric_limits<double>::infinity();
    for (long k = cmin; k < cmax; ++k) {
        const auto& a = span[k];
        const auto& b = span[k + 1];
        const double ov = std::min(a.second, b.second) - std::max(a.first, b.first);
        if (ov < r.overlap) {
            r.overlap = ov;
            r.overlap_code = k;
        }
    }

    // 16 GHz crossings: every segment between neighbouring points (in vctl)
    // whose ends lie on either side of the target, or whose right end is on it.
    // Each band keeps its crossing nearest to vctl_centre (strict: on a tie the
    // lower vctl, visited first, stays); of those, the nearest over all bands is
    // the chosen one (strict again: on a tie the lower code stays).
    double best = std::numeric_limits<double>::infinity();
    for (const auto& [code, pts] : bands) {
        bool band_found = false;
        double band_best = std::numeric_limits<double>::infinity();
        OscCrossing c;
        c.code = code;
        for (std::size_t k = 0; k + 1 < pts.size(); ++k) {
            const double a = pts[k].f - target;
            const double b = pts[k + 1].f - target;
            const bool crosses = (a < 0.0 && b >= 0.0) || (a > 0.0 && b <= 0.0) ||
                                 (a == 0.0 && k == 0 && b != 0.0);
            if (!crosses) continue;
            const double slope = (pts[k + 1].f - pts[k].f) / (pts[k + 1].vctl - pts[k].vctl);
            const double v = pts[k].vctl - a / slope;
            const double dist = std::fabs(v - vctl_centre);
            if (dist < band_best) {
                band_best = dist;
                band_found = true;
                c.vctl = v;
                c.kvco = slope;
            }
        }
        if (!band_found) continue;
        r.crossings.push_back(c);
        if (band_best < best) {
            best = band_best;
            r.band16 = c.code;
            r.vctl16 = c.vctl;
            r.kvco = c.kvco;
        }
    }
    // No crossing: band16 stays -1 and crossings empty (osc.hpp says why that is no error).
    return r;
}

}  // namespace sspll::measure
