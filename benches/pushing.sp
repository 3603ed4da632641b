* pushing: oscillation frequency from the pin admittance at 0.55 V and 0.65 V
.include ../spice/frisk_core.spice
.include ../spice/frisk_tick.spice
.include fixtures.spice
.option gmin=1e-15

* the bench sets the oscillator rail itself
vddo vddo 0 0.55
vddl vddl 0 {vlogic}

* code 0
xref0 iref0 0 reference
xtrim0 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 0 trim_driver code=0 vhigh={vlogic}
xdut0 vddo vddl 0 iref0 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 in0 out0 clk0 frisk_tick
cpin_in0 in0 0 0.5p
cpin_out0 out0 0 0.5p
xshunt0 in0 out0 crystal_shunt
cclk0 clk0 0 20f
itest0 in0 out0 dc 0 ac 1

* code 32
xref32 iref32 0 reference
xtrim32 t32_0 t32_1 t32_2 t32_3 t32_4 t32_5 0 trim_driver code=32 vhigh={vlogic}
xdut32 vddo vddl 0 iref32 t32_0 t32_1 t32_2 t32_3 t32_4 t32_5 in32 out32 clk32 frisk_tick
cpin_in32 in32 0 0.5p
cpin_out32 out32 0 0.5p
xshunt32 in32 out32 crystal_shunt
cclk32 clk32 0 20f
itest32 in32 out32 dc 0 ac 1

* code 63
xref63 iref63 0 reference
xtrim63 t63_0 t63_1 t63_2 t63_3 t63_4 t63_5 0 trim_driver code=63 vhigh={vlogic}
xdut63 vddo vddl 0 iref63 t63_0 t63_1 t63_2 t63_3 t63_4 t63_5 in63 out63 clk63 frisk_tick
cpin_in63 in63 0 0.5p
cpin_out63 out63 0 0.5p
xshunt63 in63 out63 crystal_shunt
cclk63 clk63 0 20f
itest63 in63 out63 dc 0 ac 1

.control
set num_threads=1
set failed = 0
let lm = 5048.571
let cm = 4.68e-15
alter vddo dc=0.55
op
let split = max(abs(v(in0)-v(out0)), max(abs(v(in32)-v(out32)), abs(v(in63)-v(out63))))
let viref = min(v(iref0), min(v(iref32), v(iref63)))
if split > 2e-3
  set failed = 1
end
if viref < 0.1
  set failed = 2
end
ac lin 1 32768 32768
set low = $curplot
alter vddo dc=0.65
op
let split = max(abs(v(in0)-v(out0)), max(abs(v(in32)-v(out32)), abs(v(in63)-v(out63))))
let viref = min(v(iref0), min(v(iref32), v(iref63)))
if split > 2e-3
  set failed = 1
end
if viref < 0.1
  set failed = 2
end
ac lin 1 32768 32768
set high = $curplot
let worst = 0
let xlow = imag({$low}.v(out0) - {$low}.v(in0))
let xhigh = imag({$high}.v(out0) - {$high}.v(in0))
let flow = (-xlow + sqrt(xlow*xlow + 4*lm/cm))/(2*lm)/(2*pi)
let fhigh = (-xhigh + sqrt(xhigh*xhigh + 4*lm/cm))/(2*lm)/(2*pi)
let push0 = abs(fhigh - flow)/flow*1e6
print push0
if push0 > worst
  let worst = push0
end
let xlow = imag({$low}.v(out32) - {$low}.v(in32))
let xhigh = imag({$high}.v(out32) - {$high}.v(in32))
let flow = (-xlow + sqrt(xlow*xlow + 4*lm/cm))/(2*lm)/(2*pi)
let fhigh = (-xhigh + sqrt(xhigh*xhigh + 4*lm/cm))/(2*lm)/(2*pi)
let push32 = abs(fhigh - flow)/flow*1e6
print push32
if push32 > worst
  let worst = push32
end
let xlow = imag({$low}.v(out63) - {$low}.v(in63))
let xhigh = imag({$high}.v(out63) - {$high}.v(in63))
let flow = (-xlow + sqrt(xlow*xlow + 4*lm/cm))/(2*lm)/(2*pi)
let fhigh = (-xhigh + sqrt(xhigh*xhigh + 4*lm/cm))/(2*lm)/(2*pi)
let push63 = abs(fhigh - flow)/flow*1e6
print push63
if push63 > worst
  let worst = push63
end
if $failed = 1
  echo "error: xin and xout differ by more than 2 mV at the operating point"
else
if $failed = 2
  echo "error: iref below 0.1 V, no real reference could feed it"
else
  let pushing_ppm = worst
  print pushing_ppm
end
end
.endc
.end
