# sspd: a bench with `uic` read 0.2 uA of leakage

- Cause: `benches/sspd/sspd_ripple.sp` first used `.tran ... uic` so that `.ic` would set the 10 pF
  vctl node. With `uic` every node starts at 0 V; the pump's mirror nodes then settle through
  subthreshold currents that decay as 1/t, and 16 ns later the "leakage" with pls = 0 still
  read -0.21 uA. The static operating point with pls = 0 gives 0.57 nA
  (`build/sim/sspd/op2.sp`).
- Fix: no `uic`; `.ic` alone sets vctl for the operating point. Leakage then reads 0.45 nA (typ).
