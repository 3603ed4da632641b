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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 2 0 {name=C0_0 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 40 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=P}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=plate0_0}
C {sky130_fd_pr/nfet_01v8.sym} -20 110 0 0 {name=M0_0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} -40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 80 0 1 {name=l3 lab=plate0_0}
C {lab_pin.sym} -40 110 0 0 {name=l4 lab=B0}
C {lab_pin.sym} 0 140 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 0 110 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 2 0 {name=C1_0 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 40 395 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 1 {name=l7 lab=P}
C {lab_pin.sym} 0 430 0 1 {name=l8 lab=plate1_0}
C {sky130_fd_pr/nfet_01v8.sym} -20 510 0 0 {name=M1_0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} -40 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 480 0 1 {name=l9 lab=plate1_0}
C {lab_pin.sym} -40 510 0 0 {name=l10 lab=B1}
C {lab_pin.sym} 0 540 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 0 510 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 2 0 {name=C1_1 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 340 395 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 370 0 1 {name=l13 lab=P}
C {lab_pin.sym} 300 430 0 1 {name=l14 lab=plate1_1}
C {sky130_fd_pr/nfet_01v8.sym} 280 510 0 0 {name=M1_1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 260 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 480 0 1 {name=l15 lab=plate1_1}
C {lab_pin.sym} 260 510 0 0 {name=l16 lab=B1}
C {lab_pin.sym} 300 540 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 300 510 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 2 0 {name=C2_0 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 40 795 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 1 {name=l19 lab=P}
C {lab_pin.sym} 0 830 0 1 {name=l20 lab=plate2_0}
C {sky130_fd_pr/nfet_01v8.sym} -20 910 0 0 {name=M2_0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} -40 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 880 0 1 {name=l21 lab=plate2_0}
C {lab_pin.sym} -40 910 0 0 {name=l22 lab=B2}
C {lab_pin.sym} 0 940 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 0 910 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 2 0 {name=C2_1 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 340 795 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 770 0 1 {name=l25 lab=P}
C {lab_pin.sym} 300 830 0 1 {name=l26 lab=plate2_1}
C {sky130_fd_pr/nfet_01v8.sym} 280 910 0 0 {name=M2_1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 260 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 880 0 1 {name=l27 lab=plate2_1}
C {lab_pin.sym} 260 910 0 0 {name=l28 lab=B2}
C {lab_pin.sym} 300 940 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 300 910 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 2 0 {name=C2_2 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 640 795 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 770 0 1 {name=l31 lab=P}
C {lab_pin.sym} 600 830 0 1 {name=l32 lab=plate2_2}
C {sky130_fd_pr/nfet_01v8.sym} 580 910 0 0 {name=M2_2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 560 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 880 0 1 {name=l33 lab=plate2_2}
C {lab_pin.sym} 560 910 0 0 {name=l34 lab=B2}
C {lab_pin.sym} 600 940 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 600 910 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 2 0 {name=C2_3 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 940 795 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 770 0 1 {name=l37 lab=P}
C {lab_pin.sym} 900 830 0 1 {name=l38 lab=plate2_3}
C {sky130_fd_pr/nfet_01v8.sym} 880 910 0 0 {name=M2_3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 860 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 880 0 1 {name=l39 lab=plate2_3}
C {lab_pin.sym} 860 910 0 0 {name=l40 lab=B2}
C {lab_pin.sym} 900 940 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 900 910 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 2 0 {name=C3_0 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 40 1195 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 1 {name=l43 lab=P}
C {lab_pin.sym} 0 1230 0 1 {name=l44 lab=plate3_0}
C {sky130_fd_pr/nfet_01v8.sym} -20 1310 0 0 {name=M3_0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} -40 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1280 0 1 {name=l45 lab=plate3_0}
C {lab_pin.sym} -40 1310 0 0 {name=l46 lab=B3}
C {lab_pin.sym} 0 1340 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 0 1310 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 2 0 {name=C3_1 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 340 1195 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1170 0 1 {name=l49 lab=P}
C {lab_pin.sym} 300 1230 0 1 {name=l50 lab=plate3_1}
C {sky130_fd_pr/nfet_01v8.sym} 280 1310 0 0 {name=M3_1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 260 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1280 0 1 {name=l51 lab=plate3_1}
C {lab_pin.sym} 260 1310 0 0 {name=l52 lab=B3}
C {lab_pin.sym} 300 1340 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 300 1310 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 2 0 {name=C3_2 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 640 1195 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1170 0 1 {name=l55 lab=P}
C {lab_pin.sym} 600 1230 0 1 {name=l56 lab=plate3_2}
C {sky130_fd_pr/nfet_01v8.sym} 580 1310 0 0 {name=M3_2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 560 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1280 0 1 {name=l57 lab=plate3_2}
C {lab_pin.sym} 560 1310 0 0 {name=l58 lab=B3}
C {lab_pin.sym} 600 1340 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 600 1310 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 2 0 {name=C3_3 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 940 1195 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1170 0 1 {name=l61 lab=P}
C {lab_pin.sym} 900 1230 0 1 {name=l62 lab=plate3_3}
C {sky130_fd_pr/nfet_01v8.sym} 880 1310 0 0 {name=M3_3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 860 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1280 0 1 {name=l63 lab=plate3_3}
C {lab_pin.sym} 860 1310 0 0 {name=l64 lab=B3}
C {lab_pin.sym} 900 1340 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 900 1310 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 2 0 {name=C3_4 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 1240 1195 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1170 0 1 {name=l67 lab=P}
C {lab_pin.sym} 1200 1230 0 1 {name=l68 lab=plate3_4}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1310 0 0 {name=M3_4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 1160 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1280 0 1 {name=l69 lab=plate3_4}
C {lab_pin.sym} 1160 1310 0 0 {name=l70 lab=B3}
C {lab_pin.sym} 1200 1340 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1200 1310 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 2 0 {name=C3_5 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 1540 1195 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1170 0 1 {name=l73 lab=P}
C {lab_pin.sym} 1500 1230 0 1 {name=l74 lab=plate3_5}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1310 0 0 {name=M3_5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 1460 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1280 0 1 {name=l75 lab=plate3_5}
C {lab_pin.sym} 1460 1310 0 0 {name=l76 lab=B3}
C {lab_pin.sym} 1500 1340 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1500 1310 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 2 0 {name=C3_6 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 1840 1195 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1170 0 1 {name=l79 lab=P}
C {lab_pin.sym} 1800 1230 0 1 {name=l80 lab=plate3_6}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1310 0 0 {name=M3_6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 1760 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1280 0 1 {name=l81 lab=plate3_6}
C {lab_pin.sym} 1760 1310 0 0 {name=l82 lab=B3}
C {lab_pin.sym} 1800 1340 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1800 1310 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1200 2 0 {name=C3_7 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 2140 1195 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1170 0 1 {name=l85 lab=P}
C {lab_pin.sym} 2100 1230 0 1 {name=l86 lab=plate3_7}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1310 0 0 {name=M3_7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 2060 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1280 0 1 {name=l87 lab=plate3_7}
C {lab_pin.sym} 2060 1310 0 0 {name=l88 lab=B3}
C {lab_pin.sym} 2100 1340 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2100 1310 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 2 0 {name=C4_0 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 40 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1570 0 1 {name=l91 lab=P}
C {lab_pin.sym} 0 1630 0 1 {name=l92 lab=plate4_0}
C {sky130_fd_pr/nfet_01v8.sym} -20 1710 0 0 {name=M4_0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} -40 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1680 0 1 {name=l93 lab=plate4_0}
C {lab_pin.sym} -40 1710 0 0 {name=l94 lab=B4}
C {lab_pin.sym} 0 1740 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 0 1710 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 2 0 {name=C4_1 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 340 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1570 0 1 {name=l97 lab=P}
C {lab_pin.sym} 300 1630 0 1 {name=l98 lab=plate4_1}
C {sky130_fd_pr/nfet_01v8.sym} 280 1710 0 0 {name=M4_1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 260 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1680 0 1 {name=l99 lab=plate4_1}
C {lab_pin.sym} 260 1710 0 0 {name=l100 lab=B4}
C {lab_pin.sym} 300 1740 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 300 1710 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 2 0 {name=C4_2 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 640 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1570 0 1 {name=l103 lab=P}
C {lab_pin.sym} 600 1630 0 1 {name=l104 lab=plate4_2}
C {sky130_fd_pr/nfet_01v8.sym} 580 1710 0 0 {name=M4_2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 560 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1680 0 1 {name=l105 lab=plate4_2}
C {lab_pin.sym} 560 1710 0 0 {name=l106 lab=B4}
C {lab_pin.sym} 600 1740 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 600 1710 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1600 2 0 {name=C4_3 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 940 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1570 0 1 {name=l109 lab=P}
C {lab_pin.sym} 900 1630 0 1 {name=l110 lab=plate4_3}
C {sky130_fd_pr/nfet_01v8.sym} 880 1710 0 0 {name=M4_3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 860 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1680 0 1 {name=l111 lab=plate4_3}
C {lab_pin.sym} 860 1710 0 0 {name=l112 lab=B4}
C {lab_pin.sym} 900 1740 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 900 1710 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 2 0 {name=C4_4 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 1240 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1570 0 1 {name=l115 lab=P}
C {lab_pin.sym} 1200 1630 0 1 {name=l116 lab=plate4_4}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1710 0 0 {name=M4_4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 1160 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1680 0 1 {name=l117 lab=plate4_4}
C {lab_pin.sym} 1160 1710 0 0 {name=l118 lab=B4}
C {lab_pin.sym} 1200 1740 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1200 1710 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 2 0 {name=C4_5 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 1540 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1570 0 1 {name=l121 lab=P}
C {lab_pin.sym} 1500 1630 0 1 {name=l122 lab=plate4_5}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1710 0 0 {name=M4_5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 1460 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1680 0 1 {name=l123 lab=plate4_5}
C {lab_pin.sym} 1460 1710 0 0 {name=l124 lab=B4}
C {lab_pin.sym} 1500 1740 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1500 1710 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1600 2 0 {name=C4_6 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 1840 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1570 0 1 {name=l127 lab=P}
C {lab_pin.sym} 1800 1630 0 1 {name=l128 lab=plate4_6}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1710 0 0 {name=M4_6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 1760 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1680 0 1 {name=l129 lab=plate4_6}
C {lab_pin.sym} 1760 1710 0 0 {name=l130 lab=B4}
C {lab_pin.sym} 1800 1740 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1800 1710 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1600 2 0 {name=C4_7 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 2140 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1570 0 1 {name=l133 lab=P}
C {lab_pin.sym} 2100 1630 0 1 {name=l134 lab=plate4_7}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1710 0 0 {name=M4_7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 2060 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1680 0 1 {name=l135 lab=plate4_7}
C {lab_pin.sym} 2060 1710 0 0 {name=l136 lab=B4}
C {lab_pin.sym} 2100 1740 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 2100 1710 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1600 2 0 {name=C4_8 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 2440 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 1570 0 1 {name=l139 lab=P}
C {lab_pin.sym} 2400 1630 0 1 {name=l140 lab=plate4_8}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1710 0 0 {name=M4_8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 2360 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 1680 0 1 {name=l141 lab=plate4_8}
C {lab_pin.sym} 2360 1710 0 0 {name=l142 lab=B4}
C {lab_pin.sym} 2400 1740 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2400 1710 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1600 2 0 {name=C4_9 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 2740 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 1570 0 1 {name=l145 lab=P}
C {lab_pin.sym} 2700 1630 0 1 {name=l146 lab=plate4_9}
C {sky130_fd_pr/nfet_01v8.sym} 2680 1710 0 0 {name=M4_9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 2660 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 1680 0 1 {name=l147 lab=plate4_9}
C {lab_pin.sym} 2660 1710 0 0 {name=l148 lab=B4}
C {lab_pin.sym} 2700 1740 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 2700 1710 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1600 2 0 {name=C4_10 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 3040 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 1570 0 1 {name=l151 lab=P}
C {lab_pin.sym} 3000 1630 0 1 {name=l152 lab=plate4_10}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1710 0 0 {name=M4_10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 2960 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 1680 0 1 {name=l153 lab=plate4_10}
C {lab_pin.sym} 2960 1710 0 0 {name=l154 lab=B4}
C {lab_pin.sym} 3000 1740 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 3000 1710 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 1600 2 0 {name=C4_11 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 3340 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 3300 1570 0 1 {name=l157 lab=P}
C {lab_pin.sym} 3300 1630 0 1 {name=l158 lab=plate4_11}
C {sky130_fd_pr/nfet_01v8.sym} 3280 1710 0 0 {name=M4_11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 3260 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 3300 1680 0 1 {name=l159 lab=plate4_11}
C {lab_pin.sym} 3260 1710 0 0 {name=l160 lab=B4}
C {lab_pin.sym} 3300 1740 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 3300 1710 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1600 2 0 {name=C4_12 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 3640 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 1570 0 1 {name=l163 lab=P}
C {lab_pin.sym} 3600 1630 0 1 {name=l164 lab=plate4_12}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1710 0 0 {name=M4_12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 3560 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 1680 0 1 {name=l165 lab=plate4_12}
C {lab_pin.sym} 3560 1710 0 0 {name=l166 lab=B4}
C {lab_pin.sym} 3600 1740 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 3600 1710 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 1600 2 0 {name=C4_13 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 3940 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 3900 1570 0 1 {name=l169 lab=P}
C {lab_pin.sym} 3900 1630 0 1 {name=l170 lab=plate4_13}
C {sky130_fd_pr/nfet_01v8.sym} 3880 1710 0 0 {name=M4_13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 3860 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 3900 1680 0 1 {name=l171 lab=plate4_13}
C {lab_pin.sym} 3860 1710 0 0 {name=l172 lab=B4}
C {lab_pin.sym} 3900 1740 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 3900 1710 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 1600 2 0 {name=C4_14 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 4240 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 1570 0 1 {name=l175 lab=P}
C {lab_pin.sym} 4200 1630 0 1 {name=l176 lab=plate4_14}
C {sky130_fd_pr/nfet_01v8.sym} 4180 1710 0 0 {name=M4_14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 4160 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 1680 0 1 {name=l177 lab=plate4_14}
C {lab_pin.sym} 4160 1710 0 0 {name=l178 lab=B4}
C {lab_pin.sym} 4200 1740 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 4200 1710 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 1600 2 0 {name=C4_15 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 4540 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 4500 1570 0 1 {name=l181 lab=P}
C {lab_pin.sym} 4500 1630 0 1 {name=l182 lab=plate4_15}
C {sky130_fd_pr/nfet_01v8.sym} 4480 1710 0 0 {name=M4_15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 4460 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 4500 1680 0 1 {name=l183 lab=plate4_15}
C {lab_pin.sym} 4460 1710 0 0 {name=l184 lab=B4}
C {lab_pin.sym} 4500 1740 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 4500 1710 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 2 0 {name=C5_0 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 40 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1970 0 1 {name=l187 lab=P}
C {lab_pin.sym} 0 2030 0 1 {name=l188 lab=plate5_0}
C {sky130_fd_pr/nfet_01v8.sym} -20 2110 0 0 {name=M5_0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} -40 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2080 0 1 {name=l189 lab=plate5_0}
C {lab_pin.sym} -40 2110 0 0 {name=l190 lab=B5}
C {lab_pin.sym} 0 2140 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 0 2110 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2000 2 0 {name=C5_1 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 340 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1970 0 1 {name=l193 lab=P}
C {lab_pin.sym} 300 2030 0 1 {name=l194 lab=plate5_1}
C {sky130_fd_pr/nfet_01v8.sym} 280 2110 0 0 {name=M5_1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 260 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2080 0 1 {name=l195 lab=plate5_1}
C {lab_pin.sym} 260 2110 0 0 {name=l196 lab=B5}
C {lab_pin.sym} 300 2140 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 300 2110 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2000 2 0 {name=C5_2 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 640 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1970 0 1 {name=l199 lab=P}
C {lab_pin.sym} 600 2030 0 1 {name=l200 lab=plate5_2}
C {sky130_fd_pr/nfet_01v8.sym} 580 2110 0 0 {name=M5_2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 560 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2080 0 1 {name=l201 lab=plate5_2}
C {lab_pin.sym} 560 2110 0 0 {name=l202 lab=B5}
C {lab_pin.sym} 600 2140 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 600 2110 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2000 2 0 {name=C5_3 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 940 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1970 0 1 {name=l205 lab=P}
C {lab_pin.sym} 900 2030 0 1 {name=l206 lab=plate5_3}
C {sky130_fd_pr/nfet_01v8.sym} 880 2110 0 0 {name=M5_3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 860 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2080 0 1 {name=l207 lab=plate5_3}
C {lab_pin.sym} 860 2110 0 0 {name=l208 lab=B5}
C {lab_pin.sym} 900 2140 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 900 2110 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2000 2 0 {name=C5_4 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 1240 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1970 0 1 {name=l211 lab=P}
C {lab_pin.sym} 1200 2030 0 1 {name=l212 lab=plate5_4}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2110 0 0 {name=M5_4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 1160 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2080 0 1 {name=l213 lab=plate5_4}
C {lab_pin.sym} 1160 2110 0 0 {name=l214 lab=B5}
C {lab_pin.sym} 1200 2140 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1200 2110 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2000 2 0 {name=C5_5 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 1540 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1970 0 1 {name=l217 lab=P}
C {lab_pin.sym} 1500 2030 0 1 {name=l218 lab=plate5_5}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2110 0 0 {name=M5_5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 1460 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 2080 0 1 {name=l219 lab=plate5_5}
C {lab_pin.sym} 1460 2110 0 0 {name=l220 lab=B5}
C {lab_pin.sym} 1500 2140 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 1500 2110 0 1 {name=l222 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2000 2 0 {name=C5_6 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 1840 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1970 0 1 {name=l223 lab=P}
C {lab_pin.sym} 1800 2030 0 1 {name=l224 lab=plate5_6}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2110 0 0 {name=M5_6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 1760 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 2080 0 1 {name=l225 lab=plate5_6}
C {lab_pin.sym} 1760 2110 0 0 {name=l226 lab=B5}
C {lab_pin.sym} 1800 2140 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1800 2110 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2000 2 0 {name=C5_7 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 2140 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1970 0 1 {name=l229 lab=P}
C {lab_pin.sym} 2100 2030 0 1 {name=l230 lab=plate5_7}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2110 0 0 {name=M5_7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 2060 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 2080 0 1 {name=l231 lab=plate5_7}
C {lab_pin.sym} 2060 2110 0 0 {name=l232 lab=B5}
C {lab_pin.sym} 2100 2140 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 2100 2110 0 1 {name=l234 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2000 2 0 {name=C5_8 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 2440 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 1970 0 1 {name=l235 lab=P}
C {lab_pin.sym} 2400 2030 0 1 {name=l236 lab=plate5_8}
C {sky130_fd_pr/nfet_01v8.sym} 2380 2110 0 0 {name=M5_8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 2360 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 2080 0 1 {name=l237 lab=plate5_8}
C {lab_pin.sym} 2360 2110 0 0 {name=l238 lab=B5}
C {lab_pin.sym} 2400 2140 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 2400 2110 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2000 2 0 {name=C5_9 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 2740 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 1970 0 1 {name=l241 lab=P}
C {lab_pin.sym} 2700 2030 0 1 {name=l242 lab=plate5_9}
C {sky130_fd_pr/nfet_01v8.sym} 2680 2110 0 0 {name=M5_9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 2660 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 2080 0 1 {name=l243 lab=plate5_9}
C {lab_pin.sym} 2660 2110 0 0 {name=l244 lab=B5}
C {lab_pin.sym} 2700 2140 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 2700 2110 0 1 {name=l246 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 2000 2 0 {name=C5_10 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 3040 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 1970 0 1 {name=l247 lab=P}
C {lab_pin.sym} 3000 2030 0 1 {name=l248 lab=plate5_10}
C {sky130_fd_pr/nfet_01v8.sym} 2980 2110 0 0 {name=M5_10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 2960 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 2080 0 1 {name=l249 lab=plate5_10}
C {lab_pin.sym} 2960 2110 0 0 {name=l250 lab=B5}
C {lab_pin.sym} 3000 2140 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 3000 2110 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 2000 2 0 {name=C5_11 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 3340 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 3300 1970 0 1 {name=l253 lab=P}
C {lab_pin.sym} 3300 2030 0 1 {name=l254 lab=plate5_11}
C {sky130_fd_pr/nfet_01v8.sym} 3280 2110 0 0 {name=M5_11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 3260 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 3300 2080 0 1 {name=l255 lab=plate5_11}
C {lab_pin.sym} 3260 2110 0 0 {name=l256 lab=B5}
C {lab_pin.sym} 3300 2140 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 3300 2110 0 1 {name=l258 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 2000 2 0 {name=C5_12 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 3640 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 1970 0 1 {name=l259 lab=P}
C {lab_pin.sym} 3600 2030 0 1 {name=l260 lab=plate5_12}
C {sky130_fd_pr/nfet_01v8.sym} 3580 2110 0 0 {name=M5_12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 3560 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 2080 0 1 {name=l261 lab=plate5_12}
C {lab_pin.sym} 3560 2110 0 0 {name=l262 lab=B5}
C {lab_pin.sym} 3600 2140 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 3600 2110 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 2000 2 0 {name=C5_13 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 3940 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 3900 1970 0 1 {name=l265 lab=P}
C {lab_pin.sym} 3900 2030 0 1 {name=l266 lab=plate5_13}
C {sky130_fd_pr/nfet_01v8.sym} 3880 2110 0 0 {name=M5_13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 3860 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 3900 2080 0 1 {name=l267 lab=plate5_13}
C {lab_pin.sym} 3860 2110 0 0 {name=l268 lab=B5}
C {lab_pin.sym} 3900 2140 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 3900 2110 0 1 {name=l270 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 2000 2 0 {name=C5_14 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 4240 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 1970 0 1 {name=l271 lab=P}
C {lab_pin.sym} 4200 2030 0 1 {name=l272 lab=plate5_14}
C {sky130_fd_pr/nfet_01v8.sym} 4180 2110 0 0 {name=M5_14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 4160 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 2080 0 1 {name=l273 lab=plate5_14}
C {lab_pin.sym} 4160 2110 0 0 {name=l274 lab=B5}
C {lab_pin.sym} 4200 2140 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 4200 2110 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 2000 2 0 {name=C5_15 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 4540 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 4500 1970 0 1 {name=l277 lab=P}
C {lab_pin.sym} 4500 2030 0 1 {name=l278 lab=plate5_15}
C {sky130_fd_pr/nfet_01v8.sym} 4480 2110 0 0 {name=M5_15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 4460 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 4500 2080 0 1 {name=l279 lab=plate5_15}
C {lab_pin.sym} 4460 2110 0 0 {name=l280 lab=B5}
C {lab_pin.sym} 4500 2140 0 1 {name=l281 lab=VSS}
C {lab_pin.sym} 4500 2110 0 1 {name=l282 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 2000 2 0 {name=C5_16 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 4840 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 4800 1970 0 1 {name=l283 lab=P}
C {lab_pin.sym} 4800 2030 0 1 {name=l284 lab=plate5_16}
C {sky130_fd_pr/nfet_01v8.sym} 4780 2110 0 0 {name=M5_16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 4760 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 4800 2080 0 1 {name=l285 lab=plate5_16}
C {lab_pin.sym} 4760 2110 0 0 {name=l286 lab=B5}
C {lab_pin.sym} 4800 2140 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 4800 2110 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 2000 2 0 {name=C5_17 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 5140 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 5100 1970 0 1 {name=l289 lab=P}
C {lab_pin.sym} 5100 2030 0 1 {name=l290 lab=plate5_17}
C {sky130_fd_pr/nfet_01v8.sym} 5080 2110 0 0 {name=M5_17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 5060 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 5100 2080 0 1 {name=l291 lab=plate5_17}
C {lab_pin.sym} 5060 2110 0 0 {name=l292 lab=B5}
C {lab_pin.sym} 5100 2140 0 1 {name=l293 lab=VSS}
C {lab_pin.sym} 5100 2110 0 1 {name=l294 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 2000 2 0 {name=C5_18 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 5440 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 5400 1970 0 1 {name=l295 lab=P}
C {lab_pin.sym} 5400 2030 0 1 {name=l296 lab=plate5_18}
C {sky130_fd_pr/nfet_01v8.sym} 5380 2110 0 0 {name=M5_18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 5360 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 5400 2080 0 1 {name=l297 lab=plate5_18}
C {lab_pin.sym} 5360 2110 0 0 {name=l298 lab=B5}
C {lab_pin.sym} 5400 2140 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 5400 2110 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 2000 2 0 {name=C5_19 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 5740 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 5700 1970 0 1 {name=l301 lab=P}
C {lab_pin.sym} 5700 2030 0 1 {name=l302 lab=plate5_19}
C {sky130_fd_pr/nfet_01v8.sym} 5680 2110 0 0 {name=M5_19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 5660 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 5700 2080 0 1 {name=l303 lab=plate5_19}
C {lab_pin.sym} 5660 2110 0 0 {name=l304 lab=B5}
C {lab_pin.sym} 5700 2140 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 5700 2110 0 1 {name=l306 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 2000 2 0 {name=C5_20 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 6040 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 6000 1970 0 1 {name=l307 lab=P}
C {lab_pin.sym} 6000 2030 0 1 {name=l308 lab=plate5_20}
C {sky130_fd_pr/nfet_01v8.sym} 5980 2110 0 0 {name=M5_20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 5960 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 6000 2080 0 1 {name=l309 lab=plate5_20}
C {lab_pin.sym} 5960 2110 0 0 {name=l310 lab=B5}
C {lab_pin.sym} 6000 2140 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 6000 2110 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 2000 2 0 {name=C5_21 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 6340 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 6300 1970 0 1 {name=l313 lab=P}
C {lab_pin.sym} 6300 2030 0 1 {name=l314 lab=plate5_21}
C {sky130_fd_pr/nfet_01v8.sym} 6280 2110 0 0 {name=M5_21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 6260 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 6300 2080 0 1 {name=l315 lab=plate5_21}
C {lab_pin.sym} 6260 2110 0 0 {name=l316 lab=B5}
C {lab_pin.sym} 6300 2140 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 6300 2110 0 1 {name=l318 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6600 2000 2 0 {name=C5_22 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 6640 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 6600 1970 0 1 {name=l319 lab=P}
C {lab_pin.sym} 6600 2030 0 1 {name=l320 lab=plate5_22}
C {sky130_fd_pr/nfet_01v8.sym} 6580 2110 0 0 {name=M5_22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 6560 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 6600 2080 0 1 {name=l321 lab=plate5_22}
C {lab_pin.sym} 6560 2110 0 0 {name=l322 lab=B5}
C {lab_pin.sym} 6600 2140 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 6600 2110 0 1 {name=l324 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6900 2000 2 0 {name=C5_23 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 6940 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 6900 1970 0 1 {name=l325 lab=P}
C {lab_pin.sym} 6900 2030 0 1 {name=l326 lab=plate5_23}
C {sky130_fd_pr/nfet_01v8.sym} 6880 2110 0 0 {name=M5_23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 6860 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 6900 2080 0 1 {name=l327 lab=plate5_23}
C {lab_pin.sym} 6860 2110 0 0 {name=l328 lab=B5}
C {lab_pin.sym} 6900 2140 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 6900 2110 0 1 {name=l330 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7200 2000 2 0 {name=C5_24 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 7240 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 7200 1970 0 1 {name=l331 lab=P}
C {lab_pin.sym} 7200 2030 0 1 {name=l332 lab=plate5_24}
C {sky130_fd_pr/nfet_01v8.sym} 7180 2110 0 0 {name=M5_24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 7160 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 7200 2080 0 1 {name=l333 lab=plate5_24}
C {lab_pin.sym} 7160 2110 0 0 {name=l334 lab=B5}
C {lab_pin.sym} 7200 2140 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 7200 2110 0 1 {name=l336 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7500 2000 2 0 {name=C5_25 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 7540 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 7500 1970 0 1 {name=l337 lab=P}
C {lab_pin.sym} 7500 2030 0 1 {name=l338 lab=plate5_25}
C {sky130_fd_pr/nfet_01v8.sym} 7480 2110 0 0 {name=M5_25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 7460 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 7500 2080 0 1 {name=l339 lab=plate5_25}
C {lab_pin.sym} 7460 2110 0 0 {name=l340 lab=B5}
C {lab_pin.sym} 7500 2140 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 7500 2110 0 1 {name=l342 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7800 2000 2 0 {name=C5_26 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 7840 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 7800 1970 0 1 {name=l343 lab=P}
C {lab_pin.sym} 7800 2030 0 1 {name=l344 lab=plate5_26}
C {sky130_fd_pr/nfet_01v8.sym} 7780 2110 0 0 {name=M5_26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 7760 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 7800 2080 0 1 {name=l345 lab=plate5_26}
C {lab_pin.sym} 7760 2110 0 0 {name=l346 lab=B5}
C {lab_pin.sym} 7800 2140 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 7800 2110 0 1 {name=l348 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8100 2000 2 0 {name=C5_27 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 8140 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 8100 1970 0 1 {name=l349 lab=P}
C {lab_pin.sym} 8100 2030 0 1 {name=l350 lab=plate5_27}
C {sky130_fd_pr/nfet_01v8.sym} 8080 2110 0 0 {name=M5_27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 8060 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 8100 2080 0 1 {name=l351 lab=plate5_27}
C {lab_pin.sym} 8060 2110 0 0 {name=l352 lab=B5}
C {lab_pin.sym} 8100 2140 0 1 {name=l353 lab=VSS}
C {lab_pin.sym} 8100 2110 0 1 {name=l354 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8400 2000 2 0 {name=C5_28 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 8440 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 8400 1970 0 1 {name=l355 lab=P}
C {lab_pin.sym} 8400 2030 0 1 {name=l356 lab=plate5_28}
C {sky130_fd_pr/nfet_01v8.sym} 8380 2110 0 0 {name=M5_28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 8360 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 8400 2080 0 1 {name=l357 lab=plate5_28}
C {lab_pin.sym} 8360 2110 0 0 {name=l358 lab=B5}
C {lab_pin.sym} 8400 2140 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 8400 2110 0 1 {name=l360 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8700 2000 2 0 {name=C5_29 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 8740 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 8700 1970 0 1 {name=l361 lab=P}
C {lab_pin.sym} 8700 2030 0 1 {name=l362 lab=plate5_29}
C {sky130_fd_pr/nfet_01v8.sym} 8680 2110 0 0 {name=M5_29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 8660 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 8700 2080 0 1 {name=l363 lab=plate5_29}
C {lab_pin.sym} 8660 2110 0 0 {name=l364 lab=B5}
C {lab_pin.sym} 8700 2140 0 1 {name=l365 lab=VSS}
C {lab_pin.sym} 8700 2110 0 1 {name=l366 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9000 2000 2 0 {name=C5_30 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 9040 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 9000 1970 0 1 {name=l367 lab=P}
C {lab_pin.sym} 9000 2030 0 1 {name=l368 lab=plate5_30}
C {sky130_fd_pr/nfet_01v8.sym} 8980 2110 0 0 {name=M5_30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 8960 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 9000 2080 0 1 {name=l369 lab=plate5_30}
C {lab_pin.sym} 8960 2110 0 0 {name=l370 lab=B5}
C {lab_pin.sym} 9000 2140 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 9000 2110 0 1 {name=l372 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9300 2000 2 0 {name=C5_31 model=cap_mim_m3_1 W=3.95 L=3.95 MF=1 spiceprefix=X}
T {3.95 um square for a 33 fF step} 9340 1995 0 0 0.2 0.2 {}
C {lab_pin.sym} 9300 1970 0 1 {name=l373 lab=P}
C {lab_pin.sym} 9300 2030 0 1 {name=l374 lab=plate5_31}
C {sky130_fd_pr/nfet_01v8.sym} 9280 2110 0 0 {name=M5_31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum size for low leakage and off cap} 9260 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 9300 2080 0 1 {name=l375 lab=plate5_31}
C {lab_pin.sym} 9260 2110 0 0 {name=l376 lab=B5}
C {lab_pin.sym} 9300 2140 0 1 {name=l377 lab=VSS}
C {lab_pin.sym} 9300 2110 0 1 {name=l378 lab=VSS}
