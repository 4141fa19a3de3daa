// Parameters of the event-driven loop model, one set per corner, and their text
// format.
//
// File format (one entry a line; `#` starts a comment; blank lines are skipped):
//   name = value                 a scalar, SI units (s, Hz, V, A, ohm, F)
//   table NAME                   a table: then lines of two numbers "x y",
//     x y                          strictly increasing x, at least two points,
//   end                          closed by `end`
// Tables: `sspd_current` (timing error in s -> mean pump current in A), one
// `vco_band_N` per band N = 0..15 (vctl in V -> oscillator frequency in Hz), at
// least one band, and `lpf_r1_code` (required: 8 rows `code ohm`, the codes 0..7 each once in
// order, each the C1 branch's series resistance, lpf's R1 plus ktrim's segments, at that gain
// code; loop.hpp, E13). The former scalar `lpf_r1` is rejected with a message (a file that still
// has it is stale: its R1 would not follow the gain code). Every scalar below is required but those marked optional (pump_v_high,
// pump_v_knee, the wake's fb_* and chain_* entries, pfd_ref_release, the fcount_* entries), which
// keep their defaults when absent, and pfd_release_delay, required only with pfd_ref_release = 1; the ld_* entries are required (their values in ps, as their
// names say; every other value in SI units); an unknown name, a repeated
// name, a value that is not a whole number, a table that is not closed or not
// increasing, or a missing entry throws ModelError naming the file and line.
#pragma once

#include "table.hpp"

#include <array>
#include <istream>
#include <map>
#include <string>

namespace sspll::model {

struct Params {
    // Reference
    double f_ref = 0;            // f_ref: reference frequency (Hz), 500 MHz

    // Oscillator: frequency against vctl, one table per band (vco_band_N)
    std::map<int, Table> vco_band;

    // Sub-sampling detector (sspd with the pulser)
    Table sspd_current;          // mean pump current (A) against the timing error (s)
    double sspd_lock_timing = 0; // ref edge to the oscillator's rising crossing at lock (s)
    double sspd_t_sample = 0;    // ref edge to the sampling instant, the end of tracking (s)
    double sspd_td = 0;          // sampling instant to the start of the pump pulse (s)
    double sspd_tp = 0;          // pump pulse width Tp (s)

    // Loop filter (lpf + ktrim): R1 in series with C1, C2 across. R1 is the C1 branch's series
    // resistance at the gain code in use (loop.hpp, E13): lpf_r1_code[code], code 0..7 (the
    // logic's kcode; 3 at reset).
    std::array<double, 8> lpf_r1_code{};  // ohm, by code (table lpf_r1_code)
    double lpf_c1 = 0, lpf_c2 = 0;

    // The gain calibration's sensor (ksens, loop.hpp E12): required.
    double ksens_f = 0;          // the ring's frequency at fcount's clk pin while sens_en = 1 (Hz)

    // Helper divider chain: oscillator cycles per fb cycle (div2 x hdiv4 x tspc4 = 32)
    int div_ratio = 0;
    double div_delay = 0;        // oscillator rising crossing to the fb rising edge (s)

    // pfd: ref and fb each divided by pfd_div (4) inside the block
    int pfd_div = 0;
    int pfd_first_edge = 0;      // input rising edges after en rises up to the first divided edge (1..pfd_div)
    double pfd_delay = 0;        // input pin edge to the output's rise (both sides alike) (s)
    double pfd_reset_delay = 0;  // later output's rise to RESET_B fall (s)
    double pfd_min_pulse = 0;    // width of both outputs at zero phase difference (s)

    // fllcp: dead-zone pump and the hold divider
    double fllcp_i_up = 0;       // source current while up alone is high (A)
    double fllcp_i_dn = 0;       // sink current while dn alone is high (A)
    double fllcp_dead_zone = 0;  // net-advance width below which no charge flows (s)
    double hold_v_mid = 0;       // hold: mid-rail voltage (V)
    double hold_r = 0;           // hold: resistance of the divider seen from vctl (ohm)

    // refdiv4: clk125 from the reference
    int refdiv_phase = 0;        // clk125 rises after reference edges n with n % 4 == refdiv_phase
    double refdiv_delay = 0;     // that reference edge to clk125's rising edge (s)

    // retime (retime.spice, Semantics): each comparison is captured capture_delay after its later
    // pfd output rose (136 ps typ); sync 1 reads the captures at clk125 edge k if they were set
    // retime_setup before it (not given in retime.spice: a parameter), sync 2 at edge k+1, and the
    // dec outputs change retime_clk_to_q after edge k+1 (167 ps typ into 34 fF and a logic flop).
    // So the logic's flops read at edge k+2 the comparison captured before edge k: 1 to 2 clk125
    // cycles after the comparison to the output, as retime.spice states.
    double retime_capture_delay = 0; // later pfd output's rise to the capture flops' new state (s)
    double retime_resolution = 0;    // edge separations below this give no decision (s)
    double retime_setup = 0;         // a capture within this time before a clk125 edge is read at the next one (s)
    double retime_clk_to_q = 0;      // clk125 edge to the dec outputs' change (s)

    // Pumps' compliance (loop.hpp, P1): optional entries, defaults below. Both pumps (sspd's and
    // fllcp) sit on vdd, so neither drives vctl above pump_v_high or below 0 V; each pump's current
    // falls linearly to zero over the last pump_v_knee before its rail.
    double pump_v_high = 1.2;        // the pumps' upper rail, vdd (V)
    double pump_v_knee = 0.1;        // compliance knee: width of the fall to zero at each rail (V)

    // The helper's wake (loop.hpp, E10): optional entries, defaults below. At each rise of fll_en
    // the divider chain (hdiv4, cml2cmos, tspc4 and fcount's TSPC; div2 runs on) starts after a
    // delay, in a start state; both may be fixed or drawn afresh at each wake from one seeded
    // generator (std::mt19937_64 seeded with fb_restart_seed, never from the time).
    int fb_restart_random = 0;       // 1: the chain's start state drawn at each wake (E10b);
                                     // 0: set by chain_set and the chain_* states below
    int fb_restart_seed = 1;         // seed of the generator (both draws), >= 0
    int chain_set = 0;               // with fb_restart_random = 0: 1: each wake starts the chain in
                                     // the states below; 0: the chain keeps the grid of its edges
                                     // from t = 0 (fb at the multiples of div_ratio, the 1 GHz at
                                     // the multiples of div_ratio / 2), the model's former default
    int chain_hdiv4_state = 0;       // hdiv4's start state h, 0..3 (E10b)
    int chain_tspc4_state = 0;       // the two tspc2 of tspc4: a + 2 b, 0..3 (E10b)
    int chain_fcount_state = 0;      // fcount's TSPC, 0..1 (E10b)
    int fb_start_random = 0;         // 1: the start delay drawn at each wake, uniform over
                                     // [fb_start_delay_lo, fb_start_delay_hi] (E10a); 0: fixed
    double fb_start_delay = 0;       // fixed start delay: fll_en's rise to the chain's start (s)
    double fb_start_delay_lo = 0;    // range of the drawn start delay (s)
    double fb_start_delay_hi = 0;

    // pfd (loop.hpp, E5). pfd_ref_release (optional): 1 (default), the rule of circuits/pfd.spice
    // ("First comparison"): the ref-side divider counts only the reference edges later than fb's
    // first rising edge after fll_en's rise plus pfd_release_delay; the first comparison is fb's
    // pfd_first_edge-th edge (the circuit: 3) against the 2nd counted reference edge, then every
    // pfd_div-th on both sides; 0: both dividers leave reset together at fll_en's rise (the former
    // pfd). pfd_release_delay (t_rel, s) is required with pfd_ref_release = 1 (the pfd's header:
    // 1.50 / 1.71 / 1.36 ns at typ / slow / fast) and ignored with 0.
    int pfd_ref_release = 1;
    double pfd_release_delay = 0;

    // fcount (loop.hpp, E11): optional entries, defaults below (fcount's header).
    int fcount_sync_edges = 2;       // 1 GHz rising edges of the synchroniser of cnt_en (flops)
    double fcount_settle = 6e-9;     // cnt_en's fall at the pins to c9..c0 static (s): the header
                                     // states its outputs static at most 6 ns after en falls
    double fcount_delay = 0;         // the oscillator's crossing to the 1 GHz rising edge (s)

    // lockdet (loop.hpp, L1-L3): required entries. The windows are in ps (as their names say),
    // relative to the pump's null (the rising zero crossing of sspd_current nearest 0), in the
    // sampler table's timing convention; each is [lo, hi], taken modulo the carrier period.
    double ld_win_lo_ps = 0, ld_win_hi_ps = 0;    // the window around the lock crossing
    double ld_win2_lo_ps = 0, ld_win2_hi_ps = 0;  // the window near the opposite crossing
    int ld_latency = 0;              // the read of reference edge n shows at the clk125 edge that
                                     // follows reference edge n + ld_latency

    // Derived
    double t_ref() const { return 1.0 / f_ref; }
    double f_lock() const { return div_ratio * f_ref; }  // 32 f_ref: the carrier at lock
    const Table& band(int b) const;                      // throws for an absent band
    double r1(int code) const;                           // lpf_r1_code[code]; throws unless code is 0..7

    // Throws ModelError for a value the model cannot run (non-positive times,
    // elements or currents where they must be positive, a pulse that does not end
    // before the next reference edge, ...).
    void validate() const;
};

Params parse_params(std::istream& in, const std::string& source_name);
Params read_params(const std::string& path);

}  // namespace sspll::model
