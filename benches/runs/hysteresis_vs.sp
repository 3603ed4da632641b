* hysteresis_vs: the hysteresis ramp with VS held 50 mV above its self-biased level; the
* amplifier is reached alone, so this runs on the schematic (signoff sim --schematic)
.include ../fixtures.spice
.option gmin=1e-15 itl1=100000

vddo vddo 0 {vdd}
vddl vddl 0 {vlogic}

* self-biased core: bias, gm and go at the trip point
xref2 iref2 0 reference
xcore2 vddo vddl 0 iref2 xin2 xout2 clk2 frisk_core
cclk2 clk2 0 20f
lbias xout2 xin2 1e12
vdrive drive 0 dc 0 ac 1
cdrive drive xin2 1
vsense xout2 sense 0
vload load 0 dc 0 ac 0
cload sense load 1

* ramped amplifier, VS from a source set after the operating point, wells on the
* self-biased IREF, xout loaded by c2; the comparator's gates are left out
xamp1 well1 vs1 xin1 xout1 0 frisk_amp
vvs vs1 0 dc 0.4
ewell well1 0 vol='v(iref2)'
xc2 xout1 0 sky130_fd_pr__cap_mim_m3_1 W=43 L=43
vramp ramp 0 pwl(0 -0.05 50 0.05 100 -0.05)
ein xin1 0 vol='v(xin2) + v(ramp)'

.control
set num_threads=1
op
let viref = v(iref2)
set viref = "$&viref"
let vs_v = v(xcore2.vs)
let vbias_v = v(xin2)
print vs_v vbias_v
let vs_high = vs_v + 0.05
alter vvs dc = vs_high
ac lin 1 32768 32768
let gm = -real(i(vsense))
set gm = "$&gm"
alter vdrive ac=0
alter vload ac=1
ac lin 1 32768 32768
let go = -real(i(vsense))
let gm = $gm
let gain = gm/go
let gm_ns = gm*1e9
print gm_ns gain
save v(xout1) v(vs1) v(ramp)
tran 10m 100 0 10m
let half = v(vs1)/2
let above = v(xout1) - half
meas tran t_up when above=0 fall=1
meas tran t_down when above=0 rise=1 from=50
meas tran trip_up find v(ramp) at=t_up
meas tran trip_down find v(ramp) at=t_down
let hyst_mv = abs(trip_up - trip_down)*1e3
if $viref < 0.1
  echo "error: iref below 0.1 V, no real reference could feed it"
else
  print hyst_mv
end
.endc
.end
