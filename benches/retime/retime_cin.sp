retime_cin: charge drawn by each input of retime on a rising edge, as an input capacitance C = Q / vdd
* Each pin is driven through 50 ohm with a 40 ps edge at its own time: clk 1 ns, up 3 ns, dn 5 ns.
.option method=trap
vdr vdd_r 0 {vdd}
vsk sk 0 pulse(0 {vdd} 1n 40p 40p 960p 20n)
vsu su 0 pulse(0 {vdd} 3n 40p 40p 400p 20n)
vsd sd 0 pulse(0 {vdd} 5n 40p 40p 400p 20n)
rk sk clk 50
ru su up 50
rd sd dn 50
x1 vdd_r 0 up dn clk dec_up dec_dn retime
* wire: 200 um Metal2 at 0.17 fF/um from retime to the logic (guessed length)
cwu dec_up 0 34f
* wire: 200 um Metal2 at 0.17 fF/um from retime to the logic (guessed length)
cwd dec_dn 0 34f
.control
tran 2p 7n 0 5p
let vdd_now = v(vdd_r)[0]
meas tran qk integ i(vsk) from=0.9n to=1.6n
meas tran qu integ i(vsu) from=2.9n to=3.3n
meas tran qd integ i(vsd) from=4.9n to=5.3n
let ck = -qk/vdd_now*1e15
let cu = -qu/vdd_now*1e15
let cd = -qd/vdd_now*1e15
echo "retime_cin_clk_ff = $&ck"
echo "retime_cin_up_ff = $&cu"
echo "retime_cin_dn_ff = $&cd"
.endc
.end
