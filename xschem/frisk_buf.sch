v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDDL}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=IBC}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=IN}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=OUT}
T {limits about 80 (under a 32 nA head), 64, 110 and 400 nA at tt with the drain at mid-rail, tapered from the comparator's few nanoamperes so that no stage crowbars long on a slow input. The starved side alternates, so every node is held with ibc at zero} -200 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNBP W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {one finger of the ibc diode: a tenth of ibc} -60 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=pbias}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=IBC}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPBD W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {long diode: the 0.35 um limits carry about 30 times its density} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=pbias}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPBN W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {copy of mpbd feeds the nmos bias} 240 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=VDDL}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=nbias}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNBD W=1.68 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.3654 pd=2.84 ps=4.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {short standard-vt diode: short lvt limits track it within 1.2x over corners; four fingers, a single one mismatches by 56 mV} 240 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=VSS}
T {stage 1, starved on both sides} 600 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {short: its head sets the pull-up} 540 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=head1}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=stage1}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {1 um: it carries the head's current at the trip, so its threshold sets the trip; 0.15 um spread the trip by 0.47 to 0.68 V over mismatch, 1 um by 0.51 to 0.54 V} 540 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=stage1}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 620 230 0 1 {name=l23 lab=foot1}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=ML1 W=10.08 L=0.15 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.4616 as=1.5834 pd=17.04 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {24 fingers: about 80 nA, three times the head, so that no mismatch sample lets the limit set the trip} 540 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 1 {name=l25 lab=foot1}
C {lab_pin.sym} 580 400 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 620 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l28 lab=VSS}
T {stage 2, pull-up starved} 900 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=ML2 W=2 L=0.35 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {two 1 um fingers} 840 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -230 0 1 {name=l29 lab=VDDL}
C {lab_pin.sym} 880 -200 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 920 -170 0 1 {name=l31 lab=head2}
C {lab_pin.sym} 920 -200 0 1 {name=l32 lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {0.35 um: the 0.15 um pmos leaks nanoamps at ff 70 C} 840 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l33 lab=head2}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=stage1}
C {lab_pin.sym} 920 30 0 1 {name=l35 lab=stage2}
C {lab_pin.sym} 920 0 0 1 {name=l36 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum, unstarved} 840 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=stage2}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=stage1}
C {lab_pin.sym} 920 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l40 lab=VSS}
T {stage 3, pull-down starved} 1200 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP3 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum, unstarved} 1140 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=VDDL}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=stage2}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=stage3}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum} 1140 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=stage3}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=stage2}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=foot3}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=ML3 W=13.44 L=0.15 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.9488 as=2.0706 pd=22.72 ps=24.14 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {32 fingers} 1140 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l49 lab=foot3}
C {lab_pin.sym} 1180 400 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 1220 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l52 lab=VSS}
T {stage 4, pull-up starved} 1500 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=ML4 W=12 L=0.35 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.74 as=2.03 pd=15.48 ps=18.06 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {twelve fingers, about 0.4 uA: the 20 fF load rises to mid-rail in about 50 ns} 1440 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -230 0 1 {name=l53 lab=VDDL}
C {lab_pin.sym} 1480 -200 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 1520 -170 0 1 {name=l55 lab=head4}
C {lab_pin.sym} 1520 -200 0 1 {name=l56 lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {passes the limit with little drop} 1440 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l57 lab=head4}
C {lab_pin.sym} 1480 0 0 0 {name=l58 lab=stage3}
C {lab_pin.sym} 1520 30 0 1 {name=l59 lab=OUT}
C {lab_pin.sym} 1520 0 0 1 {name=l60 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum, unstarved: holds out low when idle} 1440 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 170 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 1480 200 0 0 {name=l62 lab=stage3}
C {lab_pin.sym} 1520 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l64 lab=VSS}
T {keeper: weak positive feedback from stage2 snaps stage1 through its trip, so a slow input cannot make the chain ring} 600 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MLF W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {about 3 nA, a twentieth of ml1} 540 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 670 0 1 {name=l65 lab=VDDL}
C {lab_pin.sym} 580 700 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 620 730 0 1 {name=l67 lab=keeper}
C {lab_pin.sym} 620 700 0 1 {name=l68 lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MPF W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum} 540 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 1 {name=l69 lab=keeper}
C {lab_pin.sym} 580 900 0 0 {name=l70 lab=stage2}
C {lab_pin.sym} 620 930 0 1 {name=l71 lab=stage1}
C {lab_pin.sym} 620 900 0 1 {name=l72 lab=VDDL}
T {bias decoupling: edges couple through the limit gates into nodes of about 20 nS} 0 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {about 200 fF} 30 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 1 {name=l73 lab=nbias}
C {lab_pin.sym} 0 630 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=CP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {about 200 fF} 330 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 570 0 1 {name=l75 lab=pbias}
C {lab_pin.sym} 300 630 0 1 {name=l76 lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MLH W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {stage 1 head: one limit finger, about 32 nA} 540 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -280 0 1 {name=l201 lab=VDDL}
C {lab_pin.sym} 580 -250 0 0 {name=l202 lab=pbias}
C {lab_pin.sym} 620 -220 0 1 {name=l203 lab=head1}
C {lab_pin.sym} 620 -250 0 1 {name=l204 lab=VDDL}
