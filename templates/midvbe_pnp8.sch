v {xschem version=3.4.5 file_version=1.2 * ${header}}
G {}
K {}
V {}
S {}
E {}
T {midvbe_pnp8: the PTAT core's emitters} -60 -360 0 0 0.6 0.6 {}
T {Units of pnp_05v5_W3p40L3p40 on a ${grid} grid. Q1 (${m1} units) is the ${q1_block} block at the centre of a ${core} common-centroid core,} -60 -290 0 0 0.3 0.3 {}
T {the ${n_q2} Q2 units fill the rest of it, Q3 and Q4 sit beside the core, and ${n_qd} dummies QD fill the grid and ring it.} -60 -260 0 0 0.3 0.3 {}
T {Each unit is its own instance: the emitter ratio is a count of units, never an m= factor.} -60 -230 0 0 0.3 0.3 {}
C {devices/iopin.sym} 20 -110 3 0 {name=p1 lab=E1}
C {devices/iopin.sym} 220 -110 3 0 {name=p2 lab=E2}
C {devices/iopin.sym} 420 -110 3 0 {name=p3 lab=E3}
C {devices/iopin.sym} 620 -110 3 0 {name=p4 lab=E4}
C {devices/iopin.sym} -80 100 2 0 {name=p5 lab=VSS}
T {Q1} -40 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1[${q1_hi}:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 20 -30 20 -110 {}
N -20 0 -20 100 {}
N 20 30 20 100 {}
T {Q2} 160 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 0 0 0 {name=Q2[${q2_hi}:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 220 -30 220 -110 {}
N 180 0 180 100 {}
N 220 30 220 100 {}
T {Q3} 360 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 0 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 420 -30 420 -110 {}
N 380 0 380 100 {}
N 420 30 420 100 {}
T {Q4} 560 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pnp_05v5.sym} 600 0 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 620 -30 620 -110 {}
N 580 0 580 100 {}
N 620 30 620 100 {}
T {QD} 760 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pnp_05v5.sym} 800 0 0 0 {name=QD[${qd_hi}:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 820 -30 820 -80 {}
N 820 -80 960 -80 {}
N 960 -80 960 100 {}
N 780 0 780 100 {}
N 820 30 820 100 {}
N -80 100 960 100 {}
