Herlume trim steps from the feedback capacitance at 1 MHz
* reltol of 1e-4, because at 1e-3 the .op of one code at ss, 27 C, 1.08 V
* with best-case passives failed every stepping and fell to a transient
* operating point that is not the channel's
.option num_threads=1 reltol=1e-4
.include $ROOT/top/herlume.spice
.include $ROOT/benches/apd.spice

* supply and reference
.include $ROOT/benches/supply.spice

* The code lines are held by sources, because the register's co-simulation
* cannot run in an AC analysis. They stand for its static outputs.
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
xdut in out out iref_pin code0 code1 code2 code3 preset_n vdd 0 herlume_analog
xapd in 0 apd
cnext out 0 0.5p

* test current drawn out of in
iin in 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save out xdut.vref

* Refuse the steps on an operating point away from vref, because a failed
* .op can fall back silently to a dead transient state.
op
let offset_mv = 1000 * (v(out) - v(xdut.vref))
echo "operating point at code 0: out - vref = $&offset_mv mV"
if abs(offset_mv) > 20
  echo "error: out is not on vref at the operating point, so no steps are written"
  let code = 16
else
  let code = 0
end
setplot const
let code = op1.code

* Write the transimpedance at each code. The imaginary part of its inverse is
* the feedback capacitance, whereas its magnitude at 1 MHz, only a few times
* above the RfCf corner, still carries some of Rf. A reset chain whose gates
* are held would add its own line admittance here.
let supply = @vsupply[dc]
while code < 16
  let level0 = (code - 2 * floor(code / 2)) * supply
  let level1 = (floor(code / 2) - 2 * floor(code / 4)) * supply
  let level2 = (floor(code / 4) - 2 * floor(code / 8)) * supply
  let level3 = floor(code / 8) * supply
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  ac lin 1 1meg 1meg
  let zreal = real(v(out))
  let zimag = imag(v(out))
  wrdata steps.txt zreal zimag
  setplot const
  let code = code + 1
end
.endc
.end
