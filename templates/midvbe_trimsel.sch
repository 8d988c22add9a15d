v {xschem version=3.4.5 file_version=1.2 * ${header}}
G {}
K {}
V {}
S {}
E {}
T {midvbe_trimsel: 32 taps to VREF through five levels of transmission gates} 0 -460 0 0 0.6 0.6 {}
T {Code T4..T0 = k connects TAPk to VREF. At level k the gates L pass the even input while Tk is low, the gates H the odd one while it is high.} 0 -390 0 0 0.3 0.3 {}
T {VREF carries no DC current. The switch NMOS is the least width of the kit: its drain junctions on the taps leak to VSS at 125 C and take current from R2'.} 0 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -260 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -230 2 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -200 2 0 {name=p3 lab=TAP[0..31]}
C {devices/ipin.sym} 40 -170 0 0 {name=p4 lab=T[0..4]}
T {T0: neighbouring taps} 1040 -140 0 0 0.4 0.4 {}
T {L} 1160 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1100 0 0 0 {name=MNL0_[15..0] L=0.5 W=0.42 nf=1 mult=1 body=VSS model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1100 100 0 0 {name=MPL0_[15..0] L=0.5 W=2 nf=1 mult=1 body=VDD model=pfet_g5v0d10v5 spiceprefix=X}
N 1120 30 1120 50 {}
N 1120 50 1120 70 {}
N 780 50 1120 50 {}
C {devices/lab_pin.sym} 780 50 0 0 {name=l1 sig_type=std_logic lab=TAP30,TAP28,TAP26,TAP24,TAP22,TAP20,TAP18,TAP16,TAP14,TAP12,TAP10,TAP8,TAP6,TAP4,TAP2,TAP0}
N 1080 0 1050 0 {}
C {devices/lab_pin.sym} 1050 0 0 0 {name=l2 sig_type=std_logic lab=tb0}
N 1080 100 1050 100 {}
C {devices/lab_pin.sym} 1050 100 0 0 {name=l3 sig_type=std_logic lab=T0}
N 1120 -30 1240 -30 {}
N 1120 130 1240 130 {}
T {H} 1160 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1100 300 0 0 {name=MNH0_[15..0] L=0.5 W=0.42 nf=1 mult=1 body=VSS model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1100 400 0 0 {name=MPH0_[15..0] L=0.5 W=2 nf=1 mult=1 body=VDD model=pfet_g5v0d10v5 spiceprefix=X}
N 1120 330 1120 350 {}
N 1120 350 1120 370 {}
N 780 350 1120 350 {}
C {devices/lab_pin.sym} 780 350 0 0 {name=l4 sig_type=std_logic lab=TAP31,TAP29,TAP27,TAP25,TAP23,TAP21,TAP19,TAP17,TAP15,TAP13,TAP11,TAP9,TAP7,TAP5,TAP3,TAP1}
N 1080 300 1050 300 {}
C {devices/lab_pin.sym} 1050 300 0 0 {name=l5 sig_type=std_logic lab=T0}
N 1080 400 1050 400 {}
C {devices/lab_pin.sym} 1050 400 0 0 {name=l6 sig_type=std_logic lab=tb0}
N 1120 270 1240 270 {}
N 1120 430 1240 430 {}
N 1240 -30 1240 130 {}
N 1240 130 1240 200 {}
N 1240 200 1240 270 {}
N 1240 270 1240 430 {}
N 1240 200 1300 200 {}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l7 sig_type=std_logic lab=s0_[15..0]}
T {T1} 1880 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1940 0 0 0 {name=MNL1_[7..0] L=0.5 W=0.42 nf=1 mult=1 body=VSS model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1940 100 0 0 {name=MPL1_[7..0] L=0.5 W=2 nf=1 mult=1 body=VDD model=pfet_g5v0d10v5 spiceprefix=X}
N 1960 30 1960 50 {}
N 1960 50 1960 70 {}
N 1740 50 1960 50 {}
C {devices/lab_pin.sym} 1740 50 0 0 {name=l8 sig_type=std_logic lab=s0_14,s0_12,s0_10,s0_8,s0_6,s0_4,s0_2,s0_0}
N 1920 0 1890 0 {}
C {devices/lab_pin.sym} 1890 0 0 0 {name=l9 sig_type=std_logic lab=tb1}
N 1920 100 1890 100 {}
C {devices/lab_pin.sym} 1890 100 0 0 {name=l10 sig_type=std_logic lab=T1}
N 1960 -30 2080 -30 {}
N 1960 130 2080 130 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1940 300 0 0 {name=MNH1_[7..0] L=0.5 W=0.42 nf=1 mult=1 body=VSS model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1940 400 0 0 {name=MPH1_[7..0] L=0.5 W=2 nf=1 mult=1 body=VDD model=pfet_g5v0d10v5 spiceprefix=X}
N 1960 330 1960 350 {}
N 1960 350 1960 370 {}
N 1740 350 1960 350 {}
C {devices/lab_pin.sym} 1740 350 0 0 {name=l11 sig_type=std_logic lab=s0_15,s0_13,s0_11,s0_9,s0_7,s0_5,s0_3,s0_1}
N 1920 300 1890 300 {}
C {devices/lab_pin.sym} 1890 300 0 0 {name=l12 sig_type=std_logic lab=T1}
N 1920 400 1890 400 {}
C {devices/lab_pin.sym} 1890 400 0 0 {name=l13 sig_type=std_logic lab=tb1}
N 1960 270 2080 270 {}
N 1960 430 2080 430 {}
N 2080 -30 2080 130 {}
N 2080 130 2080 200 {}
N 2080 200 2080 270 {}
N 2080 270 2080 430 {}
N 2080 200 2140 200 {}
C {devices/lab_pin.sym} 2140 200 0 1 {name=l14 sig_type=std_logic lab=s1_[7..0]}
T {T2} 2480 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2540 0 0 0 {name=MNL2_[3..0] L=0.5 W=0.42 nf=1 mult=1 body=VSS model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2540 100 0 0 {name=MPL2_[3..0] L=0.5 W=2 nf=1 mult=1 body=VDD model=pfet_g5v0d10v5 spiceprefix=X}
N 2560 30 2560 50 {}
N 2560 50 2560 70 {}
N 2410 50 2560 50 {}
C {devices/lab_pin.sym} 2410 50 0 0 {name=l15 sig_type=std_logic lab=s1_6,s1_4,s1_2,s1_0}
N 2520 0 2490 0 {}
C {devices/lab_pin.sym} 2490 0 0 0 {name=l16 sig_type=std_logic lab=tb2}
N 2520 100 2490 100 {}
C {devices/lab_pin.sym} 2490 100 0 0 {name=l17 sig_type=std_logic lab=T2}
N 2560 -30 2680 -30 {}
N 2560 130 2680 130 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2540 300 0 0 {name=MNH2_[3..0] L=0.5 W=0.42 nf=1 mult=1 body=VSS model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2540 400 0 0 {name=MPH2_[3..0] L=0.5 W=2 nf=1 mult=1 body=VDD model=pfet_g5v0d10v5 spiceprefix=X}
N 2560 330 2560 350 {}
N 2560 350 2560 370 {}
N 2410 350 2560 350 {}
C {devices/lab_pin.sym} 2410 350 0 0 {name=l18 sig_type=std_logic lab=s1_7,s1_5,s1_3,s1_1}
N 2520 300 2490 300 {}
C {devices/lab_pin.sym} 2490 300 0 0 {name=l19 sig_type=std_logic lab=T2}
N 2520 400 2490 400 {}
C {devices/lab_pin.sym} 2490 400 0 0 {name=l20 sig_type=std_logic lab=tb2}
N 2560 270 2680 270 {}
N 2560 430 2680 430 {}
N 2680 -30 2680 130 {}
N 2680 130 2680 200 {}
N 2680 200 2680 270 {}
N 2680 270 2680 430 {}
N 2680 200 2740 200 {}
C {devices/lab_pin.sym} 2740 200 0 1 {name=l21 sig_type=std_logic lab=s2_[3..0]}
T {T3} 2990 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 3050 0 0 0 {name=MNL3_[1..0] L=0.5 W=0.42 nf=1 mult=1 body=VSS model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 3050 100 0 0 {name=MPL3_[1..0] L=0.5 W=2 nf=1 mult=1 body=VDD model=pfet_g5v0d10v5 spiceprefix=X}
N 3070 30 3070 50 {}
N 3070 50 3070 70 {}
N 2930 50 3070 50 {}
C {devices/lab_pin.sym} 2930 50 0 0 {name=l22 sig_type=std_logic lab=s2_2,s2_0}
N 3030 0 3000 0 {}
C {devices/lab_pin.sym} 3000 0 0 0 {name=l23 sig_type=std_logic lab=tb3}
N 3030 100 3000 100 {}
C {devices/lab_pin.sym} 3000 100 0 0 {name=l24 sig_type=std_logic lab=T3}
N 3070 -30 3190 -30 {}
N 3070 130 3190 130 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 3050 300 0 0 {name=MNH3_[1..0] L=0.5 W=0.42 nf=1 mult=1 body=VSS model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 3050 400 0 0 {name=MPH3_[1..0] L=0.5 W=2 nf=1 mult=1 body=VDD model=pfet_g5v0d10v5 spiceprefix=X}
N 3070 330 3070 350 {}
N 3070 350 3070 370 {}
N 2930 350 3070 350 {}
C {devices/lab_pin.sym} 2930 350 0 0 {name=l25 sig_type=std_logic lab=s2_3,s2_1}
N 3030 300 3000 300 {}
C {devices/lab_pin.sym} 3000 300 0 0 {name=l26 sig_type=std_logic lab=T3}
N 3030 400 3000 400 {}
C {devices/lab_pin.sym} 3000 400 0 0 {name=l27 sig_type=std_logic lab=tb3}
N 3070 270 3190 270 {}
N 3070 430 3190 430 {}
N 3190 -30 3190 130 {}
N 3190 130 3190 200 {}
N 3190 200 3190 270 {}
N 3190 270 3190 430 {}
N 3190 200 3250 200 {}
C {devices/lab_pin.sym} 3250 200 0 1 {name=l28 sig_type=std_logic lab=s3_[1..0]}
T {T4} 3450 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 3510 0 0 0 {name=MNL4_0 L=0.5 W=0.42 nf=1 mult=1 body=VSS model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 3510 100 0 0 {name=MPL4_0 L=0.5 W=2 nf=1 mult=1 body=VDD model=pfet_g5v0d10v5 spiceprefix=X}
N 3530 30 3530 50 {}
N 3530 50 3530 70 {}
N 3410 50 3530 50 {}
C {devices/lab_pin.sym} 3410 50 0 0 {name=l29 sig_type=std_logic lab=s3_0}
N 3490 0 3460 0 {}
C {devices/lab_pin.sym} 3460 0 0 0 {name=l30 sig_type=std_logic lab=tb4}
N 3490 100 3460 100 {}
C {devices/lab_pin.sym} 3460 100 0 0 {name=l31 sig_type=std_logic lab=T4}
N 3530 -30 3650 -30 {}
N 3530 130 3650 130 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 3510 300 0 0 {name=MNH4_0 L=0.5 W=0.42 nf=1 mult=1 body=VSS model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 3510 400 0 0 {name=MPH4_0 L=0.5 W=2 nf=1 mult=1 body=VDD model=pfet_g5v0d10v5 spiceprefix=X}
N 3530 330 3530 350 {}
N 3530 350 3530 370 {}
N 3410 350 3530 350 {}
C {devices/lab_pin.sym} 3410 350 0 0 {name=l32 sig_type=std_logic lab=s3_1}
N 3490 300 3460 300 {}
C {devices/lab_pin.sym} 3460 300 0 0 {name=l33 sig_type=std_logic lab=T4}
N 3490 400 3460 400 {}
C {devices/lab_pin.sym} 3460 400 0 0 {name=l34 sig_type=std_logic lab=tb4}
N 3530 270 3650 270 {}
N 3530 430 3650 430 {}
N 3650 -30 3650 130 {}
N 3650 130 3650 200 {}
N 3650 200 3650 270 {}
N 3650 270 3650 430 {}
N 3650 200 3750 200 {}
C {devices/opin.sym} 3750 200 0 0 {name=p5 lab=VREF}
T {bit inverters} 960 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1100 660 0 0 {name=MIP[4..0] L=0.5 W=2 nf=1 mult=1 body=VDD model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1100 760 0 0 {name=MIN[4..0] L=0.5 W=1 nf=1 mult=1 body=VSS model=nfet_g5v0d10v5 spiceprefix=X}
N 1120 630 1120 600 {}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 1120 690 1120 710 {}
N 1120 710 1120 730 {}
N 1120 710 1240 710 {}
C {devices/lab_pin.sym} 1240 710 0 1 {name=l36 sig_type=std_logic lab=tb[4..0]}
N 1120 790 1120 820 {}
C {devices/lab_pin.sym} 1120 820 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 1080 660 1060 660 {}
N 1060 660 1060 710 {}
N 1060 710 1060 760 {}
N 1060 760 1080 760 {}
N 1000 710 1060 710 {}
C {devices/lab_pin.sym} 1000 710 0 0 {name=l38 sig_type=std_logic lab=T[4..0]}
