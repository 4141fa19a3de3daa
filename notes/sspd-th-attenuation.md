# sspd: low track-and-hold transfer at 16 GHz

- Cause: the first T&H (TG nmos 2 um / pmos 3 um, 10 fF cap_cmim hold cap, 6 um pair gates
  on the hold node) passed only 0.176 of the input to the hold node at 16 GHz (AC, typ): 0.55
  from the coupling divider (15 fF against the sampled node's capacitance) and 0.32 from the switch
  resistance against the hold-node capacitance, most of which is the pair's gate. At Vcm = 0.85 V
  the nmos of the TG has little overdrive, so the pmos does most of the conduction.
- Fix: pmos 5 um, hold cap cut to 4.3 fF (1.7 um x 1.7 um), pair 5 um, coupling cap 17.9 fF
  (as large as the limit of about 10 fF per tank side allows). Transient transfer after the fix:
  0.164 (held differential amplitude / differential amplitude at the pins), see the sspd header.
- Measured again with the gain bench (`benches/sspd/sspd_gain.sp`: fundamental over 16 timings of the
  pin, sampled-node and held differences, 1.2 V peak differential at the pins): coupling 0.620 /
  0.629 / 0.568 and track-and-hold 0.246 / 0.176 / 0.317 at typ / slow / fast, held over pins
  0.152 / 0.111 / 0.180 (run folders build/sim/sspd/gain-{typ,slow,fast}). The T&H factor moves
  most over the corners and sets the gain spread (notes/sspd-kpd-low.md).
- Not fixed: the hold node is dominated by the pump pair's gate. A larger transfer needs a
  buffer between the tank and the sampler (as the published design has) or a smaller pair.
- Runs: `benches/sspd/sspd_cin.sp`, `build/sim/sspd/cin2.sp`, `benches/sspd/sspd_pd.sp` (typ).
