* lpf_r1: the filter's C1 branch resistance (lpf.spice's R1 in series with ktrim at code 3): its
* value and its noise
* Deck body of benches/model-noise.sh (its header gives the method); the script puts the kit's
* header and the leaf netlist (lpf and ktrim among it) in front.
* The branch as in the macro: lpf's C1 cold plate c1b on ktrim at code 3 (k2 = 0, k1 = k0 = 1, the
* logic's reset code; its bits tied to the rails), so the resistance is R1 + ktrim(3), about
* 1270 ohm at typ (circuits/ktrim.spice), and its noise is R1's, the two trim segments' in and the
* on-switch's channel.
* Both ends of the branch are held by sources: vctl at 0.1 V, and C1 shorted by vm from lpf's inner
* node m to c1b (which also shorts C2 through vctl's source): R = 0.1 V / i(v1), and the noise
* current through v1 times R is the branch's noise voltage (nout = i(v1) through an H source,
* noiseless; the script multiplies its density by R^2). With 0.1 V across the branch, c1b sits at
* about 23 mV (0.1 V x 291 / 1270 at typ): the trim's on-switch stays in its linear region.
* The figure keeps its name r1_ohm (model-noise.sh reads it) and is the branch's whole resistance.
xlpf vctl 0 c1b lpf
xktr vdd 0 c1b 0 vdd vdd ktrim
vvdd vdd 0 {vdd}
v1 vctl 0 0.1 ac 1
vm xlpf.m c1b 0
hout nout 0 v1 1
.control
set noaskquit
op
let r1 = 0.1/abs(i(v1))
echo "r1_ohm = $&r1"
noise v(nout) v1 dec 4 1k 1g
setplot previous
wrdata r1_noise.dat onoise_spectrum
echo "r1_done"
.endc
