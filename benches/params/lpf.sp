params-lpf: the loop filter's C1 branch resistance at each trim code, C1 and C2, from the admittance at vctl
* Body of a deck of benches/model-params.sh (it puts the kit's models and the blocks before it;
* the blocks must include circuits/lpf.spice and circuits/ktrim.spice).
* Eight copies of lpf (circuits/lpf.spice), each with its C1 cold plate (c1b) on a ktrim
* (circuits/ktrim.spice) at code K = 0 .. 7 (K = 4 k2 + 2 k1 + k0, the bits tied to vdd or vss),
* vctl driven by a 0.6 V source with a 1 V AC part, vss at ground; .ac at 1 kHz and 100 MHz.
* Y = -i(vinK) = j w C2 + 1 / (R + 1 / (j w C1)), R = lpf's R1 + ktrim(K), the C1 branch's series
* resistance. At 1 kHz (w R C1 about 1e-4) Im(Y) / w is C1 + C2 to 1e-8; at 100 MHz (w R C1
* about 12 to 20) Re(Y) is about 1 / R and Im(Y) / w about C2; benches/model-params.sh solves the
* three exactly from the two points of each code (in closed form, its comment): R of code K is the
* row K of the table lpf_r1_code, and C1, C2 (the same at every code to 1e-4) come from one code.
* Printed, one line a code and frequency (16 lines):
*   lpfpt code=<K> f=<Hz> re=<S> im=<S>
* The same copies and solve as the sign-off bench benches/ktrim/ktrim.sp, which prints the solved
* R of every code and the ladder's steps at each corner. Run by hand at typ, slow and fast (the
* kit's header and lpf.spice and ktrim.spice before this body; scratch run folders
* build/x/ha/p-{typ,slow,fast}), its 16 lines solved by the awk that benches/model-params.sh is to
* use: R at codes 0 .. 7 the same as ktrim.sp's to its printed digits (typ 1000.006 to 1631.633
* ohm), C1 19.310 / 21.246 / 17.379 pF, C2 0.7139 / 0.7829 / 0.6451 pF at code 3.
vvdd vdd 0 {vdd}
vin0 v0 0 dc 0.6 ac 1
xl0 v0 0 cb0 lpf
xk0 vdd 0 cb0 0 0 0 ktrim
vin1 v1 0 dc 0.6 ac 1
xl1 v1 0 cb1 lpf
xk1 vdd 0 cb1 0 0 vdd ktrim
vin2 v2 0 dc 0.6 ac 1
xl2 v2 0 cb2 lpf
xk2 vdd 0 cb2 0 vdd 0 ktrim
vin3 v3 0 dc 0.6 ac 1
xl3 v3 0 cb3 lpf
xk3 vdd 0 cb3 0 vdd vdd ktrim
vin4 v4 0 dc 0.6 ac 1
xl4 v4 0 cb4 lpf
xk4 vdd 0 cb4 vdd 0 0 ktrim
vin5 v5 0 dc 0.6 ac 1
xl5 v5 0 cb5 lpf
xk5 vdd 0 cb5 vdd 0 vdd ktrim
vin6 v6 0 dc 0.6 ac 1
xl6 v6 0 cb6 lpf
xk6 vdd 0 cb6 vdd vdd 0 ktrim
vin7 v7 0 dc 0.6 ac 1
xl7 v7 0 cb7 lpf
xk7 vdd 0 cb7 vdd vdd vdd ktrim
.control
set noaskquit
ac lin 1 1k 1k
foreach k 0 1 2 3 4 5 6 7
  let yr = real(-i(vin$k))
  let yi = imag(-i(vin$k))
  echo "lpfpt code=$k f=1e3 re=$&yr im=$&yi"
end
destroy all
ac lin 1 100meg 100meg
foreach k 0 1 2 3 4 5 6 7
  let yr = real(-i(vin$k))
  let yi = imag(-i(vin$k))
  echo "lpfpt code=$k f=1e8 re=$&yr im=$&yi"
end
.endc
.end
