// The loop model closed around the control logic (sspll_ctrl).
//
// `Logic` is the logic's pin interface as the model sees it (the ports of rtl/sspll_ctrl.sv):
// one rising clk edge at a time, an asynchronous reset, the outputs read after the edge, and the
// 8-bit register bus. Its implementation around the Verilated RTL is src/model/vl/ (not in this
// directory's build: it needs Verilator's generated code); this file needs only the standard
// library and the model core.
//
// `ClosedLoop` steps a `Logic` on the model's clk125 edges (loop.hpp, E8):
//   (C1) at clk125 edge k the logic's input flops take what the model shows at that edge: the
//        retimed decisions (ClockEdge::dec_up / dec_dn), lockdet's ld_hi / ld_lo (loop.hpp, L3)
//        and fcount's count (K4) on cnt[9:0]; and the edge clocks the logic once;
//   (C2) after the edge, rst_n takes its scheduled level for the interval after edge k (an
//        asynchronous assertion acts at once, before the outputs are read);
//   (C3) the logic's outputs drive the model's controls from the edge's time on:
//          band   -> Controls::band
//          ss_en  -> Controls::ss_en, fll_en -> Controls::fll_en and fcp_en -> Controls::fcp_en,
//                    each forced off by pd
//          hold   -> Controls::hold
//          cnt_en -> Controls::cnt_en, cnt_clr -> Controls::cnt_clr (fcount's gate and clear)
//          sens_en -> Controls::sens_en (the sensor runs and clocks fcount, loop.hpp E12; not
//                    forced by pd: the ring sits on vdd, and the logic raises it only in BIAS)
//          kcode[2:0] -> Controls::kcode (R1 = lpf_r1_code[kcode] from the edge on, loop.hpp E13)
//        pd has no other effect: the core does not model the bias block or a stopped oscillator
//        (the logic holds ss_en, fll_en and fcp_en low and hold high whenever pd is high);
//   (C4) lock, lol and cal_fail are read and recorded with the STATUS register (address 7).
// The register bus: reg_addr[3:0] (addresses 0..15; the logic decodes 0..9: 8 KCAL, 9 KCNT).
// The model's clk125 outputs no pin delay into the logic, and the logic's outputs act with no
// clock-to-output delay (both are far below the 8 ns cycle, and the model's retime latency is
// counted in the core).
#pragma once

#include "loop.hpp"
#include "params.hpp"

#include <functional>
#include <vector>

namespace sspll::model {

struct LogicOutputs {
    int band = 8;
    bool pd = true, hold = true, fll_en = false, ss_en = false;
    bool fcp_en = false, cnt_en = false, cnt_clr = false;
    bool lock = false, lol = false, cal_fail = false;
    bool sens_en = false;  // the gain calibration's sensor enable (reset 0)
    int kcode = 3;         // the gain code k2..k0 (reset 3)
};

// The logic's inputs at one rising clk edge (C1).
struct LogicInputs {
    bool dec_up = false, dec_dn = false;
    bool ld_hi = true, ld_lo = true;  // both 1: lockdet's "no read"
    int cnt = 0;                      // cnt[9:0]
};

class Logic {
public:
    virtual ~Logic() = default;
    // rst_n low (asserted = true) or high; asserting acts at once (asynchronous).
    virtual void set_reset(bool asserted) = 0;
    // One rising clk edge with these inputs (and a bus write, if queued).
    virtual void clock(const LogicInputs& in) = 0;
    // The same with the decisions alone (ld_hi = ld_lo = 1, cnt = 0).
    void clock(bool dec_up, bool dec_dn) {
        LogicInputs in;
        in.dec_up = dec_up;
        in.dec_dn = dec_dn;
        clock(in);
    }
    virtual LogicOutputs outputs() = 0;
    // Queues a write of `data` to register `addr` (0..15), made at the next rising clk edge.
    virtual void write(int addr, int data) = 0;
    // reg_rdata at `addr` (combinational, between edges).
    virtual int read(int addr) = 0;
};

// (C3)
Controls controls_from(const LogicOutputs& o);

struct ClosedEdge {
    long k;            // clk125 edge index
    double t;          // its time (s)
    bool dec_up, dec_dn;
    bool ld_hi, ld_lo; // (C1) lockdet's pins at the edge
    int cnt;           // (C1) fcount's count at the edge
    bool cnt_static;   // (K4) the pins static at the edge (cnt the count itself)
    long ld_n;         // the reference edge whose read ld_hi / ld_lo show (-1: none)
    double ld_error;   // that read's timing error from the pump's null (s, loop.hpp L1), NaN if none
    bool rst_n;        // level after the edge (C2)
    LogicOutputs out;  // after the edge (C3, C4)
    int status;        // STATUS register after the edge
    double vctl, f_osc, phase;  // model state at the edge
};

class ClosedLoop {
public:
    // The model starts from s0 (its controls are replaced by the logic's outputs at t = 0).
    ClosedLoop(const Params& p, const InitialState& s0, Logic& logic);

    // rst_n level for the interval after clk125 edge k (C2); default: always high.
    std::function<bool(long k)> rst_n_after;
    // Called after each edge's outputs are read (for example to queue bus writes).
    std::function<void(ClosedLoop&, long k)> on_edge;

    // Runs the model until `n` more clk125 edges have been processed (a count, not a time).
    void run_edges(long n);

    Loop& loop() { return loop_; }
    Logic& logic() { return logic_; }
    const Params& params() const { return p_; }
    std::vector<ClosedEdge> edges;

private:
    Params p_;
    Logic& logic_;
    Loop loop_;
    void edge(Loop& l, const ClockEdge& e);
};

// Figures of a run from its edges.
struct RunSummary {
    long release_k = -1;     // last edge after which rst_n went from low to high
    double release_t = 0;
    long lock_k = -1;        // first edge after release_k whose outputs show lock = 1
    double lock_t = 0;
    long fail_k = -1;        // first edge after release_k with cal_fail = 1
    int lock_band = -1;      // band at lock_k
    int lock_code = -1;      // the gain code (kcode) at lock_k
    bool lost_after_lock = false;   // lock fell after lock_k
    bool lol_seen = false;          // lol = 1 at any edge after release_k
    long checks_done = 0;    // the former logic's lock checks (STATUS state 12 left for state 10)
                             // completed after lock_k; the present logic has none (0)
    double lock_us() const { return (lock_t - release_t) * 1e6; }
};
RunSummary summarize(const std::vector<ClosedEdge>& edges);

// Mean frequency error of the oscillator (f / (div_ratio f_ref) - 1) over the last `n` edges,
// from the phase advance between them.
double mean_frequency_error(const std::vector<ClosedEdge>& edges, const Params& p, long n);

}  // namespace sspll::model
