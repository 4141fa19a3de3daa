#!/usr/bin/env python3
"""Device stress from a transient: the largest |V| between each pair of terminals of every
sg13_lv MOS (d, g, s, b) and every npn13G2 (c, b, e, substrate), against the kit's limits.

A measurement of the datasheet's development benches (benches/datasheet/); not a sign-off bench.

  stress.py nodes LISTING > SAVE.sp
      the ".save" line of every node that a terminal of such a device sits on (from ngspice's
      `listing expand`, the flattened netlist), so that a run saves those nodes and no others
  stress.py measure LISTING RAW [--soa LOG] [--depth N] [--from T] [--out PREFIX]
      reads the flattened instance list and the binary raw file (ngspice `write`), prints the
      worst figure per block and terminal pair (instance, value, time, limit) and every
      (instance, pair) over its limit; with --soa, counts ngspice's npn13G2 safe-operating-area
      lines in LOG (`.option warn=1`, printed by the built-in VBIC model). --depth: how many
      levels of the instance path name the block (1 for a deck of blocks, 2 inside the macro
      instance xdut). --from T: only the time points at or after T seconds. --out PREFIX writes PREFIX.tsv (one line per instance and pair) and
      PREFIX.txt (the printed summary).
  stress.py soacheck TSV LOG
      ngspice's SOA lines in LOG against the node figures of a run's table (which (instance, pair)
      each flags, and the largest difference of the worst values)
  stress.py combine [--md] LABEL=TSV ...
      the worst per block and pair over several runs' tables (which run), and every (instance,
      pair) over its limit in any of them
  stress.py selftest DIR
      writes a synthetic listing and raw file with known answers into DIR and checks them.

The devices are found by their model in the flattened netlist: an N device whose model is one
of the kit's sg13g2_lv_nmos/pmos PSP cards (also the rfmode=1 cards and the standard cells'
transistors, which are sg13_lv too), and a Q device whose model is npn13g2_nx_vbic (the kit's
npn13G2 subcircuit). npn13G2's substrate terminal is the subcircuit's port bn, the far end of its
Rsub; where no Rsub is found, the VBIC instance's own substrate node.
Limits (the kit's model cards): 1.6 V for every pair of sg13_lv; npn13G2 vbe_max 1.6 V,
vce_max 1.6 V, vbc_max 5.1 V; the substrate pairs have no limit in the model (printed, not judged).
Any missing or garbled input exits non-zero with an "error:" line.
"""
import os
import re
import sys

import numpy as np

MOS_PAIRS = [("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"), ("s", "b"), ("d", "b")]
NPN_PAIRS = [("b", "e"), ("b", "c"), ("c", "e"), ("c", "sub"), ("b", "sub"), ("e", "sub")]
LIMITS = {"mos": {p: 1.6 for p in MOS_PAIRS},
          "npn": {("b", "e"): 1.6, ("b", "c"): 5.1, ("c", "e"): 1.6}}
MOS_MODEL = re.compile(r":sg13g2_lv_[np]mos_psp(_rf)?$")
NPN_MODEL = re.compile(r":npn13g2_nx_vbic$")
GROUND = {"0", "gnd"}


class StressError(Exception):
    pass


def read_listing(path):
    """Instances from ngspice `listing expand`: [(kind, path, {terminal: node})]."""
    try:
        text = open(path, errors="replace").read()
    except OSError as e:
        raise StressError(f"cannot read the listing {path}: {e}")
    lines = []
    for raw in text.splitlines():
        m = re.match(r"^\s*\d+\s*:\s*(.*)$", raw)
        if m:
            lines.append(m.group(1).split())
    if not lines:
        raise StressError(f"{path} holds no numbered netlist line (not an ngspice `listing expand`)")
    rsub = {}
    for tok in lines:
        if tok and tok[0].startswith("r.") and tok[0].endswith(".rsub") and len(tok) >= 3:
            rsub[tok[0][2:-len(".rsub")]] = (tok[1], tok[2])
    out = []
    for tok in lines:
        name = tok[0]
        if name.startswith("n.") and len(tok) >= 6 and MOS_MODEL.search(tok[5]):
            inst = name[2:].rsplit(".", 1)[0] if "." in name[2:] else name[2:]
            out.append(("mos", inst, dict(zip(("d", "g", "s", "b"), tok[1:5]))))
        elif name.startswith("q.") and len(tok) >= 7 and NPN_MODEL.search(tok[6]):
            # q name c b e substrate thermal model
            inst = name[2:].rsplit(".", 1)[0] if "." in name[2:] else name[2:]
            s1 = tok[4]
            sub = s1
            if inst in rsub:
                a, b = rsub[inst]
                sub = b if a == s1 else a
            out.append(("npn", inst, {"c": tok[1], "b": tok[2], "e": tok[3], "sub": sub}))
    if not out:
        raise StressError(f"{path}: no sg13_lv or npn13G2 instance found")
    return out


def read_raw(path):
    """ngspice binary raw file (real, one plot): (names, data[points, vars])."""
    try:
        blob = open(path, "rb").read()
    except OSError as e:
        raise StressError(f"cannot read the raw file {path}: {e}")
    key = b"Binary:\n"
    at = blob.find(key)
    if at < 0:
        raise StressError(f"{path}: no 'Binary:' section (write it with ngspice `write`, binary)")
    head = blob[:at].decode(errors="replace").splitlines()
    nvar = npts = None
    names = []
    invars = False
    for line in head:
        if line.startswith("Flags:") and "complex" in line:
            raise StressError(f"{path}: complex data, a transient was expected")
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            invars = True
        elif invars:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise StressError(f"{path}: garbled header ({len(names)} names, {nvar} variables)")
    body = blob[at + len(key):]
    need = nvar * npts * 8
    if len(body) < need or npts < 2:
        raise StressError(f"{path}: {len(body)} bytes of data, {need} expected (cut short?)")
    data = np.frombuffer(body[:need], dtype="<f8").reshape(npts, nvar)
    if names[0] != "time":
        raise StressError(f"{path}: the first variable is {names[0]}, not time")
    if not np.all(np.isfinite(data)):
        raise StressError(f"{path}: non-finite values in the data")
    return names, data


def node_key(node):
    node = node.lower()
    return None if node in GROUND else f"v({node})"


def cmd_nodes(listing):
    nodes = set()
    for _, _, term in read_listing(listing):
        for n in term.values():
            k = node_key(n)
            if k:
                nodes.add(k)
    words = sorted(nodes)
    lines = [".save v(ref) " + " ".join(words[:8])]
    for i in range(8, len(words), 8):
        lines.append("+ " + " ".join(words[i:i + 8]))
    print("\n".join(lines))


def measure(listing, rawfile, depth=1, t_from=None):
    inst = read_listing(listing)
    names, data = read_raw(rawfile)
    if t_from is not None:
        data = data[data[:, 0] >= t_from]
        if data.shape[0] < 2:
            raise StressError(f"{rawfile}: fewer than 2 points after {t_from} s")
    col = {n: i for i, n in enumerate(names)}
    t = data[:, 0]
    zero = np.zeros_like(t)

    def wave(node):
        k = node_key(node)
        if k is None:
            return zero
        if k not in col:
            raise StressError(f"{rawfile}: node {node} (a device terminal) was not saved")
        return data[:, col[k]]

    rows = []
    for kind, path, term in inst:
        w = {k: wave(v) for k, v in term.items()}
        block = ".".join(path.split(".")[:depth])
        for a, b in (MOS_PAIRS if kind == "mos" else NPN_PAIRS):
            d = np.abs(w[a] - w[b])
            i = int(np.argmax(d))
            lim = LIMITS[kind].get((a, b))
            rows.append({"block": block, "inst": path, "kind": kind, "pair": f"v{a}{b}",
                         "v": float(d[i]), "t": float(t[i]), "limit": lim,
                         "over": lim is not None and d[i] > lim})
    return rows, float(t[0]), float(t[-1])


SOA_LINE = re.compile(r"^Instance: (\S+) Model: (\S+) Time: (\S+) \|(V\w\w)\|=(\S+) has exceeded \w+=(\S+)")


def read_soa(path):
    """ngspice's SOA lines: {(instance, kind): [count, worst, time of worst]}."""
    try:
        text = open(path, errors="replace").read()
    except OSError as e:
        raise StressError(f"cannot read the SOA log {path}: {e}")
    out = {}
    for line in text.splitlines():
        m = SOA_LINE.match(line)
        if not m:
            continue
        key = (m.group(1), m.group(4).lower())
        v = float(m.group(5))
        e = out.setdefault(key, [0, 0.0, 0.0])
        e[0] += 1
        if v > e[1]:
            e[1], e[2] = v, float(m.group(3))
    return out


def summary(rows, t0, t1, soa=None, soa_path=None):
    out = [f"# stress over {t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns: {len({r['inst'] for r in rows})} instances "
           f"({len({r['inst'] for r in rows if r['kind'] == 'mos'})} sg13_lv, "
           f"{len({r['inst'] for r in rows if r['kind'] == 'npn'})} npn13G2)"]
    out.append("# worst per block and pair: block kind pair V instance t_ns limit")
    worst = {}
    for r in rows:
        k = (r["block"], r["kind"], r["pair"])
        if k not in worst or r["v"] > worst[k]["v"]:
            worst[k] = r
    for k in sorted(worst):
        r = worst[k]
        lim = "-" if r["limit"] is None else f"{r['limit']:.1f}"
        flag = " OVER" if r["over"] else ""
        out.append(f"worst {r['block']} {r['kind']} {r['pair']} {r['v']:.4f} {r['inst']} {r['t'] * 1e9:.4f} {lim}{flag}")
    over = sorted((r for r in rows if r["over"]), key=lambda r: -r["v"])
    out.append(f"# over the limit: {len(over)} (instance, pair)")
    for r in over:
        out.append(f"over {r['inst']} {r['kind']} {r['pair']} {r['v']:.4f} limit {r['limit']:.1f} at {r['t'] * 1e9:.4f} ns")
    if soa is not None:
        out += soa_check(rows, soa)
        out.append(f"# ngspice SOA lines ({soa_path}): {sum(v[0] for v in soa.values())} in all")
        for (i, k), (n, v, tt) in sorted(soa.items(), key=lambda x: -x[1][1]):
            out.append(f"soa {i} {k} count {n} worst {v:.4f} at {tt * 1e9:.4f} ns")
    return out


def cmd_measure(args):
    listing, rawfile = args[0], args[1]
    depth, soa_path, prefix, t_from = 1, None, None, None
    rest = args[2:]
    while rest:
        if rest[0] == "--depth" and len(rest) > 1:
            depth = int(rest[1]); rest = rest[2:]
        elif rest[0] == "--soa" and len(rest) > 1:
            soa_path = rest[1]; rest = rest[2:]
        elif rest[0] == "--from" and len(rest) > 1:
            t_from = float(rest[1]); rest = rest[2:]
        elif rest[0] == "--out" and len(rest) > 1:
            prefix = rest[1]; rest = rest[2:]
        else:
            raise StressError(f"unknown option {rest[0]}")
    rows, t0, t1 = measure(listing, rawfile, depth, t_from)
    soa = read_soa(soa_path) if soa_path else None
    text = summary(rows, t0, t1, soa, soa_path)
    print("\n".join(text))
    if prefix:
        with open(prefix + ".tsv", "w") as f:
            f.write("block\tinstance\tkind\tpair\tv\tt\tlimit\tover\n")
            for r in rows:
                f.write(f"{r['block']}\t{r['inst']}\t{r['kind']}\t{r['pair']}\t{r['v']:.6f}\t{r['t']:.6e}\t"
                        f"{'-' if r['limit'] is None else r['limit']}\t{int(r['over'])}\n")
        with open(prefix + ".txt", "w") as f:
            f.write("\n".join(text) + "\n")


def read_tsv(path):
    rows = []
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise StressError(f"cannot read {path}: {e}")
    if not lines or lines[0].split("\t")[:4] != ["block", "instance", "kind", "pair"]:
        raise StressError(f"{path} is not a stress table (stress.py measure --out)")
    for line in lines[1:]:
        f = line.split("\t")
        if len(f) != 8:
            raise StressError(f"{path}: garbled line: {line}")
        rows.append({"block": f[0], "inst": f[1], "kind": f[2], "pair": f[3], "v": float(f[4]),
                     "t": float(f[5]), "limit": None if f[6] == "-" else float(f[6]), "over": f[7] == "1"})
    return rows


def cmd_combine(args):
    """combine [--md] LABEL=TSV ...: the worst per block and pair over several runs, and every
    (instance, pair) over its limit in any of them with its worst run (--md: as Markdown tables)."""
    md = bool(args) and args[0] == "--md"
    if md:
        args = args[1:]
    worst, over = {}, {}
    for a in args:
        if "=" not in a:
            raise StressError(f"combine takes LABEL=TSV, not {a}")
        label, path = a.split("=", 1)
        for r in read_tsv(path):
            r["label"] = label
            k = (r["block"], r["kind"], r["pair"])
            if k not in worst or r["v"] > worst[k]["v"]:
                worst[k] = r
            if r["over"]:
                k2 = (r["inst"], r["pair"])
                e = over.setdefault(k2, {"r": r, "labels": []})
                e["labels"].append(label)
                if r["v"] > e["r"]["v"]:
                    e["r"] = r
    if md:
        print("| block | device | pair | worst V | instance | run | t ns | limit V |")
        print("|---|---|---|---|---|---|---|---|")
        for k in sorted(worst):
            r = worst[k]
            lim = "none" if r["limit"] is None else f"{r['limit']:.1f}"
            v = f"**{r['v']:.3f}**" if r["over"] else f"{r['v']:.3f}"
            dev = "sg13_lv" if r["kind"] == "mos" else "npn13G2"
            print(f"| {r['block']} | {dev} | {r['pair']} | {v} | {r['inst']} | {r['label']} | {r['t'] * 1e9:.2f} | {lim} |")
        print()
        print("| instance | pair | worst V | limit V | worst in | over in |")
        print("|---|---|---|---|---|---|")
        for (i, p), e in sorted(over.items(), key=lambda x: -x[1]["r"]["v"]):
            r = e["r"]
            print(f"| {i} | {p} | {r['v']:.3f} | {r['limit']:.1f} | {r['label']} | {len(e['labels'])} of {len(args)} |")
        return
    print("# worst over the runs per block and pair: block kind pair V instance run t_ns limit")
    for k in sorted(worst):
        r = worst[k]
        lim = "-" if r["limit"] is None else f"{r['limit']:.1f}"
        print(f"worst {r['block']} {r['kind']} {r['pair']} {r['v']:.4f} {r['inst']} {r['label']} "
              f"{r['t'] * 1e9:.4f} {lim}{' OVER' if r['over'] else ''}")
    print(f"# over the limit in any run: {len(over)} (instance, pair)")
    for (i, p), e in sorted(over.items(), key=lambda x: -x[1]["r"]["v"]):
        r = e["r"]
        print(f"over {i} {r['kind']} {p} {r['v']:.4f} limit {r['limit']:.1f} worst in {r['label']} "
              f"(over in {len(e['labels'])} of {len(args)} runs)")


def soa_check(rows, soa):
    """ngspice's SOA lines against the node figures: the (instance, pair) over the limit by the
    nodes and those that ngspice flagged, and the largest difference of their worst values."""
    node = {(r["inst"], r["pair"]): r["v"] for r in rows if r["kind"] == "npn" and r["over"]}
    flagged = {}
    for (i, k), (n, v, t) in soa.items():
        inst = i[2:] if i.startswith("q.") else i
        inst = inst.rsplit(".", 1)[0]
        flagged[(inst, k)] = v
    both = set(node) & set(flagged)
    diff = max((abs(node[k] - flagged[k]) for k in both), default=0.0)
    return [f"# SOA lines against the node figures: {len(both)} (instance, pair) in both, "
            f"{len(set(flagged) - set(node))} flagged by ngspice alone, {len(set(node) - set(flagged))} "
            f"over by the nodes alone; largest difference of the worst values {diff * 1e3:.2f} mV"] + \
           [f"soa-only {i} {k} {flagged[(i, k)]:.4f}" for (i, k) in sorted(set(flagged) - set(node))] + \
           [f"node-only {i} {k} {node[(i, k)]:.4f}" for (i, k) in sorted(set(node) - set(flagged))]


def cmd_soacheck(args):
    if len(args) != 2:
        raise StressError("soacheck takes TSV LOG")
    rows, soa = read_tsv(args[0]), read_soa(args[1])
    print("\n".join(soa_check(rows, soa)))


def write_raw(path, names, data):
    with open(path, "wb") as f:
        head = ["Title: selftest", "Plotname: Transient Analysis", "Flags: real",
                f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
        head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        f.write(np.ascontiguousarray(data, dtype="<f8").tobytes())


def cmd_selftest(d):
    os.makedirs(d, exist_ok=True)
    listing = os.path.join(d, "listing.txt")
    # two MOS in block xa (unequal gate swings, in both orders of the listing), one npn in xb
    with open(listing, "w") as f:
        f.write("\tselftest\n     1 : selftest\n"
                "    10 : n.xa.xm1.nsg13_lv_nmos xa.d1 xa.g1 0 0 xa.xm1:sg13g2_lv_nmos_psp w=1u\n"
                "    11 : n.xa.xm2.nsg13_lv_pmos xa.d2 xa.g2 vdd vdd xa.xm2:sg13g2_lv_pmos_psp w=1u\n"
                "    12 : n.xa.xm3.nsg13_lv_nmos xa.d2 xa.g3 0 0 xa.xm3:sg13g2_lv_nmos_psp_rf w=1u\n"
                "    13 : q.xb.xq.qnpn13g2 xb.c xb.b xb.e xb.xq.s1 xb.xq.t xb.xq:npn13g2_nx_vbic m=1\n"
                "    14 : r.xb.xq.rsub xb.xq.s1 0 r=400\n"
                "    15 : n.xr.nr1 a 0 b dt xr:res_rppd l=1u\n")
    t = np.linspace(0, 1e-9, 1001)
    s = np.sin(2 * np.pi * 4e9 * t)
    v = {"xa.d1": 0.6 + 0.2 * s, "xa.g1": 1.0 + 0.8 * s,       # vgs of xm1 peaks 1.8 V
         "xa.d2": 0.3 + 0.0 * s, "xa.g2": 1.2 - 0.2 * s,       # pmos at vdd 1.2: vsd 0.9, vgs 0.4
         "xa.g3": 1.0 + 0.5 * s,                                # xm3 (listed after xm1) 1.5 V
         "vdd": 1.2 + 0.0 * s,
         "xb.c": 2.5 + 0.5 * s, "xb.b": 1.7 + 0.0 * s, "xb.e": 0.9 + 0.0 * s,   # vce peaks 2.1 V
         "xb.xq.s1": 0.0 * s, "a": 0 * s, "b": 0 * s}
    # the worst vgs of block xa: xm1 (1.8 V, listed first) against xm3 (1.5 V, listed after it)
    names = ["time"] + [f"v({k})" for k in v]
    data = np.column_stack([t] + [v[k] for k in v])
    raw = os.path.join(d, "ok.raw")
    write_raw(raw, names, data)
    rows, _, _ = measure(listing, raw, 1)
    get = {(r["inst"], r["pair"]): r for r in rows}
    fails = []

    def check(cond, what):
        if not cond:
            fails.append(what)

    check(len({r["inst"] for r in rows}) == 4, "four devices (three sg13_lv, one npn13G2; the rppd left out)")
    check(abs(get[("xa.xm1", "vgs")]["v"] - 1.8) < 1e-3, "xm1 vgs 1.8 V")
    check(abs(get[("xa.xm1", "vgs")]["t"] - 1 / 16e9) < 2e-12, "xm1 vgs at the sine's crest (62.5 ps)")
    check(get[("xa.xm1", "vgs")]["over"], "xm1 vgs over 1.6 V")
    check(abs(get[("xa.xm1", "vgd")]["v"] - 1.0) < 1e-3, "xm1 vgd 1.0 V (gate and drain in phase)")
    check(not get[("xa.xm1", "vgd")]["over"], "xm1 vgd under its limit")
    check(abs(get[("xa.xm2", "vds")]["v"] - 0.9) < 1e-3, "xm2 |vds| 0.9 V (pmos: sign ignored)")
    check(abs(get[("xa.xm2", "vgs")]["v"] - 0.2) < 1e-3, "xm2 |vgs| 0.2 V")
    check(abs(get[("xb.xq", "vce")]["v"] - 2.1) < 1e-3 and get[("xb.xq", "vce")]["over"], "npn vce 2.1 V, over")
    check(abs(get[("xb.xq", "vbc")]["v"] - 1.3) < 1e-3 and not get[("xb.xq", "vbc")]["over"],
          "npn |vbc| 1.3 V, under 5.1 V")
    check(abs(get[("xb.xq", "vcsub")]["v"] - 3.0) < 1e-3 and get[("xb.xq", "vcsub")]["limit"] is None,
          "npn c to substrate 3.0 V, no limit")
    text = summary(rows, 0, 1e-9)
    wl = [l for l in text if l.startswith("worst xa mos vgs ")]
    check(len(wl) == 1 and wl[0].split()[5] == "xa.xm1", "block xa's worst vgs is xm1")
    # the other order: xm3 (listed second) swings 1.9 V, so it must become the worst
    v2 = dict(v); v2["xa.g3"] = 1.0 + 0.9 * s
    raw2 = os.path.join(d, "ok2.raw")
    write_raw(raw2, names, np.column_stack([t] + [v2[k] for k in v2]))
    rows2, _, _ = measure(listing, raw2, 1)
    wl = [l for l in summary(rows2, 0, 1e-9) if l.startswith("worst xa mos vgs ")]
    check(len(wl) == 1 and wl[0].split()[5] == "xa.xm3" and abs(float(wl[0].split()[4]) - 1.9) < 1e-3,
          "block xa's worst vgs is xm3 (1.9 V) when it swings more")
    # SOA lines: counted per instance and kind, worst kept
    soa = os.path.join(d, "soa.log")
    open(soa, "w").write(
        "Instance: q.xb.xq.qnpn13g2 Model: xb.xq:npn13g2_nx_vbic Time: 1e-10 |Vce|=1.7 has exceeded Vce_max=1.6\n"
        "Instance: q.xb.xq.qnpn13g2 Model: xb.xq:npn13g2_nx_vbic Time: 2e-10 |Vce|=2.0 has exceeded Vce_max=1.6\n"
        "Instance: q.xb.xq.qnpn13g2 Model: xb.xq:npn13g2_nx_vbic Time: 3e-10 |Vce|=1.9 has exceeded Vce_max=1.6\n"
        "some other line\n")
    so = read_soa(soa)
    e = so.get(("q.xb.xq.qnpn13g2", "vce"))
    check(e is not None and e[0] == 3 and abs(e[1] - 2.0) < 1e-9 and abs(e[2] - 2e-10) < 1e-15,
          "SOA: 3 lines, worst 2.0 V at 0.2 ns")
    # combine: the worst per block over two tables, each holding the larger value once
    import io
    import contextlib
    ta, tb = os.path.join(d, "a.tsv"), os.path.join(d, "b.tsv")
    hdr = "block\tinstance\tkind\tpair\tv\tt\tlimit\tover\n"
    open(ta, "w").write(hdr + "xa\txa.xm1\tmos\tvgs\t1.700000\t1e-10\t1.6\t1\n"
                              "xa\txa.xm1\tmos\tvds\t0.500000\t1e-10\t1.6\t0\n")
    open(tb, "w").write(hdr + "xa\txa.xm1\tmos\tvgs\t1.650000\t2e-10\t1.6\t1\n"
                              "xa\txa.xm1\tmos\tvds\t0.900000\t2e-10\t1.6\t0\n")
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        cmd_combine([f"A={ta}", f"B={tb}"])
    out = buf.getvalue().splitlines()
    g = [l.split() for l in out if l.startswith("worst xa mos vgs ")]
    check(len(g) == 1 and g[0][4] == "1.7000" and g[0][6] == "A", "combine: vgs worst 1.70 from A")
    g = [l.split() for l in out if l.startswith("worst xa mos vds ")]
    check(len(g) == 1 and g[0][4] == "0.9000" and g[0][6] == "B", "combine: vds worst 0.90 from B")
    g = [l for l in out if l.startswith("over xa.xm1 mos vgs 1.7000 ") and "(over in 2 of 2 runs)" in l]
    check(len(g) == 1, "combine: vgs over in both runs, worst 1.70")
    sc = soa_check(rows, so)
    check(sc[0].startswith("# SOA lines against the node figures: 1 (instance, pair) in both, 0 flagged by ngspice alone, 0 over")
          and abs(float(sc[0].split()[-2]) - 100.0) < 0.1, "soa_check: xq vce in both, 2.1 against 2.0 V")
    # bad inputs must fail
    bad = os.path.join(d, "cut.raw")
    open(bad, "wb").write(open(raw, "rb").read()[:-800])
    missing = os.path.join(d, "missing.raw")
    keep = [i for i, n in enumerate(names) if n != "v(xb.e)"]
    write_raw(missing, [names[i] for i in keep], data[:, keep])
    garbled = os.path.join(d, "garbled.txt")
    open(garbled, "w").write("this is not a listing\n")
    for what, fn in [("a cut raw file", lambda: measure(listing, bad)),
                     ("a terminal node not saved", lambda: measure(listing, missing)),
                     ("a garbled listing", lambda: measure(garbled, raw)),
                     ("no raw file", lambda: measure(listing, os.path.join(d, "none.raw"))),
                     ("a garbled table", lambda: read_tsv(garbled))]:
        try:
            fn()
            fails.append(f"{what} did not fail")
        except StressError:
            pass
    for f in fails:
        print(f"FAIL {f}")
    print(f"selftest: {len(fails)} failure(s)")
    return 1 if fails else 0


def main(argv):
    try:
        if len(argv) >= 2 and argv[0] == "nodes":
            cmd_nodes(argv[1])
            return 0
        if len(argv) >= 3 and argv[0] == "measure":
            cmd_measure(argv[1:])
            return 0
        if len(argv) == 3 and argv[0] == "soacheck":
            cmd_soacheck(argv[1:])
            return 0
        if len(argv) >= 2 and argv[0] == "combine":
            cmd_combine(argv[1:])
            return 0
        if len(argv) == 2 and argv[0] == "selftest":
            return cmd_selftest(argv[1])
        print(__doc__, file=sys.stderr)
        return 2
    except StressError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
