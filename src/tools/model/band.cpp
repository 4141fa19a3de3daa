// The band choice shared by sspll-model openloop and sspll-model jitter (band.hpp).
#include "band.hpp"

#include "../../model/error.hpp"

#include <cmath>
#include <cstdlib>
#include <limits>

namespace sspll::tools {

using namespace sspll::model;

int default_band(const Params& p, const std::string& command) {
    int band = -1;
    double best = std::numeric_limits<double>::infinity();
    for (const auto& [b, t] : p.vco_band) {
        if (p.f_lock() < t.y.front() || p.f_lock() > t.y.back()) continue;
        const double v = t.invert(p.f_lock(), "vco_band_" + std::to_string(b));
        const double d = std::fabs(v - 0.5 * (t.x.front() + t.x.back()));
        if (d < best) { best = d; band = b; }
    }
    if (band < 0) throw ModelError(command + ": no band of the parameter file reaches 32 f_ref");
    return band;
}

int parse_band(const char* text) {
    char* end = nullptr;
    const long b = std::strtol(text, &end, 10);
    if (*end != '\0' || b < 0 || b > 15) throw ModelError("--band takes 0..15, not " + std::string(text));
    return static_cast<int>(b);
}

}  // namespace sspll::tools
