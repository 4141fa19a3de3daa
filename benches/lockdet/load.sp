* Body of the lock detector's load and kick-back deck (benches/lockdet/load.sh puts the kit's
* models for the corner, every block of circuits/ and .param vdd, vddh before it).
* Clocks: the real pulser from a 500 MHz reference (50 ps edges behind 50 ohm), 8.5 fF of wire on
* each clock, clk125 from the real refdiv4. Two copies of the lock detector on these clocks:
*   xla: its pins driven by ideal 16 GHz sines (DC vddh, 0.6 V peak a side, 1.2 V peak
*        differential) through 0 V ammeters: the fundamental of the pin current over reference
*        cycles 3 and 4 (4 ns, exactly 64 tank periods) gives the load a side, C = Iq / (w Va) and
*        G = Ii / Va (Ii in phase with the pin voltage, Iq in quadrature, leading);
*   xlb: its pins on an undriven tank (the coil cell's pi model, the tuning capacitance and wire
*        of benches/lockdet/walk.sp), so the pins sit at vddh: the kick-back, peak-to-peak of
*        v(inp) and of v(inp) - v(inn) over reference cycle 4;
*   xlc: en = 0 on xla's drive (directly on the sources): its supply current and the lowest
*        level of ld_hi and ld_lo after 2 ns (both must stay at 1).
vsup vdd 0 {vdd}
vla vdda 0 {vdd}
vhh vddh 0 {vddh}
vref refs 0 pulse(0 {vdd} 500p 50p 50p 950p 2n)
rref refs ref 50
ven en 0 {vdd}
xpul vdd 0 ref en trk trkb pls plsb refo pulser
crefo refo 0 7f
xdiv vdd 0 refo clk125 refdiv4
cclk clk125 0 20f
cwt trk 0 8.5f
cwtb trkb 0 8.5f
cwp pls 0 8.5f
cwpb plsb 0 8.5f
* copy a: ideal sine drive
vsp sps 0 sin({vddh} 0.6 16g 0 0 0)
vsn sns 0 sin({vddh} 0.6 16g 0 0 180)
vip sps pa 0
vin sns na 0
xla vdda 0 pa na trk trkb pls plsb en clk125 ha la lockdet
cha ha 0 5f
cla la 0 5f
* copy c: en = 0 (ss_en low), on the same ideal drive, its own supply: both outputs must read 1
vlc vddc 0 {vdd}
ven0 en0 0 0
xlc vddc 0 sps sns trk trkb pls plsb en0 clk125 hc lc lockdet
chc hc 0 5f
clc lc 0 5f
* copy b: undriven tank
l1 pb n1 200p
r1 n1 vddh 1.75
l2 nb n2 200p
r2 n2 vddh 1.75
c3 pb n3 10f
r3 n3 vddh 25
c4 nb n4 10f
r4 n4 vddh 25
c5 pb nb 4f
ctp pb vddh 452f
ctn nb vddh 452f
cwip pb 0 5.4f
cwin nb 0 5.4f
xlb vdd 0 pb nb trk trkb pls plsb en clk125 hb lb lockdet
chb hb 0 5f
clb lb 0 5f
.option method=trap
.tran 1p 10.6n 0 1p
.control
set noaskquit
run
let w = 2*pi*16e9
* the sine: v(pa) - vddh = 0.6 sin(w t); current into the pin = -i(vip) ... i(vip) flows sps -> pa, into the pin
let ci = i(vip)*sin(w*time)
let cq = i(vip)*cos(w*time)
meas tran qi integ ci from=6.5n to=10.5n
meas tran qq integ cq from=6.5n to=10.5n
let gi = 2*qi/4e-9/0.6
let cc = 2*qq/4e-9/0.6/w
let ni = i(vin)*sin(w*time + pi)
let nq = i(vin)*cos(w*time + pi)
meas tran ri integ ni from=6.5n to=10.5n
meas tran rq integ nq from=6.5n to=10.5n
let gn = 2*ri/4e-9/0.6
let cn = 2*rq/4e-9/0.6/w
meas tran kmx max v(pb) from=8.5n to=10.5n
meas tran kmn min v(pb) from=8.5n to=10.5n
let kd = v(pb) - v(nb)
meas tran dmx max kd from=8.5n to=10.5n
meas tran dmn min kd from=8.5n to=10.5n
meas tran isup avg i(vla) from=6.5n to=10.5n
meas tran isupc avg i(vlc) from=6.5n to=10.5n
meas tran hcmin min v(hc) from=2n to=10.5n
meas tran lcmin min v(lc) from=2n to=10.5n
let cpf = cc*1e15
let cnf = cn*1e15
let gus = gi*1e6
let gnus = gn*1e6
let kick = (kmx - kmn)*1e3
let kdiff = (dmx - dmn)*1e3
let iua = -isup*1e6
echo "load_inp_ff = $&cpf"
echo "load_inn_ff = $&cnf"
echo "loss_inp_us = $&gus"
echo "loss_inn_us = $&gnus"
echo "kick_mv = $&kick"
echo "kick_diff_mv = $&kdiff"
let iuc = -isupc*1e6
echo "supply_drive_ua = $&iua"
echo "supply_en0_ua = $&iuc"
echo "en0_hi_min_v = $&hcmin"
echo "en0_lo_min_v = $&lcmin"
echo "load_done"
.endc
.end
