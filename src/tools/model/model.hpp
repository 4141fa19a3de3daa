// Subcommands of sspll-model (src/tools/sspll_model.cpp), one file each in this folder.
// Each takes the arguments after its name, prints `name = value` figure lines on stdout and
// returns the exit status; it throws std::exception for a file or run that fails.
#pragma once

namespace sspll::tools {

int cmd_cold(int argc, char** argv);      // cold.cpp
int cmd_openloop(int argc, char** argv);  // openloop.cpp
int cmd_jitter(int argc, char** argv);    // jitter.cpp
int cmd_step(int argc, char** argv);      // step.cpp
int cmd_calcode(int argc, char** argv);   // calcode.cpp

}  // namespace sspll::tools
