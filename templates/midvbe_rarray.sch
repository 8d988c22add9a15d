v {xschem version=3.4.5 file_version=1.2 * ${header}}
G {}
K {}
V {}
S {}
E {}
T {midvbe_rarray: R1, R2 and R2' of one unit res_xhigh_po, w = ${w_um} um, l = ${l_um} um} -40 -340 0 0 0.4 0.4 {}
T {R2' runs from R2XM (Q4) through ${n_r2x_low} units to TAP0, then through the tapped section to R2XP (M4):} -40 -300 0 0 0.25 0.25 {}
T {${n_tap} units in series, tap k at the foot of unit k, shunted by ${n_shunt} units in series from TAP0 to R2XP.} -40 -280 0 0 0.25 0.25 {}
T {Dummies (RD) at both ends of the row, every terminal on VSS. Bodies on VSS, the guard ring's net.} -40 -260 0 0 0.25 0.25 {}
T {R1} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/${res_sym}.sym} 0 0 0 0 {name=R1[${r1_hi}:0] L=${l_um} model=${res_model} spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=${r1_p}}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=${r1_m}}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {R2} 200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/${res_sym}.sym} 200 0 0 0 {name=R2[${r2_hi}:0] L=${l_um} model=${res_model} spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 sig_type=std_logic lab=${r2_p}}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 sig_type=std_logic lab=${r2_m}}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {R2' low} 400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/${res_sym}.sym} 400 0 0 0 {name=R2XL[${r2xl_hi}:0] L=${l_um} model=${res_model} spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 sig_type=std_logic lab=${r2xl_p}}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 sig_type=std_logic lab=${r2xl_m}}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {R2' taps} 600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/${res_sym}.sym} 600 0 0 0 {name=R2XT[${r2xt_hi}:0] L=${l_um} model=${res_model} spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 sig_type=std_logic lab=${r2xt_p}}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 sig_type=std_logic lab=${r2xt_m}}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {R2' shunt} 800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/${res_sym}.sym} 800 0 0 0 {name=R2XS[${r2xs_hi}:0] L=${l_um} model=${res_model} spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=${r2xs_p}}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=${r2xs_m}}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {dummies} 1000 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/${res_sym}.sym} 1000 0 0 0 {name=RD[1:0] L=${l_um} model=${res_model} spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
${ports}
