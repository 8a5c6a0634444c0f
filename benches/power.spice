Herlume supply power, no input
.option num_threads=1 method=gear reltol=1e-4
.include $ROOT/top/herlume.spice
.include $ROOT/benches/apd.spice
.include $ROOT/build/stimuli/power.spice

* supply and reference
.include $ROOT/benches/supply.spice

* idle channel, code 8 loaded at the start and then left alone
xdut in out iref_pin sck sdi upd rst_n preset_n sdo vdd 0 herlume
xapd in 0 apd
cnext out 0 0.5p

.control
set num_threads=1
save vsupply#branch vdd_source
tran 10n 20u
meas tran supply_a avg vsupply#branch from=10u to=20u
meas tran supply_v avg v(vdd_source) from=10u to=20u
let power_mw = -supply_a * supply_v * 1e3
print power_mw
.endc
.end
