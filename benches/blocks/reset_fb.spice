Reset chain resistance on the channel's bias
.option num_threads=1

* supply and reference current
.include $ROOT/benches/supply.spice

* bias and replica as in the channel, the ibc sink fed from vdd
xbias iref_pin vbp vcp vcn vbn vbc vref vdd irst_sink vdd 0 bias
virst irst irst_sink 0
xrstb irst vref vgr vdd 0 reset_bias

* out follows vref without loading it, in near its operating point in the channel
eout out_ref 0 vref 0 1
vout out out_ref dc 0 ac 1
vin in 0 dc 0.45 ac 0
xchain in out vgr 0 reset_fb

.control
set num_threads=1

* operating point
op
let vgr_v = v(vgr)
let vref_v = v(vref)
let irst_ua = i(virst) * 1e6
let standing_na = -i(vin) * 1e9
echo "vgr_v = $&vgr_v"
echo "vref_v = $&vref_v"
echo "irst_ua = $&irst_ua"
echo "standing_na = $&standing_na"

* Drive out with in held, as the core holds in while Cf discharges. Seen
* from in, the chain is near saturation at that end and reads higher.
* Both are taken at 1 mHz, well below the corner of the pseudo-resistor
* filter on vgr, so the gates hold still as they do at DC.
ac lin 1 1m 1m
let rf_mohm = 1 / real(-i(vout)) / 1e6
echo "rf_mohm = $&rf_mohm"

alter vout ac = 0
alter vin ac = 1
ac lin 1 1m 1m
let rf_in_mohm = 1 / real(-i(vin)) / 1e6
echo "rf_in_mohm = $&rf_in_mohm"

.endc
.end
