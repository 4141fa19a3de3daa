# Analysis of the divider chain deck (benches/params/chain.sp) for benches/model-params.sh:
#   awk -v tset=TSET_S [-v tend=TEND_S] -f chain.awk XINGS
# For each rising crossing of fb after tset (and before tend, when given): traced back one stage at a time, each stage's change
# to the last change before it of the stage that clocks it: tspc4's first stage qb rising (its
# second stage's clock), cml2cmos's out rising (fbhf, tspc4's clock), hdiv4's outputs (h4p - h4n)
# rising (cml2cmos is not inverting; its delay, 191 ps at typ and 275 ps at slow in
# build/h1-params/run5-*, is near or past the 250 ps half period, so the direction is needed),
# then either way: hdiv4's first stage (aip - ain, the second stage's clock), div2's I pair
# (ip - in), the tank (tp - tn), each stage far faster than its input's half period; then the
# last rising crossing of tp - tn at or before that change. div_delay: the mean, over the
# fb edges, of fb's rise less that tank crossing.
function die(msg) { print "error: chain analysis: " msg > "/dev/stderr"; bad = 1; exit 1 }
function lastx(nm, t, dir,    k, b) { b = -1; for (k = 1; k <= nx[nm]; k++) { if (xt[nm, k] > t) break; if (dir == "" || xd[nm, k] == dir) b = xt[nm, k] }; return b }
$1 == "x" { nx[$2]++; xt[$2, nx[$2]] = $4 + 0; xd[$2, nx[$2]] = $3 }
END {
    if (bad) exit 1
    n = 0; s = 0
    split("v(xdiv4.qb1):r v(fbhf):r d_h4:r d_h4s1: d_div2: d_tank:", st, " ")
    for (k = 1; k <= nx["v(fb)"]; k++) {
        if (xd["v(fb)", k] != "r" || xt["v(fb)", k] < tset || (tend != "" && xt["v(fb)", k] > tend + 0)) continue
        t = xt["v(fb)", k]; tfb = t; path = ""
        for (j = 1; j <= 6; j++) { split(st[j], pr, ":"); tp = lastx(pr[1], t, pr[2]); if (tp < 0) die("no change of " pr[1] " before " t); path = path sprintf(" %.1f", (t - tp) * 1e12); t = tp }
        tr = lastx("d_tank", t, "r"); if (tr < 0) die("no rising tank crossing before " t)
        path = path sprintf(" %.1f", (t - tr) * 1e12)
        n++; s += tfb - tr
        printf "# fb rise at %.4f ns: %.1f ps after the tank's rising crossing; stage delays, ps (tspc4 stage 2, stage 1, cml2cmos, hdiv4 stage 2, stage 1, div2, to the rising crossing):%s\n", tfb * 1e9, (tfb - tr) * 1e12, path
    }
    if (n < 1) die("no fb rise after " tset)
    printf "div_delay = %.6e\n", s / n
}
