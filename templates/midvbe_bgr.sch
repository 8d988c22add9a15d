v {xschem version=3.4.5 file_version=1.2 * ${header}}
G {}
K {}
V {}
S {}
E {}
T {midvbe_bgr: trimmed bandgap reference with its PTAT current branch} -800 -600 0 0 0.6 0.6 {}
T {M1 and M2 of the mirror feed Q1 (va) and R1 with Q2 (vb). The op-amp holds va at vb through pgate.} -800 -530 0 0 0.3 0.3 {}
T {M3 drives R2 and Q3 (VR_PTAT), M4 drives R2' and Q4, and the tap selection takes VREF from R2'.} -800 -500 0 0 0.3 0.3 {}
T {The start-up pulls pgate down until VR_PTAT rises. PD high powers the block down.} -800 -470 0 0 0.3 0.3 {}
C {devices/iopin.sym} -800 -380 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -800 340 2 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -800 90 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} 640 120 2 0 {name=p4 lab=T[0..4]}
C {devices/opin.sym} 640 -20 0 0 {name=p5 lab=VREF}
C {devices/opin.sym} 640 -120 0 0 {name=p6 lab=VR_PTAT}
N -800 -380 -180 -380 {}
N -800 340 400 340 {}
C {midvbe_pnp8.sym} -80 200 0 0 {name=xpnp}
C {midvbe_rarray.sym} 0 0 0 0 {name=xres}
C {midvbe_mirror.sym} -80 -260 0 0 {name=xmir}
C {midvbe_amp.sym} -460 -100 0 1 {name=xamp}
C {midvbe_start.sym} -560 150 0 0 {name=xstart}
C {midvbe_trimsel.sym} 380 0 0 0 {name=xtrim}
N -180 -320 -180 -380 {}
N -260 -260 -300 -260 {}
C {devices/lab_pin.sym} -300 -260 0 0 {name=l1 sig_type=std_logic lab=pdb}
N -600 -120 -640 -120 {}
N -640 -120 -640 -280 {}
N -640 -280 -260 -280 {}
C {devices/lab_wire.sym} -420 -280 0 0 {name=l2 sig_type=std_logic lab=pgate}
N -180 -200 -180 -120 {}
N -180 -120 -180 130 {}
N -180 130 -180 140 {}
C {devices/lab_wire.sym} -180 60 0 0 {name=l3 sig_type=std_logic lab=va}
N -320 -120 -180 -120 {}
N -60 -200 -60 -100 {}
N -60 -100 -60 -60 {}
N -320 -100 -60 -100 {}
C {devices/lab_wire.sym} -250 -100 0 0 {name=l4 sig_type=std_logic lab=vb}
N -20 -200 -20 -120 {}
N -20 -120 -20 -60 {}
N -20 -120 640 -120 {}
N 20 -200 20 -60 {}
C {devices/lab_wire.sym} 20 -80 0 0 {name=l5 sig_type=std_logic lab=vtop}
N -60 60 -60 140 {}
C {devices/lab_wire.sym} -60 100 0 0 {name=l6 sig_type=std_logic lab=e2}
N -20 60 -20 140 {}
C {devices/lab_wire.sym} -20 100 0 0 {name=l7 sig_type=std_logic lab=e3}
N 20 60 20 140 {}
C {devices/lab_wire.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=e4}
N 60 60 60 100 {}
N 60 100 120 100 {}
N 120 100 120 340 {}
N -180 260 -180 340 {}
N 140 -20 240 -20 {bus=true}
C {devices/lab_wire.sym} 210 -20 0 0 {name=l9 sig_type=std_logic lab=tap[0..31]}
N 360 -60 360 -90 {}
C {devices/lab_pin.sym} 360 -90 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 520 -20 640 -20 {}
N 360 60 360 120 {bus=true}
N 360 120 640 120 {bus=true}
N 400 60 400 340 {}
N -400 -160 -400 -190 {}
C {devices/lab_pin.sym} -400 -190 0 0 {name=l11 sig_type=std_logic lab=VDD}
N -400 -40 -400 -10 {}
C {devices/lab_pin.sym} -400 -10 0 1 {name=l12 sig_type=std_logic lab=PD}
N -440 -40 -440 20 {}
C {devices/lab_pin.sym} -440 20 0 1 {name=l13 sig_type=std_logic lab=pdb}
N -480 -40 -480 -10 {}
C {devices/lab_pin.sym} -480 -10 0 0 {name=l14 sig_type=std_logic lab=tail}
N -520 -40 -520 20 {}
C {devices/lab_pin.sym} -520 20 0 0 {name=l15 sig_type=std_logic lab=VSS}
N -560 50 -560 30 {}
C {devices/lab_pin.sym} -560 30 0 0 {name=l16 sig_type=std_logic lab=VDD}
N -800 90 -700 90 {}
N -560 250 -560 340 {}
N -420 90 -370 90 {}
C {devices/lab_pin.sym} -370 90 0 1 {name=l17 sig_type=std_logic lab=pgate}
N -420 110 -370 110 {}
C {devices/lab_pin.sym} -370 110 0 1 {name=l18 sig_type=std_logic lab=pdb}
N -420 130 -180 130 {}
N -420 150 -370 150 {}
C {devices/lab_pin.sym} -370 150 0 1 {name=l19 sig_type=std_logic lab=vb}
N -420 170 -370 170 {}
C {devices/lab_pin.sym} -370 170 0 1 {name=l20 sig_type=std_logic lab=VR_PTAT}
N -420 190 -370 190 {}
C {devices/lab_pin.sym} -370 190 0 1 {name=l21 sig_type=std_logic lab=vtop}
N -420 210 -370 210 {}
C {devices/lab_pin.sym} -370 210 0 1 {name=l22 sig_type=std_logic lab=VREF}
