// The loop filter (lpf.spice) on vctl, advanced exactly between events.
//
// Network: C2 from vctl to ground; R1 from vctl to the node m, C1 from m to
// ground; a current I into vctl (the pumps, constant between events); with hold
// on, also the hold divider: a source V_h behind R_h on vctl (fllcp.spice).
//
//   (F1)  C2 dv/dt  = I - (v - v_m)/R1 - h (v - V_h)/R_h        (h = 1 with hold, else 0)
//   (F2)  C1 dv_m/dt = (v - v_m)/R1
//
// Closed form without hold (h = 0). With the total charge q = C1 v_m + C2 v and
// the difference d = v - v_m:
//   (F3)  dq/dt = I                          ->  q(t) = q0 + I t
//   (F4)  dd/dt = I/C2 - d/(R1 Cs),  Cs = C1 C2/(C1 + C2)
//                                            ->  d(t) = d_inf + (d0 - d_inf) e^{-t/tau},
//         tau = R1 Cs,  d_inf = I R1 Cs / C2 = I R1 C1/(C1 + C2)
//   (F5)  v = (q + C1 d)/(C1 + C2),   v_m = (q - C2 d)/(C1 + C2)
// Closed form with hold (h = 1): x = (v, v_m), dx/dt = A x + b with
//   A = [ -(1/R1 + 1/R_h)/C2   1/(R1 C2) ;  1/(R1 C1)  -1/(R1 C1) ],  b = ((I + V_h/R_h)/C2, 0),
//   (F6)  x(t) = x_ss + e^{A t} (x0 - x_ss),  x_ss = (V_h + I R_h) (1, 1),
//         e^{A t} = (e^{l1 t} (A - l2 1) - e^{l2 t} (A - l1 1)) / (l1 - l2)   (Sylvester, 2 x 2),
//         l1,2 = (tr A -+ sqrt(tr A^2 - 4 det A))/2, real, negative and distinct for an RC network
//         (det A = 1/(R1 R_h C1 C2) > 0).
// Either way each node voltage is  (F7)  u(t) = a + b t + c1 e^{l1 t} + c2 e^{l2 t},
// with its integral  (F8)  int_0^t u = a t + b t^2/2 + sum_i c_i (e^{l_i t} - 1)/l_i,
// which the oscillator's phase (loop.hpp, O2) uses.
#pragma once

namespace sspll::model {

struct FilterElements {
    double r1, c1, c2;
};

// One node's trajectory over an interval, (F7).
struct Trajectory {
    double a = 0, b = 0;
    double c[2] = {0, 0};
    double l[2] = {-1, -1};
    double at(double t) const;        // (F7)
    double integral(double t) const;  // (F8)
};

struct FilterState {
    double v = 0;   // vctl
    double vm = 0;  // the node m between R1 and C1
};

// Trajectories of vctl and m from state s under a constant current i, without
// (hold = false) or with the hold divider (v_h behind r_h).
void filter_trajectory(const FilterElements& e, const FilterState& s, double i, bool hold,
                       double v_h, double r_h, Trajectory& v, Trajectory& vm);

// The state after t seconds: (F3)-(F5) or (F6).
FilterState filter_advance(const FilterElements& e, const FilterState& s, double i, bool hold,
                           double v_h, double r_h, double t);

}  // namespace sspll::model
