v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDDO}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=IREF}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=VS}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=IBC}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=IPR}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=VSS}
T {equal units of 10/8 lvt pmos, 1.25 nA each: 69 mV of drop gives 5 % current error at ss 0 C, 8 um for output resistance} -200 -160 0 0 0.2 0.2 {}
T {diode, four units: 5 nA} -20 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MD1 W=10 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDO}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IREF}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MD2 W=10 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDDO}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=IREF}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDDO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MD3 W=10 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDDO}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=IREF}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDDO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MD4 W=10 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VDDO}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=IREF}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDDO}
T {amplifier feed, five units: 6.25 nA; a sixth pushed the clock 6.6 ppm at ss 0 C} -20 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MV1 W=10 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=VDDO}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=VS}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VDDO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MV2 W=10 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 270 0 1 {name=l21 lab=VDDO}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=IREF}
C {lab_pin.sym} 220 330 0 1 {name=l23 lab=VS}
C {lab_pin.sym} 220 300 0 1 {name=l24 lab=VDDO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MV3 W=10 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=VDDO}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 420 330 0 1 {name=l27 lab=VS}
C {lab_pin.sym} 420 300 0 1 {name=l28 lab=VDDO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MV4 W=10 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=VDDO}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=IREF}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=VS}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=VDDO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MV5 W=10 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=VDDO}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=IREF}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=VS}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VDDO}
T {1.8 V side bias, two units: 2.5 nA; the comparator output and buffer stage 1 are drawn side by side, so the output carries little wiring} -20 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MB1 W=10 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=VDDO}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=IREF}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=IBC}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=VDDO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MB2 W=10 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 570 0 1 {name=l45 lab=VDDO}
C {lab_pin.sym} 180 600 0 0 {name=l46 lab=IREF}
C {lab_pin.sym} 220 630 0 1 {name=l47 lab=IBC}
C {lab_pin.sym} 220 600 0 1 {name=l48 lab=VDDO}
T {start-up ramp of the pseudo-resistor, a twenty-fourth of a unit: 50 pA} 380 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MP1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 570 0 1 {name=l49 lab=VDDO}
C {lab_pin.sym} 380 600 0 0 {name=l50 lab=IREF}
C {lab_pin.sym} 420 630 0 1 {name=l51 lab=IPR}
C {lab_pin.sym} 420 600 0 1 {name=l52 lab=VDDO}
