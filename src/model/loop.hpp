// Event-driven core of the loop model: oscillator, sub-sampling detector and its
// pump, loop filter, and the helper (divider chain, pfd, fllcp with hold,
// retime), stepped from event to event. Between events every current into vctl
// is constant, so the filter is advanced by its closed form (filter.hpp, F3-F6)
// and the oscillator's phase by the exact integral of its frequency along that
// trajectory:
//
//   (O1)  f(t) = F_b(v(t)) + df         F_b: band b's table, piecewise linear in vctl; df the
//                                       sum of the band-table steps made (E9), 0 without one
//   (O2)  phi(t1) = phi(t0) + int_{t0}^{t1} f dt   (phi in cycles; a rising crossing at each integer)
//         On a stretch where v stays on one table segment k (F_b = a_k + s_k v):
//         int f dt = a_k (t1 - t0) + s_k (V(t1) - V(t0)), V the integral of v (F8). The interval
//         is cut where v crosses a breakpoint (bisection on the segment index over 16 sub-steps;
//         a double crossing inside one sub-step is not seen).
//
// Events and what each does:
//   (E1) reference edge n at t_n = t_ref0 + n T_ref: arms the sampler (ss_en), counts for the pfd's
//        ref divider (fll_en), schedules clk125 (n % 4 == refdiv_phase) at t_n + refdiv_delay.
//   (E2) the oscillator's next rising crossing after t_n, at t_c (phi reaches the next integer):
//        (S1) dt = t_c - t_n;  e = dt - t_lock, wrapped into [-T/2, T/2), T = 1/f(t_c)
//        (S2) I_mean = table(e);  the pump delivers I_mean T_ref as the current
//             I_p = I_mean T_ref / T_p over [t_n + t_sample + t_d, t_n + t_sample + t_d + T_p].
//   (E3) pump pulse start and end: the current into vctl changes.
//   (E4) helper fb edge: phi reaches a multiple of div_ratio (32), or that multiple plus the
//        offset that (E10) draws at a wake; fb rises div_delay later.
//   (E5) pfd: each input divided by pfd_div (the pfd_first_edge-th edge after fll_en rose, then
//        every pfd_div-th); an output rises pfd_delay after its divided edge unless the detector
//        is blind; when both are high (the later rise at t_l) both fall at t_l + min_pulse and
//        edges before t_l + min_pulse + reset_delay are lost (RESET_B is low from t_l +
//        reset_delay until a reset delay after the outputs fell).
//   (E6) fllcp: up alone high -> source i_up from dead_zone after up rose until dn rises or the
//        reset; dn alone likewise sinks i_dn; off with hold or fll_en low. hold ties vctl to
//        hold_v_mid through hold_r (F6).
//   (E7) retime: each pfd output rise samples the other output (capture_delay later): the first
//        edge of a comparison clears the other side's capture, the later edge sets its own
//        capture if the edges were more than the resolution apart (else 0).
//   (E8) clk125 edge k: the logic reads dec (what sync 2 held since edge k-1); sync 2 takes the
//        combine of sync 1 (ua = sa & !sb, ub = sb & !sa); sync 1 takes the captures as they
//        stood at t_k - retime_setup. The dec outputs change retime_clk_to_q after edge k.
//        The callback on_clk125 runs here and may change the controls.
//   (E9) band-table step (step_bands_at): from its time on every band's table reads
//        F_b(v) + df_total, the sum of the steps made so far, in (O1) and (O2) alike (a = a_k + df).
//        It stands for a drift of the oscillator (for instance with temperature) that the loop
//        must follow or lose lock over.
//   (E10) wake of the helper's divider chain (fll_en rises at t_w): with fb_restart_random = 1,
//        fb's next edge moves to the oscillator's phase m + 2k (m the multiple of div_ratio that
//        was next, k = u mod (div_ratio / 2), u from a 64-bit linear congruential sequence seeded
//        with fb_restart_seed: u <- 6364136223846793005 u + 1442695040888963407, its top 32 bits),
//        then every div_ratio cycles from there, as hdiv4 and tspc4 restarting in state k would
//        place them; and fb edges before t_w + fb_start_delay do not reach the pfd's divider (the
//        late first edges of hdiv4). Both off by default (the chain keeps the phase it had at t = 0).
//
// Pumps' compliance at the rails (P1): sspd's pump and fllcp both sit on vdd, so neither can
// drive vctl above vdd (pump_v_high) or below 0 V. Each current into vctl that sources (the
// sampler's pulse when positive, fllcp's i_up) is scaled by
//   (P1)  c_up = clamp((pump_v_high - v) / pump_v_knee, 0, 1),
// and each that sinks (the pulse when negative, fllcp's i_dn) by c_dn = clamp(v / pump_v_knee, 0, 1),
// with v the vctl at the start of the interval between two events (the scale is held over the
// interval, as every current is, so the filter's closed form stands). Events come at least every
// reference edge (2 ns), so vctl can pass a rail only by what one interval's current moves it
// (a few mV once the scale has fallen). The hold divider and the external current are not scaled.
//
// Taken as the parameters give them, and left out:
//   - the detector's table is one curve (the transistor curve moves with vctl: about 3 ps of lock
//     timing over the control range, sspd.spice); its ripple, kick-back and en = 0 leakage, and the
//     pump's dependence on vctl, are not modelled; the phase is read at the rising crossing, which
//     is sspd_t_sample - sspd_lock_timing (about 110 ps) before the end of tracking;
//   - the helper's divider chain starts with fb's edges at the multiples of div_ratio of the
//     oscillator's phase counted from t = 0, and keeps them over every wake unless (E10) is on
//     (hdiv4's and tspc4's states are otherwise not modelled); the pfd's dividers count from
//     fll_en's rise (pfd_first_edge); which reference edge clk125 follows is refdiv_phase;
//   - fllcp's dead zone is a hard switch (the 4 fC that a pulse just past the edge dumps is not
//     modelled); its currents do not depend on vctl but through (P1); hold acts at once;
//   - retime's setup time is a hard boundary (no metastability); pd is not modelled.
#pragma once

#include "filter.hpp"
#include "params.hpp"

#include <deque>
#include <utility>
#include <functional>
#include <vector>

namespace sspll::model {

struct Controls {
    int band = 0;
    bool ss_en = false;
    bool fll_en = false;
    bool hold = false;
};

struct InitialState {
    FilterState filter;   // vctl and the node m at t = 0
    double phase = 0;     // oscillator phase at t = 0, cycles
    double t_ref0 = 0;    // first reference edge (>= 0)
    Controls controls;
};

struct SampleRecord {
    long n;           // reference edge index
    double t_ref;     // t_n
    double dt;        // (S1) t_c - t_n
    double error;     // (S1) wrapped timing error
    double i_mean;    // (S2)
};

struct ClockEdge {
    long k;           // clk125 edge index
    double t;
    bool dec_up;      // what the logic reads at this edge
    bool dec_dn;
    double vctl;      // at t
    double f_osc;     // at t
};

struct Comparison {
    double t;         // the later pfd output's rise
    double sep;       // ref-side rise minus fb-side rise: < 0 when ref came first
};

class Loop {
public:
    Loop(const Params& p, const InitialState& s0);

    // Processes every event up to t_end and advances the state to t_end.
    void run_until(double t_end);

    std::function<void(Loop&, const ClockEdge&)> on_clk125;

    Controls& controls() { return ctl_; }   // changes act from the present time
    void set_external_current(double i) { i_ext_ = i; }
    // (E9) from time t (>= the present time) on, every band's frequency is df higher than before
    // (steps add up).
    void step_bands_at(double t, double df);
    double band_offset() const { return df_total_; }

    double time() const { return t_; }
    FilterState filter() const { return fs_; }
    double phase() const { return phase_; }
    double frequency() const;               // (O1) at the present state

    std::vector<SampleRecord> samples;
    std::vector<ClockEdge> clock_edges;
    std::vector<Comparison> comparisons;

private:
    struct Piece {
        double t0, t1, a, s;
    };

    const Params p_;  // a copy: the loop does not depend on the caller's object
    FilterElements fe_;
    double t_ = 0;
    FilterState fs_;
    double phase_ = 0;
    Controls ctl_, applied_;
    double i_ext_ = 0;
    // (E10)
    unsigned long long lcg_ = 1;
    double t_wake_ = -1;
    // (E9)
    double df_total_ = 0;
    std::deque<std::pair<double, double>> band_steps_;  // (time, df), in time order

    // (E1)
    long n_ref_ = 0;
    double t_next_ref_ = 0;
    // (E2), (E3)
    bool sampler_armed_ = false;
    double sample_target_ = 0;
    long sample_n_ = 0;
    double sample_tn_ = 0;
    double pulse_start_, pulse_end_, pulse_i_ = 0;
    bool pulse_on_ = false;
    // (E4)
    double fb_target_ = 0;
    std::deque<double> fb_edges_;
    // (E5)
    long ref_count_ = 0, fb_count_ = 0;
    std::deque<double> up_rise_, dn_rise_;
    bool up_ = false, dn_ = false;
    double t_up_ = 0, t_dn_ = 0;
    double reset_at_, blind_until_ = -1;
    // (E6)
    double src_on_at_, snk_on_at_;
    bool src_on_ = false, snk_on_ = false;
    // (E7)
    struct Capture {
        double t;
        int which;  // 0: ca, 1: cb
        bool value;
    };
    std::deque<Capture> capture_pending_;
    struct CaptureState {
        double t;
        bool ca, cb;
    };
    std::deque<CaptureState> capture_hist_;
    // (E8)
    std::deque<double> clk_pending_;
    long k_clk_ = 0;
    bool sa_ = false, sb_ = false, oa_ = false, ob_ = false;

    double current() const;  // (P1) included
    bool hold_active() const { return ctl_.hold; }
    void apply_controls();
    double next_event_time() const;
    bool advance(double h, double target);
    void build_pieces(const Trajectory& tv, double t0, double t1, int k0, int k1, std::vector<Piece>& out) const;
    void handle_events_at(double t);
    void pfd_rise(bool ref_side, double t);
    void pfd_div_edge(bool ref_side, double t);
    void clk_edge(double t);
    bool capture_at(double t, bool& ca, bool& cb) const;
};

}  // namespace sspll::model
