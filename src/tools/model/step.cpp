// sspll-model step: not built yet; it fails so that no bench reads a figure from it.
#include "model.hpp"

#include <cstdio>

namespace sspll::tools {

int cmd_step(int, char**) {
    std::fprintf(stderr, "error: sspll-model step is not built yet\n");
    return 1;
}

}  // namespace sspll::tools
