capbank: trim bank admittance at 32.768 kHz over all 64 codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/frisk_capbank.spice
.option gmin=1e-15 vntol=1e-10
.param vlogic=1.8

* crystal pin at its bias, through a source impedance
vdrive drive 0 dc 0.25 ac 1
rsource drive p 1k
xbank p b0 b1 b2 b3 b4 b5 0 frisk_capbank

* static trim pins, 0 or vlogic through 1k
vselect0 select0 0 dc 0
vselect1 select1 0 dc 0
vselect2 select2 0 dc 0
vselect3 select3 0 dc 0
vselect4 select4 0 dc 0
vselect5 select5 0 dc 0
etrim0 trim0 0 select0 0 {vlogic}
etrim1 trim1 0 select1 0 {vlogic}
etrim2 trim2 0 select2 0 {vlogic}
etrim3 trim3 0 select3 0 {vlogic}
etrim4 trim4 0 select4 0 {vlogic}
etrim5 trim5 0 select5 0 {vlogic}
rtrim0 trim0 b0 1k
rtrim1 trim1 b1 1k
rtrim2 trim2 b2 1k
rtrim3 trim3 b3 1k
rtrim4 trim4 b4 1k
rtrim5 trim5 b5 1k

.control
set num_threads=1
let omega = 2*pi*32768
let capacitance = vector(64)
let resistance = vector(64)
let conductance = vector(64)
let code = 0
while code < 64
  let bit = code - 2*floor(code/2)
  alter vselect0 dc = $&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alter vselect1 dc = $&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alter vselect2 dc = $&bit
  let bit = floor(code/8) - 2*floor(code/16)
  alter vselect3 dc = $&bit
  let bit = floor(code/16) - 2*floor(code/32)
  alter vselect4 dc = $&bit
  let bit = floor(code/32)
  alter vselect5 dc = $&bit
  ac lin 1 32768 32768

  * admittance looking into p; the source current flows into its plus node
  let admittance = -i(vdrive)/v(p)
  let c_now = imag(admittance)/omega
  let r_now = real(1/admittance)
  let g_now = real(admittance)
  * copied by plot name, since $& text keeps only six digits
  set acplot = $curplot
  setplot const
  let capacitance[code] = {$acplot}.c_now
  let resistance[code] = {$acplot}.r_now
  let conductance[code] = {$acplot}.g_now
  destroy $acplot
  let code = code + 1
end

* c(code) table
let code = 0
while code < 64
  let c_ff = capacitance[code]*1e15
  echo code $&code c_ff $&c_ff
  let code = code + 1
end

let step = capacitance[1,63] - capacitance[0,62]
let c_code0_pf = capacitance[0]*1e12
let c_code32_pf = capacitance[32]*1e12
let c_code63_pf = capacitance[63]*1e12
let step_max_ff = vecmax(step)*1e15
let step_min_ff = vecmin(step)*1e15
let step_mean_ff = (capacitance[63] - capacitance[0])/63*1e15
let c_off_unit_ff = capacitance[0]/63*1e15
let r_series_code63_kohm = resistance[63]*1e-3
let g_code0_ns = conductance[0]*1e9
print c_code0_pf c_code32_pf c_code63_pf
print step_max_ff step_min_ff step_mean_ff c_off_unit_ff
print r_series_code63_kohm g_code0_ns

* switched-off plates float on leakage: lsb and msb units at code 0
alter vselect0 dc = 0
alter vselect1 dc = 0
alter vselect2 dc = 0
alter vselect3 dc = 0
alter vselect4 dc = 0
alter vselect5 dc = 0
op
let v_off_lsb_mv = v(xbank.plate0)*1e3
let v_off_msb_mv = v(xbank.plate5)*1e3
print v_off_lsb_mv v_off_msb_mv
.endc
.end
