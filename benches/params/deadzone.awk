# Analysis of the dead-zone deck (benches/params/deadzone.sp) for benches/model-params.sh:
#   awk -v slot=SLOT_S -v t0=T0_S -v nslot=N -f charge.awk -f deadzone.awk XINGS DATA
# XINGS: xings.awk's output on DATA, the deck's wrdata file (time, v(vdd), v(up), v(dn), i(vam)).
# Slot s (0..N-1) spans [t0 + s slot, t0 + (s + 1) slot); in each, up and dn rise once. Its
# separation is up's rise less dn's (negative: up first, the pump sources), its charge the
# integral of i(vam) over the slot. Per side: the |separation| at which the charge crosses 1 fC
# (linear between the two points that bracket it, the first point at or above 1 fC and the one
# before it), and a line through the points above 8 fC (charge = I (|sep| - zero)).
# fllcp_dead_zone: the mean of the two sides' 1 fC points.
function die(msg) { print "error: dead-zone analysis: " msg > "/dev/stderr"; bad = 1; exit 1 }
function abs(x) { return x < 0 ? -x : x }
FNR == NR { if ($1 == "x" && $3 == "r") { if ($2 == "v(up)") U[++nU] = $4 + 0; if ($2 == "v(dn)") D[++nD] = $4 + 0 }; next }
FNR == 1 { for (i = 1; i <= NF; i++) if ($i == "i(vam)") ci = i; if (!ci) die("no column i(vam)"); next }
{ qadd($1 + 0, $ci + 0) }
function inslot(arr, n, a, b,    k) { for (k = 1; k <= n; k++) if (arr[k] >= a && arr[k] < b) return arr[k]; return -1 }
END {
    if (bad) exit 1
    for (s = 0; s < nslot; s++) {
        a = t0 + s * slot; b = a + slot
        tu = inslot(U, nU, a, b); td = inslot(D, nD, a, b)
        if (tu < 0 || td < 0) die("slot " s " lacks a rise of up or dn")
        sp[s] = tu - td; qs[s] = qat(b) - qat(a)
    }
    for (side = 0; side <= 1; side++) {
        n = 0
        for (s = 0; s < nslot; s++) if ((side == 0 && sp[s] < 0) || (side == 1 && sp[s] > 0)) { n++; xs[n] = abs(sp[s]); ys[n] = side == 0 ? qs[s] : -qs[s] }
        for (i = 2; i <= n; i++) { x = xs[i]; y = ys[i]; j = i - 1; while (j >= 1 && xs[j] > x) { xs[j+1] = xs[j]; ys[j+1] = ys[j]; j-- }; xs[j+1] = x; ys[j+1] = y }
        hi = 0; for (i = 1; i <= n; i++) if (ys[i] >= 1e-15) { hi = i; break }
        if (hi < 2) die("side " side ": no point below and above 1 fC")
        dz[side] = xs[hi-1] + (1e-15 - ys[hi-1]) * (xs[hi] - xs[hi-1]) / (ys[hi] - ys[hi-1])
        nonmono = 0; for (i = hi + 1; i <= n; i++) if (ys[i] < 1e-15) nonmono++
        m = 0; sx = 0; sy = 0; sxx = 0; sxy = 0
        for (i = 1; i <= n; i++) if (ys[i] > 8e-15) { m++; sx += xs[i]; sy += ys[i]; sxx += xs[i]^2; sxy += xs[i] * ys[i] }
        nm = side == 0 ? "up first (source)" : "dn first (sink)"
        printf "# fllcp, %s: 1 fC at |up - dn| = %.1f ps (between %.1f and %.1f ps: %.3g and %.3g fC); points under 1 fC beyond it: %d\n", nm, dz[side] * 1e12, xs[hi-1] * 1e12, xs[hi] * 1e12, ys[hi-1] * 1e15, ys[hi] * 1e15, nonmono
        if (m >= 2) { sl = (m * sxy - sx * sy) / (m * sxx - sx^2); ic = (sy - sl * sx) / m
            printf "# fllcp, %s: line through the %d points above 8 fC: %.2f uA, zero charge at %.1f ps\n", nm, m, sl * 1e6, -ic / sl * 1e12 }
        line = ""; for (i = 1; i <= n; i++) line = line sprintf(" %.0f:%.2f", xs[i] * 1e12, ys[i] * 1e15)
        printf "# fllcp, %s, points |up - dn| ps : fC:%s\n", nm, line
        delete xs; delete ys
    }
    printf "fllcp_dead_zone = %.6e\n", (dz[0] + dz[1]) / 2
}
