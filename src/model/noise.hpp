// Integrated jitter of the locked loop: noise sources measured on the blocks' transistors
// (benches/model-noise.sh writes them to a noise file at one corner), each shaped by the closed
// loop of openloop.hpp and integrated over an offset band. ngspice has no periodic noise
// analysis and its devices are silent in transient, so every figure made here is an estimate
// from simulated sensitivities and device noise.
//
// Phases are in rad of the 16 GHz oscillator (the loop has no divider); PSDs are single-sided
// (rad^2/Hz, A^2/Hz, V^2/Hz), as ngspice's .noise gives them. An 8 GHz phase of the divide-by-2
// carries half the oscillator's phase at half its frequency, so its jitter in seconds is the
// oscillator's integrated phase converted at the oscillator's frequency (J2); the divider's and
// buffers' own noise is not in the estimate.
//
// Noise file (text, one entry a line, `#` starts a comment, blank lines skipped):
//   name = value          a scalar (SI units)
//   table NAME            then lines "x y" (x strictly increasing, at least two), closed by `end`
//   grid NAME             then one line "freq f1 ... fn" and lines "theta s1 ... sn"
//                         (theta strictly increasing in [0, 2 pi)), closed by `end`
// Entries, each required once (an unknown, repeated, missing or garbled entry throws ModelError
// naming the file and line):
//   temp_k            the corner's temperature (K)
//   band              the oscillator band the decks ran in (an integer)
//   ref_carrier       the reference's frequency (Hz) at which ref_profile is stated
//   table ref_profile offset (Hz) -> L(f) (dBc/Hz) of the reference, a stated profile
//   osc_f0            the oscillator's frequency in the kicked run (Hz)
//   osc_amp           its differential peak amplitude v(tp) - v(tn) (V)
//   osc_l             the coil's differential inductance at the carrier (H), for q_max (O5)
//   table osc_isf     theta (rad, from the rising zero crossing of v(tp) - v(tn)) -> h_tp (rad/C),
//                     the phase shift per charge injected into tp
//   grid osc_psd      at each held phase theta, the density of h_tp i_tp + h_tn i_tn
//                     ((rad/s)^2/Hz) over the frequencies of the freq row; the last column is
//                     the density at the carrier (the white part, O2). The rows are evenly spaced
//                     over the whole cycle or over its first half (the second half of a
//                     symmetric core is the first mirrored and has the same densities): the
//                     means over the cycle below are plain means over the rows.
//   table osc_path_re, table osc_path_im
//                     theta -> the real and imaginary parts of the transfer (rad/s per A) at
//                     10 kHz from a current into ib_vco (the tail's reference current) to
//                     h_tp i_tp + h_tn i_tn, at the grid's phases
//   sampler_var       variance of the held difference v(hp) - v(hn) while tracking (V^2)
//   sampler_th_gain   |v(hp) - v(hn)| / |v(tp) - v(tn)| of the tracking network at the carrier
//   pump_g            the pump's static transconductance (A/V), context only
//   table pump_psd    f (Hz) -> the pump's current noise into vctl with its pulse on (A^2/Hz)
//   r1                the filter's R1 (ohm) as run at the corner
//   table r1_psd      f (Hz) -> R1's noise voltage (V^2/Hz)
//
// Equations (each function below names the ones it implements):
// Oscillator (linear time-variant phase response):
//   (O1) dphi/dt = h_tp(theta) i_tp(t) + h_tn(theta) i_tn(t), h in rad/C (h = Gamma / q_max);
//        h_tn(theta) = h_tp(theta + pi) by the core's symmetry (applied in the bench).
//   (O2) white part: W(theta) = the grid's density at the carrier; cyclostationary white noise
//        gives S_phi(f) = <W>_theta / (2 pi f)^2 (the mean over the cycle of the effective ISF
//        squared times the source: Gamma_rms^2 i_n^2 / q_max^2 in the usual form).
//   (O3) baseband part: B(theta, f) = max(0, S(theta, f) - W(theta)) (flicker and the tail's
//        low-frequency noise); it converts through the cycle's mean of the effective ISF,
//        S_phi(f) = |<h_eff>|^2 / (2 pi f)^2, of which the bench knows only the magnitude at each
//        phase: the estimate is the bound (<sqrt B(theta, f)>_theta)^2 / (2 pi f)^2 (Minkowski:
//        no phase relation of the devices' shares gives more), so the 1/f^3 region is an upper
//        bound.
//   (O4) S_osc(f) = (O2) + (O3); the grid is interpolated linearly in sqrt(B) over log f and held
//        at its end values outside its frequencies.
//   (O6) context: the bound (O3) takes each phase's magnitude; a source whose path is one for
//        every phase (the tail's reference current, which carries most of the baseband part:
//        the bench's header) converts through the signed mean of its transfer H(theta), so on
//        that path alone the conversion is rho (O3) with rho = |<H>_theta|^2 / <|H|>_theta^2 <= 1.
//   (O5) context: q_max = C_d A with C_d = 1/((2 pi f0)^2 L) the tank's differential capacitance
//        and A = osc_amp; Gamma_rms = q_max sqrt(<h_tp^2>); L(f) = S_osc(f)/2.
// Reference:
//   (R1) S_ref(f) = 2 10^(L_ref(f)/10) (N f_ref / ref_carrier)^2 with N f_ref = f_lock: its phase
//        seen in rad of the oscillator; L_ref interpolated linearly in dB over log f, held at the
//        profile's end values outside it.
// Sampler:
//   (S1) A_held = sampler_th_gain osc_amp (V/rad): the held difference A_held sin(phi) changes
//        by A_held per rad of the oscillator's phase at the lock point.
//   (S2) sigma_phi^2 = sampler_var / A_held^2: each hold freezes an independent sample;
//   (S3) the samples, one a reference period, are white over the reference's Nyquist band:
//        S_samp(f) = 2 sigma_phi^2 / f_ref for 0 < f < f_ref/2, an input phase noise like the
//        reference's.
// Pump:
//   (P1) the pump conducts during T_p of each T_ref: with d = T_p/T_ref and W_p = pump_psd at its
//        highest frequency (its white part), S_pump(f) = d W_p + d^2 max(0, S_p(f) - W_p):
//        gating by a pulse train of duty d scales a white density by d (the sum of the pulse
//        train's squared Fourier coefficients) and a slow one by d^2 (its mean squared).
// R1:
//   (Q1) e_n^2(f) = r1_psd (the bench's density; 4 k T R1 for a plain resistor).
// Closed loop, with G = gain_continuous and L = gain_sampled of openloop.hpp (G1, G2), s = j w:
//   (C1) input phase (reference, sampler) to output:   H_in(w)  = G(jw) / (1 + L(jw))
//   (C2) oscillator phase to output:                    H_osc(w) = 1 / (1 + L(jw))
//   (C3) vctl voltage to output:                        H_v(w)   = (Kvco / jw) / (1 + L(jw))
//   (C4) pump current into vctl to output:              H_i(w)   = Z(jw) H_v(w)
//   (C5) R1's noise voltage to vctl: C2 || (R1 + C1) with e_n in the R1 branch gives
//        v = e_n C1 / ((C1 + C2)(1 + jw R1 Cs)), Cs = C1 C2/(C1 + C2), so
//                                                        H_r(w)   = C1 / ((C1 + C2)(1 + jw R1 Cs)) H_v(w)
// Integration:
//   (J1) sigma^2 = int_{f1}^{f2} S_out(f) df = int S_out(f) f d(ln f), trapezoids on n points
//        spaced evenly in ln f (n by count);
//   (J2) t_rms = sigma / (2 pi f_lock).
#pragma once

#include "openloop.hpp"
#include "params.hpp"
#include "table.hpp"

#include <complex>
#include <functional>
#include <istream>
#include <string>
#include <vector>

namespace sspll::model {

struct NoiseGrid {
    std::vector<double> freq;                 // the freq row (Hz), strictly increasing
    std::vector<double> theta;                // one per row (rad)
    std::vector<std::vector<double>> s;       // s[row][column]
};

struct Noise {
    double temp_k = 0;
    int band = -1;
    double ref_carrier = 0;
    Table ref_profile;
    double osc_f0 = 0, osc_amp = 0, osc_l = 0;
    Table osc_isf;
    NoiseGrid osc_psd;
    Table osc_path_re, osc_path_im;
    double sampler_var = 0, sampler_th_gain = 0;
    double pump_g = 0;
    Table pump_psd;
    double r1 = 0;
    Table r1_psd;
};

Noise parse_noise(std::istream& in, const std::string& source_name);
Noise read_noise(const std::string& path);

// Boltzmann's constant (J/K).
constexpr double kBoltzmann = 1.380649e-23;

// kT/C (V^2): the variance of a capacitor's voltage behind any resistance.
double ktc_variance(double temp_k, double c);

// (J1): int_{f1}^{f2} s(f) df on n points (n >= 2) evenly spaced in ln f.
double integrate_log(const std::function<double(double)>& s, double f1, double f2, int n);

// (O2)-(O4) on the noise file's grid: S_osc(f) (rad^2/Hz); white_only leaves out (O3), and
// base_scale multiplies it (1: the bound; rho of O6: that path's signed conversion).
double osc_phase_psd(const Noise& n, double f, bool white_only = false, double base_scale = 1.0);
// (O6): rho = |<H>|^2 / <|H|>^2 of the reference-current path.
double osc_path_coherence(const Noise& n);
// (O2) as a coefficient: S_osc = k2 / f^2 for the white part (rad^2 Hz).
double osc_k2(const Noise& n);
// The offset below which (O3) exceeds (O2) on the grid (0 if it never does above the grid's
// lowest frequency): the 1/f^3 corner of the bound.
double osc_corner(const Noise& n);
// (O5): q_max (C) and Gamma_rms.
double osc_qmax(const Noise& n);
double osc_gamma_rms(const Noise& n);

// (R1)
double ref_phase_psd(const Noise& n, double f_lock, double f);
// (S1)-(S3); 0 at and above f_ref/2
double sampler_phase_psd(const Noise& n, double f_ref, double f);
double sampler_a_held(const Noise& n);
// (P1)
double pump_current_psd(const Noise& n, double duty, double f);
// (Q1)
double r1_voltage_psd(const Noise& n, double f);

// (C1)-(C5) at w (rad/s) for the loop g (L from (G2) with k aliases, G from (G1)).
struct Shaping {
    std::complex<double> h_in, h_osc, h_v, h_i, h_r;
};
Shaping shaping(const OpenLoop& g, double w, int k = 400);

// One source's output phase PSD at f and its name; the integration sums them.
enum Source { kRef = 0, kOsc, kSampler, kPump, kR1, kSources };
const char* source_name(Source s);

struct JitterResult {
    double var[kSources] = {0, 0, 0, 0, 0};  // rad^2 of the oscillator's phase over the band
    double var_total = 0;
    double jitter_s[kSources] = {0, 0, 0, 0, 0};
    double jitter_total_s = 0;
};

// Output PSD of each source at f: |H|^2 times the source, (C1)-(C5) with (O4), (R1), (S3),
// (P1), (Q1).
void output_psd(const OpenLoop& g, const Params& p, const Noise& n, double f, double out[kSources], int k = 400);

// (J1), (J2) over [f1, f2] on n points.
JitterResult integrate_jitter(const OpenLoop& g, const Params& p, const Noise& nz, double f1, double f2, int n,
                              int k = 400);

}  // namespace sspll::model
