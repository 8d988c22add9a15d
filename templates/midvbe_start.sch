v {xschem version=3.4.5 file_version=1.2 * ${header}}
G {}
K {}
V {}
S {}
E {}
T {midvbe_start: start-up and power-down} -60 -440 0 0 0.6 0.6 {}
T {kick pulls PGATE down until VR_PTAT rises} 340 -380 0 0 0.35 0.35 {}
T {the core's nodes to VSS in power-down} 1040 -380 0 0 0.35 0.35 {}
C {devices/iopin.sym} -60 -300 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 300 2 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -20 0 0 0 {name=p3 lab=PD}
C {devices/opin.sym} 180 0 0 0 {name=p4 lab=PDB}
C {devices/iopin.sym} 880 0 0 0 {name=p5 lab=PGATE}
C {devices/iopin.sym} 1560 90 0 0 {name=p6 lab=VRPTAT}
C {devices/iopin.sym} 1160 90 0 0 {name=p7 lab=VA}
C {devices/iopin.sym} 1360 90 0 0 {name=p8 lab=VB}
C {devices/iopin.sym} 1760 90 0 0 {name=p9 lab=VTOP}
C {devices/iopin.sym} 1960 90 0 0 {name=p10 lab=VREF}
N -60 -300 560 -300 {}
N -60 300 1920 300 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 -100 0 0 {name=MIP L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 100 0 0 {name=MIN L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 60 -100 40 -100 {}
N 40 -100 40 0 {}
N 40 0 40 100 {}
N 40 100 60 100 {}
N -20 0 40 0 {}
N 100 -70 100 0 {}
N 100 0 100 70 {}
N 100 0 180 0 {}
N 100 -100 100 -130 {}
N 100 100 100 130 {}
N 100 -130 100 -300 {}
N 100 130 100 300 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -150 0 0 {name=MPU[7:0] L=20 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l1 sig_type=std_logic lab=PD}
N 420 -180 420 -210 {}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l2 sig_type=std_logic lab=VDD,mpu[6:0]}
N 420 -120 420 -90 {}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l3 sig_type=std_logic lab=mpu[6:0],kick}
N 420 -150 560 -150 {}
N 560 -150 560 -300 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 150 0 0 {name=MDET L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l4 sig_type=std_logic lab=VRPTAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 150 0 0 {name=MKOFF L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 0 {name=l5 sig_type=std_logic lab=PD}
N 420 120 420 40 {}
N 420 40 620 40 {}
N 620 40 620 120 {}
C {devices/lab_pin.sym} 420 40 0 0 {name=l6 sig_type=std_logic lab=kick}
N 420 150 420 180 {}
N 420 180 420 300 {}
N 620 150 620 180 {}
N 620 180 620 300 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 150 0 0 {name=MKICK L=20 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 620 40 760 40 {}
N 760 40 760 150 {}
N 760 150 800 150 {}
N 840 120 840 0 {}
N 840 0 880 0 {}
N 840 150 840 180 {}
N 840 180 840 300 {}
N 1040 60 1860 60 {}
C {devices/lab_pin.sym} 1040 60 0 0 {name=l7 sig_type=std_logic lab=PD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 150 0 0 {name=MPDVA L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1060 60 1060 150 {}
N 1060 150 1080 150 {}
N 1120 120 1120 90 {}
N 1120 90 1160 90 {}
N 1120 150 1120 180 {}
N 1120 180 1120 300 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 150 0 0 {name=MPDVB L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1260 60 1260 150 {}
N 1260 150 1280 150 {}
N 1320 120 1320 90 {}
N 1320 90 1360 90 {}
N 1320 150 1320 180 {}
N 1320 180 1320 300 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 150 0 0 {name=MPDVRPTAT L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1460 60 1460 150 {}
N 1460 150 1480 150 {}
N 1520 120 1520 90 {}
N 1520 90 1560 90 {}
N 1520 150 1520 180 {}
N 1520 180 1520 300 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 150 0 0 {name=MPDVTOP L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1660 60 1660 150 {}
N 1660 150 1680 150 {}
N 1720 120 1720 90 {}
N 1720 90 1760 90 {}
N 1720 150 1720 180 {}
N 1720 180 1720 300 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 150 0 0 {name=MPDVREF L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1860 60 1860 150 {}
N 1860 150 1880 150 {}
N 1920 120 1920 90 {}
N 1920 90 1960 90 {}
N 1920 150 1920 180 {}
N 1920 180 1920 300 {}
