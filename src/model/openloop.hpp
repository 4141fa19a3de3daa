// Open-loop gain of the sub-sampling loop from the same parameters as the event
// model (phase in rad of the oscillator's own phase: the loop has no divider).
//
//   (G1)  G(s) = Kpd D(s) Z(s) Kvco / s
//         Kpd  = (dI_mean/de at e = 0) / (2 pi f_lock)     [A/rad], the table's slope
//         Kvco = 2 pi dF_b/dv at the v where F_b(v) = f_lock  [rad/s/V]
//         Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 Cs)),  Cs = C1 C2/(C1 + C2)   (lpf.spice)
//         D(s) = e^{-s t_d} (1 - e^{-s T_p}) / (s T_p)
//           the pump's charge, I_mean T_ref a sample, comes as a rectangular pulse of width T_p
//           starting t_d after the sampling instant: a zero-order hold over T_p (unit DC gain,
//           phase -w T_p/2, magnitude sinc(w T_p/2)) behind a pure delay t_d. T_p = 0 gives the
//           delay alone; t_d = T_p = 0 the continuous loop of lpf.spice's header.
//   (G2)  L(jw) = sum_{k=-K..K} G(j(w + k w_s)),  w_s = 2 pi / T_ref
//           the loop gain of the sampled loop seen at the sampling instants: the detector
//           samples the phase once per reference period (an impulse train of the charge
//           I_mean T_ref) and the aliases of G fold onto w. K = 0 is (G1).
//   Unity-gain frequency: |G| (or |L|) = 1, found by bisection on log w (|G| falls with w).
//   Phase margin: 180 deg + arg G(j w_c), the argument taken in (-360, 0] deg.
#pragma once

#include "params.hpp"

#include <complex>

namespace sspll::model {

struct OpenLoop {
    double kpd = 0;    // A/rad
    double kvco = 0;   // rad/s/V
    double r1 = 0, c1 = 0, c2 = 0;
    double td = 0;     // sampling instant to the pulse start (s)
    double tp = 0;     // pulse width (s); 0: an impulse
    double t_ref = 0;  // sampling period (s)
};

// Kpd from the sspd_current table's slope at zero error, Kvco from band `band`
// at the vctl where it reaches f_lock (returned in v_lock), R1 = lpf_r1_code[code] (the gain code
// 0..7, loop.hpp E13; another code throws). t_d:
//   from_crossing = false: sspd_td, from the sampling instant (the end of tracking) to the pulse,
//     as lpf.spice's header counts it;
//   from_crossing = true: sspd_t_sample + sspd_td - sspd_lock_timing, from the oscillator's rising
//     crossing at lock, where the event model (loop.hpp, S1) reads the phase: the delay of the
//     event model's own loop.
OpenLoop open_loop_from_params(const Params& p, int band, int code, double* v_lock = nullptr, bool from_crossing = false);

std::complex<double> filter_z(const OpenLoop& g, double w);     // Z(jw)
std::complex<double> hold_delay(const OpenLoop& g, double w);   // D(jw)
std::complex<double> gain_continuous(const OpenLoop& g, double w);             // (G1)
std::complex<double> gain_sampled(const OpenLoop& g, double w, int k = 400);   // (G2)

struct Crossover {
    double wc = 0;       // rad/s
    double fc = 0;       // Hz
    double pm_deg = 0;   // phase margin
};

// Unity-gain frequency and phase margin of (G1) (sampled = false) or (G2).
Crossover crossover(const OpenLoop& g, bool sampled);

}  // namespace sspll::model
