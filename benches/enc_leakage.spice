Herlume equivalent noise charge against leakage, CR-RC2 at 200 ns peaking
.option num_threads=1
.include $ROOT/top/herlume.spice
.include $ROOT/benches/apd.spice

* supply and reference
.include $ROOT/benches/supply.spice

* code 8 on sources, the register's static outputs, as in the noise bench
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}
xdut in out out iref_pin code0 code1 code2 code3 preset_n vdd 0 herlume_analog
xapd in 0 apd q=1 tq=1u
cnext out 0 0.5p

* noise input, leakage and its shot noise from a resistor at 300.15 K
iin in 0 dc 0 ac 1
ileak in 0 dc 0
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
set per_electron = "$&per_electron"

* Full shot noise 2qI is the thermal noise of 2kT/(qI) at 300.15 K. Each
* point is refused when its operating point leaves out off vref.
save all
foreach leakage 0 10 25 50 75 100 150 200
  let amps = $leakage * 1e-9
  set amps = "$&amps"
  alter ileak dc = $amps
  op
  let offset_mv = 1000 * (v(out) - v(xdut.vref))
  let level = v(in)
  if abs(offset_mv) > 20
    echo "error: out sits $&offset_mv mV from vref at {$leakage} nA"
  else
    alter vshot dc = $&level
    if $leakage > 0
      let shot = 0.05173 / $amps
      alter rshot = $&shot
    end
    noise v(f6) iin dec 20 100 1g
    let enc = onoise_total / $per_electron
    echo "enc_{$leakage}na_e = $&enc"
  end
end
.endc
.end
