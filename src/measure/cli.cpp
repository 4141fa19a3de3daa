#include "cli.hpp"

#include "div.hpp"
#include "decisions.hpp"
#include "error.hpp"
#include "loop.hpp"
#include "numparse.hpp"
#include "osc.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>

namespace sspll::measure {

namespace {

const char* kUsage =
    "usage:\n"
    "  sspll-measure loop FILE [--osc P,N] [--ref NAME] [--fref HZ] [--n N] [--cycles C]\n"
    "                          [--supply V:I]... [--phase TOL_PS] [--edges OUT]\n"
    "      FILE: ngspice wrdata file (set wr_singlescale, set wr_vecnames).\n"
    "      --osc P,N   oscillator columns, v(P)-v(N) is measured (default v(tp),v(tn))\n"
    "      --ref NAME  reference column; the window is its last C rising mid-level periods\n"
    "      --fref HZ   reference frequency when --ref is absent (default 500e6); with --ref,\n"
    "                  the measured reference must agree within 1%\n"
    "      --n N       carrier = N * f_ref (default 32)\n"
    "      --cycles C  reference periods in the window (default 20)\n"
    "      --supply V:I  supply voltage and source current columns; power = -v*i\n"
    "      --phase TOL_PS  track the oscillator's timing at each reference edge (needs --ref);\n"
    "                  prints phase_err0_ps, phase_dev_ps and settle_ns (last edge off lock by\n"
    "                  more than TOL_PS, from the first edge)\n"
    "      --edges OUT with --phase, also writes OUT: one line `k t_edge d e` (s) for each\n"
    "                  reference edge with an oscillator crossing: d = edge to the next rising\n"
    "                  crossing, e = d - d_lock wrapped into one carrier period, d_lock the\n"
    "                  circular mean of d over the window (the settled lock timing)\n"
    "      prints lock_ppm, f_osc_ghz, spur_dbc and, with --supply, power_mw\n"
    "  sspll-measure osc LOG\n"
    "      LOG: ngspice log with lines `oscpt code=<n> vctl=<V> f=<Hz> amp=<V>`\n"
    "      prints f_low_ghz, f_high_ghz, overlap_mhz, bands16 (how many bands reach 16 GHz),\n"
    "      kvco_mhz_v, band16, vctl16 (of the crossing nearest 0.6 V; left out when bands16 is\n"
    "      0), amp_min_v, then for each band bNN (two digits) that reaches 16 GHz\n"
    "      kvco16_bNN_mhz_v and vctl16_bNN (the slope and control voltage of its crossing\n"
    "      nearest 0.6 V)\n"
    "  sspll-measure div FILE [--i P,N] [--q P,N] [--settle S] [--cycles C]\n"
    "      FILE: ngspice wrdata file (set wr_singlescale, set wr_vecnames).\n"
    "      --i P,N     I pair columns (default v(ck0),v(ck180)); --q P,N Q pair (v(ck90),v(ck270))\n"
    "      --settle S  I cycles left out at the start (default 24); --cycles C measured (default 8)\n"
    "      prints quad_err_deg, duty_pct, f_out_ghz, swing_i_v, swing_q_v\n"
    "  sspll-measure decisions [--clk NAME] [--up NAME] [--dn NAME] [--skip N] --count M CASE...\n"
    "      CASE: NAME:SIGN:FILE, SIGN up or dn (the right answer), FILE an ngspice wrdata file;\n"
    "      reads dec_up/dec_dn at each falling edge of the clock (default v(clk125), v(dec_up),\n"
    "      v(dec_dn)), drops the first N (default 0) and counts M (each case takes the --skip\n"
    "      and --count given before it); prints dec_NAME_right,\n"
    "      dec_NAME_wrong, dec_NAME_none, dec_NAME_share_pct for each case, then dec_share_min_pct\n";

struct UsageError : MeasureError {
    using MeasureError::MeasureError;
};

void figure(std::ostream& out, const char* name, const char* fmt, double v) {
    if (!std::isfinite(v)) throw MeasureError(std::string("figure ") + name + " is not finite");
    char buf[64];
    std::snprintf(buf, sizeof buf, fmt, v);
    out << name << " = " << buf << "\n";
}

double positive_number(const std::string& opt, const std::string& s) {
    double v = 0.0;
    if (!parse_double(s, v) || !std::isfinite(v) || !(v > 0.0))
        throw UsageError(opt + " needs a positive number, got '" + s + "'");
    return v;
}

int positive_int(const std::string& opt, const std::string& s) {
    long v = 0;
    if (!parse_long(s, v) || v < 1 || v > 1000000)
        throw UsageError(opt + " needs a positive integer, got '" + s + "'");
    return static_cast<int>(v);
}

// Splits "a<sep>b" into two non-empty parts; exactly one separator.
void split_pair(const std::string& opt, const std::string& s, char sep, std::string& a,
                std::string& b) {
    const auto pos = s.find(sep);
    if (pos == std::string::npos || s.find(sep, pos + 1) != std::string::npos || pos == 0 ||
        pos + 1 == s.size())
        throw UsageError(opt + " needs A" + std::string(1, sep) + "B, got '" + s + "'");
    a = s.substr(0, pos);
    b = s.substr(pos + 1);
}

// --edges: the per-edge timing of the oscillator against each reference edge.
void write_edges(const std::string& path, const std::string& source, const LoopResult& r,
                 const LoopOptions& opt) {
    if (!r.has_phase) throw UsageError("--edges needs --phase");
    std::ostringstream os;
    char line[160];
    os << "# sspll-measure loop --edges: per reference edge, from " << source << "\n";
    std::snprintf(line, sizeof line,
                  "# carrier period %.9e s (n %d x f_ref %.9g Hz); d_lock %.9e s, the circular "
                  "mean of d over the final %d reference cycles\n",
                  1.0 / (opt.n * r.f_ref), opt.n, r.f_ref, r.d_lock, opt.cycles);
    os << line;
    os << "# k t_edge_s d_s e_s   (d: edge to the next rising crossing; e = d - d_lock, wrapped)\n";
    for (std::size_t k = 0; k < r.edge_t.size(); ++k) {
        if (!std::isfinite(r.edge_t[k]) || !std::isfinite(r.edge_d[k]) || !std::isfinite(r.edge_e[k]))
            throw MeasureError("edge " + std::to_string(k) + " has a timing that is not finite");
        std::snprintf(line, sizeof line, "%zu %.12e %.9e %.9e\n", k, r.edge_t[k], r.edge_d[k],
                      r.edge_e[k]);
        os << line;
    }
    std::ofstream f(path);
    if (!f) throw MeasureError("cannot write " + path);
    f << os.str();
    f.close();
    if (!f) throw MeasureError("cannot write " + path);
}

int cmd_loop(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    if (args.size() < 2) throw UsageError("loop needs a waveform file");
    LoopOptions opt;
    const std::string file = args[1];
    std::string edges_file;
    for (std::size_t k = 2; k < args.size(); ++k) {
        const std::string& a = args[k];
        if (k + 1 >= args.size()) throw UsageError("option " + a + " needs a value");
        const std::string& v = args[++k];
        if (a == "--osc") {
            split_pair(a, v, ',', opt.osc_p, opt.osc_n);
        } else if (a == "--ref") {
            if (v.empty()) throw UsageError("--ref needs a column name");
            opt.ref = v;
        } else if (a == "--fref") {
            opt.fref = positive_number(a, v);
            opt.fref_given = true;
        } else if (a == "--n") {
            opt.n = positive_int(a, v);
        } else if (a == "--cycles") {
            opt.cycles = positive_int(a, v);
        } else if (a == "--phase") {
            opt.phase = true;
            opt.settle_tol = positive_number(a, v) * 1e-12;
        } else if (a == "--edges") {
            if (v.empty()) throw UsageError("--edges needs a file name");
            edges_file = v;
        } else if (a == "--supply") {
            std::string sv, si;
            split_pair(a, v, ':', sv, si);
            opt.supplies.emplace_back(sv, si);
        } else {
            throw UsageError("unknown option '" + a + "'");
        }
    }
    const Waveform w = Waveform::read_wrdata(file);
    const LoopResult r = measure_loop(w, opt);

    char note[512];
    std::snprintf(note, sizeof note,
                  "# window %.6e .. %.6e s, %d reference cycles, f_ref %.9g Hz (%s), %d rising "
                  "oscillator crossings, DFT on %zu points; sidebands lower %.3f dBc, upper %.3f dBc",
                  r.w0, r.w1, opt.cycles, r.f_ref, opt.ref.empty() ? "given" : "measured",
                  r.osc_edges, r.dft_points, r.lsb_dbc, r.usb_dbc);
    err << note << "\n";
    for (const SupplyPower& s : r.supplies) {
        std::snprintf(note, sizeof note, "# supply %s : %s delivers %.6f mW", s.voltage.c_str(),
                      s.current.c_str(), s.power_mw);
        err << note << "\n";
    }

    std::ostringstream fig;  // written to `out` only once every figure is good
    figure(fig, "lock_ppm", "%.4f", r.lock_ppm);
    figure(fig, "f_osc_ghz", "%.7f", r.f_osc / 1e9);
    figure(fig, "spur_dbc", "%.3f", r.spur_dbc);
    if (r.has_power) figure(fig, "power_mw", "%.4f", r.power_mw);
    if (r.has_phase) {
        figure(fig, "phase_err0_ps", "%.3f", r.phase_err0 * 1e12);
        figure(fig, "phase_dev_ps", "%.3f", r.phase_dev * 1e12);
        figure(fig, "settle_ns", "%.3f", r.settle * 1e9);
    }
    if (!edges_file.empty()) write_edges(edges_file, file, r, opt);
    out << fig.str();
    return 0;
}

int cmd_div(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    if (args.size() < 2) throw UsageError("div needs a waveform file");
    DivOptions opt;
    const std::string file = args[1];
    for (std::size_t k = 2; k < args.size(); ++k) {
        const std::string& a = args[k];
        if (k + 1 >= args.size()) throw UsageError("option " + a + " needs a value");
        const std::string& v = args[++k];
        if (a == "--i") {
            split_pair(a, v, ',', opt.i_p, opt.i_n);
        } else if (a == "--q") {
            split_pair(a, v, ',', opt.q_p, opt.q_n);
        } else if (a == "--settle") {
            long s = 0;
            if (!parse_long(v, s) || s < 0 || s > 1000000)
                throw UsageError(a + " needs a whole number of cycles, got '" + v + "'");
            opt.settle = static_cast<int>(s);
        } else if (a == "--cycles") {
            opt.cycles = positive_int(a, v);
        } else {
            throw UsageError("unknown option '" + a + "'");
        }
    }
    const DivResult r = measure_div(Waveform::read_wrdata(file), opt);
    char note[512];
    std::snprintf(note, sizeof note,
                  "# window %.6e .. %.6e s, %d cycles after %d; spacings I-Q %.4f, Q-Ib %.4f, "
                  "Ib-Qb %.4f, Qb-I %.4f deg (worst %d); duty I %.4f %%, Q %.4f %%",
                  r.w0, r.w1, opt.cycles, opt.settle, r.spacing[0], r.spacing[1], r.spacing[2],
                  r.spacing[3], r.worst_spacing + 1, r.duty_i, r.duty_q);
    err << note << "\n";
    std::ostringstream fig;  // written to `out` only once every figure is good
    figure(fig, "quad_err_deg", "%.4f", r.quad_err_deg);
    figure(fig, "duty_pct", "%.4f", r.duty_pct);
    figure(fig, "f_out_ghz", "%.6f", 1e-9 / r.period);
    figure(fig, "swing_i_v", "%.4f", r.swing_i);
    figure(fig, "swing_q_v", "%.4f", r.swing_q);
    out << fig.str();
    return 0;
}

int cmd_osc(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    if (args.size() != 2) throw UsageError("osc needs exactly one log file");
    const OscResult r = measure_osc(read_osc_log(args[1]));
    char note[256];
    if (r.crossings.empty())
        std::snprintf(note, sizeof note,
                      "# %d codes; least overlap between codes %ld and %ld; no band crosses 16 GHz "
                      "(the table spans %.4f to %.4f GHz): kvco_mhz_v, band16 and vctl16 are not "
                      "printed",
                      r.codes, r.overlap_code, r.overlap_code + 1, r.f_low / 1e9, r.f_high / 1e9);
    else
        std::snprintf(note, sizeof note,
                      "# %d codes; least overlap between codes %ld and %ld; 16 GHz crossing in "
                      "code %ld",
                      r.codes, r.overlap_code, r.overlap_code + 1, r.band16);
    err << note << "\n";
    std::ostringstream fig;  // written to `out` only once every figure is good
    figure(fig, "f_low_ghz", "%.6f", r.f_low / 1e9);
    figure(fig, "f_high_ghz", "%.6f", r.f_high / 1e9);
    figure(fig, "overlap_mhz", "%.3f", r.overlap / 1e6);
    figure(fig, "bands16", "%.0f", static_cast<double>(r.crossings.size()));
    if (!r.crossings.empty()) {
        figure(fig, "kvco_mhz_v", "%.3f", r.kvco / 1e6);
        figure(fig, "band16", "%.0f", static_cast<double>(r.band16));
        figure(fig, "vctl16", "%.6f", r.vctl16);
    }
    figure(fig, "amp_min_v", "%.6f", r.amp_min);
    for (const OscCrossing& c : r.crossings) {
        const std::string tag = osc_band_tag(c.code);
        figure(fig, ("kvco16_" + tag + "_mhz_v").c_str(), "%.3f", c.kvco / 1e6);
        figure(fig, ("vctl16_" + tag).c_str(), "%.6f", c.vctl);
    }
    out << fig.str();
    return 0;
}

// decisions [options] CASE...: counts of the helper detector's retimed decisions.
int cmd_decisions(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    DecisionOptions opt;
    bool count_given = false;
    // each case, its file and the --skip / --count in force where it stands
    struct Spec {
        DecisionCase dc;
        std::string file;
        DecisionOptions opt;
    };
    std::vector<Spec> specs;
    for (std::size_t k = 1; k < args.size(); ++k) {
        const std::string& a = args[k];
        if (a.compare(0, 2, "--") == 0) {
            if (k + 1 >= args.size()) throw UsageError("option " + a + " needs a value");
            const std::string& v = args[++k];
            if (a == "--clk" || a == "--up" || a == "--dn") {
                if (v.empty()) throw UsageError(a + " needs a column name");
                (a == "--clk" ? opt.clk : a == "--up" ? opt.up : opt.dn) = v;
            } else if (a == "--skip") {
                long n = -1;
                if (!parse_long(v, n) || n < 0 || n > 1000000)
                    throw UsageError("--skip needs a whole number of samples, got '" + v + "'");
                opt.skip = static_cast<int>(n);
            } else if (a == "--count") {
                opt.count = positive_int(a, v);
                count_given = true;
            } else {
                throw UsageError("unknown option '" + a + "'");
            }
            continue;
        }
        // NAME:SIGN:FILE (the file may hold further colons)
        const auto c1 = a.find(':');
        const auto c2 = c1 == std::string::npos ? c1 : a.find(':', c1 + 1);
        if (c2 == std::string::npos || c2 + 1 == a.size())
            throw UsageError("a case is NAME:SIGN:FILE, got '" + a + "'");
        DecisionCase dc;
        dc.name = a.substr(0, c1);
        const std::string sign = a.substr(c1 + 1, c2 - c1 - 1);
        bool name_ok = !dc.name.empty();
        for (char ch : dc.name)
            name_ok = name_ok && ((ch >= 'a' && ch <= 'z') || (ch >= '0' && ch <= '9') || ch == '_');
        if (!name_ok) throw UsageError("a case name is lower-case letters, digits and _, got '" + dc.name + "'");
        if (sign == "up") dc.right = Sign::Up;
        else if (sign == "dn") dc.right = Sign::Dn;
        else throw UsageError("the sign of case " + dc.name + " is up or dn, got '" + sign + "'");
        for (const auto& s : specs)
            if (s.dc.name == dc.name) throw UsageError("case " + dc.name + " is given twice");
        if (!count_given) throw UsageError("--count must come before the cases it applies to");
        specs.push_back({dc, a.substr(c2 + 1), opt});
    }
    if (!count_given) throw UsageError("decisions needs --count");
    if (specs.empty()) throw UsageError("decisions needs at least one case");

    std::vector<DecisionCase> cases;
    char note[256];
    for (auto& s : specs) {
        s.dc.count = count_decisions(Waveform::read_wrdata(s.file), s.dc.right, s.opt);
        std::snprintf(note, sizeof note,
                      "# case %s (right: dec_%s): %d samples after %d skipped, from %.6e to %.6e s",
                      s.dc.name.c_str(), s.dc.right == Sign::Up ? "up" : "dn", s.opt.count, s.opt.skip,
                      s.dc.count.t_first, s.dc.count.t_last);
        err << note << "\n";
        cases.push_back(s.dc);
    }
    const std::size_t worst = smallest_share(cases);
    err << "# smallest share: case " << cases[worst].name << "\n";

    std::ostringstream fig;  // written to `out` only once every figure is good
    for (const DecisionCase& c : cases) {
        const std::string p = "dec_" + c.name + "_";
        figure(fig, (p + "right").c_str(), "%.0f", c.count.right);
        figure(fig, (p + "wrong").c_str(), "%.0f", c.count.wrong);
        figure(fig, (p + "none").c_str(), "%.0f", c.count.none);
        figure(fig, (p + "share_pct").c_str(), "%.2f", c.count.share_pct);
    }
    figure(fig, "dec_share_min_pct", "%.2f", cases[worst].count.share_pct);
    out << fig.str();
    return 0;
}

}  // namespace

int run_cli(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    try {
        if (args.empty()) throw UsageError("no command");
        if (args[0] == "loop") return cmd_loop(args, out, err);
        if (args[0] == "osc") return cmd_osc(args, out, err);
        if (args[0] == "div") return cmd_div(args, out, err);
        if (args[0] == "decisions") return cmd_decisions(args, out, err);
        if (args[0] == "-h" || args[0] == "--help" || args[0] == "help") {
            err << kUsage;
            return 0;
        }
        throw UsageError("unknown command '" + args[0] + "'");
    } catch (const UsageError& e) {
        err << "sspll-measure: error: " << e.what() << "\n" << kUsage;
        return 2;
    } catch (const std::exception& e) {
        err << "sspll-measure: error: " << e.what() << "\n";
        return 1;
    }
}

}  // namespace sspll::measure
