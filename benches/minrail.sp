* minrail: lowest oscillator rail that still sustains oscillation, code 32
.include ../spice/frisk_tick.spice
.include fixtures.spice
.option gmin=1e-15 itl1=100000

vddo vddo 0 {vdd}
vddl vddl 0 {vlogic}
xref iref 0 reference
xtrim trim0 trim1 trim2 trim3 trim4 trim5 0 trim_driver code=32 vhigh={vlogic}
xdut vddo vddl 0 iref trim0 trim1 trim2 trim3 trim4 trim5 xin xout clk frisk_tick
cpin_in xin 0 0.5p
cpin_out xout 0 0.5p
xshunt xin xout crystal_shunt
cclk clk 0 20f
itest xin xout dc 0 ac 1

.control
set num_threads=1
set low = 0.2
set high = 0.65
alter vddo dc=0.65
op
ac lin 1 32768 32768
let rneg = -real(v(xout) - v(xin)) / 38.194e3
if rneg < 1
  echo "error: no sustained oscillation even at 0.65 V"
else
  repeat 12
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alter vddo dc=$middle
    op
    let viref = v(iref)
    set viref = "$&viref"
    ac lin 1 32768 32768
    let rneg = -real(v(xout) - v(xin)) / 38.194e3
    if rneg >= 1 & $viref >= 0.1
      set high = $middle
    else
      set low = $middle
    end
  end
  let vdd_min_v = $high
  print vdd_min_v
end
.endc
.end
