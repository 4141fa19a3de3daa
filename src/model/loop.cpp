#include "loop.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace sspll::model {

namespace {
constexpr double kNever = std::numeric_limits<double>::infinity();
constexpr int kSubSteps = 16;
}  // namespace

Loop::Loop(const Params& p, const InitialState& s0)
    : p_(p), fe_{p.lpf_r1, p.lpf_c1, p.lpf_c2}, fs_(s0.filter), phase_(s0.phase), ctl_(s0.controls) {
    p_.validate();
    p_.band(ctl_.band);
    if (s0.t_ref0 < 0) throw ModelError("t_ref0 must not be negative");
    t_next_ref_ = s0.t_ref0;
    pulse_start_ = pulse_end_ = kNever;
    reset_at_ = kNever;
    src_on_at_ = snk_on_at_ = kNever;
    fb_target_ = (std::floor(phase_ / p_.div_ratio) + 1) * p_.div_ratio;
    lcg_ = static_cast<unsigned long long>(p_.fb_restart_seed);
    applied_ = Controls{ctl_.band, ctl_.ss_en, false, ctl_.hold};
    apply_controls();
}

double Loop::frequency() const { return p_.band(ctl_.band).eval(fs_.v) + df_total_; }

// Current into vctl: the sampler's pulse (S2), fllcp's source or sink (E6), each scaled by its
// compliance (P1) at the present vctl, and an external current.
double Loop::current() const {
    const double c_up = std::clamp((p_.pump_v_high - fs_.v) / p_.pump_v_knee, 0.0, 1.0);
    const double c_dn = std::clamp(fs_.v / p_.pump_v_knee, 0.0, 1.0);
    double i = i_ext_;
    if (pulse_on_) i += pulse_i_ * (pulse_i_ > 0 ? c_up : c_dn);
    if (src_on_) i += p_.fllcp_i_up * c_up;
    if (snk_on_) i -= p_.fllcp_i_dn * c_dn;
    return i;
}

// (E9)
void Loop::step_bands_at(double t, double df) {
    if (t < t_) throw ModelError("step_bands_at: the step lies in the past");
    auto it = band_steps_.begin();
    while (it != band_steps_.end() && it->first <= t) ++it;
    band_steps_.insert(it, {t, df});
}

void Loop::apply_controls() {
    p_.band(ctl_.band);
    if (!ctl_.ss_en) {  // tail off: no pulse, no sample
        pulse_on_ = false;
        pulse_start_ = pulse_end_ = kNever;
        sampler_armed_ = false;
    }
    if (ctl_.fll_en && !applied_.fll_en) {  // (E5) the pfd's dividers leave reset together
        ref_count_ = fb_count_ = 0;
        // (E10) the divider chain's wake
        t_wake_ = t_;
        if (p_.fb_restart_random) {
            lcg_ = 6364136223846793005ULL * lcg_ + 1442695040888963407ULL;
            const long k = static_cast<long>((lcg_ >> 32) % static_cast<unsigned long long>(p_.div_ratio / 2));
            const double m = std::floor(phase_ / p_.div_ratio) * p_.div_ratio;  // the last multiple
            fb_target_ = m + 2.0 * k;
            while (fb_target_ <= phase_) fb_target_ += p_.div_ratio;
        }
    }
    if (!ctl_.fll_en) {  // pfd held in reset (up = dn = 0), pump off; retime keeps its captures
        up_ = dn_ = false;
        up_rise_.clear();
        dn_rise_.clear();
        reset_at_ = kNever;
        blind_until_ = -1;
    }
    if (!ctl_.fll_en || ctl_.hold) {  // fllcp: enp = en AND NOT hold
        src_on_ = snk_on_ = false;
        src_on_at_ = snk_on_at_ = kNever;
    }
    applied_ = ctl_;
}

double Loop::next_event_time() const {
    double t = t_next_ref_;
    t = std::min({t, pulse_start_, pulse_end_, reset_at_, src_on_at_, snk_on_at_});
    if (!fb_edges_.empty()) t = std::min(t, fb_edges_.front());
    if (!up_rise_.empty()) t = std::min(t, up_rise_.front());
    if (!dn_rise_.empty()) t = std::min(t, dn_rise_.front());
    if (!capture_pending_.empty()) t = std::min(t, capture_pending_.front().t);
    if (!clk_pending_.empty()) t = std::min(t, clk_pending_.front());
    if (!band_steps_.empty()) t = std::min(t, band_steps_.front().first);
    return t;
}

// (O2): cut [t0, t1] where v crosses a breakpoint of the band's table.
void Loop::build_pieces(const Trajectory& tv, double t0, double t1, int k0, int k1,
                        std::vector<Piece>& out) const {
    const Table& tb = p_.band(ctl_.band);
    if (k0 == k1 || t1 - t0 < 1e-18) {
        double a, s;
        tb.line_of(k0 == k1 ? k0 : tb.segment(tv.at(0.5 * (t0 + t1))), a, s);
        out.push_back(Piece{t0, t1, a + df_total_, s});  // (E9) the step adds to a_k
        return;
    }
    const double tm = 0.5 * (t0 + t1);
    const int km = tb.segment(tv.at(tm));
    build_pieces(tv, t0, tm, k0, km, out);
    build_pieces(tv, tm, t1, km, k1, out);
}

// Advances by up to h under the present currents; stops where phi reaches `target` (returns true).
bool Loop::advance(double h, double target) {
    if (h < 0) h = 0;
    Trajectory tv, tm;
    filter_trajectory(fe_, fs_, current(), hold_active(), p_.hold_v_mid, p_.hold_r, tv, tm);
    const Table& tb = p_.band(ctl_.band);
    std::vector<Piece> pieces;
    if (h > 0) {
        int kprev = tb.segment(tv.at(0));
        for (int j = 0; j < kSubSteps; ++j) {
            const double a = h * j / kSubSteps, b = (j + 1 == kSubSteps) ? h : h * (j + 1) / kSubSteps;
            const int kb = tb.segment(tv.at(b));
            build_pieces(tv, a, b, kprev, kb, pieces);
            kprev = kb;
        }
    }
    auto piece_phase = [&](const Piece& pc, double t) {  // int_{t0}^{t} f dt on one piece
        return pc.a * (t - pc.t0) + pc.s * (tv.integral(t) - tv.integral(pc.t0));
    };
    double acc = phase_;
    for (const Piece& pc : pieces) {
        const double inc = piece_phase(pc, pc.t1);
        if (acc + inc >= target) {
            // Safeguarded Newton on g(t) = acc + int_{t0}^{t} f - target, g' = f(v(t)) > 0.
            double lo = pc.t0, hi = pc.t1;
            double t = pc.t0 + (pc.t1 - pc.t0) * std::clamp((target - acc) / (inc > 0 ? inc : 1.0), 0.0, 1.0);
            for (int it = 0; it < 100; ++it) {
                const double g = acc + piece_phase(pc, t) - target;
                if (g >= 0) hi = t; else lo = t;
                const double f = pc.a + pc.s * tv.at(t);
                double tn = t - g / f;
                if (!(tn > lo && tn < hi)) tn = 0.5 * (lo + hi);
                if (std::fabs(tn - t) < 1e-22 || hi - lo < 1e-22) { t = tn; break; }
                t = tn;
            }
            fs_ = FilterState{tv.at(t), tm.at(t)};
            t_ += t;
            phase_ = target;
            return true;
        }
        acc += inc;
    }
    fs_ = FilterState{tv.at(h), tm.at(h)};
    t_ += h;
    phase_ = acc;
    return false;
}

void Loop::run_until(double t_end) {
    apply_controls();
    for (;;) {
        const double te = next_event_time();
        const bool last = te > t_end;
        const double t_stop = last ? t_end : te;
        double target = fb_target_;
        if (sampler_armed_) target = std::min(target, sample_target_);
        if (advance(t_stop - t_, target)) {
            if (sampler_armed_ && phase_ == sample_target_) {
                // (S1)
                sampler_armed_ = false;
                const double dt = t_ - sample_tn_;
                const double period = 1.0 / frequency();
                double e = dt - p_.sspd_lock_timing;
                e -= period * std::floor(e / period + 0.5);
                // (S2)
                const double im = p_.sspd_current.eval(e);
                samples.push_back(SampleRecord{sample_n_, sample_tn_, dt, e, im});
                pulse_i_ = im * p_.t_ref() / p_.sspd_tp;
                pulse_start_ = sample_tn_ + p_.sspd_t_sample + p_.sspd_td;
                if (pulse_start_ < t_) pulse_start_ = t_;
                pulse_end_ = pulse_start_ + p_.sspd_tp;
            }
            if (phase_ == fb_target_) {  // (E4)
                fb_edges_.push_back(t_ + p_.div_delay);
                fb_target_ += p_.div_ratio;
            }
            continue;
        }
        if (last) {
            t_ = t_end;
            return;
        }
        t_ = te;
        handle_events_at(te);
        apply_controls();
    }
}

void Loop::handle_events_at(double t) {
    // (E9) band-table steps
    while (!band_steps_.empty() && band_steps_.front().first <= t) {
        df_total_ += band_steps_.front().second;
        band_steps_.pop_front();
    }
    // (E3) pulse end, then start
    if (pulse_end_ <= t) {
        pulse_on_ = false;
        pulse_end_ = kNever;
    }
    if (pulse_start_ <= t) {
        pulse_on_ = true;
        pulse_start_ = kNever;
    }
    // (E5) reset of the pfd's outputs
    if (reset_at_ <= t) {
        up_ = dn_ = false;
        reset_at_ = kNever;
    }
    // (E6) fllcp's switches past the dead zone
    if (src_on_at_ <= t) {
        src_on_ = true;
        src_on_at_ = kNever;
    }
    if (snk_on_at_ <= t) {
        snk_on_ = true;
        snk_on_at_ = kNever;
    }
    // (E4) fb edges into the pfd's divider
    while (!fb_edges_.empty() && fb_edges_.front() <= t) {
        fb_edges_.pop_front();
        if (ctl_.fll_en && t >= t_wake_ + p_.fb_start_delay) pfd_div_edge(false, t);  // (E10)
    }
    // (E5) output rises
    while (!up_rise_.empty() && up_rise_.front() <= t) {
        up_rise_.pop_front();
        pfd_rise(true, t);
    }
    while (!dn_rise_.empty() && dn_rise_.front() <= t) {
        dn_rise_.pop_front();
        pfd_rise(false, t);
    }
    // (E7) captures
    while (!capture_pending_.empty() && capture_pending_.front().t <= t) {
        const Capture c = capture_pending_.front();
        capture_pending_.pop_front();
        CaptureState s = capture_hist_.empty() ? CaptureState{t, false, false} : capture_hist_.back();
        s.t = t;
        (c.which == 0 ? s.ca : s.cb) = c.value;
        capture_hist_.push_back(s);
        while (capture_hist_.size() > 8) capture_hist_.pop_front();
    }
    // (E1) reference edge
    if (t_next_ref_ <= t) {
        const long n = n_ref_++;
        t_next_ref_ = t + p_.t_ref();
        if (ctl_.ss_en) {
            sampler_armed_ = true;
            sample_target_ = std::floor(phase_) + 1;
            sample_n_ = n;
            sample_tn_ = t;
        }
        if (ctl_.fll_en) pfd_div_edge(true, t);
        if (n % 4 == p_.refdiv_phase) clk_pending_.push_back(t + p_.refdiv_delay);
    }
    // (E8) clk125
    while (!clk_pending_.empty() && clk_pending_.front() <= t) {
        clk_pending_.pop_front();
        clk_edge(t);
    }
}

// (E5) the pfd's divide-by-pfd_div of ref (ref_side) or fb.
void Loop::pfd_div_edge(bool ref_side, double t) {
    long& count = ref_side ? ref_count_ : fb_count_;
    ++count;
    if (count >= p_.pfd_first_edge && (count - p_.pfd_first_edge) % p_.pfd_div == 0)
        (ref_side ? up_rise_ : dn_rise_).push_back(t + p_.pfd_delay);
}

void Loop::pfd_rise(bool ref_side, double t) {
    if (!ctl_.fll_en) return;
    if (t < blind_until_) return;           // lost in the reset
    bool& me = ref_side ? up_ : dn_;
    bool& other = ref_side ? dn_ : up_;
    if (me) return;                          // already high: D = 1, no change
    me = true;
    (ref_side ? t_up_ : t_dn_) = t;
    const double cap_t = t + p_.retime_capture_delay;
    if (!other) {
        // first edge of a comparison: (E7) clears the other side's capture; (E6) this side's pump
        capture_pending_.push_back(Capture{cap_t, ref_side ? 1 : 0, false});
        if (ctl_.fll_en && !ctl_.hold) (ref_side ? src_on_at_ : snk_on_at_) = t + p_.fllcp_dead_zone;
        return;
    }
    // later edge: the comparison completes
    const double sep = t_up_ - t_dn_;        // < 0: ref first
    comparisons.push_back(Comparison{t, sep});
    capture_pending_.push_back(Capture{cap_t, ref_side ? 1 : 0, std::fabs(sep) > p_.retime_resolution});
    // (E6) the pump of the earlier side stops: the net advance has ended
    src_on_ = snk_on_ = false;
    src_on_at_ = snk_on_at_ = kNever;
    reset_at_ = t + p_.pfd_min_pulse;
    blind_until_ = t + p_.pfd_min_pulse + p_.pfd_reset_delay;
}

bool Loop::capture_at(double t, bool& ca, bool& cb) const {
    ca = cb = false;
    for (auto it = capture_hist_.rbegin(); it != capture_hist_.rend(); ++it)
        if (it->t <= t) {
            ca = it->ca;
            cb = it->cb;
            return true;
        }
    return false;
}

// (E8)
void Loop::clk_edge(double t) {
    ClockEdge e{k_clk_++, t, oa_, ob_, fs_.v, frequency()};
    oa_ = sa_ && !sb_;
    ob_ = sb_ && !sa_;
    bool ca, cb;
    capture_at(t - p_.retime_setup, ca, cb);
    // ca = 1: the capture clocked by dn read up high (ref first); cb likewise (fb first)
    sa_ = ca;
    sb_ = cb;
    clock_edges.push_back(e);
    if (on_clk125) on_clk125(*this, e);
}

}  // namespace sspll::model
