# Analysis of the retime deck (benches/params/retime.sp) for benches/model-params.sh:
#   awk -v slot=SLOT_S -v t0=T0_S -v nres=NR -v nslot=N -f retime.awk XINGS
# Slot s (0..NR+N-1) starts at t0 + s slot. Slots 0..NR-1 test the captures: one comparison each,
# alternating in sign, so the capture that the comparison may set was cleared by the one before;
# decided = that capture (ca when up rose first, cb when dn did) high and the other low at the
# slot's end. retime_resolution: the midpoint between the largest |up - dn| undecided and the
# smallest decided, the mean of both sides; retime_capture_delay: the later output's rise to the
# capture's rise, mean over the decided slots of 200 ps or more.
# Slots NR..NR+N-1 test sync 1; the first of them sets a known state and is not a test. In each
# later slot, ca and cb each change once; a change is "read" by sync 1 at the slot's clk rise if
# sa (sb) after that rise equals ca's (cb's) new value. d = clk rise - the change (50 % levels).
# retime_setup: for captures rising and captures falling apart, the midpoint between the largest d
# that was missed and the smallest d that was read; the larger of the two, floored at 0 (the
# model's setup is one figure, not negative). retime_clk_to_q: the mean delay from a clk
# rise to each change of dec_up or dec_dn that comes within 600 ps after it.
function die(msg) { print "error: retime analysis: " msg > "/dev/stderr"; bad = 1; exit 1 }
function state_at(nm, t,    k, s) { s = (init[nm] > vth); for (k = 1; k <= nx[nm]; k++) { if (xt[nm, k] >= t) break; s = (xd[nm, k] == "r") }; return s }
$1 == "i" { init[$2] = $3 + 0; if ($2 == "v(vdd)") vth = $3 / 2 }
$1 == "x" { nx[$2]++; xt[$2, nx[$2]] = $4 + 0; xd[$2, nx[$2]] = $3
    if ($2 == "v(clk)" && $3 == "r") K[++nK] = $4 + 0
    if ($2 == "v(up)" && $3 == "r") U[++nU] = $4 + 0
    if ($2 == "v(dn)" && $3 == "r") D[++nD] = $4 + 0
    if ($2 == "v(xret.ca)" && $3 == "r") CA[++nCA] = $4 + 0
    if ($2 == "v(xret.cb)" && $3 == "r") CB[++nCB] = $4 + 0 }
function inslot(arr, n, a, b,    k) { for (k = 1; k <= n; k++) if (arr[k] >= a && arr[k] < b) return arr[k]; return -1 }
function abs(x) { return x < 0 ? -x : x }
END {
    if (bad) exit 1
    if (!vth) vth = 0.6
    # captures
    nc = 0; sc = 0; cmn = 1; cmx = 0
    for (side = 0; side <= 1; side++) { n[side] = 0 }
    for (s = 0; s < nres; s++) {
        a = t0 + s * slot; b = a + slot
        tu = inslot(U, nU, a, b); td = inslot(D, nD, a, b)
        if (tu < 0 || td < 0) die("capture slot " s " lacks a rise of up or dn")
        side = tu < td ? 0 : 1; tl = tu < td ? td : tu
        ca = state_at("v(xret.ca)", b - 1e-12); cb = state_at("v(xret.cb)", b - 1e-12)
        de = side == 0 ? (ca && !cb) : (cb && !ca)
        k = ++n[side]; xs[side, k] = abs(tu - td); ds[side, k] = de
        if (de && abs(tu - td) >= 200e-12) {
            tc = side == 0 ? inslot(CA, nCA, tl, b) : inslot(CB, nCB, tl, b)
            if (tc < 0) die("capture slot " s ": decided but no capture rise after the later edge")
            nc++; sc += tc - tl; if (tc - tl < cmn) cmn = tc - tl; if (tc - tl > cmx) cmx = tc - tl
        }
    }
    for (side = 0; side <= 1; side++) {
        m = n[side]; for (i = 1; i <= m; i++) { x[i] = xs[side, i]; y[i] = ds[side, i] }
        for (i = 2; i <= m; i++) { xx = x[i]; yy = y[i]; j = i - 1; while (j >= 1 && x[j] > xx) { x[j+1] = x[j]; y[j+1] = y[j]; j-- }; x[j+1] = xx; y[j+1] = yy }
        sd = 0; for (i = 1; i <= m; i++) if (y[i]) { sd = i; break }
        if (sd < 2) die("side " side ": no undecided point below the first decided one")
        und = 0; for (i = sd + 1; i <= m; i++) if (!y[i]) und++
        res[side] = (x[sd-1] + x[sd]) / 2
        nm = side == 0 ? "up first" : "dn first"
        line = ""; for (i = 1; i <= m; i++) line = line sprintf(" %.0f:%d", x[i] * 1e12, y[i])
        printf "# retime captures, %s: undecided at %.1f ps, decided at %.1f ps; undecided beyond: %d; |up - dn| ps : decided%s\n", nm, x[sd-1] * 1e12, x[sd] * 1e12, und, line
        delete x; delete y
    }
    if (nc < 2) die("fewer than 2 decided slots of 200 ps or more")
    printf "# retime captures: later output's rise to the capture's rise, %d slots of 200 ps or more: %.1f to %.1f ps\n", nc, cmn * 1e12, cmx * 1e12
    printf "retime_resolution = %.6e\n", (res[0] + res[1]) / 2
    printf "retime_capture_delay = %.6e\n", sc / nc
    # sync 1
    nt = 0
    for (s = nres + 1; s < nres + nslot; s++) {
        ts = t0 + s * slot; te = ts + slot
        kc = 0; for (k = 1; k <= nK; k++) if (K[k] >= ts && K[k] < te) { kc = K[k]; break }
        if (!kc) die("slot " s " has no clk rise")
        for (w = 0; w <= 1; w++) {
            cn = w ? "v(xret.cb)" : "v(xret.ca)"; sn = w ? "v(xret.sb)" : "v(xret.sa)"
            tch = 0; for (k = 1; k <= nx[cn]; k++) if (xt[cn, k] >= ts && xt[cn, k] < te) { tch = xt[cn, k]; nv = (xd[cn, k] == "r") }
            if (!tch) continue
            got = state_at(sn, kc + 0.9e-9)
            nt++; dv[nt] = kc - tch; okv[nt] = (got == nv); nvv[nt] = nv
        }
    }
    if (nt < 10) die("fewer than 10 tests")
    # per kind of change (the capture rising or falling): the largest d missed, the smallest read
    su = -1
    for (g = 0; g <= 1; g++) {
        pmin = 1; fmax = -1; cnt = 0
        for (k = 1; k <= nt; k++) if (nvv[k] == g) { cnt++; if (okv[k] && dv[k] < pmin) pmin = dv[k]; if (!okv[k] && dv[k] > fmax) fmax = dv[k] }
        if (pmin == 1 || fmax == -1) die("the tests of a capture " (g ? "rising" : "falling") " were all read or all missed")
        if (pmin < fmax) die("a capture " (g ? "rising" : "falling") " read at d = " pmin " below one missed at " fmax)
        printf "# retime sync 1, capture %s: %d tests; largest d missed %.1f ps, smallest read %.1f ps\n", g ? "rising" : "falling", cnt, fmax * 1e12, pmin * 1e12
        if ((pmin + fmax) / 2 > su) su = (pmin + fmax) / 2
    }
    printf "retime_setup_raw = %.6e\n", su
    printf "retime_setup = %.6e\n", (su > 0 ? su : 0)
    m = 0; s2 = 0; mn = 1; mx = 0
    for (w = 0; w <= 1; w++) { nm = w ? "v(dec_dn)" : "v(dec_up)"
        for (k = 1; k <= nx[nm]; k++) { t = xt[nm, k]; b = 0; for (j = 1; j <= nK; j++) if (K[j] < t) b = j
            if (b && t - K[b] < 600e-12) { d = t - K[b]; m++; s2 += d; if (d < mn) mn = d; if (d > mx) mx = d } } }
    if (m < 4) die("fewer than 4 output changes after a clk rise")
    printf "# retime: %d changes of dec_up / dec_dn, %.1f to %.1f ps after the clk rise\n", m, mn * 1e12, mx * 1e12
    printf "retime_clk_to_q = %.6e\n", s2 / m
}
