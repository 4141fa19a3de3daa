// sspll-model cold: not built yet; it fails so that no bench reads a figure from it.
#include "model.hpp"

#include <cstdio>

namespace sspll::tools {

int cmd_cold(int, char**) {
    std::fprintf(stderr, "error: sspll-model cold is not built yet\n");
    return 1;
}

}  // namespace sspll::tools
