* trimchange: the code steps from `from` to `to` at 10 ms and back at 0.6 s while the bias runs;
* no motional branch, so this is the bias settling alone, with no swing to speed it
.include ../../spice/frisk_tick.spice
.include ../fixtures.spice
.option gmin=1e-15 itl1=100000

vddo vddo 0 {vdd}
vddl vddl 0 {vlogic}
xref iref 0 reference
xtrim trim0 trim1 trim2 trim3 trim4 trim5 0 trim_step from={from} to={to} vhigh={vlogic}
xdut vddo vddl 0 iref trim0 trim1 trim2 trim3 trim4 trim5 xin xout clk frisk_tick
cpin_in xin 0 0.5p
cpin_out xout 0 0.5p
xshunt xin xout crystal_shunt
cclk clk 0 20f

.subckt trim_step T0 T1 T2 T3 T4 T5 VSS from=31 to=32 vhigh=1.8
.param a0 = {vhigh*(floor(from/1) - 2*floor(from/2))}
.param a1 = {vhigh*(floor(from/2) - 2*floor(from/4))}
.param a2 = {vhigh*(floor(from/4) - 2*floor(from/8))}
.param a3 = {vhigh*(floor(from/8) - 2*floor(from/16))}
.param a4 = {vhigh*(floor(from/16) - 2*floor(from/32))}
.param a5 = {vhigh*(floor(from/32) - 2*floor(from/64))}
.param b0 = {vhigh*(floor(to/1) - 2*floor(to/2))}
.param b1 = {vhigh*(floor(to/2) - 2*floor(to/4))}
.param b2 = {vhigh*(floor(to/4) - 2*floor(to/8))}
.param b3 = {vhigh*(floor(to/8) - 2*floor(to/16))}
.param b4 = {vhigh*(floor(to/16) - 2*floor(to/32))}
.param b5 = {vhigh*(floor(to/32) - 2*floor(to/64))}
v0 d0 VSS pwl(0 {a0} 10m {a0} 10.01m {b0} 600m {b0} 600.01m {a0})
v1 d1 VSS pwl(0 {a1} 10m {a1} 10.01m {b1} 600m {b1} 600.01m {a1})
v2 d2 VSS pwl(0 {a2} 10m {a2} 10.01m {b2} 600m {b2} 600.01m {a2})
v3 d3 VSS pwl(0 {a3} 10m {a3} 10.01m {b3} 600m {b3} 600.01m {a3})
v4 d4 VSS pwl(0 {a4} 10m {a4} 10.01m {b4} 600m {b4} 600.01m {a4})
v5 d5 VSS pwl(0 {a5} 10m {a5} 10.01m {b5} 600m {b5} 600.01m {a5})
r0 d0 T0 1k
r1 d1 T1 1k
r2 d2 T2 1k
r3 d3 T3 1k
r4 d4 T4 1k
r5 d5 T5 1k
.ends

.control
set num_threads=1
save v(xin) v(xout)
tran 10u 1.2 0 1m
* xin sets the amplifier's bias; the split between the pins is printed apart, as it
* decays through the pseudo-resistor over seconds when there is no swing
meas tran xin_there find v(xin) at=0.599
meas tran xin_back find v(xin) at=1.199
meas tran xin_before find v(xin) at=9.9m
let split = v(xin) - v(xout)
meas tran split_before find split at=9.9m
meas tran split_there find split at=0.599
meas tran split_back find split at=1.199
let kick_mv = 1e3*vecmax(abs(v(xin) - xin_before))
let seg1 = (time gt 10m) * (time lt 0.6)
let seg2 = time gt 0.6
let off1 = seg1 * (abs(v(xin) - xin_there) gt 0.2m)
let off2 = seg2 * (abs(v(xin) - xin_back) gt 0.2m)
let xin_settle_to_s = vecmax(time * (off1 gt 0)) - 10m
let xin_settle_back_s = vecmax(time * (off2 gt 0)) - 0.6
let split_before_mv = split_before*1e3
let split_there_mv = split_there*1e3
let split_back_mv = split_back*1e3
print kick_mv xin_settle_to_s xin_settle_back_s split_before_mv split_there_mv split_back_mv
.endc
.end
