# div bench: a .tran line, .meas lines and a control-block `run` run the transient twice

What failed: the first sign-off version of benches/div.sp kept the old deck's `.tran` line and
`.meas` lines and added a control block (`set wr_singlescale`, `run`, `wrdata div.txt ...`) for the
waveforms that `sspll-measure div` reads. `signoff sim signoff/sspll.toml div --corner typ
--samples 0` (on the sized circuits, build/h3-div/P2c-nom, a copy of the configuration pointing at
the candidate circuits; the folder was reused by the rerun below) printed `sw_i_v=none`, `cin_ls_ff=none` and every other `param` measure as
none: the run log holds two transients ("No. of Data Rows : 13459" twice, 93 s instead of 58 s),
and after the second one ngspice prints `insertnumber: fails` and `failed` for each `.meas ...
param=` line, which signoff takes as the figure's value.

Cause: with `ngspice -b` (ngspice-45), a deck that has a `.tran` line, at least one `.meas` line
and a `run` in its control block runs the transient twice and evaluates the `.meas` lines after
each run; on the second pass a `param` measure cannot be stored again. Three small decks run by
hand in /tmp show it: `.tran` + `.meas` + `run` gives two transients; the same without the `.meas`
line gives one (benches/loop.sp, which has no `.meas`, runs once: build/me/cl50-slow/loop.log);
`tran` inside the control block with `.meas` lines runs once but still prints every measure twice,
the second `param` one as failed.

Fix: benches/div.sp has no `.tran` and no `.meas` line. The control block runs
`tran 0.3125p 4.2n 0 0.3125p`, takes its windowed figures with control-mode `meas` and `let`, and
prints them with `echo "name = $&vector"`, as benches/osc.sp does; then `wrdata` writes div.txt.
Rerun: one transient, every figure printed once (build/h3-div/P2c-nom, and with the final
circuits build/h3-div/signoff-div-nom-typ).
