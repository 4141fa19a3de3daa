// Command line of sspll-measure, as a function so that tests can run it.
//
//   sspll-measure loop FILE [--osc P,N] [--ref NAME] [--fref HZ] [--n N]
//                           [--cycles C] [--supply V:I]... [--phase TOL_PS]
//   sspll-measure osc LOG
//   sspll-measure div FILE [--i P,N] [--q P,N] [--settle S] [--cycles C]
//   sspll-measure decisions [--clk NAME] [--up NAME] [--dn NAME] [--skip N] --count M CASE...
// The usage text in cli.cpp gives every option.
//
// Figures go to `out`, one per line, as `name = number`; nothing else is
// written to `out`. Notes on what was measured (window, edges, worst pair)
// go to `err` as lines starting with `# `, errors as `sspll-measure: error: `.
// Returns 0 on success, 1 on a measurement or input error, 2 on a usage error.
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace sspll::measure {

int run_cli(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace sspll::measure
