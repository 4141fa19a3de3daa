pfd_release: which reference edge the pfd's first comparison takes after fb's first edge (the ref-side release)
* en (fll_en) rises at 0.5 ns through a kit buffer (the logic's output flop drives it); ref runs
* from 1 ns + dref, every 2 ns; fb stays low until its first rising edge at 3 ns (a late start of
* the helper's chain), then every 2 ns; both 500 MHz with 40 ps edges behind 50 ohm, fb through
* the output stage of tspc2 (as benches/params/helper.sp). up and dn are loaded by the input
* charge of fllcp and retime that pfd.spice gives (5.0 + 10.1 fF) as capacitors.
* dref (the ref edge after fb's first at 3 ns + dref, 0 .. 2 ns): 100 to 1900 ps in 200 ps
* steps, then 5 halvings of the interval where j steps (trap at 10 ps at most; a bisection that
* assumes one step). For each dref the deck prints
*   rel dref_ps=... j=... sep_ps=... trel_ps=...
* j: the index of the ref edge that the first up follows, counted from 1 at the first ref edge
* later than fb's first (at the pins, vdd / 2); sep_ps: up - dn of that first comparison;
* trel_ps: fb's first rise (pin) to the release flop's Q (rel) rising. The release rule is read
* from where j steps from 2 (the first ref edge after fb's counts) to 3 (it does not).
* Cost: 133 / 140 / 130 s of one core at typ / slow / fast (scripts/sim, run folders
* build/pfd/rel3-typ, -slow, -fast).
.option method=trap
.param dref=0.5n
vdo vdd 0 {vdd}
ve enin 0 pwl(0 0 0.5n 0 0.55n {vdd})
re enin enr 50
xbe en enr vdd 0 sg13g2_buf_2
cwe en 0 10f
vr rr 0 pulse(0 {vdd} {1n+dref} 40p 40p 960p 2n)
rr rr ref 50
vf ff 0 pulse(0 {vdd} 3n 40p 40p 960p 2n)
rf ff fbq3 50
xfbp1 fbqb fbq3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfbn1 fbqb fbq3 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfbp2 fb fbqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfbn2 fb fbqb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpfd vdd 0 ref fb en up dn pfd
cup up 0 15.1f
cdn dn 0 15.1f
.control
set num_threads=1
* one comparison: the first up after fb's first edge, for the dref in d
* lo, hi: shell variables (a vector made by let lives in the plot of its run only)
set lo = 0
set hi = 0
foreach d 100p 300p 500p 700p 900p 1100p 1300p 1500p 1700p 1900p
  alterparam dref = $d
  reset
  tran 10p 14n 0 10p
  let vh = v(vdd)[0]/2
  meas tran tf1 when v(fb)=$&vh rise=1
  meas tran tr1 when v(ref)=$&vh rise=1 td=$&tf1
  meas tran tu1 when v(up)=$&vh rise=1
  meas tran td1 when v(dn)=$&vh rise=1
  meas tran trl when v(xpfd.rel)=$&vh rise=1
  let j = floor((tu1 - tr1)/2n) + 1
  let sep = (tu1 - td1)*1e12
  let dps = (tr1 - tf1)*1e12
  let trel = (trl - tf1)*1e12
  echo "rel dref_ps=$&dps j=$&j sep_ps=$&sep trel_ps=$&trel"
  if j = 3
    set lo = $d
  end
  if j = 2
    if $hi = 0
      set hi = $d
    end
  end
end
* bisection between the last dref with j = 3 and the first with j = 2, 5 halvings
repeat 5
  let mid = ($lo + $hi)/2
  set m = "$&mid"
  alterparam dref = $m
  reset
  tran 10p 14n 0 10p
  let vh = v(vdd)[0]/2
  meas tran tf1 when v(fb)=$&vh rise=1
  meas tran tr1 when v(ref)=$&vh rise=1 td=$&tf1
  meas tran tu1 when v(up)=$&vh rise=1
  meas tran td1 when v(dn)=$&vh rise=1
  let j = floor((tu1 - tr1)/2n) + 1
  let sep = (tu1 - td1)*1e12
  let dps = (tr1 - tf1)*1e12
  echo "rel dref_ps=$&dps j=$&j sep_ps=$&sep"
  if j = 3
    set lo = $m
  else
    set hi = $m
  end
end
let lops = $lo*1e12
let hips = $hi*1e12
echo "rel_bound_source_ps lo=$&lops hi=$&hips"
.endc
.end
