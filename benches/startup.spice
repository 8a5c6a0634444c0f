Herlume start-up from zero
.option num_threads=1 method=gear reltol=1e-5 trtol=1
.include $ROOT/top/herlume.spice
.include $ROOT/benches/apd.spice

* supply and reference ramp in 10 us, rst_n released at 20 us, preset_n at 30 us
vsupply vdd_source 0 pwl(0 0 10u {vdd})
rsupply vdd_source vdd 0.5
csupply vdd 0 100p
iref vdd iref_pin pwl(0 0 10u 10u)
riref vdd iref_pin 100meg
ciref iref_pin 0 1p
vrst_unit rst_unit 0 pwl(0 0 20u 0 20.001u 1)
erst rst_drive 0 rst_unit 0 {vdd}
rrst rst_drive rst_n 50
vpreset_unit preset_unit 0 pwl(0 0 30u 0 30.001u 1)
epreset preset_drive 0 preset_unit 0 {vdd}
rpreset preset_drive preset_n 50
vsck sck 0 0
vsdi sdi 0 0
vupd upd 0 0

* channel, no input
xdut in out iref_pin sck sdi upd rst_n preset_n sdo vdd 0 herlume
xapd in 0 apd
cnext out 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out in xdut.code3 xdut.xanalog.vref
tran 2u 6m 0 0.5u uic
wrdata startup.txt v(out) v(in) v(xdut.code3) v(xdut.xanalog.vref)
.endc
.end
