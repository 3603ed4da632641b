* bench fixtures: crystal, reference, trim drivers

* crystal, bench model; lmscale moves Lm for the trim procedure
.subckt crystal P N lmscale=1
rm P m1 38.194k
lm m1 m2 {5048.571*lmscale}
cm m2 N 4.68f
c3 P N 1.15p
.ends

* crystal with the motional branch removed, for small-signal benches
.subckt crystal_shunt P N
c3 P N 1.15p
.ends

* 5 nA reference pulled from IREF through its own source impedance; held=0 ramps it from zero
.subckt reference IREF VSS held=1 rise=100u
iref IREF VSS dc 5n pwl(0 {held*5n} {rise} 5n)
rsource IREF VSS 10g
csource IREF VSS 1p
.ends

* trim code through 1 kohm; held=0 raises the set bits from 0 V over rise
.subckt trim_driver T0 T1 T2 T3 T4 T5 VSS code=32 vhigh=1.8 held=1 rise=10n
.param bit0 = {vhigh*(floor(code/1) - 2*floor(code/2))}
.param bit1 = {vhigh*(floor(code/2) - 2*floor(code/4))}
.param bit2 = {vhigh*(floor(code/4) - 2*floor(code/8))}
.param bit3 = {vhigh*(floor(code/8) - 2*floor(code/16))}
.param bit4 = {vhigh*(floor(code/16) - 2*floor(code/32))}
.param bit5 = {vhigh*(floor(code/32) - 2*floor(code/64))}
v0 d0 VSS dc {bit0} pwl(0 {held*bit0} {rise} {bit0})
v1 d1 VSS dc {bit1} pwl(0 {held*bit1} {rise} {bit1})
v2 d2 VSS dc {bit2} pwl(0 {held*bit2} {rise} {bit2})
v3 d3 VSS dc {bit3} pwl(0 {held*bit3} {rise} {bit3})
v4 d4 VSS dc {bit4} pwl(0 {held*bit4} {rise} {bit4})
v5 d5 VSS dc {bit5} pwl(0 {held*bit5} {rise} {bit5})
r0 d0 T0 1k
r1 d1 T1 1k
r2 d2 T2 1k
r3 d3 T3 1k
r4 d4 T4 1k
r5 d5 T5 1k
.ends
