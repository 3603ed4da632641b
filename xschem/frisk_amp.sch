v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=NW}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VS}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=XIN}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=XOUT}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MP1 W=20 L=0.6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {outer, a third of the inner stack} -60 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VS}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=XIN}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=P}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=NW}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MP0 W=60 L=0.6 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {inner, 6 units of 10/0.6: small gates, so the well, which follows the rail, moves little capacitance on xin; shorter leaves vs too low at ff 70 C. wells on iref track the pmos threshold} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=P}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=XIN}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=XOUT}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=NW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN0 W=270 L=1 nf=18 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=39.15 as=43.5 pd=275.22 ps=305.8 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {inner, 18 units of 15/1: wide nmos lowers vs for mirror headroom; 1 um keeps the gain at 70 C} -60 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=XOUT}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=XIN}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=N}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MN1 W=90 L=1 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=13.05 as=17.4 pd=91.74 ps=122.32 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {outer, a third of the inner stack} -60 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 1 {name=l13 lab=N}
C {lab_pin.sym} -20 500 0 0 {name=l14 lab=XIN}
C {lab_pin.sym} 20 530 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2 W=0.42 L=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {feedback; regular vt and 15 um keep it hysteresis-free above 0.53 V} 340 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 1 {name=l17 lab=VS}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=XOUT}
C {lab_pin.sym} 420 330 0 1 {name=l19 lab=N}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MP2 W=0.42 L=15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {feedback; regular vt pmos is far weaker than the lvt stack} 340 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 1 {name=l21 lab=P}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=XOUT}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=NW}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l25 lab=VS}
C {lab_pin.sym} 800 130 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=C2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l27 lab=VS}
C {lab_pin.sym} 900 130 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=C3 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l29 lab=VS}
C {lab_pin.sym} 1000 130 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 100 0 0 {name=C4 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 70 0 1 {name=l31 lab=VS}
C {lab_pin.sym} 1100 130 0 1 {name=l32 lab=VSS}
T {cvs, four 35x35 mim: omega cvs well above the pmos source gm, so both halves give gm} 760 170 0 0 0.2 0.2 {}
