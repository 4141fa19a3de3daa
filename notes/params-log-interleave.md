# Model parameters: an ngspice note split a printed line of the log

- What: with the drawn sampler's extracted netlist, `benches/model-params.sh` failed at typ in
  the bench `model` with "code 9 at 0.95 V: frequency 1.588Note:" and "bad or missing oscpt
  lines". The oscillator deck's `oscpt` line for band 9 was cut in the middle by "Note: Starting
  dynamic gmin stepping", which opens the next point's operating point.
- Cause: the scripts ran ngspice with stdout and stderr into one file (`> log 2>&1`). ngspice
  buffers stdout, where the control block's `echo` lines go, and writes its notes to stderr at
  once. A note can therefore land inside a printed line whenever stdout's buffer fills mid-line.
  The extracted netlist needs gmin stepping at some operating points where the schematic did not,
  so the notes appeared only now. The split falls at the same bytes for the same deck and
  netlist, so it does not come and go between runs.
- Fix: the scripts that parse printed lines (model-params.sh, model-noise.sh, model.sh,
  sspd-char.sh, sspdchar/startup.sh) send stderr to a file of its own (NAME.err beside NAME.log)
  and look for error lines in both. No check was dropped: every error pattern is still searched,
  now over both files.
