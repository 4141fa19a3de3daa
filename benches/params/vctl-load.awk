# vctl load from the vctl load deck's wrdata (time, vctl, i(vload), tp, tn): the charge out of the
# source, integrated from ts - 1.5 ns, averaged over each oscillator period (rising crossings of
# tp - tn: the tank's ripple on the varactors' current cancels over a whole period), less its mean
# over the periods before the step, over the step dv.
NR == 1 { next }
{ t = $1; i = $3; x = $4 - $5
  if (t < ts - 1.5e-9) next
  if (np) q += 0.5 * (i + ip) * (t - tp)
  if (np && xp < 0 && x >= 0) { tz = tp + (0 - xp) * (t - tp) / (x - xp)
    if (nz) { nper++; pm[nper] = 0.5 * (tz0 + tz) - ts; pq[nper] = acc / (tz - tz0) }
    tz0 = tz; nz++; acc = 0 }
  if (np && nz) acc += 0.5 * (q + qp) * (t - tp)
  tp = t; ip = i; xp = x; qp = q; np++ }
END {
  nb = 0; b = 0
  for (k = 1; k <= nper; k++) if (pm[k] > -1.4e-9 && pm[k] < -0.05e-9) { b += pq[k]; nb++ }
  if (nb < 10) { print "error: fewer than 10 oscillator periods before the step in the vctl load run" > "/dev/stderr"; exit 1 }
  b /= nb
  # the figure: the mean over the periods from 0.1 to 2.5 ns after the step (the model's load)
  for (j = 0; j <= 5; j++) { lo[j] = (j == 0) ? 0.1e-9 : (j - 1) * 0.5e-9 + 0.05e-9; hi[j] = (j == 0) ? 2.5e-9 : lo[j] + 0.5e-9 }
  for (j = 0; j <= 5; j++) { s = 0; c = 0
    for (k = 1; k <= nper; k++) if (pm[k] >= lo[j] && pm[k] < hi[j]) { s += pq[k]; c++ }
    if (c == 0) { print "error: no oscillator period from " lo[j] " s after the step in the vctl load run" > "/dev/stderr"; exit 1 }
    cf[j] = -(s / c - b) / dv }
  # spread of the periods before the step, as a capacitance: the figure's resolution
  sd = 0; for (k = 1; k <= nper; k++) if (pm[k] > -1.4e-9 && pm[k] < -0.05e-9) sd += (pq[k] - b) ^ 2
  printf "vctl_load_f = %.4e\n", cf[0]
  printf "# vctl load: %.1f fF (mean over 0.1 to 2.5 ns after the step); by half-nanosecond from the step %.1f / %.1f / %.1f / %.1f / %.1f fF; rms spread of the %d periods before it %.1f fF\n", cf[0] * 1e15, cf[1] * 1e15, cf[2] * 1e15, cf[3] * 1e15, cf[4] * 1e15, cf[5] * 1e15, nb, sqrt(sd / nb) / dv * 1e15
}
