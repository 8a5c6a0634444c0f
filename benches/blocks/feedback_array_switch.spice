Feedback array switch resistance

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

* Derive the capacitance of each bit from code 0 and its own code
foreach bit 0 1 2 3
  ac lin 1 1meg 1meg
  let base = imag(i(vin))/(2*pi*1e6)*1e15
  set basev = "$&base"
  destroy all
  alter vcode{$bit} dc = $high
  ac lin 1 1meg 1meg
  let c = imag(i(vin))/(2*pi*1e6)*1e15 - $basev
  set ct{$bit} = "$&c"
  alter vcode{$bit} dc = 0
  destroy all
end

* Sweep the switch resistance with every bit on, out from 0.30 to 0.70 V.
* Each unit has a gate of its own, so a bit's resistance is one gate's over
* the bit's copies.
echo "measuring switch resistance from 0.30 to 0.70 V"
alter vcode0 dc = $high
alter vcode1 dc = $high
alter vcode2 dc = $high
alter vcode3 dc = $high
set ronmax0 = 0
set ronmax1 = 0
set ronmax2 = 0
set ronmax3 = 0
set rcmax = 0
foreach level 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70
  alter vout dc = $level
  op
  let ron0 = 1e-3/(@n.xarray.xmtn0.nsg13_lv_nmos[gds] + @n.xarray.xmtp0.nsg13_lv_pmos[gds])
  let ron1 = 1e-3/(@n.xarray.xmtn1.nsg13_lv_nmos[gds] + @n.xarray.xmtp1.nsg13_lv_pmos[gds])
  let ron2 = 1e-3/(@n.xarray.xmtn2_0.nsg13_lv_nmos[gds] + @n.xarray.xmtp2_0.nsg13_lv_pmos[gds])/2
  let ron3 = 1e-3/(@n.xarray.xmtn3_0.nsg13_lv_nmos[gds] + @n.xarray.xmtp3_0.nsg13_lv_pmos[gds])/4
  let rc0 = ron0*$ct0*1e-3
  let rc1 = ron1*$ct1*1e-3
  let rc2 = ron2*$ct2*1e-3
  let rc3 = ron3*$ct3*1e-3
  echo "out $level V: ron_kohm $&ron0 $&ron1 $&ron2 $&ron3, ron_ctrim_ns $&rc0 $&rc1 $&rc2 $&rc3"
  if ron0 > $ronmax0
    set ronmax0 = "$&ron0"
  end
  if ron1 > $ronmax1
    set ronmax1 = "$&ron1"
  end
  if ron2 > $ronmax2
    set ronmax2 = "$&ron2"
  end
  if ron3 > $ronmax3
    set ronmax3 = "$&ron3"
  end
  if rc0 > $rcmax
    set rcmax = "$&rc0"
  end
  if rc1 > $rcmax
    set rcmax = "$&rc1"
  end
  if rc2 > $rcmax
    set rcmax = "$&rc2"
  end
  if rc3 > $rcmax
    set rcmax = "$&rc3"
  end
  destroy all
end
echo "ron_bit0_max_kohm = $ronmax0"
echo "ron_bit1_max_kohm = $ronmax1"
echo "ron_bit2_max_kohm = $ronmax2"
echo "ron_bit3_max_kohm = $ronmax3"
echo "ron_ctrim_max_ns = $rcmax"

* Read the load switch resistance
alter vout dc = 0.35
op
let rload0 = 1e-3/@n.xarray.xml0.nsg13_lv_nmos[gds]
let rload1 = 1e-3/@n.xarray.xml1.nsg13_lv_nmos[gds]
let rload2 = 1e-3/@n.xarray.xml2.nsg13_lv_nmos[gds]
let rload3 = 1e-3/@n.xarray.xml3.nsg13_lv_nmos[gds]
echo "ron_load0_kohm = $&rload0"
echo "ron_load1_kohm = $&rload1"
echo "ron_load2_kohm = $&rload2"
echo "ron_load3_kohm = $&rload3"
destroy all

.endc

.end
