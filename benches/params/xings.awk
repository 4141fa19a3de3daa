# Crossings of the waveforms of an ngspice wrdata file (set wr_singlescale, set wr_vecnames: one
# header line of names, then a time column and one column per vector), for benches/model-params.sh.
# Every column whose name starts with "v(" is crossed at half the value of the column v(vdd) on the
# first row, every column whose name starts with "d_" (a difference) at zero; the crossing time is
# interpolated linearly between the two points that straddle it.
# Output: one line a crossed column with its value on the first row,  i NAME VALUE
# then one line a crossing, in time order for each column:  x NAME r|f TIME
# Columns named in the variable skip (space-separated) are left out.
NR == 1 {
    for (i = 1; i <= NF; i++) { name[i] = $i; if ($i == "v(vdd)") cv = i }
    ns = split(skip, sk, " "); for (k = 1; k <= ns; k++) skipped[sk[k]] = 1
    if (!cv) { print "error: no column v(vdd)" > "/dev/stderr"; bad = 1; exit 1 }
    next
}
NR == 2 {
    th = $cv / 2
    for (i = 2; i <= NF; i++) if ((name[i] ~ /^v\(/ || name[i] ~ /^d_/) && !(name[i] in skipped)) printf "i %s %.6e\n", name[i], $i
}
{
    t = $1 + 0
    for (i = 2; i <= NF; i++) {
        if (name[i] ~ /^v\(/) thr = th; else if (name[i] ~ /^d_/) thr = 0; else continue
        if (name[i] in skipped) continue
        v = $i + 0
        if (NR > 2) {
            if (pv[i] < thr && v >= thr) printf "x %s r %.6e\n", name[i], pt + (thr - pv[i]) * (t - pt) / (v - pv[i])
            else if (pv[i] >= thr && v < thr) printf "x %s f %.6e\n", name[i], pt + (thr - pv[i]) * (t - pt) / (v - pv[i])
        }
        pv[i] = v
    }
    pt = t
}
END { if (!bad && NR < 3) { print "error: fewer than two rows" > "/dev/stderr"; exit 1 } }
