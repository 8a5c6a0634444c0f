Herlume equivalent noise charge, CR-RC2 at 200 ns peaking
.option num_threads=1
.include $ROOT/top/herlume.spice
.include $ROOT/benches/apd.spice

* supply and reference
.include $ROOT/benches/supply.spice

* Code 8 is held by sources on the code lines, because the register's
* co-simulation cannot run in .noise. They stand for its static outputs.
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}
xdut in out out iref_pin code0 code1 code2 code3 preset_n vdd 0 herlume_analog
xapd in 0 apd q=1 tq=1u
cnext out 0 0.5p

* noise input reference and detector shot noise (2qI at 75 nA, off at first)
* The shot resistor returns to the operating level of in, so it carries no DC.
iin in 0 dc 0 ac 1
ileak75 in 0 dc 0
rshot in shot 1e15 temp=27
vshot shot 0 dc 0

* CR-RC2 weighting filter, tau 100 ns, noiseless
ebuf1 f1 0 out 0 1
cdiff f1 f2 1p
rdiff f2 0 100k noisy=0
ebuf2 f3 0 f2 0 1
rint1 f3 f4 100k noisy=0
cint1 f4 0 1p
ebuf3 f5 0 f4 0 1
rint2 f5 f6 100k noisy=0
cint2 f6 0 1p

.control
set num_threads=1

* weighted peak of 1 fC (6241.5 electrons)
save f6
tran 1n 3u
meas tran base find v(f6) at=0.99u
meas tran top max v(f6) from=1u to=2u
let per_electron = (top - base) / 6241.5

* operating point, which must hold out on vref
save all
op
let offset_clean = v(out) - v(xdut.vref)

* output noise, no leakage
noise v(f6) iin dec 20 100 1g
let noise_clean = onoise_total

* output noise with 75 nA and its shot noise (689.9 kOhm at 300.15 K)
alter ileak75 dc = 75n
op
let level = v(in)
let offset_leak = v(out) - v(xdut.vref)
alter vshot dc = $&level
alter rshot = 689.9k
noise v(f6) iin dec 20 100 1g
let noise_leak = onoise_total

* Refuse a figure taken on an operating point away from vref, because a
* failed .op can fall back silently to a dead transient state.
let offset_clean_mv = 1000 * op1.offset_clean
let offset_leak_mv = 1000 * op2.offset_leak
echo "operating point: out - vref = $&offset_clean_mv mV clean, $&offset_leak_mv mV at 75 nA"
if abs(offset_clean_mv) < 20
  let enc_e = noise2.noise_clean / tran1.per_electron
  echo "ENC below is an estimate from .noise, weighted by CR-RC2 of 200 ns peaking."
  print enc_e
else
  echo "error: out is not on vref at the operating point, so no ENC is given without leakage"
end
if abs(offset_leak_mv) < 20
  let enc_leak75_e = noise4.noise_leak / tran1.per_electron
  print enc_leak75_e
else
  echo "error: out is not on vref at the operating point, so no ENC is given at 75 nA"
end
.endc
.end
