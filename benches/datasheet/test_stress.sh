#!/usr/bin/env bash
# The tests of benches/datasheet/stress.py (its selftest): known answers on a synthetic listing and
# raw file (a sine's crest and time, |V| of a pmos with the sign ignored, npn13G2 pairs and its
# substrate through Rsub, the rppd left out), the worst picked with the larger value listed first
# and listed second, the SOA lines counted and checked against the nodes, the worst over two runs'
# tables in both orders, and a cut raw file, an unsaved terminal node, a garbled listing or table
# and a missing file, each of which must fail.
#   benches/datasheet/test_stress.sh [DIR]      (default build/test-datasheet)
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
py=$root/build/pyenv/bin/python; [ -x "$py" ] || py=python3
"$py" "$root/benches/datasheet/stress.py" selftest "${1:-$root/build/test-datasheet}"
