Herlume integral nonlinearity, code 0, 2 to 30 fC
.option num_threads=1 method=gear reltol=1e-4
.include $ROOT/top/herlume.spice
.include $ROOT/benches/apd.spice
.include $ROOT/build/stimuli/inl.spice

* supply and reference
.include $ROOT/benches/supply.spice

* seven charges 8 us apart after code 0 is loaded
xdut in out iref_pin sck sdi upd rst_n preset_n sdo vdd 0 herlume
xapd in 0 apd q=2 tq=4u
xq5 in 0 apd_charge q=5 tq=12u
xq10 in 0 apd_charge q=10 tq=20u
xq15 in 0 apd_charge q=15 tq=28u
xq20 in 0 apd_charge q=20 tq=36u
xq25 in 0 apd_charge q=25 tq=44u
xq30 in 0 apd_charge q=30 tq=52u
cnext out 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out xdut.code0 xdut.code1 xdut.code2 xdut.code3
tran 4n 52.5u
wrdata inl.txt v(out) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3)
.endc
.end
