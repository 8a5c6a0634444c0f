Herlume reset return after 2 fC and 30 fC
.option num_threads=1 method=gear reltol=1e-4
.include $ROOT/top/herlume.spice
.include $ROOT/benches/apd.spice
.include $ROOT/build/stimuli/reset.spice

* supply and reference
.include $ROOT/benches/supply.spice

* code 8, 2 fC at 30 us and 30 fC at 42 us
xdut in out iref_pin sck sdi upd rst_n preset_n sdo vdd 0 herlume
xapd in 0 apd q=2 tq=30u
xlarge in 0 apd_charge q=30 tq=42u
cnext out 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out
tran 4n 50.5u
wrdata reset.txt v(out)
.endc
.end
