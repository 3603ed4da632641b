* load: pin capacitances and small-signal oscillation frequency at code 32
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
iin 0 xin dc 0 ac 1
iout 0 xout dc 0 ac 0

.control
set num_threads=1
op
set failed = 0
if abs(v(xin) - v(xout)) > 2e-3
  set failed = 1
end
if v(iref) < 0.1
  set failed = 2
end
ac lin 1 32768 32768
set first = $curplot
alter iin ac=0
alter iout ac=1
ac lin 1 32768 32768
let z11 = {$first}.v(xin)
let z21 = {$first}.v(xout)
let z12 = v(xin)
let z22 = v(xout)
let w = 2*pi*32768
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
* c12 from the reverse admittance; the forward one carries the amplifier's gm
let c1_pf = imag(y11 + y12)/w*1e12
let c2_pf = imag(y22 + y12)/w*1e12
let c12_ff = -imag(y12)/w*1e15
* the crystal's shunt across the pins, then the motional branch's resonance
let b11 = y11 + j(w*1.15e-12)
let b22 = y22 + j(w*1.15e-12)
let b12 = y12 - j(w*1.15e-12)
let b21 = y21 - j(w*1.15e-12)
let zload = (b11 + b22 + b12 + b21)/(b11*b22 - b12*b21)
let x = imag(zload)
let f = (-x + sqrt(x*x + 4*5048.571/4.68e-15))/(2*5048.571)/(2*pi)
let load_ppm = (f/32768 - 1)*1e6
if $failed = 1
  echo "error: xin and xout differ by more than 2 mV at the operating point"
else
  if $failed = 2
    echo "error: iref below 0.1 V, no real reference could feed it"
  else
    echo "c1_pf = $&c1_pf"
    echo "c2_pf = $&c2_pf"
    echo "c12_ff = $&c12_ff"
    echo "load_ppm = $&load_ppm"
  end
end
.endc
.end
