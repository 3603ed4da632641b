v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VS}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=XIN}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=REF}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=HOLD}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=DET}
T {reference diode on the mirror's 1.25 nA; 4/4 lvt stays in weak inversion, 16 um2 a unit keeps the ratio within about 2 mV, and two fingers each let the row run s s s r r s s s} -20 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MR W=4 L=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=REF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {detector, three units of the reference: takes 3.75 nA from vs at rest; its mean rises as I0(swing/n UT) with the swing on xin, so the feed falls} 180 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MS1 W=4 L=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VS}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=DET}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MS2 W=4 L=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VS}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=DET}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MS3 W=4 L=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VS}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=DET}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {0.8 pF couples about 81 % of the xin swing onto the detector gate against its wiring and plate to substrate} 780 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=XIN}
C {lab_pin.sym} 800 30 0 1 {name=l18 lab=DET}
T {gate bias from the reference through a back-to-back pair; wells on their own sources. the swing on det makes the pair rectify, so it must settle fast: 4/0.35 restores det's mean within a few periods at ss 70 C and about 350 at ss 0 C, and costs 0.4 % of the swing at ff 70 C; 0.42/0.5 and 0.42/4 drifted through the oscillate window at ss 70 C and tt 70 C} -20 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MB1 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=REF}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=X}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=X}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=REF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MB2 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 270 0 1 {name=l23 lab=DET}
C {lab_pin.sym} 180 300 0 0 {name=l24 lab=X}
C {lab_pin.sym} 220 330 0 1 {name=l25 lab=X}
C {lab_pin.sym} 220 300 0 1 {name=l26 lab=DET}
T {hold: the pseudo-resistor's ramp starts at 0 V, so det sits on ref until the bias has settled} 380 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MH W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 270 0 1 {name=l27 lab=REF}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=HOLD}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=DET}
C {lab_pin.sym} 420 300 0 1 {name=l30 lab=REF}
