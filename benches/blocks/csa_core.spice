Core amplifier open-loop gain
.option num_threads=1
.include $ROOT/benches/supply.spice

* bias from the reference current, as in the channel
xbias iref_pin vbp vcp vcn vbn vbc vref ibc irst vdd 0 bias
xcore in out vbp vcp vcn vbn vbc vdd 0 csa_core

* load and output compensation
cnext out 0 0.5p
cload out 0 0.1p

* DC servo on in: a bounded error amplifier of gain 40 behind a huge inductor
* holds out within 2 mV of vtarget, and the AC drive reaches in through a huge
* capacitor. The bound keeps in near its working level during the
* operating-point search, which otherwise settles with in far below ground.
* A gain of 200 left the .op at typ to ngspice's transient fallback.
vtarget target 0 0.35
bservo servo 0 v = 0.5 + 0.4*tanh(100*(v(out) - v(target)))
lservo servo in 1e9
cdrive drive in 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
save out in

* gain and unity-gain frequency at the baseline and the top of the range
foreach level 0.35 0.67
  alter vtarget dc = $level
  op
  let vout = v(out)
  let vin = v(in)
  echo "out at target $level: out $&vout V, in $&vin V"
  ac dec 20 1k 20g
  let gain = vdb(out)
  meas ac gain_db find gain at = 1k
  meas ac ugf when gain = 0 fall = last
  let ugf_mhz = ugf/1e6
  if $level = 0.35
    echo "gain_base_db = $&gain_db"
    echo "ugf_base_mhz = $&ugf_mhz"
  else
    echo "gain_top_db = $&gain_db"
    echo "ugf_top_mhz = $&ugf_mhz"
  end
  destroy all
end
.endc

.end
