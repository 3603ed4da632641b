* pushing: oscillation frequency from the pin admittance at 0.55 V and 0.65 V
.include ../spice/frisk_tick.spice
.include fixtures.spice
.option gmin=1e-15 itl1=100000

* the bench sets the oscillator rail itself
vddo vddo 0 0.55
vddl vddl 0 {vlogic}
xref iref 0 reference
xtrim trim0 trim1 trim2 trim3 trim4 trim5 0 trim_driver code=0 vhigh={vlogic}
xdut vddo vddl 0 iref trim0 trim1 trim2 trim3 trim4 trim5 xin xout clk frisk_tick
cpin_in xin 0 0.5p
cpin_out xout 0 0.5p
xshunt xin xout crystal_shunt
cclk clk 0 20f
itest xin xout dc 0 ac 1

.control
set num_threads=1
set failed = 0
let lm = 5048.571
let cm = 4.68e-15
set worst = 0
op
let high = v(vddl)
set high = "$&high"
foreach code 0 32 63
  * trim levels: code 0 all low, 32 the MSB, 63 all high
  foreach k 0 1 2 3 4
    if $code = 63
      alter v.xtrim.v$k dc = $high
    else
      alter v.xtrim.v$k dc = 0
    end
  end
  if $code = 0
    alter v.xtrim.v5 dc = 0
  else
    alter v.xtrim.v5 dc = $high
  end
  foreach rail 0.55 0.65
    alter vddo dc=$rail
    op
    let split = abs(v(xin) - v(xout))
    if split > 2e-3
      set failed = 1
    end
    if v(iref) < 0.1
      set failed = 2
    end
    if $code = 32
      let inow = -i(vddo)*1e9
      if $rail = 0.55
        set ivlow = "$&inow"
      else
        set ivhigh = "$&inow"
      end
    end
    ac lin 1 32768 32768
    set plot$rail = $curplot
  end
  let xlow = imag({$plot0.55}.v(xout) - {$plot0.55}.v(xin))
  let xhigh = imag({$plot0.65}.v(xout) - {$plot0.65}.v(xin))
  let flow = (-xlow + sqrt(xlow*xlow + 4*lm/cm))/(2*lm)/(2*pi)
  let fhigh = (-xhigh + sqrt(xhigh*xhigh + 4*lm/cm))/(2*lm)/(2*pi)
  let push = abs(fhigh - flow)/flow*1e6
  echo "push_code$code = $&push"
  if push > $worst
    set worst = "$&push"
  end
end
if $failed = 1
  echo "error: xin and xout differ by more than 2 mV at the operating point"
else
  if $failed = 2
    echo "error: iref below 0.1 V, no real reference could feed it"
  else
    let pushing_ppm = $worst
    print pushing_ppm
    * vddo current at code 32: mirror diode, amplifier feed, ibc and the start-up ramp
    let vddo_na_055 = $ivlow
    let vddo_na_065 = $ivhigh
    let vddo_change_pct = 100*(vddo_na_065/vddo_na_055 - 1)
    print vddo_na_055 vddo_na_065 vddo_change_pct
  end
end
.endc
.end
