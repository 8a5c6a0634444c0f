Herlume rise time, 20 fC at codes 0 and 15
.option num_threads=1 method=gear reltol=1e-4
.include $ROOT/top/herlume.spice
.include $ROOT/benches/apd.spice
.include $ROOT/build/stimuli/rise.spice

* supply and reference
.include $ROOT/benches/supply.spice

* code 0 loaded at 0.2 us, code 15 at 10 us
xdut in out iref_pin sck sdi upd rst_n preset_n sdo vdd 0 herlume
xapd in 0 apd q=20 tq=4u
xsecond in 0 apd_charge q=20 tq=16u
cnext out 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out xdut.code0 xdut.code1 xdut.code2 xdut.code3
tran 2n 16.3u
wrdata rise.txt v(out) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3)
.endc
.end
