# sspll: 16 GHz sub-sampling PLL on IHP SG13G2 — datasheet

The shared receive clock of a four-lane serial receiver: four 8 GHz phases (I and Q pairs, CML)
from a 500 MHz reference, by a divider-less sub-sampling loop at 16 GHz (32 times the reference),
with a frequency-locked helper for the band search and pull-in, and its control logic
`sspll_ctrl` (SystemVerilog, 125 MHz). Everything here is designed on the kit's devices: npn13G2
for the 16 GHz core, divider and buffers, sg13_lv for the sampler, the pumps and the helper's
TSPC stages, rppd, rhigh and cap_cmim for the passives. The sampler with its pump (`sspd`) is the
one drawn block; its extracted layout (capacitance only) stands in for its schematic in every
simulation of the macro.

Each figure below names its run and says where it comes from:
- **transistors, extracted sampler**: the transistor schematics of every block with their
  estimated wire loads, and the sampler's extracted layout;
- **transistors, schematic**: a block's schematic alone on its bench;
- **extracted layout**: the sampler alone on its extracted layout;
- **model**: the C++ loop model around the Verilated logic, on parameters that the sign-off bench
  `model` measured on those transistors at the same corner;
- **logic**: the RTL in Icarus or Verilator; the logic's closed-loop bench runs it around the loop
  model, so its figures are the model's.

Corners (the specification's, all with the sampler extracted): typ (tt, 1.2 / 2.5 V, 27 °C),
slow (ss, wcs resistors, capacitors and HBTs, 1.14 / 2.375 V, 100 °C), fast (ff, bcs, 1.26 /
2.625 V, 0 °C).

## 1. Pins

Macro `sspll` (circuits/sspll.spice), ports in this order:
`vdd vddh vss ref ck0 ck90 ck180 ck270 clk125 b3 b2 b1 b0 pd hold fll_en fcp_en ss_en dec_up dec_dn
ld_hi ld_lo cnt_en cnt_clr c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 k2 k1 k0 sens_en`.

| pin | dir | level | load or drive | what it is |
|---|---|---|---|---|
| vdd | supply | 1.2 V ± 5 % | the sampler, pumps, pulser, refdiv4, helper's CMOS (cml2cmos, tspc4, pfd, retime), fllcp, bias, lockdet (212.4 / 193.6 / 277.7 uA at typ / slow / fast with en = 1 and 57.5 / 47.3 / 73.4 uA with en = 0, on ideal drive: its header's load bench, transistors, schematic, scratch runs of 2026-12-22 on the present block), fcount (235 / 219 / 255 uA counting at 2 GHz, its bench) | low-voltage supply |
| vddh | supply | 2.5 V ± 5 % | the oscillator core and its bias dividers, div2, both cmlbufs, both hdiv4 (the bias block has a vddh port but uses nothing of it: it is left unconnected inside, circuits/bias.spice) | the HBTs' supply |
| vss | supply | 0 V | | one ground |
| ref | in | CMOS, 0 to vdd, 500 MHz, about 50 ps edges | one inv_2 of the kit (the pulser's receiver); the benches drive it through 50 ohm | reference |
| ck0, ck180 | out | CML on vddh: DC level 2.33 / 2.18 / 2.45 V, 0.764 / 0.864 / 0.777 V differential peak-to-peak (0.38 / 0.43 / 0.39 V a side) at 8 GHz into 30 fF at typ / slow / fast, nominal devices, on the divider bench's drive of 0.5 V peak a side (transistors, schematic: `signoff sim signoff/sspll.toml div --corner C --samples 0`, 2026-12-20, swing_i_v and the mean of ck0 over 8 output cycles; notes/ck-output-levels.md); over the divider bench's 20 mismatch samples at slow, 0.78 to 0.94 V on the I pair (swing_i_v; the Q pair 0.77 to 0.96 V, swing_q_v) with the DC level at 2.17 to 2.20 V (`signoff sim signoff/sspll.toml div --corner slow --samples 20`, 2026-12-20) | 30 fF each (the lane's load) | the I pair, 8 GHz |
| ck90, ck270 | out | as ck0 | 30 fF each | the Q pair, 8 GHz |
| clk125 | out | CMOS, full swing (-0.03 to 1.04 vdd into 20 fF at every corner, refdiv4's header) | 20 fF (the logic's clock tree); inside also retime and lockdet (two kit flop clock pins) | reference divided by 4, clock of sspll_ctrl |
| b3..b0 | in | CMOS 0 / vdd | the bank switches' gates through rppd, and directly the gates of the tail's switches (sg13_lv_nmos 1 / 0.13 um: 2 / 4 / 9 / 18 of them on b0 / b1 / b2 / b3) (circuits/vco.spice) | band code; a higher code is a lower frequency, and more tail current: each bit also switches in its share of the oscillator's tail fingers (3.1 mA at code 0 to 4.75 mA at code 15, from ib_vco) |
| pd | in | CMOS; 1 = power-down | the bias block only (circuits/sspll.spice), 10 fF | turns the bias block's five currents off, and with them the sampler's pump, the oscillator, div2, both cmlbufs and fllcp's bias; nothing else reads pd (the logic keeps fll_en, fcp_en and ss_en low while pd is high). What keeps running and drawing: section 2 |
| hold | in | CMOS; 1 = hold | fllcp's hold switches and its enable gate, 19.3 fF | ties vctl to mid-rail (band search) through fllcp's rppd divider, which draws about 0.33 mA from vdd while hold = 1 (fllcp's header: 332 uA at typ), pd or not |
| fll_en | in | CMOS; 1 = helper on | hdiv4 (I), cml2cmos, tspc4, pfd (retime has no enable); hdiv4 draws its reference current from this pin (23.7 / 23.3 / 27.6 uA at typ / slow / fast at the pin, hdiv4's header from its operating-point bench benches/hdiv4/hdiv4_op.sp, of which its reference branch takes 20.9 uA at typ; 23.7 uA at typ in section 2's run too), which the driver must source | the helper's chain and detector. fcount counts only while it runs (its clock fbhf stops with fll_en = 0). After each rise fb's first edge comes 6.0 to 28.0 ns later on transistors over the corners at 0 and 100 °C (hdiv4's wake table, benches/hdiv4/hdiv4_wake.sh). With fll_en = 0 it still draws: the pfd's reference-side dividers switch on refo (7.2 uA at typ, the pfd's header), and retime runs on clk125 |
| fcp_en | in | CMOS; 1 = helper pump on | fllcp's en (2.8 fF, fllcp's header) | fllcp's own enable: it pumps only with fcp_en = 1 and hold = 0 (and its pfd running). The logic raises it only in the pull-in (PULL). fllcp's bias diode takes ib_fll (48.8 uA at typ, the bias block's header) whenever pd = 0 |
| ss_en | in | CMOS; 1 = pump and lock detector on | the sampler's en (its pump's tail), the pulser's en (0 holds pls at 0; trk, trkb and refo run on) and lockdet's en (one and2_1 and two nand2_1 inputs and eight flops' RESET_B pins) | the sub-sampling pump and the lock detector |
| dec_up, dec_dn | out | CMOS, retimed into clk125 | the logic's input pins (which drive nothing) | the helper's decisions: up = oscillator slow, dn = fast; with fll_en = 0 they hold the last decision (retime has no reset or enable, its header). The present logic takes no decision on them |
| ld_hi, ld_lo | out | 1.2 V CMOS (kit nand2_1), static between clk125 edges | the logic's input register | the lock detector's window reads, retimed into clk125: ld_hi = 1, the tank's crossing came late (timing after the window); ld_lo = 1, early; both 0, in the window; both 1, no read (ss_en = 0; a read never gives both). The pins after the rising clk125 edge that follows reference edge n show the OR of the reads of reference edges n - 4 .. n - 1, a side (latency 1 reference edge; in-window only when all four were; lockdet's header) |
| cnt_en | in | CMOS, from a logic flop (clk125 domain) | one flop D pin and one or3 input (fcount) | the frequency counter's gate: 1 counts the 1 GHz (f_osc / 16) rising edges, after a two-flop synchroniser on the 1 GHz |
| cnt_clr | in | CMOS; 1 = clear | one sg13g2_inv_2 input (fcount) | clears c9..c0 and the synchroniser at once (the flops' asynchronous reset) |
| k2, k1, k0 | in | CMOS 0 / vdd, static after start-up | one sg13g2_inv_1 input each (ktrim), whose output drives its switch's gate (48 / 96 / 192 um of sg13_lv_nmos on k2 / k1 / k0) | the loop-gain code from the logic (kcode): the filter's C1 branch is R1 + ktrim = 1000 + 90 x code ohm at typ (1113 + 96.8 x code at slow, 901 + 83.2 x code at fast, the rppd sheet's corner; benches/ktrim/ktrim.sp, schematic, scratch runs of 2026-12-22) |
| sens_en | in | CMOS; 1 = the gain sensor runs | one nand2_1 input (ksens) | runs the gain sensor's ring (1.452 / 1.036 / 1.976 GHz at typ / slow / fast, 165 / 109 / 243 uA from vdd; under 3 nA stopped), which then clocks fcount through the sensor's or2 (the helper must be off, fbhf low); the logic raises it in BIAS only |
| c9..c0 | out | 1.2 V CMOS, kit flop Q pins (sg13g2_dfrbp_1); c0 the least significant bit | the route to the logic's input register | fcount's count: 8 counts a clk125 cycle of cnt_en at f_osc = 32 f_ref, so a gate of W cycles reads 8 W (8 W - 1 at worst) at lock; frequency error = count / (8 W) - 1. Static 6 ns after cnt_en falls (3.76 ns at most in its bench); the logic reads them 16 ns after it dropped cnt_en. Wraps at 1024 |

The logic `sspll_ctrl` (rtl/sspll_ctrl.sv): `clk rst_n dec_up dec_dn ld_hi ld_lo cnt[9:0] band[3:0]
pd hold fll_en fcp_en ss_en cnt_en cnt_clr lock lol cal_fail sens_en kcode[2:0] reg_addr[3:0] reg_wdata[7:0]
reg_we reg_rdata[7:0]`. clk is clk125; rst_n is asserted asynchronously and released synchronously (two
flops); every output but reg_rdata comes from a flop, so nothing glitches into the macro. Its
ports to the macro, with their values at reset:

| port | dir | reset | connects to | what it does |
|---|---|---|---|---|
| ld_hi, ld_lo | in | read as 1, 1 (no read) | the macro's ld_hi, ld_lo | through the input register; in-window only when both are 0 |
| cnt[9:0] | in | read as 0 | the macro's c9..c0 | through the input register; taken by the input flops two clk125 cycles after cnt_en fell at the pins |
| dec_up, dec_dn | in | - | the macro's dec_up, dec_dn | kept in the port list; drive nothing |
| band[3:0] | out | 1000 | b3..b0 | the band under trial or in use |
| pd | out | 1 | pd | 1 in PD and FAIL |
| hold | out | 1 | hold | 1 in PD, BIAS, TRIAL, PWAIT and FAIL |
| fll_en | out | 0 | fll_en | 1 in TRIAL, PULL, HAND and CERT, and in PWAIT after its first cycle |
| fcp_en | out | 0 | fcp_en | 1 in PULL only |
| ss_en | out | 0 | ss_en | 1 in HAND, CERT and LOCKED |
| cnt_en | out | 0 | cnt_en | high for exactly W cycles of each count round |
| cnt_clr | out | 1 | cnt_clr | high before each round's window (falls one cycle before cnt_en rises) and in every state without a round |
| lock | out | 0 | the receiver | 1 in LOCKED |
| lol | out | 0 | the receiver | loss of lock, sticky until restart or reset |
| cal_fail | out | 0 | the receiver | 1 in FAIL, the safe state |
| sens_en | out | 0 | sens_en | 1 in BIAS only: the gain sensor runs and fcount counts it |
| kcode[2:0] | out | 3 | k2..k0 | the loop-gain code: set at the end of BIAS from the sensor's count (or KCAL's override), then held |

## 2. Modes

The control logic's states (rtl/sspll_ctrl.sv, STATUS[3:0] gives the code) and what runs in each.
The helper's chain and detector (hdiv4 on I, cml2cmos, tspc4, the pfd, and with them fcount's
clock) run only during the search, the pull-in and the hand-over (fll_en = 1); fllcp pumps only
in the pull-in (fcp_en = 1); the sampler's pump and the lock detector run from the hand-over on
(ss_en = 1).

| mode (states) | pd hold fll_en fcp_en ss_en | what runs |
|---|---|---|
| power-down (PD, 0) | 1 1 0 0 0 | the bias block's currents are off, and with them the sampler's pump, the oscillator, div2, both cmlbufs and fllcp's bias. Still running: the pulser (receiver, refo, trk and trkb; pls held by ss_en = 0), the sampler's and lockdet's sampling-edge drivers on trk and trkb (and with them their switches), refdiv4 (clk125, so the logic runs on), retime on clk125 and the pfd's reference-side dividers. Still drawing: the rppd bias dividers of the vco and div2 on vddh, fllcp's hold divider on vdd while hold = 1 (the table below), the lock detector's window reference, bias dividers and drivers with en = 0 (57.0 uA at typ, its header's load bench, schematic, scratch), the sampler's drivers on trk and trkb and its vcm divider. Entered at reset and on restart; 8 cycles |
| bias settling (BIAS, 1) | 0 1 0 0 0 | the bias block settles (207 / 294 / 174 ns to 2 % at typ / slow / fast); vctl at mid-rail; 40 cycles |
| search (TRIAL, 2) | 0 1 1 0 0 | vctl tied to mid-rail by fllcp's hold divider; the band code alone sets the frequency. The helper's chain runs (woken once, at the first trial) and fcount counts its 1 GHz over each trial's gate (cnt_clr, then cnt_en for W = 48 cycles); the pfd runs but no decision is taken on it; fllcp does not pump |
| pull-in (PWAIT 3, PULL 4) | PWAIT: 0 1 0 then 1, 0 0; PULL: 0 0 1 1 0 | PWAIT restarts the helper (fll_en low for its first cycle) with vctl at mid-rail; PULL: hold released, fllcp pumps vctl on the pfd's decisions, fcount counts rounds of 54 cycles until the frequency is within TOL of the target or has passed it. Taken for an end band's reach, a failed hand-over, a neighbour step and a forced band |
| hand-over (HAND 5, CERT 6) | 0 0 1 0 1 | the sampler's pump drives vctl, the lock detector reads each reference edge, fllcp is off; the helper's chain runs on for fcount's count that rules out a wrong harmonic; lock is declared after 80 consecutive in-window reads and a count within TOL (section 4a) |
| locked (LOCKED, 7) | 0 0 0 0 1 | the sub-sampling loop alone holds lock, the lock detector watches it; the helper is off and never woken (hdiv4 (I), cml2cmos, tspc4, the pfd's detector, fcount's count and fllcp's pump; with pd = 0 fllcp's bias diode still takes ib_fll, the pfd's reference-side dividers still switch on refo, and retime, with no enable, runs on clk125); lock = 1; power_mw is measured in this state |
| forced band | write BAND[3:0] (the override), then CTRL with [1] = 1 and [0] = 1 (section 3) | no search: the pull-in at the override band (PWAIT, PULL), then the hand-over; no neighbour step, so a band that cannot reach ends in cal_fail. A loss of lock with force_band set goes back to the pull-in at BAND[3:0] |
| safe state (FAIL, 8) | 1 1 0 0 0 | cal_fail = 1, lock = 0, cnt_en = 0, cnt_clr = 1; the macro as in PD: off are the bias block's five currents (pd) and with them the sampler's pump, the oscillator, div2, both cmlbufs and fllcp's bias, the helper's chain and detector (fll_en = 0: hdiv4, cml2cmos, tspc4, the pfd's fb side and detector, and so fcount's clock), fllcp's pump (fcp_en = 0) and the lock detector's comparators and the pulser's pump pulse (ss_en = 0); still powered and drawing are the pulser's receiver, refo, trk and trkb, refdiv4 (so clk125 and the logic with its register block run on), retime, the pfd's reference-side dividers (7.2 uA at typ), the lock detector's window reference, bias dividers and drivers (57.0 uA), the sampler's drivers and vcm divider, fllcp's hold divider on vdd (hold = 1: 332 uA) and the vco's and div2's rppd bias dividers on vddh (about 0.5 and 0.12 mA); band keeps the code where the search or the pull-in ended, for readback; left only by restart or reset |

**Supply draw in each mode** (transistors, extracted sampler, typ: `benches/datasheet/mode_power.sh
typ`, runs of 2026-12-20 on the circuits of commit 79e0744, run folder
build/datasheet/mode-power-typ; notes/mode-power.md). These runs are of the macro before the lock
detector, the frequency counter and fcp_en (fllcp then on fll_en), before the sampler's own
sampling-edge drivers (and its tail of 6 x ib), the pulser's chain of inverters and the re-centred
filter, and of the former logic's states; they were not rerun. lockdet adds 212.4 uA at typ from
vdd with ss_en = 1 and 57.5 uA with it low (its header's load bench on the present block,
transistors, schematic, scratch runs on ideal drive), fcount 235 uA at typ while counting and 27 uA stopped with its clock
running (its header). The loop bench's macro deck (the four phases into 30
fF, the reference through 50 ohm) with its control inputs tied to the levels that the logic drives
in each state, one transient a mode, each draw the mean over one clk125 cycle (8 ns); the control
inputs' currents are drawn by the logic's drivers on vdd and are counted in the total.

| mode (the logic's states) | pd hold fll_en ss_en, band | from vdd | from vddh | from the fll_en pin | total | tank | run, CPU |
|---|---|---|---|---|---|---|---|
| power-down (PD) | 1 1 0 0, band 8 | 0.549 mA | 0.623 mA | 0 | 2.22 mW | off | 5 ps step, 58 s |
| band search, helper on (the former SWAIT, SCOUNT; now TRIAL) | 0 1 1 0, band 8 | 1.274 mA | 15.49 mA | 23.7 uA | 40.29 mW | 2.02 V p-p differential | fll_en raised over 50 to 100 ps after the operating point, read 16 to 24 ns later, 2.5 ps step, 429 s |
| locked, helper off (LOCKED) | 0 0 0 1, band 8, vctl from 0.821 V | 0.848 mA | 13.20 mA | 0 | 34.02 mW | 2.11 V p-p differential | the loop bench's 1.25 ps step, 186 s |
| cal_fail (FAIL) | 1 1 0 0, band 15 | 0.549 mA | 0.623 mA | 0 | 2.22 mW | off | 5 ps step, 61 s |

Each window's two halves agree within 0.1 mW. The locked figure sat 0.12 mW above the loop bench's
power_mw of its time (33.90 mW over its final 20 cycles, the CI run of commit 321187a), read here in
the pull-in's first cycles. The recorded run's power_mw at typ is section 5's row power (transistors,
extracted sampler) on the macro with the lock detector and the frequency counter, from a deck that
takes the idle pfd, fcount, cml2cmos, tspc4, retime, the held-off hdiv4 pair and fllcp's
gate-holding cells and the lock detector's back end as views
(benches/views.spice, notes/loop-views.md) and so leaves out about 0.1 mW of their draw (88 uA of
vdd at typ in notes/loop-views.md's check, with the former pfd view, which kept only the nand2 on
ref; the recorded run's deck keeps the pfd's first ref-side divider stage too, whose 7.2 uA at
typ it draws, so about 81 uA are left out: arithmetic on that check, not measured in the run).
Where the draw goes: in power-down and FAIL, about 0.33 mA of vdd's
0.55 mA is fllcp's hold divider (hold = 1 in those states; fllcp's header: 332 uA) and most of the rest the pulser,
refdiv4, retime and the pfd's reference-side dividers, which run on the reference; the 0.62 mA from
vddh is the vco's and div2's rppd bias dividers (about 0.5 and 0.12 mA, their headers), which pd
does not switch. The search draws 6.3 mW more than the locked loop: hdiv4 on I (about 2.3 mA from
vddh), cml2cmos, tspc4, the pfd and the hold divider on vdd, and hdiv4's reference current from the
fll_en pin. Not run: the hand-over (helper and pump together), the pull-in by the helper (hold low),
the slow and fast corners; the time the draw takes to fall after pd rises (a run entered from a
running state still drew 6.5 mW, and falling, 16 to 24 ns after pd rose: notes/mode-power.md).

## 3. Register map

An 8-bit synchronous bus: reg_we writes reg_wdata at reg_addr on a rising clk edge; reg_rdata is
combinational, the register at reg_addr in the same cycle. A written field takes effect where the
sequence next uses it (a count round's length at its next round, a limit at its next test);
force_band and BAND[3:0] at the next search (reset release, restart, loss of lock). "0 read as N":
the field's value 0 acts as N and reads back 0. A write that shortens a round or a wait already
past its new end lets it run on until the 8-bit cycle counter wraps (at most 256 cycles more); no
state is left stuck. From the RTL's header and its register block:

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0 | CTRL | rw | [0] restart: a write with [0] = 1 sends the sequence to PD (pd hold, BIAS, a new search) and clears lol and cal_fail; not stored, reads 0. [1] force_band: no search, the pull-in at BAND[3:0], no neighbour step (0). [3:2] NSTEP, neighbour steps allowed in a search, 0 to 3 (2). [7:4] PMAX, pull-in rounds at a band before a step or cal_fail (6; 0 read as 1). **Every write to CTRL rewrites [7:1] from reg_wdata, restart or not**: a restart with the reset values is a write of 0x69; a write of 0x01 restarts with force_band = 0, NSTEP = 0 and PMAX = 1 | 0x68 |
| 1 | BAND | rw / ro | [3:0] band override for force_band (rw, reset 8 = 1000); [7:4] band in use, the pins band[3:0] (ro, 1000 at reset; writes to [7:4] ignored) | 0x88 |
| 2 | WIN | rw | [5:0] W, the count window in clk125 cycles (48 = 0x30; 0 read as 1; at most 63, so that a count stays below the 10-bit wrap); [7:6] the helper's wake wait - 3: wake = 3 + WIN[7:6] cycles from fll_en's rise to cnt_en's at the pins, at the search's first trial and before each pull-in (2: 5 cycles) | 0xb0 |
| 3 | START | rw | [3:0] pd hold x 4 cycles (2: 8; 0 gives 1 cycle); [7:4] bias settle x 8 cycles (5: 40; 0 gives 1 cycle) | 0x52 |
| 4 | HAND | rw / ro | [3:0] hchk, the slow-side check: (HAND[3:0] + 4) x 8 cycles after the hand-over's start (6: 80; 32 to 152) (rw); [5:4] htmax, the hand-over's time limit: HAND[5:4] x 64 cycles (3: 192; 0 read as 1: 64) (rw); [7:6] read 0, writes ignored | 0x36 |
| 5 | CERT | rw | [7:0] LCERT, consecutive in-window reads for lock (80; 0 read as 1; below 61 the certifying count, read at run = 61, sets the least) | 0x50 |
| 6 | LOL | rw | [3:0] LOUT, consecutive out-of-window reads for loss of lock (2; 0 read as 1); [7:4] TOL, the count tolerance \|count - 8 W\| in counts (4; the search's choice uses TOL / 4 and TOL / 2 as well) | 0x42 |
| 7 | STATUS | ro | [7] lock; [6] lol (sticky until restart or reset); [5] cal_fail; [4] 0; [3:0] state code; writes ignored | - |
| 8 | KCAL | ro / rw | [2:0] the loop-gain code in use, the pins kcode (ro); [3] reads 0; [6:4] the override value (rw, reset 3); [7] override enable (rw, reset 0): while 1, kcode = [6:4] one clk edge after the write's edge; back to 0, the last calibrated code returns | 0x33 |
| 9 | KCNT | ro | [7:0] the gain sensor's last count >> 2 (the count over KW = 32 cycles in BIAS) | 0x00 |
| 10 to 15 | - | ro | read 0; writes ignored | 0x00 |

State codes: 0 PD, 1 BIAS, 2 TRIAL, 3 PWAIT, 4 PULL, 5 HAND, 6 CERT, 7 LOCKED, 8 FAIL; codes 9 to 15
are never entered (the sequencer's default returns to PD). The RTL's header says what each does
and why each count is what it is.

**Forcing a band.** Write BAND (address 1) with the code in [3:0], then CTRL (address 0) with
[1] = 1 and [0] = 1 and the wanted [7:2]: with the other fields at their reset values that is
0x6b (PMAX 6, NSTEP 2, force_band 1, restart), the write the logic's bench makes (BAND at one edge,
CTRL = 0x6b at the next). Since every CTRL write rewrites [7:1], a write of 0x03 forces the band
with PMAX = 1. A CTRL write with [1] = 1 and [0] = 0 (0x6a) sets force_band without a restart; it
then acts at the next search, after a loss of lock. With force_band the logic makes no neighbour
step, so a forced band that cannot reach ends in cal_fail; to return to the search, write CTRL
with [1] = 0 and [0] = 1 (0x69).

## 4. Start-up

From the release of rst_n, with the reset values (counted in the RTL; its header's count, cycles
of clk125: 8.205 / 8 / 7.805 ns at 487.5 / 500 / 512.5 MHz):

| step | cycles | end, cycles from release | at 487.5 MHz | at 500 MHz | at 512.5 MHz |
|---|---|---|---|---|---|
| reset synchroniser | 2 | 2 | 16 ns | 16 ns | 16 ns |
| PD: pd held while clk125 runs | 8 | 10 | 82 ns | 80 ns | 78 ns |
| BIAS: bias settling, hold = 1 (the bias block settles to 2 % in 207 / 294 / 174 ns at typ / slow / fast); inside it the loop-gain calibration: sens_en = 1, the count round (cnt_clr, cnt_en for 32 cycles, the read 3 cycles after, p = 37), kcode set at the next edge (at the pins 39 cycles after BIAS's entry); BIAS lasts max(bias settle, 38) cycles, so the calibration adds nothing at the reset values | 40 | 50 | 0.410 us | 0.400 us | 0.390 us |
| first trial (b3): the helper's wake wait 5, the count window 48, the read 4 | 57 | 107 | 0.878 us | 0.856 us | 0.835 us |
| three more trials (b2, b1, b0): 2 + 48 + 4 each | 162 | 269 (HAND entered) | 2.207 us | 2.152 us | 2.100 us |
| ss_en's output flop | 1 | 270 | 2.215 us | 2.160 us | 2.107 us |
| L: from ss_en at the pins to the first in-window read of the certifying run (lockdet's latency and the loop's grab) | L | 270 + L | | | |
| the further LCERT - 1 = 79 in-window reads (the certifying count, started at run = 8, is read at run = 61 and adds nothing) | 79 | 349 + L | | | |
| the state register, then lock's output flop: lock = 1 | 2 | 351 + L | 2.880 us + L | 2.808 us + L | 2.740 us + L |

A fifth trial (a target above band 1's mid-rail frequency) adds 54 cycles (405 + L: 3.161 us + L
at 512.5 MHz); a switch from S to F at the slow-side check adds 80 cycles to L before F's own grab;
a failed hand-over costs at least its 192 cycles and a pull-in (4 + 54 cycles a round) or a
neighbour step. Against the 3.6 us of the lock-time target, L may take up to 87 cycles (0.72 us)
at 487.5 MHz with four trials, 33 cycles (0.27 us) with five, and up to 56 cycles at 512.5 MHz
with five. The band 1 mid-rail frequencies of the bench model's parameter files in the clean-clone
CI run of commit 7b3088d (band tables on transistors, extracted sampler; read at hold_v_mid,
linear between the tables' points: arithmetic on that run's files) are 16.94 / 16.31 / 17.61 GHz
at typ / slow / fast. At typ and fast they lie above 16.4 GHz, so 487.5 to 512.5 MHz takes four
trials; at slow, where the lock detector's dummy track-and-hold has lowered every band, a
reference above 509.6 MHz takes a fifth (the RTL's header gives the same figures, from the same
files). On the recorded run's parameter files (section 5; the same arithmetic, on tables of five
points a band) they are 16.94 / 16.32 / 17.58 GHz, so at slow a reference above about 510.2 MHz
takes a fifth trial, as that run's cold start at 512.5 MHz below does.

Cold start to lock in the model (the bench model's cold starts: the loop model around the
Verilated logic on that bench's own parameter files, from the release of reset with vctl at
hold_v_mid, at 487.5, 500 and 512.5 MHz): the row lock_time (section 5) takes the worst of the
three references at each corner, inside the specification's 4 us. The recorded run's cold starts
per reference (the clean-clone CI run of commit e464ae5, build/signoff/sspll/spec/model/CORNER/
cold.txt; model), lock = 1 at the pin after reset release, with the band at lock (the gain code
3 / 6 / 4 at typ / slow / fast at every reference):

| corner | 487.5 MHz | 500 MHz | 512.5 MHz | row lock_time |
|---|---|---|---|---|
| typ | 2.913 us (band 9) | 2.872 us (band 6) | 2.763 us (band 4) | 2.9128 us |
| slow | 2.905 us (band 5) | 2.896 us (band 3) | 3.504 us (band 0) | 3.5044 us |
| fast | 3.044 us (band 13) | 3.008 us (band 10) | 2.763 us (band 8) | 3.0441 us |

Every start enters the hand-over after four trials (2.207 / 2.152 / 2.100 us at 487.5 / 500 /
512.5 MHz) but slow's at 512.5 MHz, which takes five. The committed parameter files
(tests/cases/model/params-CORNER.txt, the files the logic's bench reads) hold the same entries as
the recorded run's own, so `sspll-model cold` on them reads these cold starts again.

At slow and 512.5 MHz the search takes five trials and enters the hand-over at 2.521 us (the fifth
trial's 54 cycles after the four trials' 269) in band 0, the top band. Band 0 reads fast at the
search's hold voltage (on the recorded run's file its table gives 16.48 GHz at hold_v_mid, 0.564
V, against 16.40 GHz, +0.5 %: arithmetic on that file) and so is F. There the sub-sampling loop
grabs the oscillator by itself (ss_en = 1, fcp_en = 0: the helper's pump is off in the hand-over,
and no pull-in is made). In the recorded run's trace (`sspll-model cold ... --fref 512.5e6
--trace` on that file) CERT, which the logic enters at the run's 8th in-window read, comes at
2.935 us, a grab of 0.414 us; LOCKED at 3.497 us and lock = 1 at the pin at 3.504 us, inside the
3.6 us of the lock-time target. The former recorded run's file (commit aafe562, the lock detector's
window at slow 9.9 ps wide, as now) read CERT at 2.833 us and lock at 3.403 us; the later CERT was
not traced.

The logic's closed-loop bench (logic, around the loop model) on the committed parameter files
(tests/cases/model/params-*.txt, scratch runs of the bench model on the circuits of commit b6b23a3;
the recorded run's bench logic reads these files) fails 4 checks in 4 of 3996 cases. Every miss is a
reference beside the bank's ends that locks after 4 us: bank_lo15+0.10% at typ (4.157 us),
bank_hi0-0.10% and bank_lo15+0.10% at slow (4.668 and 4.010 us), bank_hi0-0.40% at fast
(5.171 us). 15 cases end in cal_fail, as they must. Over the locking cold starts where a band
reaches, the lock times are typ 2.755 / 2.856 / 4.157 us (min / median / max), slow 2.765 / 2.896 /
4.668 us and fast 2.755 / 2.871 / 5.171 us (tests/logic/closed_bench.cpp's header;
`signoff/pending`: logic_bench). The former files' results, before the lock detector's
comparators were resized, are in notes/logic-bench-results-history.md.
Not restated on the present files: the spread over the helper's
wake and the forced band's lock time, which the bench at commit 098b9f7 gave on placeholder
lock-detector entries (typ 2.970-3.077 / 2.840-2.864 / 2.786 us at 487.5 / 500 / 512.5 MHz over
every wake it tried; a forced band 1.584 to 1.632 us, no search).

## 4a. Lock and loss of lock

**The lock detector** (lockdet, transistors: the block's schematic; no drawn lockdet) reads at
each reference edge whether the tank's sampled timing lies within a window of the main sampler's
pump null. Its parts:
- a replica track-and-hold of the tank that follows the main sampler: sampling-edge drivers of its
  own (pmos 5.4 / nmos 1.8 um), the main sampler's gate mapping and its vcm (0.99 V at typ);
- a dummy track-and-hold on the drivers' other outputs beside it;
- two clocked StrongARM comparators on the held difference against +-Vw (RW1/RW2 rppd 12.5 um:
  Vw 86.4 / 61.5 / 115.7 mV at typ / slow / fast, operating point), with latch nmos of
  3 / 0.26 um and a tail of 1.5 um. At 1 / 0.13 um the latch set most of their offset (under
  mismatch, below);
- each comparator output through an inverter into a nor set-reset latch, so that its load is the
  same whatever the latch holds. The earlier nand latch's state-dependent load made each comparator
  lean to its previous answer by about 30 mV, +-3 ps of window at slow
  (notes/lockdet-read-memory.md);
- a four-flop history a side of the last four edges' reads, ORed (or4_1) and retimed into clk125.

**Why its own drivers.** The main sampler's switches turn off on its own drivers' edge (gtp's
rise, about 20 ps from 20 to 80 % at typ), not on the pulser's trkb (73 / 54 / 41 ps at slow / typ
/ fast). That moved its sampling instant by -26.6 / -11.6 / +24.8 ps at typ / slow / fast, and a
replica still on trk and trkb then read lo at slow and hi at fast at the pump null, never
in-window at lock.
- Drivers in the main drivers' ratio to their gate load gave the same gate edges, but the replica
  sampled 2.8 to 4.5 ps before the main sampler. Its hold node carries 1.40 times the main hold
  node's capacitance per unit of switch width, so on the same edge its switch stops following the
  tank earlier.
- Drivers at 0.7 of that ratio, whose edge is slower, put the two held zero crossings within
  0.2 ps of each other (notes/lockdet-sharp-edges.md).
- But the pump's null moves 2.7 to 2.9 ps later from vctl 0.35 to 0.70 V, while the window, which
  sees the tank and not the pump, stays put. At 0.7 the window's centre lay 0.9 / 1.3 ps after the
  mean of the two nulls at typ / slow. The present 0.75 puts it within 0.35 ps of that mean at
  every corner (the mismatch run below, nominal devices).

The dummy keeps the tank's load the same in both phases. Without it the load a side switched each
reference period between 7.2 fF with 161 uS (tracking) and 5.4 fF with 7 uS (holding), and the
closed loop's reference spur read -29.5 / -30.5 dBc at typ / slow (loop bench runs of 2026-12-20;
notes/lockdet-spur.md). It shares the replica's drivers, so the load hands over at one instant.
The block's tank load is 9.35 / 9.58 / 9.10 fF and 110 / 117 / 93 uS a side at typ / slow / fast,
with 212 / 194 / 278 uA from vdd with en = 1 and 57.5 / 47.3 / 73.4 uA with en = 0 (its load
bench, benches/lockdet/load.sh, on ideal 16 GHz sines of 1.2 V peak differential; scratch runs of
2026-12-22, its header).

**Its windows.** At the loop's own tank amplitude they are the bench model's lock detector deck's:
- benches/params/lockdet.sh: the front end and its first history flops beside the drawn sampler's
  extraction on one tank, 2 ps a reference edge across both crossings, each edge to +-1 ps; the
  whole block for the latency;
- the ld_win_* entries of the committed tests/cases/model/params-*.txt, from scratch runs of the
  bench model on the present circuits (2026-12-22; model figures, the windows the model and the
  logic's bench use). The recorded run's bench model (section 5) read the same entries.

In dt - null:

| | typ | slow | fast |
|---|---|---|---|
| pump null (dt) | 27.267 ps | 32.807 ps | 43.716 ps |
| window at the lock crossing | -3.913 / +4.101 ps | -5.092 / +4.851 ps | -4.681 / +3.331 ps |
| width / centre | 8.01 / +0.09 ps | 9.94 / -0.12 ps | 8.01 / -0.68 ps |
| window near the opposite crossing | +27.374 / +35.360 ps | +26.096 / +36.085 ps | +26.558 / +34.565 ps |
| ld_latency | 1 | 1 | 1 |
| pins (mean, peak differential) | 1.019 V | 0.992 V | 1.258 V |

Against the block's design target (3 to 5 ps a side, the centre within 1.5 ps of the null) the
slow lower side lies 0.09 ps past 5 ps, inside the deck's +-1 ps a side. Everything else is met.
The two windows lie 21.2 to 23.3 ps apart. The former version's front-end walks on the schematic
and its load figures are in notes/lockdet-header-history-3.md.

**Under mismatch** (make lockdet-mm, outside CI for its cost; doc/tables/lockdet-mm.txt records
its run, from which these figures come). The bench:
- benches/lockdet/mm.sh, configuration benches/lockdet/mm.toml;
- the lock detector's front end and first flops beside the drawn sampler's extraction on their
  pulser and bias block, the tank at the loop's amplitude;
- an ideal servo on the sampler's own charge settles each part at its own pump null, at vctl 0.35
  and 0.70 V (the ends of the control range where the loop model's cold starts lock over the
  reference range: 0.388 to 0.661 V over the corners);
- it counts the reads out of the window there, then walks the window's edges 1 ps a reference
  edge (each edge +-0.5 ps);
- nominal devices and 10 fixed-seed mismatch samples a corner.

The results:
- Every part reads 0 out of the window at its null, at both control voltages and every corner.
- The least distance of a null to the window's nearer edge (margin) is 2.706 / 0.853 / 2.394 ps
  at typ / slow / fast over the samples, against 3.494 / 2.751 / 3.343 ps nominal. The windows are
  8.0 to 12.0 / 7.0 to 13.0 / 7.0 to 12.0 ps wide, against 9.0 / 9.0 / 8.0 ps nominal.
- The design's margin of 1.0 ps is missed at slow. The design's 12.0 ps width, above which a part's
  80 reads no longer certify under 20 ppm at 512.5 MHz, is reached or passed on three parts. Both
  stand in signoff/pending (lockdet_mismatch_margin, lockdet_mismatch_width).
- The spread left is about 1.3 ps an edge at slow. By runs with mismatch on some devices only, the
  comparators give about 0.9 ps, the replica's own track-and-hold about 0.7 ps, and the sampler and
  its pump about 0.5 ps (notes/lockdet-mismatch.md, with three attempts).

Before the comparators' latch was resized, two of 10 slow samples had the null outside the window
at 0.35 V: every read there was out, and such a part never declares lock. Three had an edge more
than 8 ps from the null.

**Its latency and why four edges.** The rising clk125 edge after reference edge n shows on ld_hi
and ld_lo the OR of the reads of edges n - 4 .. n - 1 a side, in-window only when all four were.
In the model's terms ld_latency = 1: edges n - ld_latency - 3 .. n - ld_latency. The logic's input
register takes it at the next rising clk125 edge, after edge n + 4. Each edge's read is in exactly
one clk125 read.
- The count is set from the timing and checked against every clk125 read of the parameter deck's
  latency runs (the whole block, every edge read as its timing was set; two reads a corner, and
  ld_latency 1 fits each).
- In those runs the first history flops change 0.82 to 1.60 ns after edge n, and clk125 rises 0.41
  to 0.76 ns after its edge. That leaves 1.17 to 1.58 ns of setup and 0.42 to 0.81 ns of hold at
  the clk125 edge that takes them.
- After en rises the first reads show "fired" on both sides until four reads have entered the
  history.
- The OR is there because clk125 rises once every four reference edges. A read of one edge a clk125
  cycle would not see an oscillator 3906 ppm (1 / 256) off: its timing walks half a period,
  31.25 ps, a clk125 cycle, and lands in the two windows in turn at every read.
- Four edges 7.8 ps apart span 23.4 ps, more than any window's width (8.0 to 9.9 ps in the deck, up
  to 13 ps over the mismatch run). No step of 7.8 ps crosses the 21.2 to 23.3 ps between the two
  windows, so one of the four is out at every read. The model reads the same OR; its
  test_lockcount walks that case.

In the closed loop on transistors (bench `loop`: the front end and first flops on transistors
beside the drawn sampler's extraction, the back end by its rule), the recorded run's reads over the
final 20 reference cycles and over the 24 cycles after the 12 ps step are the project's rows
lockdet_locked, lockdet_reads and lockdet_step (section 5, below its table). Not run on the
present block: the whole-block walk bench (the block's supply with its flops; the parameter deck
covers the latency and the opposite window), other tank amplitudes, and supply and temperature
steps (its header).

**Lock.** The logic declares lock after LCERT = 80 consecutive in-window reads (one a clk125 cycle,
8 ns), with the hand-over's count within TOL = 4 counts of 8 W (sections 2 and 3).
- Each read is the OR of four reference edges, so 80 reads cover 320 consecutive edges, 640 ns
  (80 x 8 ns) at 500 MHz.
- A loop off by e walks its sampled timing e x 640 ns over them, so 80 in-window reads certify
  e < width / 640 ns.
- With the deck's widths, 8.01 / 9.94 / 8.01 ps, that is 12.5 / 15.5 / 12.5 ppm at typ / slow /
  fast, under the 20 ppm (arithmetic on the figures above, not a run).
- At 512.5 MHz the 80 reads last 624 ns: 12.8 / 15.9 / 12.8 ppm. A width of 12.48 ps reaches the
  20 ppm there.
- Over the mismatch run the nominal windows are 8.0 to 9.0 ps, but three parts' are 12 to 13 ps
  (about 20 ppm), the pending row lockdet_mismatch_width.

The count rules out a static timing at a wrong frequency: a wrong harmonic reads 12 counts off, and
a walk of 31.25 ps a reference edge (1.5625 %, which both windows read in-window at every edge) 6.

**Loss of lock.** LOUT = 2 consecutive out-of-window reads (a "no read" counts as out) raise lol,
drop lock and start a new search.
- For a loop that walks at e, from anywhere inside a window, lol = 1 and lock = 0 at the pins
  within width / e + (LOUT + ld_lat + 2) cycles. The RTL's header writes the width 2 X.
- ld_lat is the cycles from the reference edge read to the clk125 edge at which the logic's input
  flops take it. With this circuit edge m's read is shown at the first rising clk125 edge after
  edge m + 1 and taken at the next: about 1.3 to 2.1 cycles (arithmetic on the header's timing).
- At 20 ppm that is 50 ns a ps of width plus those cycles: about 400 / 500 / 400 ns (50.1 / 62.1 /
  50.1 cycles) at typ / slow / fast for the deck's widths. At 100 ppm it is a fifth of that.
- Valid while e x 8 ns stays below the gap to the other window (21.2 to 23.3 ps): e below about
  0.26 %.
- lol stays set after the new search has locked again, until restart or reset.

In the model, every ramp of the logic's bench set lol within that time, and no hold of a locked
loop (100 us in hold_F) set it: in the clean-clone CI run of commit 7b3088d on the parameter files
then committed, and before on placeholder windows of -4 to +4 ps at commit 098b9f7. The present
files' cases are the recorded run's bench logic (section 5).

**Blind spots** (the RTL's header): a walk that returns to a window every reference edge (e =
1.5625 % and its multiples) is read in-window, rejected by the count at the hand-over; after lock
a jump straight to such an alias is not seen (its transit is). A slip to a neighbouring harmonic
after lock (n = 31 or 33, a static timing again) is not seen once it sits there, since the helper
is off. The count's +-1 (0.26 %) may leave the search at the farther of the two bands either side
of the target, by up to two counts. A helper wake later than the wait shortens the first trial's
count by one a ns. The search assumes a monotonic bank.

## 4b. Loop-gain calibration

The loop's bandwidth is Kpd x R1 x Kvco to first order, and each of the three moves with process,
supply and temperature: without a calibration (R1 fixed at 1288 ohm) the bench model read 40.86 /
32.81 / 43.59 MHz at typ / slow / fast (the clean-clone CI run of commit 72cbd79). The macro now
sets its own loop gain at start-up, inside BIAS, which lasted 40 cycles already: no lock time.

- **The sensor** (ksens): a gated ring of kit cells, a nand2_1 and ten inv_1, run while sens_en
  is high. Its output reaches fcount's clock pin through an or2_1 with the helper's clock fbhf
  (the helper is off in BIAS), so the band search's own counter counts it: 1.452 / 1.036 / 1.976
  GHz at ck at typ / slow / fast, 186 / 133 / 253 counts over the logic's 32-cycle gate at 500 MHz
  (the bench ksens, benches/ksens/ksens.sp, schematic, in the clean-clone CI run of commit
  accbfaf); over 20 fixed-seed mismatch samples at typ 1.434 to 1.479 GHz, sigma 0.77 % (the bench
  ksens_mc, benches/ksens/ksens-mc.sp, the same run). The ring follows
  the sampler's gain over process and supply (0.71 / 1.36 of typ against the sampler's 0.79 /
  1.36).
- **The trim** (ktrim): three rppd segments of 1, 2 and 4 units (93 ohm a unit at typ), each
  shorted by an sg13_lv_nmos when its bit is 0, in series with the filter's C1 at its cold plate,
  where C1 blocks DC: the switches see 0 V, full gate drive and no DC. The C1 branch reads 1000.0
  to 1631.6 ohm in steps of 90.1 to 90.3 ohm at typ (1113 to 1791 at slow, 901 to 1484 at fast),
  leakage at most 383 pA (the bench ktrim, benches/ktrim/ktrim.sp, schematic, the same run).
- **The table** (rtl/sspll_ctrl.sv): the count's interval among 124, 142, 160, 177, 220, 287 and
  354 gives the code 7, 6, 5, 4, 3, 4, 4, 4 from the lowest interval up; the corners' counts give
  6 / 3 / 4 at slow / typ / fast, each at least 4.8 % inside its interval (past the reference's
  +-2.5 % and the sensor's mismatch spread). The table turns between typ and fast: the sampler's
  gain rises 1.29 times from typ to fast, but fast's varactor is flatter where its bands lock
  (467 to 630 MHz/V against typ's 627 to 714) and its rppd sheet is 0.90 of typ's.
- **Registers**: KCAL (8) reads the code in use and overrides it (KCAL[7] = 1, the code in
  KCAL[6:4], at once); KCNT (9) reads the count >> 2. A restart recalibrates; a loss of lock
  does not. To force a code: write KCAL = 0x80 | (code << 4).
- **The result** (bench model, the model's figures; the clean-clone CI run of commit e464ae5,
  section 5):
  bandwidth 40.03 / 39.90 / 35.91 MHz at typ / slow / fast at the 500 MHz cold start's band and
  code, phase margin 61.0 / 56.8 / 62.5 degrees; over the reference range 487.5 to 512.5 MHz in
  2.5 MHz steps, each reference at the band and code where its cold start locks, 38.2 to 41.2 /
  36.9 to 42.7 / 35.9 to 46.7 MHz, phase margin at least 60.8 / 55.4 / 60.7 degrees.
- **Not covered**: the table comes from the three sign-off corners only (a part at typ process
  and 100 C was not run, and the ring follows temperature less closely than the sampler does); a
  drift after start-up is not followed; neither block is drawn. notes/loop-gain-calibration.md
  records the three attempts and their figures.

## 5. Specification

The specification's rows, each with its limit, its figure at each corner, where it comes from and
the run that made it.

Recorded run: the clean-clone CI run of commit e464ae5 (`bash .ci/run` in a fresh clone,
2026-12-23). The table is made by `scripts/results-table` from that run's spec folder (signoff's
`spec/table.md` and `spec/values.csv` under build/signoff/sspll), with "transistors, extracted
sampler" written for the rows whose benches hold the sampler. The row detector_gain comes from the
same run's sampler configuration (its `spec/table.md` and `spec/values.csv` under
build/signoff/sspd).
- The run is of the circuits as this datasheet describes them: the lock detector's comparators
  with their latch nmos at 3 / 0.26 um and its window re-centred (section 4a). The commits after it
  change headers, notes, plots and documents only.
- "Met on the schematic" is signoff's word for a row of the macro's configuration. Its blocks are
  their transistor schematics but for the sampler, whose extracted layout every bench that holds
  it simulates.
- A mismatch row gives the worst of its 20 samples at each corner (the range, for duty).
- The loop bench starts near lock from the presets 6 / 3 / 11 at 0.523 / 0.625 / 0.707 V at typ /
  slow / fast (benches/corners.sh), with the loop-gain code that the logic picks at the corner (3 /
  6 / 4). It steps the reference by 12 ps at edge 6 of 50 cycles.
- In that deck the idle pfd, fcount, cml2cmos, tspc4 and retime, the held-off hdiv4 pair, fllcp's
  gate-holding cells and the lock detector's back end are views (benches/views.spice,
  notes/loop-cost-cut.md, notes/loop-cost-cut-2.md), so its power_mw leaves out about 0.1 mW of
  those blocks' draw.
- The model's bandwidth and phase margin are at the band and gain code where its cold start at
  500 MHz locks: bands 6 / 3 / 10, codes 3 / 6 / 4.

How the run ended:
- `make test` passed.
- `signoff run signoff/sspll.toml` ended SIGNOFF OPEN: its spec check passed 41 of 44 items, and
  the three failed ones (agreement, quadrature and logic_bench) are listed in `signoff/pending`.
- `signoff run signoff/sspd.toml` ended SIGNOFF PASS: DRC no violation, LVS match, spec 2 of 2
  with detector_gain met, fault 1 of 1.
- The planted faults were caught, 3 of 3 in the macro's configuration in 222 s: lpf_r1_width by
  bandwidth_blocks at 26.958 MHz, vco_bank_units by osc_overlap_typ at -745.3 MHz, and
  logic_state_reset by the reset test, which exited 1 and printed `reset-test: FAILED`. In the
  sampler's configuration, 1 of 1: layout_open_via by LVS.
- 65.1 minutes of wall time and 414.1 CPU-minutes on 8 cores in all (README, What the sign-off
  costs).

Against the former recorded run (the clean-clone CI run of commit 0431199, of the same circuits
and benches) every figure of the table reads the same to its last digit; between the two commits
only two development scripts of the device-stress bench changed (section 6), which no step of CI
runs, besides comments, notes and documents.

| Row | Limit | typ | slow | fast | Unit | Status | From | Run |
|---|---|---|---|---|---|---|---|---|
| osc_low: oscillator: lowest frequency of the lowest band over the usable control range (transistors) | at most 15.6 | 14.582 | 13.9671 | 15.2753 | GHz | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| osc_high: oscillator: highest frequency of the highest band over the usable control range (transistors) | at least 16.4 | 17.3377 | 16.6899 | 17.9926 | GHz | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| osc_overlap: oscillator: least overlap of two adjacent bands, positive where they overlap (transistors) | at least 0 | 165.1 | 114.1 | 191.0 | MHz | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| lock_time: cold-start lock from reset release, band search included (model) | at most 4.0 | 2.9128 | 3.5044 | 3.0441 | us | met on the schematic | model | CI run of commit e464ae5 |
| bandwidth: loop bandwidth: unity-gain frequency of the open-loop gain (model) | at least 30 and at most 50 | 40.028 | 39.899 | 35.907 | MHz | met on the schematic | model | CI run of commit e464ae5 |
| phase_margin: phase margin at the unity-gain frequency (model) | at least 50 | 60.97 | 56.75 | 62.5 | deg | met on the schematic | model | CI run of commit e464ae5 |
| jitter: integrated rms jitter of an 8 GHz phase, 10 kHz to 100 MHz; an estimate from simulated sensitivities and device noise (model) | at most 1.5 | 0.1096 | 0.1101 | 0.1088 | ps | met on the schematic | model | CI run of commit e464ae5 |
| jitter_stretch: stretch: integrated rms jitter, 10 kHz to 100 MHz, estimate (model) | at most 1.0 | 0.1096 | 0.1101 | 0.1088 | ps | met on the schematic (stretch) | model | CI run of commit e464ae5 |
| helper_range: highest 8 GHz phase that the helper's divider chain (hdiv4, cml2cmos, tspc4) still divides by 16 correctly, measured on their transistors by the model bench | at least 8.2 | 12.0 | 10.5 | 12.0 | GHz | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| lock_typ: lock on transistors at typical: \|f_osc / (32 f_ref) - 1\| over the final 20 reference cycles | at most 20 | 6.6088 | not run | not run | ppm | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| lock_all: lock on transistors at every corner: \|f_osc / (32 f_ref) - 1\| over the final 20 reference cycles | at most 20 | 6.6088 | 5.0833 | 1.7287 | ppm | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| spur: reference spur at the oscillator, helper off, from the final 20 reference cycles of the closed-loop run (transistors) | at most -40 | -47.321 | -44.176 | -47.611 | dBc | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| spur_stretch: stretch: reference spur, helper off (transistors) | at most -45 | -47.321 | -44.176 | -47.611 | dBc | missed on the schematic (stretch) | transistors, schematic | CI run of commit e464ae5 |
| power: power over both supplies at typical, helper off, all four phases loaded with 30 fF (transistors) | at most 60 | 33.7472 | not run | not run | mW | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| agreement: model against transistors on the closed loop's response to a phase step, at the same corner | at most 20 | 21.64 | 52.39 | 9.84 | % | missed on the schematic; pending | transistors, schematic | CI run of commit e464ae5 |
| quadrature: quadrature error of the four 8 GHz phases into 30 fF, worst over the mismatch run, untrimmed (transistors) | at most 2 | 1.9505 (20 samples) | 2.6319 (20 samples) | 1.5808 (20 samples) | deg | missed on the schematic; pending | transistors, schematic | CI run of commit e464ae5 |
| duty: duty cycle of each 8 GHz phase into 30 fF, worst over the mismatch run, untrimmed (transistors) | at least 47 and at most 53 | 49.7387 to 50.309 (20 samples) | 49.6298 to 50.4587 (20 samples) | 49.8126 to 50.2511 (20 samples) | % | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| logic_bench: failed checks of the logic's self-checking bench, loops closed around the model, a calibration that can't succeed among its cases | at most 0 | 4.0 | not run | not run |  | missed; pending | logic | CI run of commit e464ae5 |
| logic_reset: outputs unknown after reset in the Icarus reset test | at most 0 | 0.0 | not run | not run |  | met | logic | CI run of commit e464ae5 |
| logic_cal_fail: cases of the logic's bench where calibration can't succeed, each of which must end in cal_fail | at least 1 | 15.0 | not run | not run |  | met | logic | CI run of commit e464ae5 |
| flow_setup_slow: setup slack at the slow corner, 5% derate, 125 MHz (stock OpenROAD flow) | at least 0 | 1.038 | not run | not run | ns | met | logic, OpenROAD flow | CI run of commit e464ae5 |
| flow_hold_slow: hold slack at the slow corner, 5% derate (stock OpenROAD flow) | at least 0 | 0.2863 | not run | not run | ns | met | logic, OpenROAD flow | CI run of commit e464ae5 |
| flow_setup_fast: setup slack at the fast corner, 5% derate, 125 MHz (stock OpenROAD flow) | at least 0 | 3.9566 | not run | not run | ns | met | logic, OpenROAD flow | CI run of commit e464ae5 |
| flow_hold_fast: hold slack at the fast corner, 5% derate (stock OpenROAD flow) | at least 0 | 0.1172 | not run | not run | ns | met | logic, OpenROAD flow | CI run of commit e464ae5 |
| flow_routed: routing violations after the stock OpenROAD flow | at most 0 | 0.0 | not run | not run |  | met | logic, OpenROAD flow | CI run of commit e464ae5 |
| detector_gain (signoff/sspd.toml): mean pump current per ps of tank timing at the lock point, the sampler alone | at least 2.4 | 5.01612 | 3.95786 | 6.84687 | uA/ps | met on the extracted layout | extracted layout | CI run of commit e464ae5 (signoff run signoff/sspd.toml) |

helper_range reads "at least" at typ and fast: the bench runs the chain at its fixed points,
12.0 GHz first, and stops there when that passes, as it did at typ and fast (signoff prints the
figure as 12.0); at slow 12.0 GHz fails and 10.5 and 9.0 GHz pass, so the figure is 10.5 GHz (the
former search's 11.7 GHz lies between the points; benches/model.sh).

Also from the bench `logic` in the same run (the project's own rows, logic): reset_value_errors 0
and reset_leave_pd_off 0 (rows logic_reset_values and logic_reset_leave_pd, at most 0).

The project's rows on the lock detector in the closed loop on transistors (bench `loop`, the
present block's front end and first flops on transistors beside the drawn sampler's extraction,
the back end by its rule; the same run), met at every corner: lockdet_locked, 0 reads outside the
window over the final 20 reference cycles (ld_out_final; at most 0); lockdet_reads, 5 reads taken
there (ld_reads_final; at least 4); lockdet_step, 2 / 2 / 1 reads at typ / slow / fast outside the
window over the 24 cycles after the 12 ps reference step (ld_out_step; at least 1: the step from
near lock takes the timing past the window's upper edge).

The project's rows on the loop-gain calibration (section 4b; the same run), met at every corner, at
typ / slow / fast:
- at the 500 MHz cold start's band and code (model): bandwidth_target 40.03 / 39.90 / 35.91 MHz
  (35 to 45) and phase_margin_target 60.97 / 56.75 / 62.50 degrees (at least 55);
- over the eleven references 487.5 to 512.5 MHz, each at the band and code where its cold start
  locks (model): bandwidth_range_low 38.19 / 36.86 / 35.91 MHz (at least 30), bandwidth_range_high
  41.24 / 42.71 / 46.65 MHz (at most 50) and phase_margin_range 60.75 / 55.37 / 60.68 degrees (at
  least 50);
- the gain sensor (transistors, schematic): ksens_f 1.452 / 1.036 / 1.976 GHz (1.0 to 2.3),
  ksens_count 0.114 / 0.409 / 0.127 counts from an ideal counter (within 1), ksens_off 0.69 / 1.20
  / 2.21 nA (at most 20), ksens_mismatch 0.77 % over 20 samples at typ (at most 2 %) and
  ksens_code_typ 1.434 to 1.479 GHz over them (1.383 to 1.718: every sample reads typ's code);
- the trim (transistors, schematic): ktrim_monotonic 90.1 / 96.4 / 82.9 ohm (the least step, above
  0), ktrim_linearity 0.21 / 0.45 / 0.35 % (at most 2), ktrim_codes_typ 0.10 % (at most 2) and
  ktrim_leakage 146 / 383 / 251 pA (at most 1000).

**The sampler's gain** (row detector_gain: the bench `sspd`, benches/sspd.sh and benches/sspd.sp,
on the drawn block's extraction; beside it the bench model's Kpd at lock, the bracketing pair of
its sampler characteristic, benches/sspd-char.sh, from build/signoff/sspll/spec/model/CORNER/
params.txt; both extracted layout, the same run):

| | typ | slow | fast | fast / slow |
|---|---|---|---|---|
| bench `sspd`, kpd_ua_ps | 5.016 uA/ps | 3.958 uA/ps | 6.847 uA/ps | 1.73 |
| bench model, Kpd at lock | 4.857 uA/ps | 3.936 uA/ps | 6.357 uA/ps | 1.62 |
| the bench against the model | +3.3 % | +0.6 % | +7.7 % | |
| lock point, bench | 28.67 ps | 35.28 ps | 44.47 ps | |
| pins, peak differential, bench | 1.028 V | 1.005 V | 1.255 V | |

The bench holds each copy at one timing and reads its fifth reference cycle; the model's walk reads
each timing one cycle after a step, before the sampler has fully answered it, so it reads lower
(benches/sspd.sp's header, notes/sspd-bench-own-pulser.md). The locked row's text in the
sampler's limits file (the signoff/sspd.toml configuration's, which the project never edits) still
describes the former bench's drive: "a 1.2 V peak differential 16 GHz tank through its source
impedance, real track and pulse clocks, vctl at 0.6 V". The bench now drives each copy's tank at
the loop's own amplitude at the corner (corner_amp of benches/corners.sh: 0.52 / 0.508 / 0.634 V
open-circuit a side, 1.03 / 1.00 / 1.26 V peak differential at the pins) through 30 ohm a side,
clocks each copy from its own pulser and bias block, and holds vctl at the corner's preset
(corner_vctl: 0.523 / 0.625 / 0.707 V; benches/sspd.sh). The spread from slow to fast, 1.73 on the
bench, is over the design's target of 1.5 (section 10).

The logic rows are the present logic's. logic_bench's 4 failed checks (in 4 of 3996 cases, all
late cold starts beside the bank's ends) are on the parameter files in tests/cases/model/, scratch
runs of the bench model on the circuits of commit b6b23a3 (section 4); `signoff/pending` lists it
(logic_bench). The flow rows are of the RTL as it stands: setup slack 1.038 / 3.957 ns and hold
slack 0.286 / 0.117 ns at the slow / fast Liberty corners with a 5 % derate, no routing violation.

## 6. Device stress

Measured at the fast corner (ff / bcs, vdd 1.26 V, vddh 2.625 V, 0 °C: the highest supplies) on the
transistors with the extracted sampler: the oscillator on its real tank loads at band code 0 and 15,
each at vctl 0.25 and 0.95 V (3 ns from a kick), and the whole loop for 10 reference cycles from the
fast preset of that commit (band 12, vctl 0.733 V; the loop bench's preset is now band 11 at 0.707
V), pump off and on, helper off (`benches/datasheet/osc_stress.sh fast` and `loop_stress.sh fast
off|on`, runs of 2026-12-20 on commit f108a61 with those scripts, before the lock detector, the
frequency counter, the sampler's own sampling-edge drivers and the pulser's chain of inverters, not
rerun on the present macro; notes/device-stress.md has every block's worst per terminal pair). The
oscillator runs were repeated at typ, slow and fast on the present circuits (`osc_stress.sh`, runs
of 2026-12-23 on commit 5f3fd36, notes/device-stress.md): at fast they read the over-limit figures
below within 1 mV, and the vco core and the powered-down hdiv4 tails pass vce_max at typ and slow
too, failing there, the cmlbuf tails at fast alone; the loop runs stand at fast alone. For every
sg13_lv and npn13G2 instance of the flattened netlist (532 and 114 in the loop deck; none left out),
the largest |V| over the run between each pair of its terminals is read from the saved node
voltages, against the kit's limits: 1.6 V for every pair of sg13_lv, and for npn13G2 vce_max 1.6 V,
vbe_max 1.6 V and vbc_max 5.1 V. ngspice's `.option warn=1` (its VBIC check of npn13G2) flagged
exactly the same instances and pairs, within 0.01 mV; sg13_lv's OSDI model is not checked by
ngspice, so its pairs come from the node voltages alone.

**Over the limit: npn13G2 collector-emitter, in three places** (the vco core and the powered-down
hdiv4 tails at every corner, the cmlbuf tails at fast; figures at fast).

| block, devices | worst Vce at fast, oscillator runs / loop runs | limit | when | what the design could do |
|---|---|---|---|---|
| vco core, xq1 xq2 | 2.013 V (code 15, vctl 0.95 V) / 2.001 V | 1.6 V | at the tank's crests, about half of the time | run the core from a rail of its own near 2.1 V, or with less tail current and swing (at a cost in phase noise), or raise the base bias as far as the trough's forward base-collector allows |
| hdiv4 (both: I with the helper off, Q always held off), the tails xqb3 xqb4, xqa3 xqa4, xqbm7 xqbs7, xqam7 xqas7 | 2.213 / 2.041 / 1.830 / 1.634 V; loop 2.180 / 2.011 / 1.767 V | 1.6 V | static, whenever en = 0: no current flows, the collectors sit near vddh | cascode each tail, or pull the tails' emitters up when en = 0; make the Q side's dummy a passive load |
| cmlbuf tails xqta xqtb xqtc (I and Q) | 1.721 V / 1.694 V | 1.6 V | always | a larger degeneration resistor (lifting the tail's emitter by 0.15 V or more at the same current), or a lower input common mode from div2 |

**Under the limit, nearest to it:** the varactors' gate-to-bulk 1.580 V (xv.xv2, code 0, vctl
0.95 V; 1.501 V at vctl 0.25 V), the reference divider's first TSPC stage 1.565 V drain to source
in the loop (its dynamic node undershoots ground on the clock edge); every other sg13_lv pair at
1.46 V or less. npn13G2 base-emitter at most 1.076 V and base-collector at most 2.214 V.

**Not measured:** the helper on (the loop deck with fll_en = 1 did not reach an operating point;
notes/device-stress.md; a start with fll_en low, raised after the operating point, does run: the
search's row of section 2, at typ, notes/mode-power.md; no stress run was made that way), and the
loop runs at typ and slow. These figures stand as a part not met in `signoff/pending`
(device_stress): the macro as drawn runs the vco core and the powered-down hdiv4 tails past the
kit's vce_max at every corner (figures at fast), and the cmlbuf tails at fast.

## 7. Supply sensitivity

At typ, on the transistors with the extracted sampler (runs of 2026-12-20 on commit f108a61 with
the scripts of `benches/datasheet/`, before the lock detector, the frequency counter, the
sampler's own sampling-edge drivers, the pulser's chain of inverters and the re-centred filter,
not rerun on the present macro; notes/supply-sensitivity.md has every run and check):

| figure | vddh (2.5 V) | vdd (1.2 V) | how |
|---|---|---|---|
| oscillator pushing at its 16 GHz point (band 8, vctl 0.821 V, the loop's typ preset of that commit; it is now band 6 at 0.523 V) | -149.3 MHz/V | -95.0 MHz/V | the oscillator bench's deck on its real loads, each supply stepped by -50 and +50 mV alone (`osc_pushing.sh typ`); a 5 ns run counted over 3 to 5 ns gave -149.4 and -94.3 MHz/V |
| shift of the locked output's phase against the reference | at most +0.025 ps per 10 mV (below the settled phase's wander; its transient peaks at +0.57 ps per 10 mV five reference cycles after the step) | -1.70 ps per 10 mV (the output's crossing comes earlier as vdd rises) | the closed loop on transistors (the loop bench's deck, pump on, helper off, 1.25 ps), a supply step after the loop has settled, the response taken as the edge-by-edge difference of two runs that differ in that step alone (`supply_phase.sh`, `phase_diff.sh`); vdd by 10 mV, vddh by 50 mV scaled to 10 mV |

What it means for a receiver team: vdd sets the pulser's inverter delays, which place the sampling
instant against the reference edge, so a slow change of vdd moves the locked output's phase by
about 0.17 ps per mV (in these runs; the sampling instant now comes one more inverter later, at
the sampler's own driver, and the pump pulse's width from a chain of eight inv_1 whose delay
follows vdd, so both the phase's and the detector gain's sensitivity to vdd may have moved: not
rerun); vddh moves it only for a while, until the loop corrects it (vddh pushes the
oscillator, and the loop's integrator takes the push up). These are the settled answers to
steps: the loop settles to 0.1 ps in about 17 to 20 reference cycles after one; supply noise at
higher frequencies was not simulated.

## 8. Plots

Each plot is generated by a committed script (`make plots`; the scripts in `scripts/plots/`,
the layout's in `layout/plot.py`) from the folders of one sign-off run (`make plots
PLOT_RUN=build/signoff/sspll`, the folder that `signoff run signoff/sspll.toml` fills); each
image names at its foot the run it was drawn from, read from the run's folder, and the commit of
the checkout the run was made in (`git rev-parse --short HEAD` there, or PLOT_RUN_COMMIT). The
images here but the layout's are drawn from the clean-clone CI run of commit e464ae5 (`make plots`
in that run's clean clone, after the run; section 5's recorded run), and each footer names that
commit and its run folder. The layout's is drawn from the GDS alone (`make plot-layout`), no
simulation run.

**Tuning curves** (transistors, extracted sampler): the 16 bands at typ, slow and fast as the
sign-off's oscillator bench `osc` measured them in the clean-clone CI run of commit e464ae5 (its
`run.log` at each corner, 36 / 37 / 36 points at typ / slow / fast: every code at vctl 0.25 and
0.95 V and up to three more points in a band that reaches 16 GHz, each point a transient
of 0.8 ns on the tank's real loads; section 5), each simulated point marked and joined by
straight lines, with each band's 16 GHz crossing from the bench's own figures. The shaded stripe
is the 15.6 to 16.4 GHz that the specification asks of every corner.

![tuning curves](tuning-curves.png)

**Lock transient, cold start** (model): `sspll-model cold PARAMS --fref 500e6 --trace` on the
model bench's parameter file at typ of the clean-clone CI run of commit e464ae5, the loop model
around the Verilated logic from the release of reset with vctl at mid-rail, each of the logic's
states shaded and named by its state code (BIAS with the gain calibration, the band search's
trials, the hand-over, the certification and the lock at 2.872 us in band 6 with gain code 3, as
that run's cold.txt reads it; `make plots`,
which names the run from its folder).

![cold start](lock-cold-start.png)

**Lock transient, phase step** (transistors, extracted sampler; and the model beside them): the
loop bench's run at typ in the clean-clone CI run of commit e464ae5 (gain code 3): the phase error
at each reference edge from the start near lock (grey), through the 12 ps reference step at edge 6
and its settling, with the loop model's answer to the same step from the same settled state. The
transistors meet the step 1.6 ps past it (first error 13.64 ps against the model's 12.00: they
stood 1.11 ps late at the edge before it), and they come down later than the model: the largest
difference is 2.60 ps at edge 3 after the step (transistors 8.58 ps, model 5.98 ps),
step_err_pct 21.64 % (52.39 / 9.84 % at slow / fast; section 10).

![phase step](lock-phase-step.png)

**Phase noise by source** (model; an estimate from simulated sensitivities and device noise,
since ngspice has no periodic noise analysis and its devices are silent in transient): the
locked loop's output phase noise at typ by source, from the model bench's run at typ in the
clean-clone CI run of commit e464ae5 (jitter_ps 0.1096, band 6), through
`sspll-model jitter --spectra`. The reference's profile is a stated assumption, not a measured
source; the oscillator's share is drawn whole and in its two parts, its white part and the
bound on its 1/f^3 part, split by the noise file's own grid.

![phase noise](phase-noise.png)

**Layout of the sampler** (the drawn block, `layout/sspd.py`, with its sampling-edge drivers
between the two halves): 109.7 x 59.1 um, drawn by `layout/plot.py` from the GDS that
`layout/sspd.py` writes at commit 3b0ac25 (`make layout plot-layout`; the script is the same at
commit e464ae5), with its ports, the nets named on its tracks and a 10 um scale bar. In the
clean-clone CI run of commit e464ae5 `signoff run signoff/sspd.toml` found this drawing DRC clean
(no violation) and LVS matched (42 devices and 11 ports), 6480.5 um2, with 192.8 fF of extracted
wire. The former drawing (92.7 x 58.1 um) was DRC and LVS clean in the clean-clone CI run of
commit de78cad.

![sspd layout](sspd-layout.png)

## 9. What changed from the published 22 nm design, and why

The architecture follows "A 56 GHz 19 fs RMS-Jitter Sub-Sampling Phase-Locked Loop for 112 Gbit/s
Transceivers" (Kurth, Misselwitz, Hecht, Gerfers; IEEE ISCAS 2021), Sections II.A to II.D: a
track-and-hold with dummy samplers, a charge pump that passes its current only during a pulse in
the hold phase, with a dummy differential pair, a loop filter that the paper gives only as "a
simple low-pass with two poles and one zero", an LC oscillator with a 4-bit binary bank, and a
frequency-locked loop with a dead-zone phase-frequency detector that is turned off once the
sub-sampling loop holds lock. Every figure of the paper is simulated, not measured (its Section
III: periodic steady-state simulation in process corners and with Monte Carlo sampling, with
pre-layout parasitic estimates and the oscillator's extracted layout; its Section IV: a tape-out
was in preparation), as every figure of this IP is. What changed here:

| | published design (22 nm FDSOI CMOS) | this IP (SG13G2) | why, and what was run |
|---|---|---|---|
| frequency plan | 56 GHz from 1 GHz (N = 56) | 16 GHz from 500 MHz (N = 32), four 8 GHz phases | the receiver's four lanes take quadrature 8 GHz clocks; a divide-by-2 makes the phases |
| oscillator core and divider | two complementary cross-coupled MOS pairs on a combined resonator (Section II.C); CML divide-by-2 stages of MOS (Section II.D) | npn13G2 cross-coupled core on a hand-written pi model of the coil and a cap_cmim bank; a CML divide-by-2 of npn13G2 latches and npn13G2 CML buffers | the kit's npn13G2 reaches an fT of about 415 GHz at 2.5 mA a single emitter (the device table that div2's header reads), and the core, divider and buffers were designed on it. A MOS core or divider on the kit's 1.2 V sg13_lv was not designed or simulated, so no run compares the two |
| their supply | 0.9 V core; the oscillator (4.5 mW) and the pump's input pair on 1.8 V (Sections II.B, II.C) | 2.5 V (vddh) for the core, divider, buffers and hdiv4; 1.2 V for the rest | 2.5 V is the specification's second supply, and the HBT blocks run from it; no lower rail for them was simulated. On it the core's npn13G2 pass the kit's vce_max of 1.6 V at every corner (figures at fast: 2.013 V collector-emitter), and so do the powered-down hdiv4 tails; the cmlbuf tails pass it at fast (section 6, notes/device-stress.md) |
| sampler input | the oscillator through an intermediate buffer (an nMOS inverter with a pMOS current-source load, AC-coupled), which also keeps the sampler's load off the oscillator (Section II.A) | the tank AC-coupled straight into the T&H (coupling capacitors and a bias divider inside sspd, vcm 0.99 V at typ) | the tank swings around 2.5 V, above the 1.2 V switches' range; the coupling divider sets the sampled swing and its common mode. A buffer was not tried. Without one the detector's gain follows the tank's amplitude, which is lower at slow (1.004 V peak differential against 1.256 V at fast at the pins on the bench `sspd` at the loop's amplitude, the recorded run): part of the gain's spread over the corners that the filter must span: with the drivers and the pulser's chain it is still 1.72 from slow to fast on the bench `sspd` (3.974 to 6.846 uA/ps, extracted layout) and 1.60 on the bench model's characteristic (3.954 to 6.314 uA/ps) in the recorded run (section 5), over the design's target of 1.5 (`signoff/pending`, sspd_gain_spread), of which the tank's amplitude is 1.25 (notes/sspd-sharp-edges.md) |
| sampler | a ping-pong T&H of four transmission gates, 5 fF sampling capacitors, so that the oscillator's load stays even (Section II.A) | one T&H of transmission gates a side with 2.0 fF hold capacitors (and 4.71 / 5.22 fF of drawn wire on the held nodes), sampling-edge drivers of its own beside the switches (two inverters, pmos 12 / nmos 4 um: gtp = not trk, gtn = not trkb), and a dummy T&H on the drivers' other outputs, so that the tank sees one conducting sampler at all times and the load hands over at one instant (sspd's header): 14.4 to 14.8 fF a side at 16 GHz over the corners, tracking and holding within 0.3 fF of each other, the loss 150 to 280 uS, 30 to 47 % higher while holding (benches/sspd/sspd_cin.sp on the extraction, scratch runs of 2026-12-22); the lock detector's replica track-and-hold has drivers of its own and a dummy for the same reasons (section 4a) | the dummy keeps the tank's load constant over the reference cycle; a ping-pong sampler was not tried. The drivers: on the pulser's own trkb (73 / 54 / 41 ps edges at slow / typ / fast) the switches' turn-off averaged the 16 GHz tank over more than a cycle, and the drawn sampler's gain on the real pulser at the loop's amplitude spread 2.7 from slow to fast and missed detector_gain's 2.4 uA/ps at slow by 37 % (1.503 uA/ps, the bench model's characteristic in the clean-clone CI run of commit de78cad); with them the recorded run reads 3.974 uA/ps at slow on the bench `sspd` and 3.954 on the bench model's characteristic (section 5); on scratch runs of that characteristic on the schematic with estimated wire (2026-12-22) the drivers were the lever (alone, 40 % more at slow and 6 % at fast), with the raised vcm, the dummy pair off the hold nodes and the tail of 6 x ib after them (notes/sspd-sharp-edges.md, whose table gives each step) |
| pump | thick-oxide pMOS input pair on 1.8 V, a second identical pair behind the dummy sampler, a feedback amplifier that holds its operating point during the transitions, split supplies (Section II.B) | sg13_lv nmos pairs on 1.2 V, a tail of 6 x ib, a dummy pair whose gates sit at vcm (not on the dummy sampler), the current steered to vctl during the pump pulse, a 1:1 sink mirror; no feedback amplifier. The pump pulse's width from a chain of eight inv_1 and a short RC in the pulser, so that it is longest at slow (426 / 613 / 307 ps at typ / slow / fast on the pulser's timing bench, circuits/pulser.spice's header, schematic, scratch runs of 2026-12-22; 426.7 / 614.2 / 307.9 ps on the macro's loads in the bench model's sampler decks of the recorded run) | the coupling divider and its bias (vcm) set the pair's input inside the 1.2 V rail; the dummy pair's gates left the hold nodes, which then see only the off pair's gates while tracking; the pulse's width follows the MOS corner so that it takes back part of the track-and-hold's spread, where an RC line's width followed the resistors (416 / 500 / 348 ps); a feedback amplifier was not tried (the pump's charge comes about 292 ps later than the model's pulse, one of the causes that section 10 gives for the agreement row) |
| loop filter | "a simple low-pass with two poles and one zero"; no elements given (Section II) | passive: R1 in series with C1, C2 across (rppd, cap_cmim; circuits/lpf.spice): R1 rppd 2 x 9.7 um (1288 ohm at typ), C1 four cap_cmim of 56.7 um (about 19.3 pF), C2 21.5 um (about 0.70 pF) | re-centred for the sampler with its own drivers: R1 scaled by 0.469 and C1, C2 by 2.15 from the former values, so that the zero and the pole stay in place and the crossover moves with Kpd R1, from the loop model on the committed corner files with the sampler entries of scratch characteristic runs (model, 2026-12-22; notes/lpf-recentre-sharp-edges.md), an estimate of 38.5 / 35.1 / 43.1 MHz; the bench model of the recorded run measures 40.86 / 32.81 / 43.59 MHz at 60.97 / 61.11 / 61.32 deg (row bandwidth, section 5), on R1 1288 / 1431 / 1159 ohm from its filter deck |
| oscillator calibration | a 4-bit bank of about 500 MHz steps and a 4-bit calibration of the bias current (its top current source) (Section II.C) | the 4-bit bank only, with no bias code: the tail is a mirror of the bias block's ib_vco whose fingers b0..b3 switch with the bank's cells (62 always on, 2 / 4 / 9 / 18 more by b0..b3: 3.1 mA at code 0 to 4.75 mA at code 15), so that the swing stays nearly flat over the bank (circuits/vco.spice) | the specification's macro has no bias code; not built |
| helper's pump | none: the frequency-locked loop drives the bank's 4-bit up/down counter only (Section II.D) | a dead-zone pump (fllcp) onto the shared filter, and a hold switch that ties vctl to mid-rail for the search | the search decides at mid-rail vctl, hence the hold. At the hand-over the sub-sampling loop takes the error that the search leaves (up to about 1 %) itself: its pull is far stronger than the helper's and grabs the oscillator from -0.45 % to +1.0 % within 0.4 us at typ and fast in the model (the RTL header's grab range; at slow from -0.35 % and from +0.8 %), so the search hands over at the band the loop grabs from. The helper's pump is not on that path: it pulls the frequency in only where the logic needs a pull-in (the RTL header says where) |
| helper's divider | 56 = 2 x 2 x 2 x 7: two CML divide-by-2 with a buffer between them, a C2MOS divide-by-2 and a NOR-based divide-by-7 of C2MOS latches (Section II.D) | a CML divide-by-4 of npn13G2 latches (hdiv4, 8 to 2 GHz) ahead of cml2cmos and two sg13_lv TSPC stages (2 GHz to 500 MHz) | one sg13_lv TSPC stage toggles to 5.0 GHz and cml2cmos swings rail to rail to 3 GHz at slow (tspc2's and cml2cmos's headers: benches/tspc2/tspc_stage.sp, benches/cml2cmos/cml2cmos_char.sp), against the 8.2 GHz that row helper_range asks; after the CML divide-by-4 the CMOS parts run at 2 GHz |
| detector | a PFD with a deliberate dead zone on the divided output and the reference (Section II.D) | the PFD with ref and fb each divided by 4 inside, one comparison per clk125 cycle, retimed by transistor flops into the logic; the dead zone is in fllcp | one comparison a clk125 cycle (fllcp pumps on the pfd's outputs; the present logic takes no decision on the retimed ones, its band search counts fcount's edges); dividing both inputs cuts the share of wrong-sign decisions from the detector's blind time by 4 (the pfd's header) |
| band control | the 4-bit up/down counter, which jumps between two codes while the core locks (Section II.D) | the control logic sspll_ctrl (its header gives the sequence) | the specification asks for a sequencer, a band search, and lock and loss-of-lock detection |
| bandwidth | around 100 MHz (Section III, Fig. 8) | 30 to 50 MHz (the specification's row; the loop model's figures in the recorded run, 40.86 / 32.81 / 43.59 MHz at typ / slow / fast, row bandwidth, section 5) | the crossover is set by Kpd Kvco R1 |

**What the published design has that this IP has not:** the oscillator's 4-bit bias-current
calibration; the combined resonator (inductor and capacitor together in the RF metal, which the
paper credits with the resonator's quality: here the coil is a pi model with Q = 11 at 16 GHz and
the bank is cap_cmim, since the kit has no inductor model for ngspice); the intermediate
oscillator buffer ahead of the sampler; the ping-pong sampler; the pump's feedback amplifier, its
thick-oxide input pair and split supplies; and a periodic steady-state noise analysis (ngspice has
none: this IP's jitter is an estimate from simulated sensitivities and device noise).

**Results side by side.** The paper's figures are all simulated (its Section III); this IP's are
the rows of section 5, whose table names their run (the clean-clone CI run of commit e464ae5, of
the circuits as they stand), each figure at each corner there. The two are not like for like
where the column says so.

| figure | published design | its section | simulated or measured | this IP | its run |
|---|---|---|---|---|---|
| technology | 22 nm FDSOI CMOS | III | - | IHP SG13G2 (npn13G2, sg13_lv) | - |
| output | 56 GHz from 1 GHz | II | simulated | 16.0 GHz from 500 MHz; four 8 GHz phases | - |
| tuning range | 53 to 60 GHz (Section II.C; Table I: 54 to 60 GHz) | II.C, Table I | simulated | each corner's lowest and highest band ends over the control range, over 15.6 to 16.4 GHz at every corner in the recorded run | rows osc_low, osc_high; transistors, extracted sampler (section 5) |
| bank | 4 bits, about 500 MHz a step | II.C | simulated | 4 bits, adjacent bands overlapping at every corner in the recorded run | row osc_overlap; transistors, extracted sampler (section 5) |
| loop bandwidth | around 100 MHz | III, Fig. 8 | simulated | the specification asks 30 to 50 MHz at every corner | row bandwidth; model (section 5) |
| integrated jitter | 18.5 fs over 10 kHz to 1 GHz (Fig. 8's caption; Section III's text gives 1 kHz to 1 GHz), 19 fs over 1 kHz to 1 GHz (Table I), at 56 GHz | III, Table I | simulated | rms over 10 kHz to 100 MHz, an 8 GHz phase; an estimate (not like for like: another range, carrier and reference profile) | row jitter; model (section 5) |
| phase noise at 1 MHz | -127 dBc/Hz (the locked loop) | Table I | simulated | not given as a figure | - |
| oscillator alone | -93 dBc/Hz at 1 MHz (the same section also gives -95 dBc/Hz), 4.5 mW from 1.8 V, FoM -181.4 dBc/Hz | II.C | simulated | not run (no periodic noise analysis) | - |
| reference spur | -38.7 dBc (Table I: -39) | III, Fig. 7 | simulated | at the oscillator, helper off | row spur; transistors, extracted sampler (section 5) |
| power | 32 mW | Table I | simulated | at typ, locked, helper off, four phases into 30 fF, less about 0.1 mW of the idle blocks taken as views (each mode's draw: section 2) | row power; transistors, extracted sampler (section 5) |
| FoM | -259 dB | Table I | simulated | not computed (the jitter's range differs) | - |
| lock time | not given | - | - | from reset release, band search included, the worst of 487.5, 500 and 512.5 MHz | row lock_time; model (section 5) |

## 10. Unmet and open

What the sign-off does not meet yet, each row as `signoff/pending` lists it with its reason, with
the figures of the recorded run (the clean-clone CI run of commit e464ae5, section 5; device_stress
from its own runs, logic_bench on the committed parameter files, the lock detector's rows from
its mismatch run, doc/tables/lockdet-mm.txt). The loop's bandwidth sits at 40.03 / 39.90 / 35.91
MHz with the loop-gain calibration, and within 35.9 to 46.7 MHz over the reference range (section
4b).

| row | figure | limit | why, in short |
|---|---|---|---|
| agreement | 21.64 / 52.39 / 9.84 % at typ / slow / fast (transistors, extracted sampler, against the model), each with the gain code the logic picks (3 / 6 / 4) | at most 20 % | the model starts from its own lock, not from the transistors' state at the step; the band table has few points around the loop's vctl and no varactor gate lag; the pump's charge arrives later than the model's pulse (notes/loop-agreement-step.md). At slow the transistors settle more slowly after the step than the model, not traced further. Before, 21.09 / 52.31 / 9.60 % before the lock detector's comparators were resized (the CI run of commit aafe562), 20.75 / 57.51 / 9.22 % without the calibration (that of commit 72cbd79), 29.01 / 20.64 / 21.59 % with the former sampler (that of commit de78cad) |
| quadrature | 2.632 deg at slow (worst of 20 samples; typ 1.951, fast 1.581) | at most 2 deg | the cmlbufs' input pairs and div2's hold pairs under mismatch, and the helper-on hdiv4 load on I; three sizings tried (notes/div-mismatch-quadrature.md) |
| logic_bench | 4 failed checks in 4 of 3996 cases (model; 1 / 2 / 1 on the typ / slow / fast files of tests/cases/model/, scratch runs of the bench model on the circuits of commit b6b23a3) | 0 | every one a reference beside the bank's ends that locks after 4 us: 4.157 us at typ, 4.668 and 4.010 us at slow, 5.171 us at fast; not traced further (tests/logic/closed_bench.cpp's header). On the files before (commit aafe562's circuits) 4 failed checks as well, one of them a lock-flag lie at typ that passes now (section 4) |
| device_stress (a part of the project, not a row of the specification) | npn13G2 collector-emitter past the limit in the vco core and the powered-down hdiv4 tails at every corner (figures at fast: 2.013 and 2.213 V), and in the cmlbuf tails at fast (1.721 V); runs on commit f108a61, the oscillator runs repeated at every corner on commit 5f3fd36 | the kit's vce_max of 1.6 V | section 6 |
| signoff_cpu_budget (the project's budget, not a row of the specification) | 414.1 CPU-minutes and 65.1 minutes of wall time on 8 cores for the whole CI run of commit e464ae5 (422.1 and 72.6 for commit 0431199 and 393.6 and 68.4 for commit accbfaf, of the same circuits and benches; 227.2 and 39.6 for commit aafe562, 247.1 and 43.5 for commit 72cbd79, 319.7 and 49.7 for commit de78cad, 372.8 and 63.8 for commit f6fa595, 459.8 and 74.0 for commit e861a4a) | 200 CPU-minutes, 45 minutes | the same decks cost 0.74 to 1.17 times their figures of the run of commit 0431199, bench by bench and corner by corner: the host or its load differs from hour to hour (README, "What the sign-off costs"); the wall time is set by the loop bench's three transistor runs, which start behind their side runs, the last of them alone on one of the 8 cores for its final 7 minutes; on 2 cores a run at that cost needs about 207 minutes, past CI's 120, and one at commit aafe562's 114; three attempts recorded (notes/ci-cost-attempt-3.md); the rest is the rows' own evidence (the loop's transistor runs, the oscillator's points, the divider's samples, the gain sensor's count) and the repeats across benches that each bench's own simulation keeps |
| sspd_gain_spread (the design's target, not a row of the specification) | 1.73 from slow to fast on the bench `sspd` (5.016 / 3.958 / 6.847 uA/ps at typ / slow / fast, extracted layout); 1.62 on the bench model's characteristic (4.857 / 3.936 / 6.357 uA/ps) | 1.5 | the oscillator's own amplitude is 1.25 of it (1.005 V at slow against 1.255 V at fast at the pins, the same bench); four attempts recorded (notes/sspd-sharp-edges.md); 2.0 before the pulser's gate-delay Tp, 2.7 before the sampling-edge drivers. The loop's own spread is now taken by the loop-gain calibration (section 4b), while the detector's stays as measured |
| spur_stretch (a stretch row, gating nothing) | -47.32 / -44.18 / -47.61 dBc at typ / slow / fast (transistors, extracted sampler) | -45 dBc | missed at slow only; the spur row itself (-40 dBc) is met. -47.37 / -44.22 / -47.60 dBc in the CI run of commit aafe562, -44.47 / -43.85 / -44.32 dBc with the former sampler (that of commit de78cad); before the lock detector's dummy -29.5 / -30.5 dBc at typ / slow (notes/lockdet-spur.md) |
| lockdet_mismatch_margin (the design's target, not a row of the specification) | 0.853 ps at slow (sample 3), 2.706 / 2.394 ps at typ / fast: the least distance of a part's own settled pump null, at vctl 0.35 and 0.70 V, to its window's nearer edge, over the nominal devices and 10 fixed-seed samples a corner (make lockdet-mm, doc/tables/lockdet-mm.txt); every part reads 0 out of the window at its null | at least 1.0 ps | the comparators give about 0.9 ps an edge at slow, the replica's own track-and-hold about 0.7 ps, the sampler and its pump about 0.5 ps; three attempts recorded (notes/lockdet-mismatch.md). Before the comparators' latch nmos went to 3 / 0.26 um, two of 10 slow parts read every read out of the window at their null (section 4a) |
| lockdet_mismatch_width (the design's target, not a row of the specification) | 13.0 ps at slow (sample 9), 12.0 ps at typ and fast (sample 9): the widest window of a part over the same run; nominal 9.0 / 9.0 / 8.0 ps | at most 12.0 ps | above 12.48 ps a part's 80 reads at 512.5 MHz no longer certify under 20 ppm; the same comparators' offsets and the same three attempts (notes/lockdet-mismatch.md) |

A receiver team should also read: in the recorded run the worst cold start (slow, 512.5 MHz)
locks in 3.50 us, 0.50 us inside the specification's 4 us, after a fifth trial (at slow the band 1
frequency at the search's hold voltage, 16.32 GHz on the recorded run's tables, lies below 16.4
GHz, so references above about 510.2 MHz take a fifth trial); on the committed parameter files
(scratch runs of the bench model on the same circuits) the logic's bench finds four late starts
beside the bank's ends, up to 5.17 us (section 4); the loop's bandwidth lies within 35.9 to 46.7
MHz over the corners and the reference range, with its phase margin at least 55.4 degrees (slow),
from a table set at the three sign-off corners only (section 4b); the lock detector's windows at
the loop's amplitude in the recorded run are 8.01 / 9.94 / 8.01 ps wide, which 80 reads turn into
a certificate under 20 ppm (12.5 / 15.5 / 12.5 ppm at 500 MHz). Over a fixed-seed mismatch run
every part holds its own pump null in its window at vctl 0.35 and 0.70 V, but at slow one part's
null lies only 0.85 ps from an edge and three windows are 12 to 13 ps wide, about 20 ppm for those
parts (section 4a); after lock a slip to a neighbouring harmonic is not seen (the RTL header's
blind spots).
