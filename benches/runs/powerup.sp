* powerup: rail order and reference delay; order 0 raises VDDO first, order 1 VDDL first,
* the second rail 1 ms later; IREF arrives `late` seconds after the first rail
.include ../../spice/frisk_tick.spice
.include ../fixtures.spice
.option gmin=1e-15 itl1=100000

.param t_o = {order*1m}
.param t_l = {(1-order)*1m}
vddo vddo 0 pwl(0 0 {t_o+1u} 0 {t_o+101u} {vdd})
vddl vddl 0 pwl(0 0 {t_l+1u} 0 {t_l+101u} {vlogic})
iref iref 0 pwl(0 0 {late+1u} 0 {late+101u} 5n)
rsource iref 0 10g
csource iref 0 1p
* marks the reference's arrival for the measures
vmark mark 0 pwl(0 0 {late+1u} 0 {late+2u} 1)
xtrim trim0 trim1 trim2 trim3 trim4 trim5 0 trim_driver code=63 vhigh={vlogic}
xdut vddo vddl 0 iref trim0 trim1 trim2 trim3 trim4 trim5 xin xout clk frisk_tick
cpin_in xin 0 0.5p
cpin_out xout 0 0.5p
xshunt xin xout crystal_shunt
cclk clk 0 20f

.control
set num_threads=1
save v(xin) v(xout) v(clk) v(vddl) i(vddl) v(iref) v(mark)
tran 10u 0.3 0 50u uic
let pl = -v(vddl)*i(vddl)
meas tran ref_on_s when v(mark)=0.5 rise=1
let to = ref_on_s
meas tran clk_before_ref_v max v(clk) from=0 to=to
meas tran clk_after_ref_v max v(clk) from=ref_on_s to=0.3
meas tran clk_end_v find v(clk) at=0.3
print ref_on_s clk_before_ref_v clk_after_ref_v clk_end_v
* logic-rail power with the reference absent, both rails up; 10 gohm still draws some
if ref_on_s > 3m
  meas tran p_absent avg pl from=1.2m to=to
  let vddl_absent_nw = p_absent*1e9
  print vddl_absent_nw
end
let away = abs(v(xin) - v(xin)[length(v(xin))-1])
let split = abs(v(xin) - v(xout))
let bad = (away gt 0.01) + (split gt 0.01)
let settle_s = vecmax(time * (bad gt 0))
print settle_s
.endc
.end
