// sspll-model jitter: not built yet; it fails so that no bench reads a figure from it.
#include "model.hpp"

#include <cstdio>

namespace sspll::tools {

int cmd_jitter(int, char**) {
    std::fprintf(stderr, "error: sspll-model jitter is not built yet\n");
    return 1;
}

}  // namespace sspll::tools
