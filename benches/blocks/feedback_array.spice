Feedback array capacitance and switch resistance

.option num_threads=1

vsupply vdd 0 {vdd}
vin in 0 dc 0.5 ac 0
vout out 0 dc 0.35 ac 1
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
xarray in out code0 code1 code2 code3 vdd 0 feedback_array

.control
set num_threads=1
set noinit

* Read the supply for the code levels
op
let supply = v(vdd)
set high = "$&supply"

* Measure Cf at every code with out at the baseline
echo "measuring Cf at codes 0 to 15"
set prev = 0
set stepmax = 0
set stepmin = 100
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor(($code - 8*b3)/4)
  let b1 = floor(($code - 8*b3 - 4*b2)/2)
  let b0 = $code - 8*b3 - 4*b2 - 2*b1
  let v0 = b0*$high
  let v1 = b1*$high
  let v2 = b2*$high
  let v3 = b3*$high
  alter vcode0 dc = $&v0
  alter vcode1 dc = $&v1
  alter vcode2 dc = $&v2
  alter vcode3 dc = $&v3
  ac lin 1 1meg 1meg
  let cf = imag(i(vin))/(2*pi*1e6)*1e15
  echo "cf_code{$code}_ff = $&cf"
  if $code > 0
    let step = 100*(cf - $prev)/$prev
    if step > $stepmax
      set stepmax = "$&step"
    end
    if step < $stepmin
      set stepmin = "$&step"
    end
  end
  if $code = 0
    set cf0 = "$&cf"
  end
  if $code = 1
    set trim0 = "$&cf"
  end
  if $code = 2
    set trim1 = "$&cf"
  end
  if $code = 4
    set trim2 = "$&cf"
  end
  if $code = 7
    set cf7 = "$&cf"
  end
  if $code = 8
    set cf8 = "$&cf"
    set trim3 = "$&cf"
  end
  if $code = 15
    set cf15 = "$&cf"
  end
  set prev = "$&cf"
  destroy all
end
let mid = ($cf7 + $cf8)/2
let span_low = 100*($cf0/mid - 1)
let span_high = 100*($cf15/mid - 1)
echo "cf_mid_ff = $&mid"
echo "span_low_pct = $&span_low"
echo "span_high_pct = $&span_high"
echo "step_max_pct = $stepmax"
echo "step_min_pct = $stepmin"

* Derive the capacitance of each bit
let ctrim0 = $trim0 - $cf0
let ctrim1 = $trim1 - $cf0
let ctrim2 = $trim2 - $cf0
let ctrim3 = $trim3 - $cf0
echo "ctrim0_ff = $&ctrim0"
echo "ctrim1_ff = $&ctrim1"
echo "ctrim2_ff = $&ctrim2"
echo "ctrim3_ff = $&ctrim3"
set ct0 = "$&ctrim0"
set ct1 = "$&ctrim1"
set ct2 = "$&ctrim2"
set ct3 = "$&ctrim3"

* Measure the loads on in and out beside Cf at codes 0 and 15
echo "measuring loads at codes 0 and 15"
foreach code 0 15
  let level = $high*$code/15
  alter vcode0 dc = $&level
  alter vcode1 dc = $&level
  alter vcode2 dc = $&level
  alter vcode3 dc = $&level
  alter @vin[acmag] = 0
  alter @vout[acmag] = 1
  ac lin 1 1meg 1meg
  let cf = imag(i(vin))/(2*pi*1e6)*1e15
  let cout = -imag(i(vout))/(2*pi*1e6)*1e15 - cf
  set cfnow = "$&cf"
  echo "cout_code{$code}_ff = $&cout"
  alter @vin[acmag] = 1
  alter @vout[acmag] = 0
  ac lin 1 1meg 1meg
  let cin = -imag(i(vin))/(2*pi*1e6)*1e15 - $cfnow
  echo "cin_code{$code}_ff = $&cin"
  destroy all
end
alter @vin[acmag] = 0
alter @vout[acmag] = 1

* Take each plate's time constant with its parasitics from the phase at 20 MHz
echo "measuring plate time constants at 20 MHz"
set taumax = 0
foreach level 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70
  alter vout dc = $level
  alter vcode0 dc = 0
  alter vcode1 dc = 0
  alter vcode2 dc = 0
  alter vcode3 dc = 0
  ac lin 1 20meg 20meg
  let yr = real(i(vin))
  let yi = imag(i(vin))
  set yr0 = "$&yr"
  set yi0 = "$&yi"
  destroy all
  foreach bit 0 1 2 3
    alter vcode{$bit} dc = $high
    ac lin 1 20meg 20meg
    let tau = 1e9*(real(i(vin)) - $yr0)/(2*pi*20e6*(imag(i(vin)) - $yi0))
    if tau > $taumax
      set taumax = "$&tau"
    end
    alter vcode{$bit} dc = 0
    destroy all
  end
end
echo "tau_plate_max_ns = $taumax"

* Take the static supply current from a short transient
echo "measuring static supply current"
foreach code 0 15
  let level = $high*$code/15
  alter vcode0 dc = $&level
  alter vcode1 dc = $&level
  alter vcode2 dc = $&level
  alter vcode3 dc = $&level
  alter vout dc = 0.35
  tran 0.1n 20n
  let idd = -1e9*mean(i(vsupply))
  let iout = -1e9*mean(i(vout))
  echo "idd_code{$code}_na = $&idd"
  echo "iout_code{$code}_na = $&iout"
  destroy all
end
.endc

.end
