# The sampler's characteristic with the lock detector: its loads, not the block

**What failed.** With the lock detector (circuits/lockdet.spice) added to every copy of
benches/sspdchar/one.sp, as it sits in the macro on the same tank pins and pulser clocks, the
characteristic (benches/sspd-char.sh, run by the bench model and by the loop bench's side run at
each corner) took 1063 CPU-s at typ (the CI run of commit 29307d3, the loop bench's side run at
typ, its sspdchar.cpu), against 248 to 316 s before: the block's comparators, latches and flops in
every copy of the one transient.

**Fix.** The copies carry the lock detector's loads alone: its gates on the pulser's clocks (four
nmos switch gates of 0.6 um on trk, four pmos of 1.5 um on trkb, one sg13g2_and2_1 input on pls,
as lockdet.spice lists them) with its clocks' 3.4 fF of wire, and its tank load from its load bench
at typ (6.3 fF and 82 uS a side) on the pins, which the characteristic drives through 30 ohm.

**Check** (typ, sspd-char.sh on the same corner header and netlist as that CI run's bench model,
by hand, 139 CPU-s): against the run with the whole block,

| entry | whole block (CI side run) | its loads (this deck) | before the lock detector (committed file) |
|---|---|---|---|
| sspd_lock_timing | 54.935 ps | 55.438 ps | 52.405 ps |
| sspd_t_sample | 167.00 ps | 167.57 ps | 163.61 ps |
| sspd_td | 144.47 ps | 143.90 ps | 143.60 ps |
| sspd_tp | 416.84 ps | 416.83 ps | 417.40 ps |

The loads give the block's shift of the lock timing (2.5 ps of its 3.0) within 0.5 ps; the
rest is the block's kick-back and the comparators' switching, which a load cannot give. Not run at
slow or fast.
