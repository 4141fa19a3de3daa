// Counting of the helper detector's retimed decisions (dec_up, dec_dn) at each clock edge of
// the logic's clock (clk125), as the band search counts them.
//
// A decision is read at each falling edge of the clock (its mid-level crossing): retime's output
// flops change only just after the rising edges, so the falling edge lies half a cycle from any
// change. At that instant each output is read as 0 or 1 against the clock's own swing (below 30 %
// of it: 0; above 70 %: 1); a level in between is an error, not a guess. With the right sign given
// (up: dec_up is the right answer, dn: dec_dn), a sample is
//   right  the right output is 1 and the other 0,
//   wrong  the other output is 1 (whatever the right one shows; both 1 is counted wrong),
//   none   both are 0 (no decision: the edges were closer than the detector resolves).
// share_pct = 100 * right / (right + wrong).
//
// The first `skip` falling clock edges are dropped, the next `count` are counted. Errors (thrown
// as MeasureError): a clock that does not switch (swing under 0.3 V), fewer than skip + count
// falling edges, an output between the thresholds at a sample, no right or wrong sample at all,
// and the reader's own errors (missing file or column, garbled row).
#pragma once

#include "waveform.hpp"

#include <cstddef>
#include <string>
#include <vector>

namespace sspll::measure {

enum class Sign { Up, Dn };

struct DecisionOptions {
    std::string clk = "v(clk125)";
    std::string up = "v(dec_up)";
    std::string dn = "v(dec_dn)";
    int skip = 0;
    int count = 0;  // must be set (> 0)
};

struct DecisionCount {
    int right = 0;
    int wrong = 0;
    int none = 0;
    double share_pct = 0.0;
    double t_first = 0.0;  // time of the first and last counted sample, s
    double t_last = 0.0;
};

DecisionCount count_decisions(const Waveform& w, Sign right, const DecisionOptions& opt);

struct DecisionCase {
    std::string name;
    Sign right = Sign::Up;
    DecisionCount count;
};

// Index of the case with the smallest share (the first of equal ones); throws on an empty list.
std::size_t smallest_share(const std::vector<DecisionCase>& cases);

}  // namespace sspll::measure
