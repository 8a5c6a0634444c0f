Herlume leakage step from 1 uA to zero
.option num_threads=1 method=gear reltol=3e-4 trtol=1
.include $ROOT/top/herlume.spice
.include $ROOT/benches/shunts.spice
.include $ROOT/benches/apd.spice
.include $ROOT/build/stimuli/fall.spice

* supply and reference
.include $ROOT/benches/supply.spice

* leakage held at 1 uA, falling at 0.1 ms with a 1 us edge, 5 ms window after it
xdut in out iref_pin sck sdi upd rst_n preset_n sdo vdd 0 herlume
xapd in 0 apd ileak0=1u ileak1=0 tleak=100u edge=1u
cnext out 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out in
tran 1u 5.1m 0 0.5u
wrdata fall.txt v(out) v(in)
.endc
.end
