* dh_caps: the MIM array of donner-hold (architecture, sections 1 and 3). Per side:
*   Cs = 2.5 pF  top cst (op-amp main input), bottom csb (input / flip-around)
*   Cg = 2.0 pF  top x (prediction summing node), bottom cgb (input)
*   Cf = 2.0 pF  top x, bottom cfo (returns to the OPPOSITE output: DR-1)
*   Ci = 3.0 pF  top ax (op-amp auxiliary input), bottom vcmi
* One unit for all: cap_mim_m3_1 W = L = 15.66 um, 0.500 pF at the kit's typical model
* (C = 2.00 fF/um^2 * (W + 0.15)(L + 0.15); the 0.15 um is the model's edge growth sw_cap_mim_dw;
* cap_high 2.23 fF/um^2 with 0.245 um, cap_low 1.78 fF/um^2 with 0.055 um: +13% / -10%, the same for
* every capacitor, so the ratios Cg/Cf and Cs(p)/Cs(n) hold). Cs = 5 units, Cg = Cf = 4, Ci = 6 units:
* 19 units a side, 38 in all, each a separate instance so each draws its own mismatch (the kit's
* sigma is 0.47% * 1 um / sqrt(area): 0.030% a unit, 0.013% for Cs); equal units also make the
* ratios independent of the edge term. To be drawn common-centroid (Cs p/n, Cg/Cf).
* The MIM top plate (capm, first terminal) has the lower parasitic: it faces cst, x and ax, the
* high-impedance nodes; the bottom plates (met3) face the driven nets.
* The kit's model has no bottom-plate parasitic at all (a bare C between the plates): the array's
* extraction supplies it, and the wiring, to vss.
* vss: the substrate's net, tapped under the array, and the net of the dummy units (both plates), which
* the match drops; no device of this schematic touches it.
.subckt dh_caps cstp csbp cstn csbn xp xn cgbp cgbn cfop cfon axp axn vcmi vss
* -- inp side
* Cs(p) 2.5 pF, as the specification gives it
XCSP1 cstp csbp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCSP2 cstp csbp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCSP3 cstp csbp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCSP4 cstp csbp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCSP5 cstp csbp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
* Cg(p) 2 pF
XCGP1 xp cgbp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCGP2 xp cgbp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCGP3 xp cgbp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCGP4 xp cgbp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
* Cf(p) 2 pF
XCFP1 xp cfop sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCFP2 xp cfop sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCFP3 xp cfop sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCFP4 xp cfop sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
* Ci(p) 3 pF: the ph1 noise frozen on Ci, 60 to 50 uV at ff_hot (noise); 4 pF left the prediction
* 0.46 mV short of settled at ss_hot (steps, case 1 residual, limit 0.5)
XCIP1 axp vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCIP2 axp vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCIP3 axp vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCIP4 axp vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCIP5 axp vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCIP6 axp vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
* -- inn side
* Cs(n) 2.5 pF
XCSN1 cstn csbn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCSN2 cstn csbn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCSN3 cstn csbn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCSN4 cstn csbn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCSN5 cstn csbn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
* Cg(n) 2 pF
XCGN1 xn cgbn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCGN2 xn cgbn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCGN3 xn cgbn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCGN4 xn cgbn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
* Cf(n) 2 pF
XCFN1 xn cfon sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCFN2 xn cfon sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCFN3 xn cfon sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCFN4 xn cfon sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
* Ci(n) 3 pF
XCIN1 axn vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCIN2 axn vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCIN3 axn vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCIN4 axn vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCIN5 axn vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCIN6 axn vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
.ends dh_caps
