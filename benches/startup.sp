* startup: self-biased amplifier from power-up, code 63
.include ../spice/frisk_tick.spice
.include fixtures.spice
.option gmin=1e-15 itl1=100000

* rails, reference and trim pins rise together in 100 us
vddo vddo 0 dc {vdd} pwl(0 0 100u {vdd})
vddl vddl 0 dc {vlogic} pwl(0 0 100u {vlogic})
xref iref 0 reference held=0 rise=100u
xtrim trim0 trim1 trim2 trim3 trim4 trim5 0 trim_driver code=63 vhigh={vlogic} held=0 rise=100u
xdut vddo vddl 0 iref trim0 trim1 trim2 trim3 trim4 trim5 xin xout clk frisk_tick
cpin_in xin 0 0.5p
cpin_out xout 0 0.5p
xshunt xin xout crystal_shunt
cclk clk 0 20f

.control
set num_threads=1
save xin xout iref
op
let xin_op = v(xin)
set xin_op = "$&xin_op"
let viref = v(iref)
set viref = "$&viref"
tran 100u 20 0 10m uic
let away = abs(v(xin) - $xin_op)
let split = abs(v(xin) - v(xout))
let bad = (away gt 0.01) + (split gt 0.01)
let last = vecmax(time * (bad gt 0))
let end = vecmax(time)
if $viref < 0.1
  echo "error: iref below 0.1 V, no real reference could feed it"
else
if last < 0.95*end
  let settle_s = last
  print settle_s
else
  echo "error: xin has not settled within 10 mV by the end of the run"
end
end
.endc
.end
