// Error type of the loop model: a parameter file that is missing an entry or
// holds a garbled one, or a parameter set that the model cannot run, throws
// ModelError with a message naming the file, line and entry.
#pragma once

#include <stdexcept>
#include <string>

namespace sspll::model {

class ModelError : public std::runtime_error {
public:
    explicit ModelError(const std::string& what) : std::runtime_error(what) {}
};

}  // namespace sspll::model
