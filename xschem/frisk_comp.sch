v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDDL}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=INP}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=INN}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=IBC}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=OUT}
T {out high when inp > inn} -200 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNB W=10 L=2 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.74 as=1.74 pd=13.74 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {ibc diode, five 2 um fingers: 0.29 V at ss 0 C} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBC}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBC}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MNP W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {one finger of the ibc diode: about 0.65 nA feed} 240 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IBC}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPB W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {bias diode, the unit finger of the tail} 240 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=VDDL}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=pbias}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPT W=6 L=4 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.87 as=1.16 pd=7.74 ps=10.32 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {tail, six unit fingers: about 3.8 nA} 540 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 1 {name=l13 lab=VDDL}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 620 -170 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 620 -200 0 1 {name=l16 lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MP1 W=12 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {input pair, 24 um2 each for offset, 35 fF at the pin} 840 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -230 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 880 -200 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 920 -170 0 1 {name=l19 lab=left}
C {lab_pin.sym} 920 -200 0 1 {name=l20 lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP2 W=12 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {matched to mp1} 1140 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 1180 -200 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 1220 -170 0 1 {name=l23 lab=right}
C {lab_pin.sym} 1220 -200 0 1 {name=l24 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN1 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {left diode, 16 um2: its gate area makes the pull-down path lag as much as the two-node pull-up path} 840 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 0 1 {name=l25 lab=left}
C {lab_pin.sym} 880 200 0 0 {name=l26 lab=left}
C {lab_pin.sym} 920 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MN5 W=8 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {pull-down, two fingers of mn1: gain 2} 840 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 470 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 880 500 0 0 {name=l30 lab=left}
C {lab_pin.sym} 920 530 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN2 W=2.5 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {right diode, 6.25 um2: sized with the hysteresis so both edges lag alike} 1140 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 1 {name=l33 lab=right}
C {lab_pin.sym} 1180 200 0 0 {name=l34 lab=right}
C {lab_pin.sym} 1220 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN4 W=2.5 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {matched to mn2: the upper branch carries the right current once} 1440 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 170 0 1 {name=l37 lab=upper}
C {lab_pin.sym} 1480 200 0 0 {name=l38 lab=right}
C {lab_pin.sym} 1520 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MP4 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {upper diode, 8 um2: largest offset term, kept small for speed} 1440 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -230 0 1 {name=l41 lab=VDDL}
C {lab_pin.sym} 1480 -200 0 0 {name=l42 lab=upper}
C {lab_pin.sym} 1520 -170 0 1 {name=l43 lab=upper}
C {lab_pin.sym} 1520 -200 0 1 {name=l44 lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MP5 W=4 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {pull-up, two fingers of mp4: gain 2} 1740 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -230 0 1 {name=l45 lab=VDDL}
C {lab_pin.sym} 1780 -200 0 0 {name=l46 lab=upper}
C {lab_pin.sym} 1820 -170 0 1 {name=l47 lab=OUT}
C {lab_pin.sym} 1820 -200 0 1 {name=l48 lab=VDDL}
T {hysteresis: out switches a unit into left when low and one out of upper when high, each doubled by its output mirror, so each edge needs about a unit of tail imbalance (+/-10 mV) and out rests at a rail when the crystal is still; each edge path carries its own extra current, so both edges slow alike} 2000 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MPU W=1 L=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {a unit finger at 3.5 um into left while out is low: mn5 doubles it; +8.2 and -10.9 mV at tt, as at 5 nA with the gains swapped (at 3 um the window release at tt 0 C found no operating point)} 2040 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -230 0 1 {name=l69 lab=VDDL}
C {lab_pin.sym} 2080 -200 0 0 {name=l70 lab=pbias}
C {lab_pin.sym} 2120 -170 0 1 {name=l71 lab=hp}
C {lab_pin.sym} 2120 -200 0 1 {name=l72 lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MPH W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {switch, small to load out little; standard vt, as an lvt one leaks enough at ff 70 C to cancel the sink while out is high} 2340 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -230 0 1 {name=l73 lab=hp}
C {lab_pin.sym} 2380 -200 0 0 {name=l74 lab=OUT}
C {lab_pin.sym} 2420 -170 0 1 {name=l75 lab=left}
C {lab_pin.sym} 2420 -200 0 1 {name=l76 lab=VDDL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=MNH W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {switch, lvt so that out snaps within about 0.2 V of the low rail, below the buffer's trip region} 2340 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 170 0 1 {name=l77 lab=upper}
C {lab_pin.sym} 2380 200 0 0 {name=l78 lab=OUT}
C {lab_pin.sym} 2420 230 0 1 {name=l79 lab=hn}
C {lab_pin.sym} 2420 200 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 500 0 0 {name=MNU W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {one finger of the ibc diode, drawn from upper while out is high: mp5 doubles it} 2340 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 470 0 1 {name=l81 lab=hn}
C {lab_pin.sym} 2380 500 0 0 {name=l82 lab=IBC}
C {lab_pin.sym} 2420 530 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2420 500 0 1 {name=l84 lab=VSS}
T {idle detector: leak holds idle high when ibc is zero, mnd pulls it low once ibc flows} 0 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MNQ W=16 L=2 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {gate at vss: leakage reference, eight fingers of mnd so idle wins by 8} -60 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=l49 lab=leak}
C {lab_pin.sym} -20 1000 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 20 1030 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPQ W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {diode of the leakage copy, long to keep its own leakage low} -60 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l53 lab=VDDL}
C {lab_pin.sym} -20 800 0 0 {name=l54 lab=leak}
C {lab_pin.sym} 20 830 0 1 {name=l55 lab=leak}
C {lab_pin.sym} 20 800 0 1 {name=l56 lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MPR W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {copies the leakage onto idle} 240 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 770 0 1 {name=l57 lab=VDDL}
C {lab_pin.sym} 280 800 0 0 {name=l58 lab=leak}
C {lab_pin.sym} 320 830 0 1 {name=l59 lab=idle}
C {lab_pin.sym} 320 800 0 1 {name=l60 lab=VDDL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MND W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {one diode finger: sinks 58 times its leakage at ff 70 C} 240 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 970 0 1 {name=l61 lab=idle}
C {lab_pin.sym} 280 1000 0 0 {name=l62 lab=IBC}
C {lab_pin.sym} 320 1030 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MNO W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {keeper: holds out low when idle, small to load out little} 540 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 970 0 1 {name=l65 lab=OUT}
C {lab_pin.sym} 580 1000 0 0 {name=l66 lab=idle}
C {lab_pin.sym} 620 1030 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l68 lab=VSS}
