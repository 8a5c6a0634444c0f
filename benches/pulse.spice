Herlume 30 fC pulse with no leakage and on 1 uA
.option num_threads=1 method=gear reltol=3e-4 trtol=1
.include $ROOT/top/herlume.spice
.include $ROOT/benches/shunts.spice
.include $ROOT/benches/apd.spice

* supply and reference of the first channel
.include $ROOT/benches/supply.spice

* reference of the second channel, as for the first
iref1 vdd iref_pin1 10u
riref1 vdd iref_pin1 100meg
ciref1 iref_pin1 0 1p

* Code 8 is held by sources on the code lines, so that the two channels need
* no second co-simulated register. They stand for its static outputs.
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}

* the same pulse at 10 us on a quiet pixel and on one with 1 uA of leakage
xquiet in0 out0 out0 iref_pin code0 code1 code2 code3 preset_n vdd 0 herlume_analog
xapd0 in0 0 apd q=30 tq=10u
cnext0 out0 0 0.5p
xleaky in1 out1 out1 iref_pin1 code0 code1 code2 code3 preset_n vdd 0 herlume_analog
xapd1 in1 0 apd q=30 tq=10u ileak0=1u ileak1=1u
cnext1 out1 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out0 out1 xquiet.vref xleaky.vref
tran 2n 510u 0 0.2u
wrdata pulse.txt v(out0) v(out1) v(xquiet.vref) v(xleaky.vref)
.endc
.end
