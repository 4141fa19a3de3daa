// The band choice shared by sspll-model openloop and sspll-model jitter (band.cpp).
#pragma once

#include "../../model/params.hpp"

#include <string>

namespace sspll::tools {

// The band whose lock point (F_B(v) = 32 f_ref) lies nearest the middle of its table's control
// range: the band a search at mid-rail ends near. Throws ModelError naming `command` when no band
// of the parameter file reaches 32 f_ref.
int default_band(const sspll::model::Params& p, const std::string& command);

// The value of --band: an integer 0..15; anything else throws ModelError.
int parse_band(const char* text);

}  // namespace sspll::tools
