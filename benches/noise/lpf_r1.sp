* lpf_r1: the filter resistor R1 of lpf.spice alone: its value and its noise
* Deck body of benches/model-noise.sh (its header gives the method); the script puts the kit's
* header and the leaf netlist in front.
* Both of R1's ends are held by sources (vctl at 0.1 V, the inner node m at 0 V, which also short
* C1 and C2): R1 = 0.1 V / i(v1), and the noise current through v1 times R1 is R1's noise voltage
* (nout = i(v1) through an H source, noiseless; the script multiplies its density by R1^2).
xlpf vctl 0 lpf
v1 vctl 0 0.1 ac 1
vm xlpf.m 0 0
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
