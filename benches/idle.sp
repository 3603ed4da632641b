* idle: logic-rail supply with no crystal swing, xin held up to 30 mV off xout
.include ../spice/frisk_tick.spice
.include fixtures.spice
.option gmin=1e-15 vntol=1e-10 itl1=100000

vddo vddo 0 {vdd}
vddl vddl 0 {vlogic}
xref iref 0 reference
xtrim trim0 trim1 trim2 trim3 trim4 trim5 0 trim_driver code=32 vhigh={vlogic}
xdut vddo vddl 0 iref trim0 trim1 trim2 trim3 trim4 trim5 xin xout clk frisk_tick
cpin_in xin 0 0.5p
cpin_out xout 0 0.5p
cclk clk 0 20f

* input steps of 0.5 mV from -30 mV up to +30 mV and back, 200 us each, so every level is held
* on both sides of the hysteresis; it starts at -30 mV, outside it, so the operating point is not metastable
bsplit xin xout v = 30m - 0.5m*abs(floor(time/200u) - 120)

.control
set num_threads=1
save v(xin) v(xout) v(clk) v(vddl) i(vddl) v(iref) v(xdut.xcore.ibc) v(xdut.xcore.cmp)
tran 1u 48.4m 0 1u

* each level is averaged over the second half of its hold; the zero levels going up and coming down
* give the clk levels. A hold in which the comparator output moves by more than a tenth of the rail
* holds an edge, not a rest, and is counted apart; a settling output would show as more than two.
let split = v(xin) - v(xout)
let power = -i(vddl)*v(vddl)
let hold = 200u
let worst = -1
let clk_rise = -1e3
let clk_fall = -1e3
let failed = 0
let edges = 0
let k = 0
while k < 241
  let t0 = k*hold + hold/2
  let t1 = (k + 1)*hold
  let p_hold = -1
  let clk_hold = -1e3
  let cmp_hold = -1e3
  let split_hold = -1
  let cmp_start = -1e3
  let cmp_end = -1e3
  meas tran p_hold avg power from=$&t0 to=$&t1
  meas tran clk_hold avg v(clk) from=$&t0 to=$&t1
  meas tran cmp_hold avg v(xdut.xcore.cmp) from=$&t0 to=$&t1
  meas tran split_hold avg split from=$&t0 to=$&t1
  meas tran cmp_start find v(xdut.xcore.cmp) at=$&t0
  meas tran cmp_end find v(xdut.xcore.cmp) at=$&t1
  if p_hold < 0 or clk_hold < -1 or cmp_hold < -1 or split_hold = -1 or cmp_start < -1 or cmp_end < -1
    let failed = 1
  else
  if abs(cmp_end - cmp_start) > 0.1*v(vddl)[0]
    let edges = edges + 1
    let level = 1e3*split_hold
    echo "hold $&level mV: edge"
  else
    let p_nw = 1e9*p_hold
    let level = 1e3*split_hold
    echo "hold $&level mV: vddl $&p_nw nW, cmp $&cmp_hold V, clk $&clk_hold V"
    if p_hold > worst
      let worst = p_hold
    end
    if k = 60
      let clk_rise = clk_hold
    end
    if k = 180
      let clk_fall = clk_hold
    end
  end
  end
  let k = k + 1
end

* the bench is void unless the reference and the bias feed of the logic side are alive
let viref = -1
let vibc = -1
meas tran viref avg v(iref) from=0 to=48.2m
meas tran vibc min v(xdut.xcore.ibc) from=100u to=48.2m
if viref < 0.1
  echo "error: iref below 0.1 V, no real reference could feed it"
else
  if vibc < 0.1
    echo "error: ibc below 0.1 V, the logic side is not biased"
  else
    if failed = 1 or worst < 0 or clk_rise < -1 or clk_fall < -1
      echo "error: a hold was not measured"
    else
    if edges > 2
      echo "error: the output moved in $&edges holds, so it does not settle within a hold"
    else
      let idle_vddl_nw = 1e9*worst
      let idle_clk_v = clk_rise
      let idle_clk_return_v = clk_fall
      echo "idle_vddl_nw = $&idle_vddl_nw"
      echo "idle_clk_v = $&idle_clk_v"
      echo "idle_clk_return_v = $&idle_clk_return_v"
    end
    end
  end
end
.endc
.end
