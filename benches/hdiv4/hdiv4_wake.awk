# Analysis of benches/hdiv4/hdiv4_wake.sh's wrdata file (wake.txt: time, v(vdd), v(fll_en), v(fb),
# v(fbhf), d_h4, d_div2): the figures that the script's header lists, as name = value lines.
#   awk -v cpu=SECONDS -f hdiv4_wake.awk wake.txt
# Exits 1 with a message on stderr when a figure can't be made.

  function die(m) { print "error: hdiv4_wake: " m > "/dev/stderr"; bad = 1; exit 1 }
  function wrap(x) { while (x > 1e-9) x -= 2e-9; while (x <= -1e-9) x += 2e-9; return x }
  NR == 1 { for (i = 1; i <= NF; i++) c[$i] = i; if (!c["v(fb)"] || !c["v(fll_en)"]) die("columns missing"); next }
  {
    t = $1; vh = $(c["v(vdd)"]) / 2
    e = $(c["v(fll_en)"]); f = $(c["v(fb)"]); h = $(c["v(fbhf)"])
    if (n) {
      if (!ten && pe < vh && e >= vh) ten = pt + (t - pt) * (vh - pe) / (e - pe)
      if (ten) {
        if (pf < vh && f >= vh) R[++nr] = pt + (t - pt) * (vh - pf) / (f - pf)
        if (!tff && pf >= vh && f < vh) tff = pt + (t - pt) * (pf - vh) / (pf - f)
        if (ph < vh && h >= vh) H[++nh] = pt + (t - pt) * (vh - ph) / (h - ph)
      }
    }
    n++; pt = t; pe = e; pf = f; ph = h
  }
  END {
    if (bad) exit 1
    if (!ten) die("fll_en does not rise")
    if (nr < 6) die("fb has only " nr " rising edges after fll_en")
    tol = 0.25 / 16e9
    k = nr
    while (k > 1 && (R[k] - R[k-1]) > 2e-9 - tol && (R[k] - R[k-1]) < 2e-9 + tol) k--
    if (nr - k < 4) die("fewer than 4 regular fb periods close the run (" nr - k ")")
    printf "wake_en_ns = %.4f\n", ten * 1e9
    if (nh < 10) die("fbhf has only " nh " rising edges after fll_en")
    kh = nh
    while (kh > 1 && (H[kh] - H[kh-1]) > 0.5e-9 - tol && (H[kh] - H[kh-1]) < 0.5e-9 + tol) kh--
    printf "wake_fbhf_first_ns = %.4f\n", (H[1] - ten) * 1e9
    printf "wake_fbhf_regular_ns = %.4f\n", (H[kh] - ten) * 1e9
    printf "wake_fb_fall_ns = %.4f\n", tff ? (tff - ten) * 1e9 : -1
    printf "wake_fb_first_ns = %.4f\n", (R[1] - ten) * 1e9
    printf "wake_fb_regular_ns = %.4f\n", (R[k] - ten) * 1e9
    printf "wake_fb_early = %d\n", k - 1
    printf "wake_fb_first_phase_ps = %.1f\n", wrap(R[1] - R[k]) * 1e12
    printf "wake_fb_rises = %d\n", nr
    printf "wake_cpu_s = %s\n", cpu
}
