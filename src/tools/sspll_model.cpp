// sspll-model: the loop model's command line. One subcommand a figure group; each lives in
// src/tools/model/ (model.hpp lists them):
//   sspll-model cold PARAMS [options]      cold start around the Verilated logic: lock_us
//   sspll-model openloop PARAMS [options]  open-loop gain: bw_mhz, pm_deg
//   sspll-model jitter PARAMS NOISE [options]  integrated jitter and each source's share
//   sspll-model step PARAMS [options]      phase step from a preset: the error at each reference edge
//   sspll-model calcode PARAMS [--fref F]  the gain calibration in BIAS: ksens_count, gain_code
// openloop, jitter and step take --code C (the gain code 0..7: R1 = lpf_r1_code[C]); without it,
// the code the logic picks at the file's f_ref (the run of calcode).
// Output: `name = value` lines for figures, `# ...` lines for context. Exit status 0 only when the
// figures were made; a missing or garbled file, an unknown option or a failed run exits non-zero.
#include "model/model.hpp"

#include <cstdio>
#include <cstring>
#include <exception>
#include <string>

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fprintf(stderr, "usage: sspll-model cold|openloop|jitter|step|calcode ARGS (see src/tools/sspll_model.cpp)\n");
        return 2;
    }
    const std::string cmd = argv[1];
    try {
        int rc;
        if (cmd == "cold") rc = sspll::tools::cmd_cold(argc - 2, argv + 2);
        else if (cmd == "openloop") rc = sspll::tools::cmd_openloop(argc - 2, argv + 2);
        else if (cmd == "jitter") rc = sspll::tools::cmd_jitter(argc - 2, argv + 2);
        else if (cmd == "step") rc = sspll::tools::cmd_step(argc - 2, argv + 2);
        else if (cmd == "calcode") rc = sspll::tools::cmd_calcode(argc - 2, argv + 2);
        else {
            std::fprintf(stderr, "error: unknown subcommand %s\n", cmd.c_str());
            return 2;
        }
        if (std::fflush(stdout) != 0) return 1;
        return rc;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "error: %s\n", e.what());
        return 1;
    }
}
