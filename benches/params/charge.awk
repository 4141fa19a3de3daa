# The cumulative charge through one current column of an ngspice wrdata file, for deadzone.awk and
# helper.awk (benches/model-params.sh runs awk -f charge.awk -f THAT.awk ...):
#   qadd(t, i)  adds the row at time t with current i (trapezoidal over the simulator's own points)
#   qat(t)      the charge from the first row to t, linear between rows (0 before the first row,
#               the whole charge after the last)
# Globals: nrow, T[1..nrow], Q[1..nrow] (and q, tp, ip, the running sum and the last row).
function qadd(t, i) { if (nrow) q += (t - tp) * (i + ip) / 2; nrow++; T[nrow] = t; Q[nrow] = q; tp = t; ip = i }
function qat(t,    lo, hi, mid) {
    if (t <= T[1]) return 0
    if (t >= T[nrow]) return Q[nrow]
    lo = 1; hi = nrow
    while (hi - lo > 1) { mid = int((lo + hi) / 2); if (T[mid] <= t) lo = mid; else hi = mid }
    return Q[lo] + (Q[hi] - Q[lo]) * (t - T[lo]) / (T[hi] - T[lo])
}
