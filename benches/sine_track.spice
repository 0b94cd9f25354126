* sine_track: a short 2.4 MHz record of the whole circuit for the prediction path's tracking (design
* review, R-9). No row uses it.
* 1.2 Vpp differential (0.3 V amplitude a side) at vin_cm = vcm, fin = 2.4 MHz = (12/25) fs: 25 judged
* samples land on 25 distinct phases of the sine (coherent), after the two run-in cycles. Figures
* (benches/spectrum.py): the third harmonic of the held error (held minus input at the sampling
* instant) and the SFDR of the held samples.
.include testbed.spice
Vinp inp_s 0 SIN({vdd/2} 0.3 2.4meg {t0+140n})
Vinn inn_s 0 SIN({vdd/2} -0.3 2.4meg {t0+140n})
.control
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(inp_s) v(inn_s) v(vcm) v(vdd) vdd#branch v(xdut.xsw.g1) v(xdut.xsw.g1e) v(xdut.xsw.g1a) v(xdut.xsw.g2) v(xsar.g2s) v(xsar.sarp) v(xsar.sarn) v(xdut.vcmi) v(xdut.vcmb)
* the bias levels at this corner for the initial charge (testbed.spice)
tran 0.1n 1n
let vb = v(xdut.vcmb)[0]
let vi = v(xdut.vcmi)[0]
alterparam vcmb_ic = $&vb
alterparam vcmi_ic = $&vi
reset
* 27 cycles (2 run-in, 25 judged) and the next ph1 edge
tran 0.1n 5.465u 0 0.2n
let g1 = v(xdut.xsw.g1)
let g1e = v(xdut.xsw.g1e)
let g1a = v(xdut.xsw.g1a)
let g2 = v(xdut.xsw.g2)
let g2s = v(xsar.g2s)
let vop = v(outp)
let von = v(outn)
let vin = v(inp_s) - v(inn_s)
let vsarp = v(xsar.sarp)
let vsarn = v(xsar.sarn)
let vref = v(vcm)
let idd = -i(vdd)
let vsup = v(vdd)
let vcmi = v(xdut.vcmi)
wrdata sine_track.txt g1 g1e g1a g2 g2s vop von vin vsarp vsarn vref idd vsup vcmi
.endc
.end
