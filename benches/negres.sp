* negres: negative resistance seen by the motional branch, code 63
.include ../spice/frisk_tick.spice
.include fixtures.spice
.option gmin=1e-15 itl1=100000

vddo vddo 0 {vdd}
vddl vddl 0 {vlogic}
xref iref 0 reference
xtrim trim0 trim1 trim2 trim3 trim4 trim5 0 trim_driver code=63 vhigh={vlogic}
xdut vddo vddl 0 iref trim0 trim1 trim2 trim3 trim4 trim5 xin xout clk frisk_tick
cpin_in xin 0 0.5p
cpin_out xout 0 0.5p
xshunt xin xout crystal_shunt
cclk clk 0 20f
itest xin xout dc 0 ac 1

.control
set num_threads=1
op
option gmin=1e-14
op
option gmin=1e-15
ac lin 1 32768 32768
let split = abs(op1.v(xin) - op1.v(xout))
let drift = abs(op2.v(xin) - op1.v(xin))
let viref = op1.v(iref)
let z = v(xout) - v(xin)
let rneg = -real(z) / 38.194e3
let split_mv = split * 1e3
print split_mv drift viref
* an error line would void split_mv too, so a split leaves the margin unprinted
if split > 2e-3
  echo "note: xin and xout differ by more than 2 mV at the operating point, so no margin"
else
  if drift > 1e-3
    echo "error: the operating point moves by more than 1 mV from gmin 1e-15 to 1e-14"
  else
    if viref < 0.1
      echo "error: iref below 0.1 V, no real reference could feed it"
    else
      echo "rneg_rm = $&rneg"
    end
  end
end
.endc
.end
