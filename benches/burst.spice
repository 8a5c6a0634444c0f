Herlume burst of four 30 fC pulses at 1 uA leakage
.option num_threads=1 method=gear reltol=3e-4
.include $ROOT/top/herlume.spice
.include $ROOT/benches/shunts.spice
.include $ROOT/benches/apd.spice
.include $ROOT/build/stimuli/burst.spice

* supply and reference
.include $ROOT/benches/supply.spice

* four pulses 4 us apart, leakage settled at 1 uA
xdut in out iref_pin sck sdi upd rst_n preset_n sdo vdd 0 herlume
xapd in 0 apd q=30 tq=20u ileak0=1u ileak1=1u
xp2 in 0 apd_charge q=30 tq=24u
xp3 in 0 apd_charge q=30 tq=28u
xp4 in 0 apd_charge q=30 tq=32u
cnext out 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out xdut.xanalog.vref
tran 4n 60u
wrdata burst.txt v(out) v(xdut.xanalog.vref)
.endc
.end
