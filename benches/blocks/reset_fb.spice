Reset chain resistance on its own replica bias
.option num_threads=1

* supply, bias current and the baseline
vsupply vdd 0 {vdd}
vref vref 0 dc 0.35
irst vdd vgr dc 0.3u

* replica of one chain unit, diode-connected, source at vref
xreplica vgr vgr vref 0 sg13_lv_nmos w=0.15u l=10u ng=1

* chain with out at the baseline and in above it
vin in 0 dc 0.45
vout out 0 dc 0.35
xchain in out vgr 0 reset_fb

.control
set num_threads=1

* Take Rf at the resting point and with out above in after a large pulse
op
let rf_mohm = (v(in) - v(out)) / (-i(vin)) / 1e6
let vgr_v = v(vgr)
echo "rf_mohm = $&rf_mohm"
echo "vgr_v = $&vgr_v"
alter vout dc = 0.60
op
let rf_pulse_mohm = (v(out) - v(in)) / i(vin) / 1e6
echo "rf_pulse_mohm = $&rf_pulse_mohm"

.endc
.end
