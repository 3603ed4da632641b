* core_power: power of the core alone from both rails, reference and pin loads in place
.include fixtures.spice
.option gmin=1e-15 itl1=100000

vddo vddo 0 {vdd}
vddl vddl 0 {vlogic}
xref iref 0 reference
xdut vddo vddl 0 iref xin xout clk frisk_core
cpin_in xin 0 0.5p
cpin_out xout 0 0.5p
xshunt xin xout crystal_shunt
cclk clk 0 20f

.control
set num_threads=1
op
option gmin=1e-14
op
option gmin=1e-15
let split = abs(op1.v(xin) - op1.v(xout))
let drift = abs(op2.v(xin) - op1.v(xin))
let viref = op1.v(iref)
print split drift viref
save v(vddo) v(vddl) i(vddo) i(vddl)
if split > 2e-3
  echo "error: xin and xout differ by more than 2 mV at the operating point"
else
  if drift > 1e-3
    echo "error: the operating point moves by more than 1 mV from gmin 1e-15 to 1e-14"
  else
    if viref < 0.1
      echo "error: iref below 0.1 V, no real reference could feed it"
    else
      * idle power from a transient, averaged over its second half
      tran 10u 4m 0 10u
      let pw = -(v(vddo)*i(vddo) + v(vddl)*i(vddl))
      let pavg = -1
      meas tran pavg avg pw from=2m to=4m
      let pw_nw = pavg*1e9
      if pavg <= 0
        echo "error: no power measured"
      else
        echo "power_nw = $&pw_nw"
      end
    end
  end
end
.endc
.end
