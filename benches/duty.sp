* duty: the drawn core's comparator and buffer, the pins forced by antiphase sines through a source impedance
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
cclk clk 0 20f
* the pins forced by antiphase sines about their rest level, XOUT's 1.3 times XIN's, each
* through 100 kohm: the comparator's kickback moves them against the macro's own pin
* capacitance as in the oscillator, and the amplifier's mean current moves them little.
* The resistors start open, so the operating point is the macro's own rest.
vlevel level 0 dc 0
vswing swing 0 dc 0
bin drivein 0 v = v(level) + v(swing)*sin(205887.4*time)
bout driveout 0 v = v(level) - 1.3*v(swing)*sin(205887.4*time)
rin drivein xin 1e15
rout driveout xout 1e15

.control
set num_threads=1
op
let rest = v(xin)
let rest_mv = 1e3*rest
print rest_mv
alter vlevel dc = $&rest
alter rin 100k
alter rout 100k
* the smallest and largest steady XIN amplitudes of the oscillate bench over the corners
set amp_low = 0.088
set amp_high = 0.206
foreach k 1 2
  if $k = 1
    let target = $amp_low
    set tag = low
  else
    let target = $amp_high
    set tag = high
  end
  alter vswing dc = $&target
  * four settling cycles, then the first five rises
  tran 30.5176n 289.92u 0 30.5176n
  let period = 1/32768
  foreach name rise1 rise2 rise3 rise4 rise5 fall1 fall2 fall3 fall4 xin_max xin_min xout_max xout_min
    let $name = -1e3
  end
  foreach name ivddl
    let $name = 1
  end
  let half = @vddl[dc]/2
  meas tran rise1 when v(clk)=half rise=1 td=128.2u
  meas tran rise2 when v(clk)=half rise=2 td=128.2u
  meas tran rise3 when v(clk)=half rise=3 td=128.2u
  meas tran rise4 when v(clk)=half rise=4 td=128.2u
  meas tran rise5 when v(clk)=half rise=5 td=128.2u
  meas tran fall1 when v(clk)=half fall=1 td=rise1
  meas tran fall2 when v(clk)=half fall=1 td=rise2
  meas tran fall3 when v(clk)=half fall=1 td=rise3
  meas tran fall4 when v(clk)=half fall=1 td=rise4
  meas tran xin_max max v(xin) from=rise1 to=rise5
  meas tran ivddl avg i(vddl) from=rise1 to=rise5
  meas tran xin_min min v(xin) from=rise1 to=rise5
  meas tran xout_max max v(xout) from=rise1 to=rise5
  meas tran xout_min min v(xout) from=rise1 to=rise5
  set valid = 1
  if rise1 < 0 or rise5 < 0 or fall1 < 0 or fall2 < 0 or fall3 < 0 or fall4 < 0
    set valid = 0
  end
  if abs(rise5 - rise1 - 4*period) > 0.01*period
    set valid = 0
  end
  if $valid = 1
    let duty_pct = 100*((fall1 - rise1) + (fall2 - rise2) + (fall3 - rise3) + (fall4 - rise4))/(rise5 - rise1)
    let amp_mv = 1e3*(xin_max - xin_min)/2
    let ratio = (xout_max - xout_min)/(xin_max - xin_min)
    let power_vddl_nw = -1e9*@vddl[dc]*ivddl
    echo "duty_pct = $&duty_pct"
    echo "duty_{$tag}_pct = $&duty_pct"
    echo "amplitude_{$tag}_mv = $&amp_mv"
    echo "ratio_{$tag} = $&ratio"
    echo "power_vddl_{$tag}_nw = $&power_vddl_nw"
  else
    echo "error: clock edges missing or out of period at the $tag amplitude"
  end
end
.endc
.end
