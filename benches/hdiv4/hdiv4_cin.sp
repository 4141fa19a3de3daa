hdiv4_cin: hdiv4's load on each div2 output net, en high and en low, small-signal and large-signal
* The input pair sits at the div2 output level (DC vddh - 0.2 V: 2.30 / 2.175 / 2.425 V at typ / slow /
* fast, div2.spice gives 2.30 / 2.17 / 2.42 V). Two identical instances on their own sources:
* xon (en = vdd) and xoff (en = 0).
* Small-signal: AC at 8 GHz on inp of each (inn held at DC), Cin = Im(I)/(2 pi f).
* Large-signal: each instance's inp/inn driven by a differential 8 GHz sine of 0.235 V peak a side
* (0.47 V single-ended peak-to-peak, the div2 output) straight from the source; Cls = (peak-to-peak of
* the inp current) / (peak-to-peak of v(inp)) / (2 pi f), over input cycles 24 to 40 (the divider
* runs in xon); the inp DC current (mean) is printed too.
.param fin=8e9 amp=0.235
ven  en 0 {vdd}
vh1  vh1 0 {vddh}
vh2  vh2 0 {vddh}
vpon pon 0 dc {vddh-0.2} ac 1 sin({vddh-0.2} {amp} {fin} 0 0 0)
vnon non 0 dc {vddh-0.2} sin({vddh-0.2} {amp} {fin} 0 0 180)
vpof pof 0 dc {vddh-0.2} ac 1 sin({vddh-0.2} {amp} {fin} 0 0 0)
vnof nof 0 dc {vddh-0.2} sin({vddh-0.2} {amp} {fin} 0 0 180)
xon  vh1 0 pon non en o1p o1n hdiv4
xoff vh2 0 pof nof 0 o2p o2n hdiv4
* each output carries its wire and a cml2cmos input (about 10 fF, cml2cmos.spice)
co1p o1p 0 13f
co1n o1n 0 13f
co2p o2p 0 13f
co2n o2n 0 13f
.ic v(xon.aip)=2.1
.option method=trap
.control
ac lin 1 8e9 8e9
let cin_on_ff = abs(imag(i(vpon)))/(2*pi*8e9)*1e15
let cin_off_ff = abs(imag(i(vpof)))/(2*pi*8e9)*1e15
print cin_on_ff cin_off_ff
tran 1.25p 5n 0 1.25p
meas tran ionmax max i(vpon) from=3n to=5n
meas tran ionmin min i(vpon) from=3n to=5n
meas tran iofmax max i(vpof) from=3n to=5n
meas tran iofmin min i(vpof) from=3n to=5n
meas tran ionavg avg i(vpon) from=3n to=5n
meas tran iofavg avg i(vpof) from=3n to=5n
meas tran ih_on avg i(vh1) from=3n to=5n
meas tran ih_off avg i(vh2) from=3n to=5n
let cls_on_ff = (ionmax-ionmin)/(2*0.235)/(2*pi*8e9)*1e15
let cls_off_ff = (iofmax-iofmin)/(2*0.235)/(2*pi*8e9)*1e15
print cls_on_ff cls_off_ff ionavg iofavg ih_on ih_off
.endc
.end
