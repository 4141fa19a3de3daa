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
    : p_(p), fe_{p.r1(s0.controls.kcode), p.lpf_c1, p.lpf_c2}, fs_(s0.filter), phase_(s0.phase), ctl_(s0.controls) {
    p_.validate();
    p_.band(ctl_.band);
    if (s0.t_ref0 < 0) throw ModelError("t_ref0 must not be negative");
    t_next_ref_ = s0.t_ref0;
    pulse_start_ = pulse_end_ = kNever;
    reset_at_ = kNever;
    src_on_at_ = snk_on_at_ = kNever;
    fb_target_ = fc_target_ = kNever;
    t_chain_start_ = kNever;
    ks_next_ = kNever;
    gen_.seed(static_cast<std::mt19937_64::result_type>(p_.fb_restart_seed));
    sync_.assign(static_cast<size_t>(p_.fcount_sync_edges), false);
    // (L1) the pump's null: the rising zero crossing of the table nearest e = 0
    {
        const Table& tb = p_.sspd_current;
        bool found = false;
        for (size_t i = 0; i + 1 < tb.x.size(); ++i) {
            const double y0 = tb.y[i], y1 = tb.y[i + 1];
            if (!(y0 <= 0 && y1 > 0)) continue;
            const double z = tb.x[i] + (tb.x[i + 1] - tb.x[i]) * (-y0) / (y1 - y0);
            if (!found || std::fabs(z) < std::fabs(e_null_)) e_null_ = z;
            found = true;
        }
        if (!found) e_null_ = 0;
    }
    applied_ = ctl_;
    applied_.fll_en = false;
    applied_.cnt_clr = false;
    applied_.sens_en = false;
    apply_controls();
}

// (L2)
int Loop::lockdet_read(const Params& p, double e, double period) {
    auto in = [&](double lo_ps, double hi_ps) {
        const double lo = lo_ps * 1e-12, hi = hi_ps * 1e-12;
        double d = std::fmod(e - lo, period);
        if (d < 0) d += period;
        return d <= hi - lo;
    };
    if (in(p.ld_win_lo_ps, p.ld_win_hi_ps) || in(p.ld_win2_lo_ps, p.ld_win2_hi_ps)) return 0;
    return std::sin(2 * std::acos(-1.0) * e / period) > 0 ? 1 : -1;
}

// (R1)
double Loop::reference_frequency(double t) const {
    if (ramp_.empty() || t <= ramp_.front().first) return ramp_.empty() ? p_.f_ref : ramp_.front().second;
    if (t >= ramp_.back().first) return ramp_.back().second;
    size_t i = 0;
    while (ramp_[i + 1].first <= t) ++i;
    const auto& [ta, fa] = ramp_[i];
    const auto& [tb, fb] = ramp_[i + 1];
    return fa + (fb - fa) * (t - ta) / (tb - ta);
}

void Loop::ramp_reference(double t0, double t1, double f1) {
    if (t0 < t_) throw ModelError("ramp_reference: the ramp starts in the past");
    if (!ramp_.empty() && t0 < ramp_.back().first) throw ModelError("ramp_reference: the ramp starts before the last one ends");
    if (!(t1 > t0)) throw ModelError("ramp_reference: the ramp must end after it starts");
    if (!(f1 > 0)) throw ModelError("ramp_reference: the frequency must be positive");
    const double f0 = reference_frequency(t0);
    if (ramp_.empty() || ramp_.back().first < t0) ramp_.push_back({t0, f0});
    ramp_.push_back({t1, f1});
    // the next edge moves if the ramp starts before it
    if (n_ref_ > 0 && t_next_ref_ > t0) t_next_ref_ = next_ref_after(t_last_ref_);
}

// (R1): the time at which the reference's phase has advanced by 1 from t.
double Loop::next_ref_after(double t) const {
    if (ramp_.empty()) return t + p_.t_ref();
    double left = 1.0, a = t;
    for (int guard = 0; guard < 1000000; ++guard) {
        double b, s;
        if (a < ramp_.front().first) {
            b = ramp_.front().first;
            s = 0;
        } else if (a >= ramp_.back().first) {
            b = kNever;
            s = 0;
        } else {
            size_t i = 0;
            while (ramp_[i + 1].first <= a) ++i;
            b = ramp_[i + 1].first;
            s = (ramp_[i + 1].second - ramp_[i].second) / (ramp_[i + 1].first - ramp_[i].first);
        }
        const double fa = reference_frequency(a);
        const double full = b == kNever ? kNever : fa * (b - a) + 0.5 * s * (b - a) * (b - a);
        if (full >= left) {
            const double x = 2 * left / (fa + std::sqrt(std::max(0.0, fa * fa + 2 * s * left)));
            return a + x;
        }
        left -= full;
        a = b;
    }
    throw ModelError("reference ramp: no next edge");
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
    fe_.r1 = p_.r1(ctl_.kcode);  // (E13) R1 at the code in use; the state (v, v_m) is kept
    if (ctl_.sens_en && ctl_.fll_en)
        throw ModelError("sens_en and fll_en both high: fcount's clock would be fbhf OR the sensor (not modelled, loop.hpp E12)");
    if (ctl_.sens_en && !applied_.sens_en) ks_next_ = t_ + 0.5 / p_.ksens_f;  // (E12a) j = 0
    if (!ctl_.sens_en) ks_next_ = kNever;                                    // (E12) the ring stops
    if (!ctl_.ss_en) {  // tail off: no pulse, no sample
        pulse_on_ = false;
        pulse_start_ = pulse_end_ = kNever;
        sampler_armed_ = false;
    }
    if (ctl_.fll_en && !applied_.fll_en) {
        // (E5) the pfd's dividers leave reset (with pfd_ref_release = 1 the ref side counts only
        // the reference edges after fb's first edge + pfd_release_delay)
        ref_count_ = fb_count_ = 0;
        ref_released_ = p_.pfd_ref_release == 0;
        t_release_ = kNever;
        // (E10) the divider chain's wake
        WakeRecord w{t_, p_.fb_start_delay, -1, -1, -1};
        if (p_.fb_start_random) {  // (E10a)
            const double u = static_cast<double>(gen_() >> 11) * 0x1.0p-53;
            w.delay = p_.fb_start_delay_lo + (p_.fb_start_delay_hi - p_.fb_start_delay_lo) * u;
        }
        ch_grid_ = !p_.fb_restart_random && !p_.chain_set;
        if (p_.fb_restart_random) {  // (E10b)
            w.hdiv4 = static_cast<int>(gen_() % 4);
            w.tspc4 = static_cast<int>(gen_() % 4);
            w.fcount = static_cast<int>(gen_() % 2);
        } else if (p_.chain_set) {
            w.hdiv4 = p_.chain_hdiv4_state;
            w.tspc4 = p_.chain_tspc4_state;
            w.fcount = p_.chain_fcount_state;
        }
        ch_h_ = w.hdiv4;
        ch_ts_ = w.tspc4;
        ch_c_ = w.fcount;
        wakes.push_back(w);
        t_chain_start_ = t_ + w.delay;
        fb_target_ = fc_target_ = kNever;
    }
    if (!ctl_.fll_en) {  // pfd held in reset (up = dn = 0), pump off; retime keeps its captures
        up_ = dn_ = false;
        up_rise_.clear();
        dn_rise_.clear();
        reset_at_ = kNever;
        blind_until_ = -1;
        // (E10) the chain stops; (E11) fcount's clock with it
        t_chain_start_ = kNever;
        fb_target_ = fc_target_ = kNever;
        fb_edges_.clear();
        fc_edges_.clear();
    }
    if (!ctl_.fll_en || ctl_.hold || !ctl_.fcp_en) {  // fllcp: enp = fcp_en AND fll_en AND NOT hold
        src_on_ = snk_on_ = false;
        src_on_at_ = snk_on_at_ = kNever;
    }
    if (ctl_.cnt_clr && (!applied_.cnt_clr || count_ != 0)) clear_count();  // (E11)
    if (applied_.cnt_en && !ctl_.cnt_en) {  // (E11) the gate closes at the pins
        t_en_fall_ = t_;
        if (static_from_ == kNever) static_from_ = t_ + p_.fcount_settle;
    }
    applied_ = ctl_;
}

// (E11) cnt_clr: the count to 0 at once, static at the pins.
void Loop::clear_count() {
    count_ = 0;
    static_from_ = t_;
}

// (E10c) the chain starts at t_s: its first fb and 1 GHz phases.
void Loop::chain_start() {
    t_chain_start_ = kNever;
    if (ch_grid_) {
        fb_target_ = (std::floor(phase_ / p_.div_ratio) + 1) * p_.div_ratio;
        const double h = 0.5 * p_.div_ratio;
        fc_target_ = (std::floor(phase_ / h) + 1) * h;
        return;
    }
    const int q = p_.div_ratio / 4;
    const double g = (std::floor(phase_ / 2) + 1) * 2 + 2 * ch_h_;  // j = 1
    const int a = ch_ts_ & 1, b = ch_ts_ >> 1;
    fb_target_ = g + q * (a + 2 * b);   // j = 1 + a + 2 b
    fc_target_ = g + q * ch_c_;         // j = 1 + c
}

double Loop::next_event_time() const {
    double t = t_next_ref_;
    t = std::min({t, pulse_start_, pulse_end_, reset_at_, src_on_at_, snk_on_at_, t_chain_start_, ks_next_});
    if (!fb_edges_.empty()) t = std::min(t, fb_edges_.front());
    if (!fc_edges_.empty()) t = std::min(t, fc_edges_.front());
    if (!up_rise_.empty()) t = std::min(t, up_rise_.front());
    if (!dn_rise_.empty()) t = std::min(t, dn_rise_.front());
    if (!capture_pending_.empty()) t = std::min(t, capture_pending_.front().t);
    if (!clk_pending_.empty()) t = std::min(t, clk_pending_.front().first);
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
        double target = std::min(fb_target_, fc_target_);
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
                // (L1), (L2)
                double el = e - e_null_;
                el -= period * std::floor(el / period + 0.5);
                const int rd = lockdet_read(p_, el, period);
                samples.push_back(SampleRecord{sample_n_, sample_tn_, dt, e, im, el, rd > 0, rd < 0});
                reads_.push_back(Read{sample_n_, rd > 0, rd < 0, el});
                while (reads_.size() > static_cast<size_t>(p_.ld_latency) + 8) reads_.pop_front();
                const double tr = ramp_.empty() ? p_.t_ref() : t_next_ref_ - sample_tn_;
                pulse_i_ = im * tr / p_.sspd_tp;
                pulse_start_ = sample_tn_ + p_.sspd_t_sample + p_.sspd_td;
                if (pulse_start_ < t_) pulse_start_ = t_;
                pulse_end_ = pulse_start_ + p_.sspd_tp;
            }
            if (phase_ == fb_target_) {  // (E4)
                fb_edges_.push_back(t_ + p_.div_delay);
                fb_target_ += p_.div_ratio;
            }
            if (phase_ == fc_target_) {  // (E11) the 1 GHz edge
                fc_edges_.push_back(t_ + p_.fcount_delay);
                fc_target_ += 0.5 * p_.div_ratio;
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
    // (E10c) the chain starts
    if (t_chain_start_ <= t) chain_start();
    // (E11) 1 GHz edges into fcount
    while (!fc_edges_.empty() && fc_edges_.front() <= t) {
        fc_edges_.pop_front();
        fc_edge(t);
    }
    // (E12) the sensor's ck1 edges into fcount
    while (ks_next_ <= t) {
        ks_next_ += 2.0 / p_.ksens_f;
        count_edge(t);
    }
    // (E4) fb edges into the pfd's divider
    while (!fb_edges_.empty() && fb_edges_.front() <= t) {
        fb_edges_.pop_front();
        if (ctl_.fll_en) pfd_div_edge(false, t);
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
        t_last_ref_ = t;
        t_next_ref_ = next_ref_after(t);  // (R1)
        if (ctl_.ss_en) {
            sampler_armed_ = true;
            sample_target_ = std::floor(phase_) + 1;
            sample_n_ = n;
            sample_tn_ = t;
        }
        if (ctl_.fll_en && (ref_released_ || t > t_release_)) pfd_div_edge(true, t);
        if (n % 4 == p_.refdiv_phase) clk_pending_.push_back({t + p_.refdiv_delay, n});
    }
    // (E8) clk125
    while (!clk_pending_.empty() && clk_pending_.front().first <= t) {
        const long n = clk_pending_.front().second;
        clk_pending_.pop_front();
        clk_edge(t, n);
    }
}

// (E5) the pfd's divide-by-pfd_div of ref (ref_side) or fb.
void Loop::pfd_div_edge(bool ref_side, double t) {
    long& count = ref_side ? ref_count_ : fb_count_;
    ++count;
    // fb's first edge after the wake sets the release point (pfd_ref_release = 1)
    if (!ref_side && count == 1 && !ref_released_) t_release_ = t + p_.pfd_release_delay;
    // the first divided edge: fb's pfd_first_edge-th; the ref side's 2nd counted edge under the
    // release rule (pfd.spice), its pfd_first_edge-th without it
    const long first = (ref_side && p_.pfd_ref_release == 1) ? 2 : p_.pfd_first_edge;
    if (count >= first && (count - first) % p_.pfd_div == 0) (ref_side ? up_rise_ : dn_rise_).push_back(t + p_.pfd_delay);
}

// (E11)
void Loop::fc_edge(double t) {
    if (!ctl_.fll_en) return;
    count_edge(t);
}

// (E11), (E12): one ck1 edge, the helper's 1 GHz or the sensor's
void Loop::count_edge(double t) {
    if (!ctl_.cnt_clr && sync_.back()) {
        count_ = (count_ + 1) % 1024;
        // the pins are not static while the gate is open, nor before fcount_settle after its
        // fall (nor before an edge counted later than that)
        static_from_ = ctl_.cnt_en ? kNever : std::max({static_from_, t_en_fall_ + p_.fcount_settle, t});
    }
    for (size_t i = sync_.size() - 1; i > 0; --i) sync_[i] = sync_[i - 1];
    sync_[0] = ctl_.cnt_en;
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
        if (ctl_.fll_en && !ctl_.hold && ctl_.fcp_en) (ref_side ? src_on_at_ : snk_on_at_) = t + p_.fllcp_dead_zone;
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
void Loop::clk_edge(double t, long n_ref) {
    ClockEdge e{k_clk_++, t, oa_, ob_, fs_.v, frequency(), true, true, -1, std::nan(""), 0, true};
    // (L3) the OR over the reads of reference edges n - ld_latency - 3 .. n - ld_latency; every
    // one of the four must exist, else "no read"
    if (ctl_.ss_en) {
        const long last = n_ref - p_.ld_latency;
        int found = 0;
        bool hi = false, lo = false;
        double el = std::nan("");
        for (const Read& r : reads_)
            if (r.n > last - 4 && r.n <= last) {
                ++found;
                hi = hi || r.hi;
                lo = lo || r.lo;
                if (r.n == last) el = r.e;
            }
        if (found == 4) {
            e.ld_hi = hi;
            e.ld_lo = lo;
            e.ld_n = last;
            e.ld_error = el;
        }
    }
    // (K4)
    e.cnt_static = t >= static_from_;
    e.cnt = e.cnt_static ? count_ : (~count_ & 1023);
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
