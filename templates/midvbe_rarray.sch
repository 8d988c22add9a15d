v {xschem version=3.4.5 file_version=1.2 * ${header}}
G {}
K {}
V {}
S {}
E {}
T {midvbe_rarray: R1, R2 and R2' in one row of res_xhigh_po units} -340 -400 0 0 0.6 0.6 {}
T {Every unit is w = ${w_um} um, l = ${l_um} um. Each group is one vectored instance, its inner nodes on a bus. R1 is ${r1_strings} strings of ${r1_series} units.} -340 -330 0 0 0.3 0.3 {}
T {R2' runs from R2XP (M4) through the tapped section, ${n_tap} units with tap k at the foot of unit k, shunted by ${shunt_strings} strings of ${shunt_series} units,} -340 -300 0 0 0.3 0.3 {}
T {to TAP0, then through the fine section, ${fine_strings} strings of ${fine_series} units, and ${n_r2x_low} units to R2XM (Q4). Dummies RD close both ends of the row.} -340 -270 0 0 0.3 0.3 {}
T {Bodies on VSS, the guard ring's net.} -340 -240 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -80 2 0 {name=p1 lab=R1P}
C {devices/iopin.sym} -300 -50 2 0 {name=p2 lab=R1M}
C {devices/iopin.sym} -300 -20 2 0 {name=p3 lab=R2P}
C {devices/iopin.sym} -300 10 2 0 {name=p4 lab=R2M}
C {devices/iopin.sym} -300 40 2 0 {name=p5 lab=R2XP}
C {devices/iopin.sym} -300 70 2 0 {name=p6 lab=R2XM}
C {devices/iopin.sym} -300 100 2 0 {name=p7 lab=TAP[0..${tap_hi}]}
C {devices/iopin.sym} -300 440 2 0 {name=p8 lab=VSS}
N -300 440 1340 440 {}
T {R1} -60 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/${res_sym}.sym} 0 0 0 0 {name=R1[${r1_hi}:0] L=${l_um} model=${res_model} spiceprefix=X mult=1}
N 0 -30 0 -80 {}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l1 sig_type=std_logic lab=${r1_p}}
N 0 30 0 80 {}
C {devices/lab_pin.sym} 0 80 0 1 {name=l2 sig_type=std_logic lab=${r1_m}}
N -20 0 -20 440 {}
T {R2} 240 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/${res_sym}.sym} 300 0 0 0 {name=R2[${r2_hi}:0] L=${l_um} model=${res_model} spiceprefix=X mult=1}
N 300 -30 300 -80 {}
C {devices/lab_pin.sym} 300 -80 0 1 {name=l3 sig_type=std_logic lab=${r2_p}}
N 300 30 300 80 {}
C {devices/lab_pin.sym} 300 80 0 1 {name=l4 sig_type=std_logic lab=${r2_m}}
N 280 0 280 440 {}
T {R2' low} 690 150 0 0 0.4 0.4 {}
C {sky130_fd_pr/${res_sym}.sym} 750 280 0 0 {name=R2XL[${r2xl_hi}:0] L=${l_um} model=${res_model} spiceprefix=X mult=1}
N 750 250 750 210 {}
C {devices/lab_pin.sym} 750 210 0 1 {name=l9 sig_type=std_logic lab=${r2xl_p}}
N 750 310 750 350 {}
C {devices/lab_pin.sym} 750 350 0 1 {name=l10 sig_type=std_logic lab=${r2xl_m}}
N 730 280 730 440 {}
T {R2' fine} 990 150 0 0 0.4 0.4 {}
C {sky130_fd_pr/${res_sym}.sym} 1050 280 0 0 {name=R2XF[${r2xf_hi}:0] L=${l_um} model=${res_model} spiceprefix=X mult=1}
N 1050 250 1050 210 {}
C {devices/lab_pin.sym} 1050 210 0 1 {name=l11 sig_type=std_logic lab=${r2xf_p}}
N 1050 310 1050 350 {}
C {devices/lab_pin.sym} 1050 350 0 1 {name=l12 sig_type=std_logic lab=${r2xf_m}}
N 1030 280 1030 440 {}
T {R2' taps} 840 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/${res_sym}.sym} 900 0 0 0 {name=R2XT[${r2xt_hi}:0] L=${l_um} model=${res_model} spiceprefix=X mult=1}
N 900 -30 900 -80 {}
C {devices/lab_pin.sym} 900 -80 0 1 {name=l7 sig_type=std_logic lab=${r2xt_p}}
N 900 30 900 80 {}
C {devices/lab_pin.sym} 900 80 0 1 {name=l8 sig_type=std_logic lab=${r2xt_m}}
N 880 0 880 440 {}
T {R2' shunt} 540 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/${res_sym}.sym} 600 0 0 0 {name=R2XS[${r2xs_hi}:0] L=${l_um} model=${res_model} spiceprefix=X mult=1}
N 600 -30 600 -80 {}
C {devices/lab_pin.sym} 600 -80 0 1 {name=l5 sig_type=std_logic lab=${r2xs_p}}
N 600 30 600 80 {}
C {devices/lab_pin.sym} 600 80 0 1 {name=l6 sig_type=std_logic lab=${r2xs_m}}
N 580 0 580 440 {}
T {dummies} 1140 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/${res_sym}.sym} 1200 0 0 0 {name=RD[1:0] L=${l_um} model=${res_model} spiceprefix=X mult=1}
N 1200 -30 1200 -60 {}
N 1200 -60 1340 -60 {}
N 1340 -60 1340 440 {}
N 1200 30 1200 440 {}
N 1180 0 1180 440 {}
