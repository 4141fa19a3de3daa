# The oscillator bench failed outright when no band reached 16 GHz

**What failed.** With the oscillator bank's cell 2 given its neighbour's 8 units (the planted
fault vco_bank_units), `signoff sim signoff/sspll.toml osc --corner typ` on a scratch copy
printed no figure at all: its post step, `sspll-measure osc`, stopped with "no oscillator band
crosses 16 GHz (table spans 13.9318 to 17.4159 GHz)", so rows osc_low, osc_high and osc_overlap
were "not measured" and the run counted as one that could not run. A gap in the bank is a result
of the oscillator, not a measurement that failed, and it must show as a failed row.

**Cause.** The measurement treated a table with no 16 GHz crossing as an error, beside the
garbled-input errors, although the crossing only feeds figures that no row judges (kvco_mhz_v,
band16, vctl16 and the per-band kvco16/vctl16).

**Fix.** `sspll-measure osc` now measures such a table: it prints f_low_ghz, f_high_ghz,
overlap_mhz, amp_min_v and a new figure bands16 (how many bands reach 16 GHz), and leaves out
the crossing's figures when bands16 is 0, saying so on stderr. No row can pass on such a table:
a table whose adjacent bands all overlap and whose span covers 16 GHz has a crossing. The same
copy then read overlap_mhz -772.9 MHz (codes 3 and 4), bands16 = 0, and the row osc_overlap
missed; the clean tree read 163.9 MHz and bands16 = 2 at typ (run build/osc-clean), as the CI
run of commit 7dd083b. tests/measure: the no-crossing table is now a measured case (no crossing,
band16 = -1, the span's figures from the table itself; the tool exits 0 and prints bands16 = 0
and no band16, vctl16 or kvco_mhz_v); garbled and short tables still fail.
