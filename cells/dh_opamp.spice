* dh_opamp: two-stage, four-input Miller op-amp (PMOS main and auxiliary pairs), donner-hold.
* Law: v(op) - v(on) = A*(v(mp) - v(mn)) + k*A*(v(ap) - v(an)), k = gm_aux/gm_main = 0.46.
*   mp and ap drain into x1p, which drives the NMOS M7 whose drain is op: mp up -> x1p down -> op up.
* Currents at tt (vbp devices are W/L multiples of the 20 uA bias diode, W/L = 20/1 in dh_bias):
*   main tail 500 uA, aux tail 250 uA, each second-stage side 350 uA: 1.45 mA.
* Internal nodes: sm, sa (pair sources), x1p, x1n (first-stage outputs, about vgs of M7/M8),
*   zp, zn (Cc to nulling-device node, DC = x1p/x1n: no DC current through Rz).
* Noise (architecture, section 4): in hold the first stage gives about kT/(f Cc) times its excess
* factor (loads, auxiliary pair), the second stage about kT/C at the outputs. Hence a larger Cc with
* the pair currents raised to keep the GBW, and the differential capacitor Cd across the outputs.
.subckt dh_opamp vdd vss mp mn ap an op on cmc vbp vrz
* tails: PMOS from vbp, L = 1 like the bias diode; 1 uA per um, vsd_sat about 0.16 V at tt
XMT sm vbp vdd vdd sky130_fd_pr__pfet_01v8 W=500 L=1 nf=1 ad=145 as=145 pd=1000.58 ps=1000.58
XMTA sa vbp vdd vdd sky130_fd_pr__pfet_01v8 W=250 L=1 nf=1 ad=72.5 as=72.5 pd=500.58 ps=500.58
* main pair: L = 0.35, W/L = 400 as at 200/0.5 (the same vsg: tail margin 55 mV at the high hold CM at
* ss_cold, bias_op), half the gate area: f 0.68 -> 0.79 at ff_hot with Cs = 2.5 pF (noise). 1.25 uA/um
* at W/L 400: moderate inversion, low vsg for headroom at 1.62 V. Bulks at the common source (own
* n-well): no body effect on vsg. 160/0.4 gave f = 0.76 and 141 uV (noise, ff_hot).
XM1 x1p mp sm sm sky130_fd_pr__pfet_01v8 W=140 L=0.35 nf=1 ad=40.6 as=40.6 pd=280.58 ps=280.58
XM2 x1n mn sm sm sky130_fd_pr__pfet_01v8 W=140 L=0.35 nf=1 ad=40.6 as=40.6 pd=280.58 ps=280.58
* auxiliary pair: half the main pair's W/L at half the current (L = 0.5, the vcmi replica's type in
* dh_bias): k = gm_aux/gm_main = 0.46 (a wider pair for k = 0.5 moved no row); the 250 uA tail
* gives I_aux/(2 Cc) = 31 V/us per side.
XM3 x1p ap sa sa sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XM4 x1n an sa sa sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
* first-stage loads, gates at cmc (CMFB): 375 uA each, long (L = 2) and strongly inverted,
* gm/Id about 3.5 (<= 6, noise), vdsat about 0.43 V against x1 at about 0.75 V. W keeps the density of
* dh_cmfb's diode Mcn (7.314/2 at 80 uA): W = 7.314 * 375 / 80.
XM5 x1p cmc vss vss sky130_fd_pr__nfet_01v8 W=34.29 L=2 nf=1 ad=9.9441 as=9.9441 pd=69.16 ps=69.16
XM6 x1n cmc vss vss sky130_fd_pr__nfet_01v8 W=34.29 L=2 nf=1 ad=9.9441 as=9.9441 pd=69.16 ps=69.16
* second stage: NMOS common source, 350 uA, 5.8 uA/um at L = 0.5; its vgs sets x1. Wide for a low x1:
* in hold the main inputs sit up to 85 mV under vcmi, and with x1 fixed the main pair's vsd shrinks by
* as much; at 40 um A fell 8 % over 70 mV there and the gain error at ss_hot, input CM vcm + 0.1 V,
* read 0.0255 % (gain_dc, drawn leaves); at 60 um 6 % and A0 +1.8 dB (opamp_ac, ss_hot). gm7 sets the
* hold loop's crossover with the output capacitors (below), which grew with it.
XM7 op x1p vss vss sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM8 on x1n vss vss sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* second-stage loads: PMOS from vbp, 350 uA (17.5 x the bias diode), L = 1
XM9 op vbp vdd vdd sky130_fd_pr__pfet_01v8 W=350 L=1 nf=1 ad=101.5 as=101.5 pd=700.58 ps=700.58
XM10 on vbp vdd vdd sky130_fd_pr__pfet_01v8 W=350 L=1 nf=1 ad=101.5 as=101.5 pd=700.58 ps=700.58
* nulling resistors: NMOS in triode, gate vrz (dh_bias makes vrz - v(x1) track the second stage's
* overdrive, so Rz follows 1/gm7); bulk tied to the x1 side (isolated p-well in deep n-well) so that the
* gate needs no body-effect headroom at 1.62 V. W = 30 with Mr2 (dh_bias) W = 8: 0.98 kohm at tt
* (3.4/gm7), 1.24 kohm at ss 1.62 V -40 C (bias_op). With Cd the second pole sits near gm7/(2 Cd), so
* the zero moves down to meet it: at W = 48 (2.2/gm7) the hold phase margin was 45 deg at ff_hot.
XMZ1 x1p vrz zp x1p sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMZ2 x1n vrz zn x1n sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Miller capacitors, four MIM units of 22.2 x 22.2 um a side = 4.0 pF (the kit's generator draws units up
* to 30 um), 1.3 x the first cut with 1.3 x the pair currents (same GBW); top plate on the quiet z node,
* bottom plate (substrate parasitic) on the low-impedance output.
XCC1A zp op sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCC1B zp op sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCC1C zp op sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCC1D zp op sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCC2A zn on sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCC2B zn on sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCC2C zn on sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCC2D zn on sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
* differential load, 8.2 pF across the outputs as six 26.1 x 26.1 um units, three each way round so both
* outputs see the same plate parasitics. With the outputs this heavily loaded the hold loop's crossover
* is gm7 / C, not gm1 / Cc, so this sets the second stage's noise bandwidth (hold part at tt, schematics:
* 108 uV with 5.5 pF and M7 60 um, 96.8 uV with 8.2 pF; opamp_ac hold GBW at ss_hot 82.5 and 61.5 MHz).
* It adds no common-mode load, so the CM loops keep their margin.
XCD1A op on sky130_fd_pr__cap_mim_m3_1 W=26.1 L=26.1 MF=1
XCD1B op on sky130_fd_pr__cap_mim_m3_1 W=26.1 L=26.1 MF=1
XCD2A on op sky130_fd_pr__cap_mim_m3_1 W=26.1 L=26.1 MF=1
XCD2B on op sky130_fd_pr__cap_mim_m3_1 W=26.1 L=26.1 MF=1
XCD1C op on sky130_fd_pr__cap_mim_m3_1 W=26.1 L=26.1 MF=1
XCD2C on op sky130_fd_pr__cap_mim_m3_1 W=26.1 L=26.1 MF=1
* start-up (thesis 3.4.2): long narrow NMOS from vdd into each first-stage output, gate at vrz.
* In operation vgs = vrz - v(x1) is below its threshold (body effect, vsb = v(x1)): off. With the outputs
* at the rail the pairs are cut off and the CMFB turns the loads off; x1 falls to ground, vgs = vrz and
* the device injects a few uA that lift x1 until M7/M8 pull the outputs down.
XMS1 vdd vrz x1p vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 vdd vrz x1n vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dh_opamp
