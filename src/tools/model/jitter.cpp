// sspll-model jitter PARAMS NOISE [--band B] [--code C] [--points N] [--spectra FILE]
// Integrated jitter of the locked loop, an estimate: the noise sources of the noise file NOISE
// (src/model/noise.hpp; benches/model-noise.sh makes it at one corner from the blocks'
// transistors, schematic) shaped by the closed loop built from the parameter file PARAMS
// (src/model/openloop.hpp, G1 and G2, at band B's lock point) and integrated from 10 kHz to
// 100 MHz on N points evenly spaced in log f (default 2001; noise.hpp, J1 and J2). Without --band,
// the band that sspll-model openloop chooses, by the same function (src/tools/model/band.cpp): the
// band whose lock point lies nearest the middle of its table's control range. The delay from sample to charge is counted from
// the oscillator's crossing at lock, as in sspll-model openloop (from_crossing = true). The loop's
// R1 = lpf_r1_code[C] (src/model/loop.hpp, E13), C from --code or, without it, the code the logic
// picks at the file's f_ref (as sspll-model openloop); R1's noise source stays the noise file's
// (its r1 and r1_psd, lpf's R1 alone as that bench ran it; ktrim's segments' noise is not in it).
// Prints:
//   jitter_ps          total rms jitter of an 8 GHz phase (s of the 16 GHz oscillator's phase:
//                      the 8 GHz phase has half its phase at half its frequency), ps
//   jitter_ref_ps, jitter_osc_ps, jitter_sampler_ps, jitter_pump_ps, jitter_r1_ps
//                      each source alone, ps rms
// and # lines: each source's share of the variance, the reference profile, the loop's bandwidth,
// the oscillator's phase noise (white coefficient, 1/f^3 corner of its bound, L at 1 and 10 MHz,
// Gamma_rms), its share with the reference-current path's signed conversion in place of the bound
// (noise.hpp, O6; context only), the sampler's and pump's figures.
// --spectra FILE writes the integration's grid (J1): at each of the N frequencies f, each source's
// output phase PSD S_s(f) = |H_s|^2 times the source (noise.hpp, output_psd: C1-C5 with O4, R1,
// S3, P1, Q1) and their sum, single-sided, rad^2/Hz of the 16 GHz oscillator's phase (L(f) =
// S(f) / 2); columns f_hz ref osc sampler pump r1 total, with the figures above in # lines.
#include "model.hpp"

#include "band.hpp"
#include "calcode.hpp"

#include "../../model/error.hpp"
#include "../../model/noise.hpp"
#include "../../model/openloop.hpp"
#include "../../model/params.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>

namespace sspll::tools {

using namespace sspll::model;

namespace {

// --spectra: each source's output phase PSD on the grid of (J1), the header's columns.
void write_spectra(const std::string& out, const char* params, const char* noise, const OpenLoop& g, const Params& p,
                   const Noise& nz, int band, const JitterResult& r, double f1, double f2, int n) {
    std::FILE* f = std::fopen(out.c_str(), "w");
    if (!f) throw ModelError("cannot write " + out);
    std::fprintf(f, "# sspll-model jitter %s %s: band %d; output phase PSD of the 16 GHz oscillator by source, "
                    "single-sided, rad^2/Hz (L = S/2); %d points evenly in ln f, %.0f Hz to %.0f Hz (J1)\n",
                 params, noise, band, n, f1, f2);
    std::fprintf(f, "# jitter_ps = %.4f", r.jitter_total_s * 1e12);
    for (int s = 0; s < kSources; ++s)
        std::fprintf(f, ", jitter_%s_ps = %.4f", source_name(static_cast<Source>(s)), r.jitter_s[s] * 1e12);
    std::fprintf(f, "\n# f_hz");
    for (int s = 0; s < kSources; ++s) std::fprintf(f, " %s", source_name(static_cast<Source>(s)));
    std::fprintf(f, " total\n");
    const double a = std::log(f1), hstep = (std::log(f2) - a) / (n - 1);
    for (int i = 0; i < n; ++i) {
        const double fi = std::exp(a + i * hstep);
        double o[kSources], sum = 0;
        output_psd(g, p, nz, fi, o);
        std::fprintf(f, "%.6e", fi);
        for (int s = 0; s < kSources; ++s) {
            std::fprintf(f, " %.6e", o[s]);
            sum += o[s];
        }
        std::fprintf(f, " %.6e\n", sum);
    }
    if (std::fclose(f) != 0) throw ModelError("cannot write " + out);
}

}  // namespace

int cmd_jitter(int argc, char** argv) {
    if (argc < 2) {
        std::fprintf(stderr, "usage: sspll-model jitter PARAMS NOISE [--band B] [--code C] [--points N] [--spectra FILE]\n");
        return 2;
    }
    const Params p = read_params(argv[0]);
    const Noise nz = read_noise(argv[1]);
    int band = -1, points = 2001;
    std::string spectra;
    const char* code_text = nullptr;
    for (int i = 2; i < argc; ++i) {
        const std::string a = argv[i];
        if (a == "--band" && i + 1 < argc) {
            band = parse_band(argv[++i]);
        } else if (a == "--code" && i + 1 < argc) {
            code_text = argv[++i];
        } else if (a == "--points" && i + 1 < argc) {
            char* end = nullptr;
            const long n = std::strtol(argv[++i], &end, 10);
            if (*end != '\0' || n < 11 || n > 1000000) throw ModelError("--points takes 11..1000000, not " + std::string(argv[i]));
            points = static_cast<int>(n);
        } else if (a == "--spectra" && i + 1 < argc) {
            spectra = argv[++i];
        } else {
            throw ModelError("jitter: unknown argument " + a);
        }
    }
    if (band < 0) band = default_band(p, "jitter");
    std::string why;
    const int code = code_of(p, argv[0], code_text, why);
    double v_lock = 0;
    const OpenLoop g = open_loop_from_params(p, band, code, &v_lock, true);
    const Crossover cs = crossover(g, true);
    const double f1 = 1e4, f2 = 1e8;
    const JitterResult r = integrate_jitter(g, p, nz, f1, f2, points);
    const double pi = std::acos(-1.0);

    std::printf("# estimate: noise sources from the blocks' transistors (schematic, ngspice .noise and an ISF\n"
                "# from charge kicks), shaped by the loop model's closed loop; integrated %.0f Hz to %.0f MHz on %d points\n",
                f1, f2 / 1e6, points);
    std::printf("# gain code %d (%s): R1 = lpf_r1_code[%d] = %.1f ohm in the loop (R1's noise: the noise file's r1, %.1f ohm)\n",
                code, why.c_str(), code, g.r1, nz.r1);
    std::printf("# band %d, lock at vctl %.4f V; loop bandwidth (G2) %.3f MHz, phase margin %.2f deg\n", band, v_lock,
                cs.fc / 1e6, cs.pm_deg);
    if (nz.band != band)
        std::printf("# note: the noise file's decks ran in band %d, not in band %d\n", nz.band, band);
    std::printf("# reference profile at %.4g MHz (assumed, see the noise file):", nz.ref_carrier / 1e6);
    for (size_t i = 0; i < nz.ref_profile.x.size(); ++i)
        std::printf(" %.3g Hz %.1f%s", nz.ref_profile.x[i], nz.ref_profile.y[i], i + 1 < nz.ref_profile.x.size() ? "," : "");
    std::printf(" dBc/Hz\n");
    const double k2 = osc_k2(nz);
    std::printf("# oscillator (free-running, %.4f GHz in its bench): white part (O2) S_phi = %.4g / f^2 rad^2/Hz,"
                " L(1 MHz) = %.2f dBc/Hz; with the bound on its 1/f^3 part (O3): L(1 MHz) = %.2f dBc/Hz,"
                " L(10 MHz) = %.2f dBc/Hz, corner %.3g Hz; Gamma_rms %.3f (q_max %.3g C)\n",
                nz.osc_f0 / 1e9, k2, 10 * std::log10(0.5 * osc_phase_psd(nz, 1e6, true)),
                10 * std::log10(0.5 * osc_phase_psd(nz, 1e6)), 10 * std::log10(0.5 * osc_phase_psd(nz, 1e7)),
                osc_corner(nz), osc_gamma_rms(nz), osc_qmax(nz));
    const double a_held = sampler_a_held(nz);
    std::printf("# sampler: held rms %.3g mV, held slope %.4g V/rad, %.3g mrad rms a sample; pump: white %.3g A/rtHz on, duty %.3f;"
                " R1 %.1f ohm, %.3g V/rtHz at 1 MHz (4kTR %.3g)\n",
                std::sqrt(nz.sampler_var) * 1e3, a_held, std::sqrt(nz.sampler_var) / a_held * 1e3,
                std::sqrt(nz.pump_psd.y.back()), p.sspd_tp / p.t_ref(), nz.r1, std::sqrt(r1_voltage_psd(nz, 1e6)),
                std::sqrt(4 * kBoltzmann * nz.temp_k * nz.r1));
    std::printf("# effective pump transconductance Kpd / (A_held Tp/Tref) %.3g mS (static, bench: %.3g mS)\n",
                g.kpd / (a_held * p.sspd_tp / p.t_ref()) * 1e3, nz.pump_g * 1e3);
    std::printf("jitter_ps = %.4f\n", r.jitter_total_s * 1e12);
    for (int s = 0; s < kSources; ++s)
        std::printf("jitter_%s_ps = %.4f\n", source_name(static_cast<Source>(s)), r.jitter_s[s] * 1e12);
    for (int s = 0; s < kSources; ++s)
        std::printf("# share %-8s %6.2f %% of the variance (%.4g rad^2 of the 16 GHz phase)\n",
                    source_name(static_cast<Source>(s)), 100 * r.var[s] / r.var_total, r.var[s]);
    // The oscillator's white part alone (O2), to show how much of its share the bound (O3) makes.
    const double osc_white = integrate_log(
        [&](double f) { return std::norm(shaping(g, 2 * pi * f).h_osc) * osc_phase_psd(nz, f, true); }, f1, f2, points);
    std::printf("# oscillator's white part alone (O2): %.4f ps; the rest of jitter_osc_ps is the bound on its 1/f^3 part (O3)\n",
                std::sqrt(osc_white) / (2 * pi * p.f_lock()) * 1e12);
    // (O6): the reference-current path's signed conversion in place of the bound
    const double rho = osc_path_coherence(nz);
    const double osc_signed = integrate_log(
        [&](double f) { return std::norm(shaping(g, 2 * pi * f).h_osc) * osc_phase_psd(nz, f, false, rho); }, f1, f2, points);
    std::printf("# were the whole 1/f^3 part on the tail's reference-current path (O6, rho = %.3f), the oscillator's share"
                " would be %.4f ps and the total %.4f ps (context; the figures above keep the bound)\n",
                rho, std::sqrt(osc_signed) / (2 * pi * p.f_lock()) * 1e12,
                std::sqrt(r.var_total - r.var[kOsc] + osc_signed) / (2 * pi * p.f_lock()) * 1e12);
    if (!spectra.empty()) write_spectra(spectra, argv[0], argv[1], g, p, nz, band, r, f1, f2, points);
    std::printf("# integrated phase %.4g mrad rms of the 16 GHz oscillator = %.4g mrad of an 8 GHz phase\n",
                std::sqrt(r.var_total) * 1e3, 0.5 * std::sqrt(r.var_total) * 1e3);
    return 0;
}

}  // namespace sspll::tools
