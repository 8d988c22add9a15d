v {xschem version=3.4.5 file_version=1.2 * ${header}}
G {}
K {}
V {}
S {}
E {}
T {midvbe_amp: folded-cascode op-amp with its own bias cell} -40 -700 0 0 0.6 0.6 {}
T {bias cell, its start-up and power-down} -40 -620 0 0 0.35 0.35 {}
T {clamps of TAIL and NB, legs on pb} 1560 -620 0 0 0.35 0.35 {}
T {folded cascode} 3140 -620 0 0 0.35 0.35 {}
T {bleeders} 4460 -620 0 0 0.35 0.35 {}
C {devices/ipin.sym} 3940 -170 2 0 {name=p1 lab=INP}
C {devices/ipin.sym} 3420 -170 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 4280 -170 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 3740 -320 0 0 {name=p4 lab=TAIL}
C {devices/iopin.sym} -40 -520 2 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -40 380 2 0 {name=p6 lab=VSS}
C {devices/ipin.sym} -40 -120 0 0 {name=p7 lab=PD}
C {devices/ipin.sym} 600 -420 0 0 {name=p8 lab=PDB}
N -40 -520 4580 -520 {}
N -40 380 5250 380 {}
N -40 -120 40 -120 {}
N 40 -420 40 -120 {}
N 40 -120 40 250 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 250 0 0 {name=MSUOFF L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 40 250 80 250 {}
N 120 250 120 280 {}
N 120 280 120 380 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -420 0 0 {name=MPSU[7:0] L=20 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 40 -420 280 -420 {}
N 320 -450 320 -480 {}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l1 sig_type=std_logic lab=VDD,mpsu[6:0]}
N 320 -390 320 -360 {}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l2 sig_type=std_logic lab=mpsu[6:0],su}
N 320 -420 460 -420 {}
N 460 -420 460 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 250 0 0 {name=MNSU L=${n_l} W=${start_w} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l3 sig_type=std_logic lab=na}
N 320 250 320 280 {}
N 320 280 320 380 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 250 0 0 {name=MSU L=20 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 120 220 120 170 {}
N 120 170 320 170 {}
N 320 170 320 220 {}
N 320 170 620 170 {}
N 620 170 620 250 {}
N 620 250 660 250 {}
C {devices/lab_pin.sym} 120 170 0 0 {name=l4 sig_type=std_logic lab=su}
N 700 250 700 280 {}
N 700 280 700 380 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -420 0 0 {name=MPDB L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 600 -420 660 -420 {}
N 700 -420 700 -450 {}
N 700 -450 700 -520 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -420 0 1 {name=MPB L=${p_l} W=${p_w} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -420 0 0 {name=MPA L=${p_l} W=${p_w} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 1 {name=MNBB[${ratio_hi}:0] L=${n_l} W=${n_w} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 0 0 0 {name=MNA L=${n_l} W=${n_w} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 940 -420 940 -450 {}
N 940 -450 940 -520 {}
N 1140 -420 1140 -450 {}
N 1140 -450 1140 -520 {}
N 980 -420 1100 -420 {}
N 1040 -420 1040 -350 {}
N 1040 -350 940 -350 {}
N 980 0 1100 0 {}
N 1040 0 1040 -70 {}
N 1040 -70 1140 -70 {}
N 700 -390 700 -320 {}
N 700 -320 700 220 {}
N 700 -320 940 -320 {}
N 940 -390 940 -350 {}
N 940 -350 940 -320 {}
N 940 -320 940 -250 {}
N 940 -250 940 -30 {}
C {devices/lab_pin.sym} 940 -250 0 0 {name=l5 sig_type=std_logic lab=pb}
N 1140 -390 1140 -250 {}
N 1140 -250 1140 -110 {}
N 1140 -110 1140 -70 {}
N 1140 -70 1140 -30 {}
C {devices/lab_pin.sym} 1140 -250 0 1 {name=l6 sig_type=std_logic lab=na}
N 940 0 830 0 {}
C {devices/lab_pin.sym} 830 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 1140 0 1140 30 {}
N 1140 30 1140 380 {}
N 940 30 940 80 {}
C {devices/lab_pin.sym} 940 80 0 0 {name=l8 sig_type=std_logic lab=rr}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 940 200 0 0 {name=RB[${rb_hi}:0] L=${rb_l} model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 170 0 0 {name=l9 sig_type=std_logic lab=${rb_p}}
C {devices/lab_pin.sym} 940 230 0 0 {name=l10 sig_type=std_logic lab=${rb_m}}
N 920 200 880 200 {}
C {devices/lab_pin.sym} 880 200 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 1 {name=MPDNA L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1380 -30 1380 -110 {}
N 1380 -110 1140 -110 {}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=PD}
N 1380 0 1380 30 {}
N 1380 30 1380 380 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -420 0 0 {name=MRT L=${p_l} W=${tail_replica_w} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -420 0 0 {name=l13 sig_type=std_logic lab=pb}
N 1620 -420 1620 -450 {}
N 1620 -450 1620 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MFTR L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1620 -390 1620 -300 {}
N 1620 -300 1620 -170 {}
N 1620 -170 1620 -70 {}
N 1620 -70 1620 -30 {}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l14 sig_type=std_logic lab=gt}
N 1580 0 1560 0 {}
N 1560 0 1560 -70 {}
N 1560 -70 1620 -70 {}
N 1620 0 1730 0 {}
C {devices/lab_pin.sym} 1730 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 150 0 0 {name=MPR L=${clamp_l} W=${clamp_w} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 1620 30 1620 75 {}
N 1620 75 1620 120 {}
C {devices/lab_pin.sym} 1620 75 0 1 {name=l16 sig_type=std_logic lab=rt}
N 1620 150 1620 120 {}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l17 sig_type=std_logic lab=INP}
N 1620 180 1620 380 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 -170 0 0 {name=MFT L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1620 -170 1800 -170 {}
N 1840 -200 1840 -520 {}
N 1840 -140 1840 -110 {}
C {devices/lab_pin.sym} 1840 -110 0 1 {name=l18 sig_type=std_logic lab=TAIL}
N 1840 -170 1950 -170 {}
C {devices/lab_pin.sym} 1950 -170 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -420 0 0 {name=MR L=${p_l} W=${replica_leg_w} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -420 0 0 {name=l20 sig_type=std_logic lab=pb}
N 2120 -420 2120 -450 {}
N 2120 -450 2120 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 0 0 0 {name=MNXR L=0.5 W=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 2120 -390 2120 -300 {}
N 2120 -300 2120 -150 {}
N 2120 -150 2120 -70 {}
N 2120 -70 2120 -30 {}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l21 sig_type=std_logic lab=dr}
N 2080 0 2060 0 {}
N 2060 0 2060 -70 {}
N 2060 -70 2120 -70 {}
N 2120 0 2230 0 {}
C {devices/lab_pin.sym} 2230 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 250 0 0 {name=MNBR[${sink_hi}:0] L=${sink_l} W=${replica_w} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 2120 30 2120 80 {}
N 2120 80 2040 80 {}
N 2040 80 2040 250 {}
N 2040 250 2080 250 {}
C {devices/lab_pin.sym} 2040 80 0 0 {name=l23 sig_type=std_logic lab=rb}
N 2120 220 2120 190 {}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l24 sig_type=std_logic lab=${mnbr_d}}
N 2120 280 2120 310 {}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l25 sig_type=std_logic lab=${mnbr_s}}
N 2120 250 2270 250 {}
N 2270 250 2270 380 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2360 -420 0 0 {name=MX L=${p_l} W=${clamp_leg_w} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -420 0 0 {name=l26 sig_type=std_logic lab=pb}
N 2380 -420 2380 -450 {}
N 2380 -450 2380 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 0 0 0 {name=MNX L=0.5 W=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 2380 -390 2380 -300 {}
N 2380 -300 2380 -30 {}
C {devices/lab_pin.sym} 2380 -300 0 1 {name=l27 sig_type=std_logic lab=dx}
N 2120 -150 2320 -150 {}
N 2320 -150 2320 0 {}
N 2320 0 2340 0 {}
N 2380 0 2490 0 {}
C {devices/lab_pin.sym} 2490 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 -420 0 0 {name=MB L=${p_l} W=${sink_leg_w} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -420 0 0 {name=l29 sig_type=std_logic lab=pb}
N 2660 -420 2660 -450 {}
N 2660 -450 2660 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 250 0 0 {name=MNB[${sink_hi}:0] L=${sink_l} W=${diode_w} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 2660 -390 2660 -300 {}
N 2660 -300 2660 110 {}
N 2660 110 2600 110 {}
N 2600 110 2600 250 {}
N 2600 250 2620 250 {}
C {devices/lab_pin.sym} 2660 -300 0 1 {name=l30 sig_type=std_logic lab=nb}
N 2380 30 2380 110 {}
N 2380 110 2600 110 {}
N 2660 220 2660 190 {}
C {devices/lab_pin.sym} 2660 190 0 1 {name=l31 sig_type=std_logic lab=${mnb_d}}
N 2660 280 2660 310 {}
C {devices/lab_pin.sym} 2660 310 0 1 {name=l32 sig_type=std_logic lab=${mnb_s}}
N 2660 250 2810 250 {}
N 2810 250 2810 380 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -420 0 0 {name=MCN L=${p_l} W=${casc_leg_w} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -420 0 0 {name=l33 sig_type=std_logic lab=pb}
N 2920 -420 2920 -450 {}
N 2920 -450 2920 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 250 0 0 {name=MNC[${casc_diode_hi}:0] L=${casc_diode_l} W=${casc_diode_w} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 2920 -390 2920 -300 {}
N 2920 -300 2920 0 {}
N 2920 0 2920 110 {}
N 2920 110 2860 110 {}
N 2860 110 2860 250 {}
N 2860 250 2880 250 {}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l34 sig_type=std_logic lab=nc}
N 2920 220 2920 190 {}
C {devices/lab_pin.sym} 2920 190 0 1 {name=l35 sig_type=std_logic lab=${mnc_d}}
N 2920 280 2920 310 {}
C {devices/lab_pin.sym} 2920 310 0 1 {name=l36 sig_type=std_logic lab=${mnc_s}}
N 2920 250 3070 250 {}
N 3070 250 3070 380 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -420 0 0 {name=MP3[${top_hi}:0] L=${top_l} W=${top_w} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 3220 -450 3220 -480 {}
C {devices/lab_pin.sym} 3220 -480 0 1 {name=l37 sig_type=std_logic lab=${mp3_s}}
N 3220 -390 3220 -360 {}
C {devices/lab_pin.sym} 3220 -360 0 1 {name=l38 sig_type=std_logic lab=${mp3_d}}
N 3220 -420 3360 -420 {}
N 3360 -420 3360 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 0 0 0 {name=MC1 L=${casc_l} W=${casc_w} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 2920 0 3180 0 {}
N 3220 -30 3220 -170 {}
N 3220 -170 3150 -170 {}
N 3150 -170 3150 -420 {}
N 3150 -420 3180 -420 {}
C {devices/lab_pin.sym} 3220 -170 0 1 {name=l39 sig_type=std_logic lab=y1}
N 3220 0 3330 0 {}
C {devices/lab_pin.sym} 3330 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 250 0 0 {name=MN1[${sink_hi}:0] L=${sink_l} W=${sink_w} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 3220 220 3220 190 {}
C {devices/lab_pin.sym} 3220 190 0 1 {name=l41 sig_type=std_logic lab=${mn1_d}}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l42 sig_type=std_logic lab=nb}
N 3220 280 3220 310 {}
C {devices/lab_pin.sym} 3220 310 0 1 {name=l43 sig_type=std_logic lab=${mn1_s}}
N 3220 250 3370 250 {}
N 3370 250 3370 380 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3650 -420 0 0 {name=MT L=${p_l} W=${tail_w} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3630 -420 0 0 {name=l44 sig_type=std_logic lab=pb}
N 3670 -420 3670 -450 {}
N 3670 -450 3670 -520 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -170 0 0 {name=MP1[${pair_hi}:0] L=${pair_l} W=${pair_w} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3840 -170 0 1 {name=MP2[${pair_hi}:0] L=${pair_l} W=${pair_w} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 3420 -170 3480 -170 {}
N 3860 -170 3940 -170 {}
N 3520 -170 3520 -200 {}
N 3820 -170 3820 -200 {}
N 3520 -200 3520 -260 {}
N 3520 -260 3820 -260 {}
N 3820 -260 3820 -200 {}
N 3670 -390 3670 -320 {}
N 3670 -320 3670 -260 {}
N 3670 -320 3740 -320 {}
N 3520 -140 3520 100 {}
N 3520 100 3220 100 {}
N 3220 100 3220 30 {}
C {devices/lab_pin.sym} 3220 100 0 0 {name=l45 sig_type=std_logic lab=f1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4140 -420 0 1 {name=MP4[${top_hi}:0] L=${top_l} W=${top_w} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 4120 -450 4120 -480 {}
C {devices/lab_pin.sym} 4120 -480 0 0 {name=l46 sig_type=std_logic lab=${mp4_s}}
N 4120 -390 4120 -360 {}
C {devices/lab_pin.sym} 4120 -360 0 0 {name=l47 sig_type=std_logic lab=${mp4_d}}
C {devices/lab_pin.sym} 4160 -420 0 1 {name=l48 sig_type=std_logic lab=y1}
N 4120 -420 3980 -420 {}
N 3980 -420 3980 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4140 0 0 1 {name=MC2 L=${casc_l} W=${casc_w} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4160 0 0 1 {name=l49 sig_type=std_logic lab=nc}
N 4120 -30 4120 -170 {}
N 4120 -170 4280 -170 {}
N 3820 -140 3820 100 {}
N 3820 100 4120 100 {}
N 4120 100 4120 30 {}
C {devices/lab_pin.sym} 4120 100 0 1 {name=l50 sig_type=std_logic lab=f2}
N 4120 0 4010 0 {}
C {devices/lab_pin.sym} 4010 0 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4140 250 0 1 {name=MN2[${sink_hi}:0] L=${sink_l} W=${sink_w} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 4120 220 4120 190 {}
C {devices/lab_pin.sym} 4120 190 0 0 {name=l52 sig_type=std_logic lab=${mn2_d}}
C {devices/lab_pin.sym} 4160 250 0 1 {name=l53 sig_type=std_logic lab=nb}
N 4120 280 4120 310 {}
C {devices/lab_pin.sym} 4120 310 0 0 {name=l54 sig_type=std_logic lab=${mn2_s}}
N 4120 250 3970 250 {}
N 3970 250 3970 380 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4560 -420 0 0 {name=MPBL L=${p_l} W=${bleed_leg_w} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4540 -420 0 0 {name=l55 sig_type=std_logic lab=pb}
N 4580 -420 4580 -450 {}
N 4580 -450 4580 -520 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4560 250 0 0 {name=MNBL[${bleed_hi}:0] L=${bleed_l} W=${bleed_w} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 4580 -390 4580 -300 {}
N 4580 -300 4580 110 {}
N 4580 110 4520 110 {}
N 4520 110 4520 250 {}
N 4520 250 4540 250 {}
C {devices/lab_pin.sym} 4580 -300 0 1 {name=l56 sig_type=std_logic lab=bl}
N 4580 220 4580 190 {}
C {devices/lab_pin.sym} 4580 190 0 1 {name=l57 sig_type=std_logic lab=${mnbl_d}}
N 4580 280 4580 310 {}
C {devices/lab_pin.sym} 4580 310 0 1 {name=l58 sig_type=std_logic lab=${mnbl_s}}
N 4580 250 4730 250 {}
N 4730 250 4730 380 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4820 250 0 0 {name=MBL1[${bleed_hi}:0] L=${bleed_l} W=${bleed_w} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 4520 110 4760 110 {}
N 4760 110 4760 250 {}
N 4760 250 4800 250 {}
N 4840 220 4840 190 {}
C {devices/lab_pin.sym} 4840 190 0 1 {name=l59 sig_type=std_logic lab=${mbl1_d}}
N 4840 280 4840 310 {}
C {devices/lab_pin.sym} 4840 310 0 1 {name=l60 sig_type=std_logic lab=${mbl1_s}}
N 4840 250 4990 250 {}
N 4990 250 4990 380 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5080 250 0 0 {name=MBL2[${bleed_hi}:0] L=${bleed_l} W=${bleed_w} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 4760 110 5020 110 {}
N 5020 110 5020 250 {}
N 5020 250 5060 250 {}
N 5100 220 5100 190 {}
C {devices/lab_pin.sym} 5100 190 0 1 {name=l61 sig_type=std_logic lab=${mbl2_d}}
N 5100 280 5100 310 {}
C {devices/lab_pin.sym} 5100 310 0 1 {name=l62 sig_type=std_logic lab=${mbl2_s}}
N 5100 250 5250 250 {}
N 5250 250 5250 380 {}
