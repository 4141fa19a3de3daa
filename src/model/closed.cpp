#include "closed.hpp"

#include "error.hpp"

namespace sspll::model {

Controls controls_from(const LogicOutputs& o) {
    Controls c;
    c.band = o.band;
    c.ss_en = o.ss_en && !o.pd;
    c.fll_en = o.fll_en && !o.pd;
    c.fcp_en = o.fcp_en && !o.pd;
    c.hold = o.hold;
    c.cnt_en = o.cnt_en;
    c.cnt_clr = o.cnt_clr;
    c.sens_en = o.sens_en;
    c.kcode = o.kcode;
    return c;
}

namespace {
InitialState with_controls(InitialState s, Logic& logic) {
    s.controls = controls_from(logic.outputs());
    return s;
}
}  // namespace

ClosedLoop::ClosedLoop(const Params& p, const InitialState& s0, Logic& logic)
    : p_(p), logic_(logic), loop_(p, with_controls(s0, logic)) {
    loop_.on_clk125 = [this](Loop& l, const ClockEdge& e) { edge(l, e); };
}

// (C1)-(C4)
void ClosedLoop::edge(Loop& l, const ClockEdge& e) {
    LogicInputs in;
    in.dec_up = e.dec_up;
    in.dec_dn = e.dec_dn;
    in.ld_hi = e.ld_hi;
    in.ld_lo = e.ld_lo;
    in.cnt = e.cnt;
    logic_.clock(in);
    const bool r = rst_n_after ? rst_n_after(e.k) : true;
    logic_.set_reset(!r);
    if (on_edge) on_edge(*this, e.k);
    const LogicOutputs o = logic_.outputs();
    l.controls() = controls_from(o);
    edges.push_back(ClosedEdge{e.k, e.t, e.dec_up, e.dec_dn, e.ld_hi, e.ld_lo, e.cnt, e.cnt_static, e.ld_n, e.ld_error, r, o,
                               logic_.read(7), e.vctl, e.f_osc, l.phase()});
}

void ClosedLoop::run_edges(long n) {
    const size_t goal = edges.size() + static_cast<size_t>(n);
    long guard = 0;
    while (edges.size() < goal) {
        loop_.run_until(loop_.time() + p_.t_ref());
        if (++guard > 8 * n + 64) throw ModelError("closed loop: clk125 edges stopped coming");
    }
}

RunSummary summarize(const std::vector<ClosedEdge>& edges) {
    RunSummary s;
    for (size_t i = 1; i < edges.size(); ++i)
        if (edges[i].rst_n && !edges[i - 1].rst_n) {
            s.release_k = edges[i].k;
            s.release_t = edges[i].t;
        }
    if (s.release_k < 0) return s;
    bool in_check = false;
    for (const ClosedEdge& e : edges) {
        if (e.k <= s.release_k) continue;
        if (e.out.lol) s.lol_seen = true;
        if (s.fail_k < 0 && e.out.cal_fail) s.fail_k = e.k;
        if (s.lock_k < 0) {
            if (e.out.lock) {
                s.lock_k = e.k;
                s.lock_t = e.t;
                s.lock_band = e.out.band;
                s.lock_code = e.out.kcode;
            }
            continue;
        }
        if (!e.out.lock) s.lost_after_lock = true;
        const int st = e.status & 15;
        if (st == 12) in_check = true;
        if (in_check && st != 12) {
            in_check = false;
            ++s.checks_done;
        }
    }
    return s;
}

double mean_frequency_error(const std::vector<ClosedEdge>& edges, const Params& p, long n) {
    if (n < 1 || edges.size() < static_cast<size_t>(n) + 1) throw ModelError("mean_frequency_error: too few edges");
    const ClosedEdge& a = edges[edges.size() - 1 - static_cast<size_t>(n)];
    const ClosedEdge& b = edges.back();
    return (b.phase - a.phase) / (b.t - a.t) / p.f_lock() - 1.0;
}

}  // namespace sspll::model
