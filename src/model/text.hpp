// Tokens of the model's text files (parameter files, params.hpp; noise files, noise.hpp): the
// helpers that both readers share.
#pragma once

#include <string>
#include <vector>

namespace sspll::model::text {

// The whole of `tok` is one finite number (strtod reads it to its end); v takes it.
bool whole_double(const std::string& tok, double& v);
// `s` without leading and trailing blanks, tabs and carriage returns.
std::string trim(const std::string& s);
// The blank-separated words of `s`.
std::vector<std::string> split(const std::string& s);

}  // namespace sspll::model::text
