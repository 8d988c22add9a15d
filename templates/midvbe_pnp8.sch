v {xschem version=3.4.5 file_version=1.2 * ${header}}
G {}
K {}
V {}
S {}
E {}
T {midvbe_pnp8: the PTAT core's emitters, a ${grid} grid of pnp_05v5_W3p40L3p40. Q1 (${m1} units) is the ${q1_block} block at the centre of a ${core} common-centroid core,} -40 -300 0 0 0.25 0.25 {}
T {the ${n_q2} Q2 units fill the rest of it; Q3 and Q4 (1 unit each) sit beside the core, and ${n_qd} dummies QD (every terminal on VSS) fill the grid and ring it.} -40 -280 0 0 0.25 0.25 {}
T {Bases and collectors on VSS. Each unit is its own instance: the emitter ratio is a count of units, never an m= factor.} -40 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1[${q1_hi}:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {Q1} 30 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 0 0 0 {name=Q2[${q2_hi}:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l4 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {Q2} 230 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 0 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=E3}
C {devices/lab_pin.sym} 420 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {Q3} 430 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 600 0 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l10 sig_type=std_logic lab=E4}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {Q4} 630 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 800 0 0 0 {name=QD[${qd_hi}:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {QD} 830 -60 0 0 0.3 0.3 {}
C {devices/iopin.sym} 1100 -200 0 0 {name=p1 lab=E1}
C {devices/iopin.sym} 1100 -180 0 0 {name=p2 lab=E2}
C {devices/iopin.sym} 1100 -160 0 0 {name=p3 lab=E3}
C {devices/iopin.sym} 1100 -140 0 0 {name=p4 lab=E4}
C {devices/iopin.sym} 1100 -120 0 0 {name=p5 lab=VSS}
