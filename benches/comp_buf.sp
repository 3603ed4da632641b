* comp_buf: comparator into buffer, crystal-pin drive, clk duty, delays, power and idle state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/frisk_comp.spice
.include ../spice/frisk_buf.spice
.option gmin=1e-15 vntol=1e-10
.param vlogic=1.8
.temp 25

vddc vddc 0 {vlogic}
vddb vddb 0 {vlogic}
vmid mid 0 {vlogic/2}

* bias feed: 2.5 nA from the 0.6 V rail
vfeed feed 0 0.6
ibias feed ibc dc 2.5n

* crystal pins: antiphase sines through 1 meg, 0.5 pF each; amp is the peak per pin
.param amp=0.16 rest=0
vinp drivep 0 dc 0.2 ac 1 sin(0.2 {amp} 32768 0 0 0)
vinn driven 0 dc 0.2 sin(0.2 {amp} 32768 0 0 180)

* rest run: xin held 30 mV under xout, beyond the hysteresis, then equal, then 30 mV over, then equal
vrest steppedp drivep dc 0 pwl(0 {-30m*rest} 20u {-30m*rest} 30u 0 150u 0 160u {30m*rest} 180u {30m*rest} 190u 0)
rinp steppedp inp 1meg
rinn driven inn 1meg
cinp inp 0 0.5p
cinn inn 0 0.5p
vsense inp inpc 0

xcomp vddc 0 inpc inn ibc cmp frisk_comp
xbuf vddb 0 ibc cmp clk frisk_buf
cclk clk 0 20f

.control
set num_threads=1
save v(inp) v(inn) v(cmp) v(clk) v(mid) v(ibc) i(vddc) i(vddb) i(vsense)

* the smallest steady amplitude of any corner is about 82 mV per pin, so 60 mV leaves room
foreach tag 160 60
if $tag = 160
  set suffix = ""
else
  set suffix = "_60mv"
  alterparam amp=0.06
  reset
end
tran 10n 220u 0 20n

* a failed meas keeps the old value, so each starts from a sentinel
foreach name vhalf rise1 rise2 rise3 rise4 rise5 fall1 fall2 fall3 fall4 cross_up1 cross_up4 cross_down1 cross_down4 cmp_up1 cmp_up4 cmp_down1 cmp_down4 v_ibc
  let $name = -1
end
foreach name i_comp i_buf
  let $name = 1
end
let vd = v(inp) - v(inn)
meas tran vhalf avg v(mid) from=0 to=1u
meas tran rise1 when v(clk)=v(mid) rise=1 td=60u
meas tran rise2 when v(clk)=v(mid) rise=2 td=60u
meas tran rise3 when v(clk)=v(mid) rise=3 td=60u
meas tran rise4 when v(clk)=v(mid) rise=4 td=60u
meas tran rise5 when v(clk)=v(mid) rise=5 td=60u
meas tran fall1 when v(clk)=v(mid) fall=1 td=rise1
meas tran fall2 when v(clk)=v(mid) fall=2 td=rise1
meas tran fall3 when v(clk)=v(mid) fall=3 td=rise1
meas tran fall4 when v(clk)=v(mid) fall=4 td=rise1

* input zero crossings and comparator edges that lead each clk edge
meas tran cross_up1 when vd=0 rise=1 td=55u
meas tran cross_up4 when vd=0 rise=4 td=55u
meas tran cross_down1 when vd=0 fall=1 td=cross_up1
meas tran cross_down4 when vd=0 fall=4 td=cross_up1
meas tran cmp_up1 when v(cmp)=v(mid) rise=1 td=cross_up1
meas tran cmp_up4 when v(cmp)=v(mid) rise=4 td=cross_up1
meas tran cmp_down1 when v(cmp)=v(mid) fall=1 td=cross_down1
meas tran cmp_down4 when v(cmp)=v(mid) fall=4 td=cross_down1

meas tran i_comp avg i(vddc) from=rise1 to=rise5
meas tran i_buf avg i(vddb) from=rise1 to=rise5
meas tran v_ibc avg v(ibc) from=rise1 to=rise5

* a glitch or a missed edge shows as a period off by far more than 1 %
set valid = 1
let first = vector(18)
let first[0] = vhalf
let first[1] = rise1
let first[2] = rise2
let first[3] = rise3
let first[4] = rise4
let first[5] = rise5
let first[6] = fall1
let first[7] = fall2
let first[8] = fall3
let first[9] = fall4
let first[10] = cross_up1
let first[11] = cross_up4
let first[12] = cross_down1
let first[13] = cross_down4
let first[14] = cmp_up1
let first[15] = cmp_up4
let first[16] = cmp_down1
let first[17] = cmp_down4
if vecmin(first) < 0 or v_ibc < 0
  set valid = 0
end
let period = 1/32768
let periods = vector(4)
let periods[0] = rise2 - rise1
let periods[1] = rise3 - rise2
let periods[2] = rise4 - rise3
let periods[3] = rise5 - rise4
if vecmax(abs(periods - period)) > 0.01*period
  set valid = 0
end
if fall1 > rise2 or fall2 > rise3 or fall3 > rise4 or fall4 > rise5
  set valid = 0
end
if cross_up1 > rise1 or cross_up4 > rise4 or cross_down1 > fall1 or cross_down4 > fall4
  set valid = 0
end
if rise1 - cross_up1 > period/2 or rise4 - cross_up4 > period/2
  set valid = 0
end
if fall1 - cross_down1 > period/2 or fall4 - cross_down4 > period/2
  set valid = 0
end
if cmp_up1 - cross_up1 > period/2 or cmp_down4 - cross_down4 > period/2
  set valid = 0
end
if i_comp > 0 or i_buf > 0
  set valid = 0
end

if $valid = 1
  let duty_pct = 100*((fall1 - rise1) + (fall2 - rise2) + (fall3 - rise3) + (fall4 - rise4))/(rise5 - rise1)
  let delay_rise_us = 1e6*((rise1 - cross_up1) + (rise4 - cross_up4))/2
  let delay_fall_us = 1e6*((fall1 - cross_down1) + (fall4 - cross_down4))/2
  let comp_delay_rise_us = 1e6*((cmp_up1 - cross_up1) + (cmp_up4 - cross_up4))/2
  let comp_delay_fall_us = 1e6*((cmp_down1 - cross_down1) + (cmp_down4 - cross_down4))/2
  let i_comp_na = -1e9*i_comp
  let i_buf_na = -1e9*i_buf
  let i_vddl_na = i_comp_na + i_buf_na
  let power_nw = 2*vhalf*i_vddl_na
  let ibc_v = v_ibc
  echo "duty{$suffix}_pct = $&duty_pct"
  echo "delay_rise{$suffix}_us = $&delay_rise_us"
  echo "delay_fall{$suffix}_us = $&delay_fall_us"
  echo "comp_delay_rise{$suffix}_us = $&comp_delay_rise_us"
  echo "comp_delay_fall{$suffix}_us = $&comp_delay_fall_us"
  echo "i_comp{$suffix}_na = $&i_comp_na"
  echo "i_buf{$suffix}_na = $&i_buf_na"
  echo "i_vddl{$suffix}_na = $&i_vddl_na"
  echo "power{$suffix}_nw = $&power_nw"
  echo "ibc{$suffix}_v = $&ibc_v"
else
  echo "error: clock edges missing, glitched or out of order at $tag mV"
end
end

* input capacitance at the balanced bias point
ac lin 1 32768 32768
let cin = imag(i(vsense)/v(inp))/(2*pi*32768)
let cin_ff = 1e15*cin
if cin_ff > 0
  echo "cin_ff = $&cin_ff"
else
  echo "error: input capacitance not positive"
end

* rest: bias flowing, no swing; xin held 30 mV off xout on either side, then equal
alterparam amp=0
alterparam rest=1
reset
let cmp_rest_low = -1e3
let cmp_rest_high = -1e3
let i_rest_low = 1
let i_rest_high = 1
tran 10n 300u 0 20n
let i_vddl = i(vddc) + i(vddb)
meas tran cmp_rest_low avg v(cmp) from=100u to=150u
meas tran cmp_rest_high avg v(cmp) from=250u to=300u
meas tran i_rest_low avg i_vddl from=100u to=150u
meas tran i_rest_high avg i_vddl from=250u to=300u
if cmp_rest_low > -1 and cmp_rest_high > -1 and i_rest_low < 1 and i_rest_high < 1
  let cmp_rest_low_v = cmp_rest_low
  let cmp_rest_high_v = cmp_rest_high
  let i_vddl_rest_na = -1e9*i_rest_low
  if i_rest_high < i_rest_low
    let i_vddl_rest_na = -1e9*i_rest_high
  end
  echo "cmp_rest_low_v = $&cmp_rest_low_v"
  echo "cmp_rest_high_v = $&cmp_rest_high_v"
  echo "i_vddl_rest_na = $&i_vddl_rest_na"
else
  echo "error: rest run not measured"
end

* idle: no bias current, inputs still swinging; taken from a transient, not an operating point
alterparam amp=0.16
alterparam rest=0
reset
alter ibias dc=0
let clk_idle = -1e3
let cmp_idle = -1e3
let i_comp_idle = 1
let i_buf_idle = 1
tran 10n 100u 0 20n
meas tran clk_idle avg v(clk) from=50u to=100u
meas tran cmp_idle max v(cmp) from=50u to=100u
meas tran i_comp_idle avg i(vddc) from=50u to=100u
meas tran i_buf_idle avg i(vddb) from=50u to=100u
if clk_idle > -1 and cmp_idle > -1 and i_comp_idle < 1 and i_buf_idle < 1
  let clk_idle_v = clk_idle
  let cmp_idle_v = cmp_idle
  let i_vddl_idle_na = -1e9*(i_comp_idle + i_buf_idle)
  echo "clk_idle_v = $&clk_idle_v"
  echo "cmp_idle_v = $&cmp_idle_v"
  echo "i_vddl_idle_na = $&i_vddl_idle_na"
else
  echo "error: idle run not measured"
end
.endc
.end
