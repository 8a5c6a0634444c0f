Leakage loop block bench
.option num_threads=1 method=gear reltol=1e-5 trtol=1
.include $ROOT/benches/supply.spice

* trim code 8 on sources, the register's static outputs
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* channel with an ammeter in the loop output
xbias iref_pin vbp vcp vcn vbn vbc vref ibc irst vdd 0 bias
xcore in out vbp vcp vcn vbn vbc vdd 0 csa_core
xfb in out code0 code1 code2 code3 vdd 0 feedback_array
xrstb irst vref vgr vdd 0 reset_bias
xrst in out vgr 0 reset_fb
xleak out vref loop ibc preset_n vdd 0 leak_comp
vloop loop in 0
cnext out 0 0.5p

* APD: 3 pF, leakage on a DC source, a falling step and one 30 fC pulse
cdet in 0 3p
ileak in 0 dc 0
istep 0 in pulse(0 0 100u 1u 1u 1 2)
iq in 0 pulse(0 30u 10u 0.1n 0.1n 0.9n 1)

.control
set num_threads=1
save out in vref loop xleak.vint xleak.filt vloop#branch

* operating point with no leakage
op
let base0 = v(out)
let err0_mv = (v(out) - v(vref))*1000
let stand_na = vloop#branch*1e9
let in_vref_mv = (v(in) - v(vref))*1000
echo "err0_mv = $&err0_mv"
echo "standing_na = $&stand_na"
echo "in_minus_vref_mv = $&in_vref_mv"

* range: 1.5 uA of leakage held
alter ileak dc = 1.5u
op
let err15_mv = (v(out) - v(vref))*1000
let vint15 = v(xleak.vint)
echo "err_1u5_mv = $&err15_mv"
echo "vint_1u5 = $&vint15"

* 30 fC pulse with no leakage
alter ileak dc = 0
echo "running the 30 fC pulse with no leakage"
tran 0.1u 400u 0 0.5u
set plot_a = $curplot

* 30 fC pulse on 1 uA of leakage
alter ileak dc = 1u
echo "running the 30 fC pulse on 1 uA"
tran 0.1u 400u 0 0.5u
set plot_b = $curplot

* falling step from 1 uA to 0 at 100 us
alter @istep[pulse] = [ 0 1u 100u 1u 1u 1 2 ]
echo "running the falling step"
tran 1u 5.1m 0 0.5u
set plot_c = $curplot

setplot $plot_a
meas tran b0 find v(out) at=9u
meas tran p0 max v(out) from=10u to=12u
meas tran low0 min v(out) from=12u to=400u
let height0 = p0 - b0
let under0_mv = (b0 - low0)*1000
set b0v = "$&b0"
set h0v = "$&height0"
echo "pulse_height_mv = $&height0"
echo "undershoot_0_mv = $&under0_mv"
linearize v(out)
let shape0 = v(out) - $b0v
set lin_a = $curplot

setplot $plot_b
meas tran b1 find v(out) at=9u
meas tran low1 min v(out) from=12u to=400u
let undershoot_mv = (b1 - low1)*1000
echo "undershoot_1u_mv = $&undershoot_mv"
set b1v = "$&b1"
linearize v(out)
let shape1 = v(out) - $b1v
let diff = shape1 - {$lin_a}.shape0
let window = (time ge 10u) and (time le 30u)
let dwin = abs(diff) * window
let shape_pct = 100*vecmax(dwin)/$h0v
echo "shape_diff_pct = $&shape_pct"

setplot $plot_c
meas tran bf find v(out) at=99u
let errf = abs(v(out) - bf)
meas tran back_at when errf=20m fall=last from=100u to=5.1m
let fall_recovery_ms = (back_at - 100u)*1000
meas tran fall_low min v(out) from=100u to=5.1m
meas tran end_v avg v(out) from=4.6m to=5.1m
let fall_end_mv = (end_v - bf)*1000
echo "fall_recovery_ms = $&fall_recovery_ms"
echo "fall_end_mv = $&fall_end_mv"
echo "fall_low_v = $&fall_low"
.endc
.end
