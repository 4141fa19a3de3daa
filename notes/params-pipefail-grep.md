# Model parameters: a check missed a line that the file holds

- What: in the loop bench at fast (`signoff sim signoff/sspll.toml loop --corner fast`, the
  first run on the drawn sampler), the agreement's parameter run stopped with "benches/sspd-char.sh
  printed no sspd_tp". The sampler's run had finished. Its output file (sspdchar.params, written
  48 ms before the message) holds the line `sspd_tp = 3.492000e-10` and every other line the
  check asks for. The first three names of the same loop were found.
- Cause: not established. The check piped the captured text into `grep -q` under `set -o
  pipefail`. Under pipefail a writer cut off by a reader that stops at its match fails the whole
  pipe, and that is the one way such a pipe can fail with the text present. 2000 repeats of the
  same check on the same text, on a lightly loaded machine, never failed. The first run was on a
  machine with eight simulations at once.
- Change: the checks read the captured text through here-strings (`grep -q ... <<< "$text"`),
  with no pipe and no second process to lose. Nothing was dropped: the same five entries are
  required. The agreement at fast was rerun by hand on that run's own netlist with the changed
  script (build/sim/agree-fast); its result is in the README.
