# Analysis of the helper deck of benches/model-params.sh (benches/params/helper.sp: pulser,
# refdiv4, pfd at 500 MHz): the pfd's timing and refdiv4.
#   awk -v mode=path -f charge.awk -f helper.awk XINGS DATA
# XINGS: the output of xings.awk on DATA; DATA: the deck's wrdata file. Prints name = value lines
# (SI units) and # lines; exits 1 with a message on stderr when a figure can't be made.
# Comparisons: each rise of up paired with the rise of dn nearest to it; the pfd's ref pin is
# v(refo).
function last_before(arr, n, t,    k, b) { b = 0; for (k = 1; k <= n; k++) if (arr[k] < t) b = k; return b }
function first_after(arr, n, t,    k) { for (k = 1; k <= n; k++) if (arr[k] > t) return k; return 0 }
function state_at(nm, t,    k, s) { s = (init[nm] > vth); for (k = 1; k <= nx[nm]; k++) { if (xt[nm, k] >= t) break; s = (xd[nm, k] == "r") }; return s }
function die(msg) { print "error: helper analysis: " msg > "/dev/stderr"; bad = 1; exit 1 }
function abs(x) { return x < 0 ? -x : x }
FNR == NR {
    if ($1 == "i") init[$2] = $3 + 0
    if ($1 == "x") { nx[$2]++; xt[$2, nx[$2]] = $3 == "r" || $3 == "f" ? $4 + 0 : 0; xd[$2, nx[$2]] = $3
        if ($2 == "v(ref)" && $3 == "r") R[++nR] = $4 + 0
        if ($2 == "v(refo)" && $3 == "r") RO[++nRO] = $4 + 0
        if ($2 == "v(fb)" && $3 == "r") F[++nF] = $4 + 0
        if ($2 == "v(up)" && $3 == "r") U[++nU] = $4 + 0
        if ($2 == "v(up)" && $3 == "f") Uf[++nUf] = $4 + 0
        if ($2 == "v(dn)" && $3 == "r") D[++nD] = $4 + 0
        if ($2 == "v(dn)" && $3 == "f") Df[++nDf] = $4 + 0
        if ($2 == "v(xpfd.rstb)" && $3 == "f") RSB[++nRSB] = $4 + 0
        if ($2 == "v(xpfd.rel)" && $3 == "r") REL[++nREL] = $4 + 0
        if ($2 == "v(xpfd.rel2)" && $3 == "r") REL2[++nREL2] = $4 + 0
        if ($2 == "v(clk125)" && $3 == "r") K[++nK] = $4 + 0
        if ($2 == "v(xret.ca)" && $3 == "r") CA[++nCA] = $4 + 0
        if ($2 == "v(xret.cb)" && $3 == "r") CB[++nCB] = $4 + 0
    }
    next
}
FNR == 1 { for (i = 1; i <= NF; i++) { if ($i == "i(vam)") ci = i; if ($i == "v(vdd)") cvd = i }; if (!ci) die("no column i(vam)"); next }
{
    # cumulative charge into vctl, trapezoidal over the simulator's own points
    if (!nrow) vth = $cvd / 2
    qadd($1 + 0, $ci + 0)
}
END {
    if (bad) exit 1
    if (nU < 2 || nD < 2) die("too few rises of up or dn (" nU ", " nD ")")
    # pair the comparisons
    nc = 0
    for (j = 1; j <= nU; j++) {
        best = 0; bd = 1
        for (k = 1; k <= nD; k++) if (abs(D[k] - U[j]) < bd) { bd = abs(D[k] - U[j]); best = k }
        if (!best || bd > 1.5e-9) die("up rise at " U[j] " has no dn rise within 1.5 ns")
        nc++; cu[nc] = U[j]; cd[nc] = D[best]
    }
    if (nc != nD) die(nU " rises of up against " nD " of dn")
    for (c = 1; c <= nc; c++) {
        tu = cu[c]; td = cd[c]; sep[c] = tu - td
        tf = tu < td ? tu : td; tl = tu < td ? td : tu; tfirst[c] = tf; tlast[c] = tl
        kr = last_before(RO, nRO, tu); kf = last_before(F, nF, td); kp = last_before(R, nR, tu)
        if (!kr || !kf || !kp) die("comparison " c " has no input edge before it")
        kro[c] = kr; kfb[c] = kf
        dref[c] = tu - RO[kr]; dfb[c] = td - F[kf]; dpin[c] = RO[kr] - R[kp]
        ku = first_after(Uf, nUf, tu); kd = first_after(Df, nDf, td); ks = first_after(RSB, nRSB, tl)
        if (!ku || !kd || !ks) die("comparison " c " has no output fall or reset")
        wu[c] = Uf[ku] - tu; wd[c] = Df[kd] - td; rst[c] = RSB[ks] - tl
    }
    # pfd_first_edge: the index (from 1) of the refo rising edge that the first comparison follows,
    # counted from fll_en's rise (70 ps, before the first reference edge); each later comparison
    # must follow pfd_div (4) edges later, on both sides. In this deck fb's edges leave their
    # source with the reference's, so the fb edge of the first comparison has the same index.
    # The pfd's rule (pfd.spice): the ref divider is released by fb's first rising edge (v(xpfd.rel)
    # rises pfd_release_delay after it), retimed on the next falling refo edge (v(xpfd.rel2)); its
    # first divided edge is the 2nd refo edge after the retimed release, fb's the 3rd fb edge after
    # fll_en. The deck checks both (the release boundary itself: benches/pfd/pfd_release.sp).
    fe = kro[1]; ffe = kfb[1]
    if (fe != ffe) die("first comparison follows ref edge " fe " but fb edge " ffe)
    if (nREL != 1 || nREL2 != 1) die(nREL " and " nREL2 " rises of the release flops' Q (v(xpfd.rel), v(xpfd.rel2)), not 1 each")
    if (REL[1] < F[1] || REL2[1] < REL[1]) die("the release (" REL[1] ", " REL2[1] ") comes before fb's first edge (" F[1] ")")
    nra = 0; for (k = 1; k <= kro[1]; k++) if (RO[k] > REL2[1]) nra++
    if (nra != 2) die("first comparison follows the " nra "th refo edge after the release, not the 2nd")
    if (ffe != 3) die("first comparison follows fb edge " ffe ", not the 3rd")
    for (c = 2; c <= nc; c++) if (kro[c] - kro[c-1] != 4 || kfb[c] - kfb[c-1] != 4) die("comparison " c " is not 4 edges after the one before")
    if (fe < 1 || fe > 4) die("first comparison after " fe " edges")
    # pfd timing on the second comparison (zero offset at the pins)
    if (abs(sep[2]) > 60e-12) die("second comparison is not near zero phase difference: " sep[2])
    # delay: mean over all comparisons, both sides
    sr = 0; sf = 0; sp = 0; for (c = 1; c <= nc; c++) { sr += dref[c]; sf += dfb[c]; sp += dpin[c] }
    sr /= nc; sf /= nc; sp /= nc
    printf "# pfd at 500 MHz: %d comparisons; refo pin to up rise %.1f ps, fb pin to dn rise %.1f ps (mean of all); ref pin to refo (pulser) %.1f ps\n", nc, sr * 1e12, sf * 1e12, sp * 1e12
    printf "# pfd near zero phase difference (comparison 2, up - dn %.1f ps): up %.1f ps, dn %.1f ps wide; later rise to RESET_B fall %.1f ps\n", sep[2] * 1e12, wu[2] * 1e12, wd[2] * 1e12, rst[2] * 1e12
    printf "# pfd release: fb's first rising edge (fb pin) to the release flop's Q rising %.1f ps, to the retimed release %.1f ps; the first comparison takes fb's edge %d and the 2nd refo edge after the retimed release\n", (REL[1] - F[1]) * 1e12, (REL2[1] - F[1]) * 1e12, ffe
    printf "pfd_first_edge = %d\n", fe
    printf "pfd_release_delay = %.6e\n", REL[1] - F[1]
    printf "pfd_delay = %.6e\n", (sr + sf) / 2
    printf "pfd_reset_delay = %.6e\n", rst[2]
    # the model's outputs both fall min_pulse after the later one rose: the later output's width
    printf "pfd_min_pulse = %.6e\n", (sep[2] < 0 ? wd[2] : wu[2])
    printf "pin_to_refo = %.6e\n", sp
    refdiv()
}
function refdiv(    m, s, ph, so, k, kp, ko, p) {
    # refdiv4: clk125 rises after 4 ns, each against the last ref pin edge before it
    m = 0; s = 0; ph = -1; so = 0
    for (k = 1; k <= nK; k++) if (K[k] > 4e-9) {
        kp = last_before(R, nR, K[k]); ko = last_before(RO, nRO, K[k]); if (!kp || !ko) die("clk125 rise without a ref edge before it")
        p = (kp - 1) % 4; if (ph < 0) ph = p; else if (p != ph) die("clk125 follows ref edges of two phases")
        m++; s += K[k] - R[kp]; so += K[k] - RO[ko]
    }
    if (m < 2) die("fewer than 2 clk125 rises after 4 ns")
    printf "# refdiv4: %d clk125 rises; ref pin to clk125 %.1f ps, refo to clk125 %.1f ps; clk125 follows reference edges n %% 4 = %d (n from 0 at the first edge, 1 ns)\n", m, s / m * 1e12, so / m * 1e12, ph
    printf "refdiv_phase = %d\n", ph
    printf "refdiv_delay = %.6e\n", s / m
}
