* osc_noise: device noise of the oscillator with the tank held at one point of its cycle
* Deck body of benches/model-noise.sh (its header gives the method); the script puts the kit's
* header and the leaf netlist in front and replaces @VCTL@, @B3@..@B0@, @VTP@ @VTN@ @VB1@ @VB2@
* (the held voltages of tp, tn and the two bases at this point of the cycle, from the kicked
* transient), @HP@ @HN@ (the impulse sensitivities of tp and tn at this phase, rad/C), @RP@ (the
* coil's parallel loss resistance at 16 GHz), @F0@ (the oscillator's frequency) and @F0B@
* (0.1 % above it: a noise run needs two points to make its plots).
* The coil is replaced by its loss alone, a resistor of RP across tp-tn (its noise at the
* carrier; the coil would short the held nodes at DC). The four held nodes are ideal sources;
* nout = HP i(vhp) + HN i(vhn) is the rate of phase change that the noise currents pushed into
* tp and tn give at this phase (H sources are noiseless), so its noise density is that of the
* phase's time derivative, rad^2/s^2/Hz, with every device's share and the correlation of the
* two tank currents included. Then .ac from a probe current into ib_vco (the tail's reference
* current) to nout at 10 kHz: that path's signed weight at this phase.
vdd  vdd  0 {vdd}
vddh vddh 0 {vddh}
vss  vss  0 0
vpd  pd   0 0
xb   vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xv   vddh vss vctl tp tn b3 b2 b1 b0 ib_vco vco
xlss ib_ss  ib_ss  vss vss sg13_lv_nmos w=6u l=0.5u ng=2
xldv ib_div ib_div vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xlbf ib_buf ib_buf vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xlfl ib_fll ib_fll vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vvc  vctl 0 @VCTL@ ac 1
* a probe of the tail's reference-current path (no DC, no AC until the .ac below)
iinj 0 ib_vco dc 0 ac 0
vb3 b3 0 @B3@
vb2 b2 0 @B2@
vb1 b1 0 @B1@
vb0 b0 0 @B0@
* and the lock detector's 8.9 fF and 104 uS a side (lockdet.spice with its dummy track-and-hold,
* its load bench at typ): 48.2 fF, and 0.24 + 0.104 mS = 0.344 mS to the AC ground (2907 ohm)
cldp tp vss 48.2f
cldn tn vss 48.2f
rldp tp vddh 2907
rldn tn vddh 2907
rcoil tp tn @RP@
vhp tp 0 @VTP@
vhn tn 0 @VTN@
vhb1 xv.bq1 0 @VB1@
vhb2 xv.bq2 0 @VB2@
hout1 nout nmid vhp @HP@
hout2 nmid 0 vhn @HN@
.control
set noaskquit
op
print i(vhp) i(vhn) v(xv.et)
noise v(nout) vvc dec 4 1k 1g
setplot previous
wrdata osc_noise_@PT@_lo.dat onoise_spectrum
noise v(nout) vvc lin 2 @F0@ @F0B@
setplot previous
wrdata osc_noise_@PT@_f0.dat onoise_spectrum
* the signed transfer from a current into ib_vco (the path of the bias block's and the mirror
* diode's flicker into the tail) to nout at 10 kHz, rad/s per A: its sign over the cycle is what
* the baseband bound of noise.hpp (O3) leaves out
alter vvc acmag = 0
alter iinj acmag = 1
ac dec 1 1e4 1e5
let path_v = v(nout)
let path_re = real(path_v[0])
let path_im = imag(path_v[0])
echo "osc_path re = $&path_re im = $&path_im"
echo "osc_noise_done"
.endc
