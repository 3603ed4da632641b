v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=P}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=B0}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=B1}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=B2}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=B3}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=B4}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=B5}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 2 0 {name=C0 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {1 units, 3.95 um squares for a 33 fF step} 40 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=P}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=plate0}
C {sky130_fd_pr/nfet_01v8.sym} -20 110 0 0 {name=M0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} -40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 80 0 1 {name=l3 lab=plate0}
C {lab_pin.sym} -40 110 0 0 {name=l4 lab=B0}
C {lab_pin.sym} 0 140 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 0 110 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 2 0 {name=C1 model=cap_mim_m3_1 W=3.95 L=3.95 MF=2 spiceprefix=X}
T {2 units, 3.95 um squares for a 33 fF step} 40 395 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 1 {name=l7 lab=P}
C {lab_pin.sym} 0 430 0 1 {name=l8 lab=plate1}
C {sky130_fd_pr/nfet_01v8.sym} -20 510 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} -40 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 480 0 1 {name=l9 lab=plate1}
C {lab_pin.sym} -40 510 0 0 {name=l10 lab=B1}
C {lab_pin.sym} 0 540 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 0 510 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 2 0 {name=C2 model=cap_mim_m3_1 W=3.95 L=3.95 MF=4 spiceprefix=X}
T {4 units, 3.95 um squares for a 33 fF step} 40 795 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 1 {name=l13 lab=P}
C {lab_pin.sym} 0 830 0 1 {name=l14 lab=plate2}
C {sky130_fd_pr/nfet_01v8.sym} -20 910 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} -40 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 880 0 1 {name=l15 lab=plate2}
C {lab_pin.sym} -40 910 0 0 {name=l16 lab=B2}
C {lab_pin.sym} 0 940 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 0 910 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 2 0 {name=C3 model=cap_mim_m3_1 W=3.95 L=3.95 MF=8 spiceprefix=X}
T {8 units, 3.95 um squares for a 33 fF step} 40 1195 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 1 {name=l19 lab=P}
C {lab_pin.sym} 0 1230 0 1 {name=l20 lab=plate3}
C {sky130_fd_pr/nfet_01v8.sym} -20 1310 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} -40 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1280 0 1 {name=l21 lab=plate3}
C {lab_pin.sym} -40 1310 0 0 {name=l22 lab=B3}
C {lab_pin.sym} 0 1340 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 0 1310 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 2 0 {name=C4 model=cap_mim_m3_1 W=3.95 L=3.95 MF=16 spiceprefix=X}
T {16 units, 3.95 um squares for a 33 fF step} 40 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1570 0 1 {name=l25 lab=P}
C {lab_pin.sym} 0 1630 0 1 {name=l26 lab=plate4}
C {sky130_fd_pr/nfet_01v8.sym} -20 1710 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} -40 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1680 0 1 {name=l27 lab=plate4}
C {lab_pin.sym} -40 1710 0 0 {name=l28 lab=B4}
C {lab_pin.sym} 0 1740 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 0 1710 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 2 0 {name=C5 model=cap_mim_m3_1 W=3.95 L=3.95 MF=32 spiceprefix=X}
T {32 units, 3.95 um squares for a 33 fF step} 40 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1970 0 1 {name=l31 lab=P}
C {lab_pin.sym} 0 2030 0 1 {name=l32 lab=plate5}
C {sky130_fd_pr/nfet_01v8.sym} -20 2110 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} -40 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2080 0 1 {name=l33 lab=plate5}
C {lab_pin.sym} -40 2110 0 0 {name=l34 lab=B5}
C {lab_pin.sym} 0 2140 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 0 2110 0 1 {name=l36 lab=VSS}
