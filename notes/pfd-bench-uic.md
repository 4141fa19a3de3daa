# pfd benches: `uic` emptied the loop filter

Cause: `tran ... uic` with `.ic v(vctl)=0.6` set only the outer node; the cap_cmim subcircuit has an
internal node behind its 55 mohm series resistor that started at 0 V, so vctl collapsed to about 0 V
at t = 0 and the pump (sink switch at 0 V, source saturated) delivered no measurable charge
(first run of `benches/pfd/pfd_sweep.sp`: 0.07 fC per cycle at 1 ns of phase difference).

Fix: no `uic`; `.ic` then holds vctl and the filter node during the operating point and releases
them for the transient. The second run gave the expected charges.
