v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=B}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=H}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=VSS}
T {two back-to-back pairs in series; each well on its own source, a chain node, never a rail} -200 -200 0 0 0.2 0.2 {}
T {0.42/4 lvt: about 1.4 gohm at ff 70 C, 5 % of the critical gm} -200 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=X1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=M}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=X1}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=X1}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=M}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M3 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=M}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=X2}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=X2}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=M}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M4 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=B}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=X2}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=X2}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=B}
T {start-up pair: h starts at 0 V, so it shorts a to b until h ramps to vddo} 0 140 0 0 0.2 0.2 {}
T {the chain alone would need seconds to minutes at 0 C; 1/0.5 keeps xin on xout while h ramps} 0 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MH1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=A}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=H}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=N}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MH2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 270 0 1 {name=l21 lab=N}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=H}
C {lab_pin.sym} 220 330 0 1 {name=l23 lab=B}
C {lab_pin.sym} 220 300 0 1 {name=l24 lab=N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CH model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l25 lab=H}
C {lab_pin.sym} 400 330 0 1 {name=l26 lab=VSS}
T {4 pf: the 50 pA feed takes about 50 ms to lift h to vddo} 360 360 0 0 0.2 0.2 {}
