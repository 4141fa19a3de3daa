* osc_op.ctl: the operating points of the oscillator bench's netlist at codes 0, 7 and 15 and vctl
* 0.25 and 0.95 V, every node printed (benches/vco/osc_dev.sh puts benches/osc.sp's netlist before
* it); scripts/osc-nodeset reads code 0 at 0.25 V of a typ and a fast run of it and prints the fast
* corner's .nodeset block of benches/osc.sp.
.control
set noaskquit
set numdgt=10
let vddv = @vdd[dc]
save all
foreach cd 0 7 15
  let b3 = floor($cd/8)*vddv
  let b2 = (floor($cd/4) - 2*floor($cd/8))*vddv
  let b1 = (floor($cd/2) - 2*floor($cd/4))*vddv
  let b0 = ($cd - 2*floor($cd/2))*vddv
  alter vb3 dc = $&b3
  alter vb2 dc = $&b2
  alter vb1 dc = $&b1
  alter vb0 dc = $&b0
  foreach vv 0.25 0.95
    alter vvc dc = $vv
    op
    echo "oppt code=$cd vctl=$vv"
    print all
    destroy all
  end
end
.endc
.end
