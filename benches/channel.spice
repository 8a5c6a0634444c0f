Herlume channel, serial load and 20 fC at code 8
.option num_threads=1 method=gear reltol=1e-4
.include $ROOT/top/herlume.spice
.include $ROOT/benches/apd.spice
.include $ROOT/build/stimuli/channel.spice

* supply and reference
.include $ROOT/benches/supply.spice

* channel with the APD and the next stage
xdut in out iref_pin sck sdi upd rst_n preset_n sdo vdd 0 herlume
xapd in 0 apd q=20 tq=6u
cnext out 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out in xdut.xanalog.vref xdut.code0 xdut.code1 xdut.code2 xdut.code3
tran 1n 6.6u

* input above vref before the pulse
let in_above_vref = (v(in) - v(xdut.xanalog.vref)) * 1000
meas tran in_above_vref_mv find in_above_vref at=5.9u

wrdata channel.txt v(out) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3)
.endc
.end
