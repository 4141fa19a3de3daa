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
//   (E1) reference edge n at t_n: arms the sampler (ss_en), counts for the pfd's ref divider
//        (fll_en), schedules clk125 (n % 4 == refdiv_phase) at t_n + refdiv_delay. Edges are where
//        the reference's phase theta reaches an integer:
//        (R1) theta(t_{n+1}) - theta(t_n) = int_{t_n}^{t_{n+1}} f_r dt = 1, f_r = f_ref, or with a
//             reference ramp (ramp_reference) f_r piecewise linear in t: held at its value before
//             the ramp's start t0, linear from f_r(t0) to f1 at t1, f1 after; on a stretch
//             f_r = f_a + s (t - a) the edge solves f_a x + s x^2 / 2 = left, x = t - a.
//   (E2) the oscillator's next rising crossing after t_n, at t_c (phi reaches the next integer):
//        (S1) dt = t_c - t_n;  e = dt - t_lock, wrapped into [-T/2, T/2), T = 1/f(t_c)
//        (S2) I_mean = table(e);  the pump delivers I_mean T_ref as the current
//             I_p = I_mean T_ref / T_p over [t_n + t_sample + t_d, t_n + t_sample + t_d + T_p]
//             (T_ref = t_{n+1} - t_n, the present reference period).
//        lockdet's read of edge n (only with ss_en = 1, from the same e):
//        (L1) e_l = e - e_0, wrapped into [-T/2, T/2); e_0 the pump's null, the rising zero
//             crossing of the sspd_current table nearest e = 0 (0 if the table has none)
//        (L2) in(lo, hi) = ((e_l - lo) mod T) <= hi - lo, the mod into [0, T) (a window taken
//             modulo the carrier period); in-window (ld_hi = ld_lo = 0) if in(ld_win_lo_ps,
//             ld_win_hi_ps) or in(ld_win2_lo_ps, ld_win2_hi_ps); else ld_hi = 1 if
//             sin(2 pi e_l / T) > 0 (0 < e_l < T/2: the high side of the lock window), ld_lo = 1
//             otherwise.
//   (E3) pump pulse start and end: the current into vctl changes.
//   (E4) helper fb edge: phi reaches the next fb phase of the running chain (E10c); fb rises
//        div_delay later.
//   (E5) pfd: each input divided by pfd_div. With pfd_ref_release = 0 both dividers leave reset
//        at fll_en's rise, each divided edge the pfd_first_edge-th input edge after it, then every
//        pfd_div-th. With pfd_ref_release = 1 (default; circuits/pfd.spice, "First comparison"):
//        t_f = fb's first rising edge at the pfd's fb pin after fll_en rose (the chain's first fb
//        edge, E4, div_delay included); the ref-side divider counts the reference edges at t_n >
//        t_f + pfd_release_delay (t_rel, from the parameter file); the first comparison pairs
//        fb's pfd_first_edge-th edge after fll_en's rise (the circuit: the 3rd) with the 2nd
//        counted reference edge, and every later one comes pfd_div edges on, on both sides. (With
//        ref and fb at 500 MHz the pair lies at ref - fb in (t_rel - 2 ns, t_rel].) An output rises pfd_delay
//        after its divided edge unless the detector is blind; when both are high (the later rise
//        at t_l) both fall at t_l + min_pulse and edges before t_l + min_pulse + reset_delay are
//        lost (RESET_B is low from t_l + reset_delay until a reset delay after the outputs fell).
//   (E6) fllcp: up alone high -> source i_up from dead_zone after up rose until dn rises or the
//        reset; dn alone likewise sinks i_dn; it pumps only with fcp_en = 1, fll_en = 1 (its pfd
//        runs) and hold = 0. hold ties vctl to hold_v_mid through hold_r (F6).
//   (E7) retime: each pfd output rise samples the other output (capture_delay later): the first
//        edge of a comparison clears the other side's capture, the later edge sets its own
//        capture if the edges were more than the resolution apart (else 0).
//   (E8) clk125 edge k: the logic reads dec (what sync 2 held since edge k-1); sync 2 takes the
//        combine of sync 1 (ua = sa & !sb, ub = sb & !sa); sync 1 takes the captures as they
//        stood at t_k - retime_setup. The dec outputs change retime_clk_to_q after edge k.
//        (L3) ld_hi, ld_lo at the clk125 edge that follows reference edge n: the OR over the
//             reads (L2) of the four reference edges n - ld_latency - 3 .. n - ld_latency (the
//             lock detector's read of one clk125 cycle: in-window only when all four were;
//             ld_hi = 1 if any read high, ld_lo = 1 if any read low); both 1 if any of the four
//             has no read (ss_en was 0, or the read is not made yet) or if ss_en = 0 at the edge.
//             ld_n, ld_error name the last of the four.
//        (K4) cnt: fcount's count (E11) at the pins: the count itself once static (from
//             fcount_settle after cnt_en's fall at the pins, fcount's stated 6 ns, or after the
//             last counted edge if that came later; at once after cnt_clr); while the gate is
//             open or not yet static the pins show the count with every bit inverted (an
//             unsettled read that the model makes wrong on purpose: the logic must not take it).
//        The callback on_clk125 runs here and may change the controls.
//   (E9) band-table step (step_bands_at): from its time on every band's table reads
//        F_b(v) + df_total, the sum of the steps made so far, in (O1) and (O2) alike (a = a_k + df).
//        It stands for a drift of the oscillator (for instance with temperature) that the loop
//        must follow or lose lock over.
//   (E10) wake of the helper's divider chain, at each rise of fll_en (at t_w); one generator
//        g = std::mt19937_64(fb_restart_seed), seeded once when the Loop is made, never from the
//        time; per wake, in this order:
//        (E10a) the start delay D: fb_start_delay, or with fb_start_random = 1
//               D = lo + (hi - lo) u, u = (g() >> 11) 2^-53 in [0, 1) (lo, hi = fb_start_delay_lo,
//               fb_start_delay_hi); the chain starts at t_s = t_w + D (hdiv4's bias up).
//        (E10b) the start state: hdiv4's h in 0..3, tspc4's two tspc2 states a, b (tspc4_state =
//               a + 2 b) and fcount's TSPC state c; with fb_restart_random = 1 drawn as
//               h = g() mod 4, tspc4_state = g() mod 4, c = g() mod 2; else the chain_* entries.
//        (E10c) the chain's edges from t_s, with phi_s = phi(t_s), Q = div_ratio / 4 (8: div2 x
//               hdiv4) oscillator cycles a cycle of fbhf (cml2cmos's 2 GHz output):
//               fbhf rises at phi = G + 2 h + Q (j - 1), j = 1, 2, ..., G the first even phase
//               after phi_s (div2 runs on from t = 0; hdiv4's state moves fbhf by 2 h cycles);
//               tspc4 (stage 1 toggling on each fbhf rise, stage 2 on stage 1's rise) gives fb at
//               the fbhf edges j = 1 + a + 2 b (mod 4); fcount's TSPC the 1 GHz at j = 1 + c
//               (mod 2). With fb_restart_random = 0 and chain_set = 0 the chain keeps the grid
//               from t = 0 instead: fb at the first multiple of div_ratio after phi_s, then every
//               div_ratio cycles, the 1 GHz likewise on the multiples of div_ratio / 2 (the
//               model's former default). While fll_en = 0 the chain makes no edge.
//        Each wake is recorded (wakes).
//   (E11) fcount: at each 1 GHz rising edge (the oscillator's crossing at its phase, E10c, plus
//        fcount_delay): the counter takes one count, modulo 1024, if the last of the
//        fcount_sync_edges synchroniser flops holds 1 and cnt_clr = 0; then the flops shift, the
//        first taking cnt_en as it stands at the pins. So with the gate opened at the pins at t_r
//        and closed at t_f, E_a the first 1 GHz edge after t_r and E_b the first after t_f, the
//        counted edges are E_{a+N} .. E_{b+N-1} (N = fcount_sync_edges): b - a counts. cnt_clr = 1
//        clears the count at once and holds it at 0 (the flops' asynchronous reset). The pins as
//        (K4) says. While fll_en = 0 no edge of the helper's comes (and, with sens_en = 0, none
//        at all): count and flops hold.
//   (E12) the gain calibration's sensor (ksens): while sens_en = 1 at the pins, fcount's clk pin
//        takes the ring (ck = fbhf OR ring, fbhf low while fll_en = 0) and its halving stage
//        gives ck1 at ksens_f / 2. The ring starts at sens_en's rise t_s (its start delay is
//        taken as negligible: a few gate delays, under 0.1 ns, against the 256 ns gate of the
//        count) with its output low; ck1 rises at the ring's first rise and every second one:
//        (E12a) ck1 edges at t_s + 1 / (2 ksens_f) + 2 j / ksens_f, j = 0, 1, ...
//        Each ck1 edge counts and shifts the synchroniser exactly as a 1 GHz edge of E11 (the
//        same gate, clear and fcount_sync_edges; fcount_delay is not added), and the pins follow
//        (K4). So a gate open at the pins from t_r to t_f counts b - a edges of (E12a), E_a the
//        first after t_r and E_b the first after t_f: about (t_f - t_r) ksens_f / 2 (at 1.6 GHz
//        over 32 cycles of 8 ns, 204 or 205 by the grid's phase). At sens_en's fall the ring stops
//        (no later edge). The logic raises sens_en only while fll_en = 0 (BIAS); both high at
//        once (ck would be fbhf OR ring) is not modelled: the core throws ModelError.
//   (E13) the gain code: R1 = lpf_r1_code[kcode] (params.hpp) in (F1)-(F8), kcode 0..7 the
//        logic's output (Controls::kcode; 3, the logic's reset value, unless set). A change of
//        kcode changes R1 from the time of the change on; the state (v, v_m) is kept (C1's
//        charge and C2's: ktrim's switches sit at C1's cold plate and carry no DC).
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
//   - the helper's divider chain's state and start delay are set or drawn at each wake (E10);
//     which reference edge clk125 follows is refdiv_phase; lockdet is read from the main sampler's
//     timing error against its window edges (no replica's own offset, noise or kick-back beyond
//     what the window edges say); fcount's ripple is not modelled (its pins are either static or
//     garbled, K4);
//   - fllcp's dead zone is a hard switch (the 4 fC that a pulse just past the edge dumps is not
//     modelled); its currents do not depend on vctl but through (P1); hold acts at once;
//   - retime's setup time is a hard boundary (no metastability); pd is not modelled.
#pragma once

#include "filter.hpp"
#include "params.hpp"

#include <deque>
#include <random>
#include <utility>
#include <functional>
#include <vector>

namespace sspll::model {

struct Controls {
    int band = 0;
    bool ss_en = false;
    bool fll_en = false;
    bool hold = false;
    bool fcp_en = true;    // fllcp's own enable (E6); on by default, so that a Controls written
                           // before fcp_en existed keeps fllcp tied to fll_en and hold
    bool cnt_en = false;   // fcount's gate at the pins (E11)
    bool cnt_clr = false;  // fcount's clear (E11)
    bool sens_en = false;  // the sensor runs and clocks fcount (E12)
    int kcode = 3;         // the gain code: R1 = lpf_r1_code[kcode] (E13); 3, the logic's reset value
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
    double ld_error;  // (L1) e_l, s
    bool ld_hi;       // (L2) lockdet's read of this edge
    bool ld_lo;
};

struct ClockEdge {
    long k;           // clk125 edge index
    double t;
    bool dec_up;      // what the logic reads at this edge
    bool dec_dn;
    double vctl;      // at t
    double f_osc;     // at t
    bool ld_hi;       // (L3) what the logic reads at this edge
    bool ld_lo;
    long ld_n;        // the reference edge whose read ld_hi / ld_lo show (-1: no read)
    double ld_error;  // that read's e_l (s), NaN without a read
    int cnt;          // (K4) fcount's count at the pins, 0..1023 (garbled unless cnt_static)
    bool cnt_static;  // (K4) the pins static: the count itself
};

struct WakeRecord {   // (E10)
    double t;         // fll_en's rise
    double delay;     // (E10a) D
    int hdiv4, tspc4, fcount;  // (E10b), -1 with the t = 0 grid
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
    // (R1) from t0 (>= the present time and >= the last ramp's end) the reference's frequency
    // moves linearly from its value at t0 to f1 at t1 (> t0), then stays at f1. Ramps add up in
    // time order.
    void ramp_reference(double t0, double t1, double f1);
    double reference_frequency(double t) const;   // (R1) f_r(t)
    double pump_null() const { return e_null_; }  // (L1) e_0, s
    int count() const { return count_; }          // (E11) the counter's present state
    double r1() const { return fe_.r1; }          // (E13) the filter's R1 as last applied

    // (L2) the read of a wrapped timing error e_l (s) in a carrier period T (s): 0 in-window,
    // +1 ld_hi, -1 ld_lo.
    static int lockdet_read(const Params& p, double e_l, double period);

    double time() const { return t_; }
    FilterState filter() const { return fs_; }
    double phase() const { return phase_; }
    double frequency() const;               // (O1) at the present state

    std::vector<SampleRecord> samples;
    std::vector<ClockEdge> clock_edges;
    std::vector<Comparison> comparisons;
    std::vector<WakeRecord> wakes;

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
    std::mt19937_64 gen_;
    double t_chain_start_;
    int ch_h_ = 0, ch_ts_ = 0, ch_c_ = 0;
    bool ch_grid_ = true;
    double fc_target_;
    std::deque<double> fc_edges_;
    // (E11)
    int count_ = 0;
    std::vector<bool> sync_;
    double ks_next_;               // (E12) the sensor's next ck1 edge (+inf: the sensor off)
    double static_from_ = -1e300;  // (K4) the pins are static from this time (+inf: not yet)
    double t_en_fall_ = -1e300;    // the gate's last fall at the pins
    // (L1)-(L3)
    double e_null_ = 0;
    struct Read {
        long n;
        bool hi, lo;
        double e;
    };
    std::deque<Read> reads_;
    // (R1)
    std::vector<std::pair<double, double>> ramp_;  // (t, f_r) breakpoints
    double next_ref_after(double t) const;
    // (E9)
    double df_total_ = 0;
    std::deque<std::pair<double, double>> band_steps_;  // (time, df), in time order

    // (E1)
    long n_ref_ = 0;
    double t_next_ref_ = 0;
    double t_last_ref_ = 0;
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
    bool ref_released_ = true;
    double t_release_ = 0;  // pfd_ref_release = 1: reference edges after this time are counted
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
    std::deque<std::pair<double, long>> clk_pending_;  // (time, the reference edge it follows)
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
    void clk_edge(double t, long n_ref);
    void chain_start();
    void fc_edge(double t);
    void count_edge(double t);     // (E11), (E12) one ck1 edge into the counter and its synchroniser
    void clear_count();
    bool capture_at(double t, bool& ca, bool& cb) const;
};

}  // namespace sspll::model
