Herlume core loop gain, Tian double injection, codes 0 and 15
.option num_threads=1
.include $ROOT/top/herlume.spice
.include $ROOT/benches/apd.spice

* supply and reference
.include $ROOT/benches/supply.spice

* The code lines are held by sources, because the register's co-simulation
* cannot run in an AC analysis. They stand for its static outputs.
vunit0 unit0 0 0
vunit1 unit1 0 0
vunit2 unit2 0 0
vunit3 unit3 0 0
ecode0 code0 0 unit0 0 {vdd}
ecode1 code1 0 unit1 0 {vdd}
ecode2 code2 0 unit2 0 {vdd}
ecode3 code3 0 unit3 0 {vdd}

* probe between the core output (outc) and the rest of the out net
xdut in out outc iref_pin code0 code1 code2 code3 preset_n vdd 0 herlume_analog
vinject out outc dc 0 ac 1
iinject 0 out dc 0 ac 0
xapd in 0 apd
cnext out 0 0.5p

.control
set num_threads=1
save outc out vinject#branch

* code 0, voltage then current injection
ac dec 40 1k 10g
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1k 10g

* code 15
alter vunit0 dc = 1
alter vunit1 dc = 1
alter vunit2 dc = 1
alter vunit3 dc = 1
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 40 1k 10g
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1k 10g

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv0 = -ac1.v(outc) / ac1.v(out)
let ti0 = ac2.vinject#branch / (1 - ac2.vinject#branch)
let t0 = (tv0 * ti0 - 1) / (tv0 + ti0 + 2)
let tv15 = -ac3.v(outc) / ac3.v(out)
let ti15 = ac4.vinject#branch / (1 - ac4.vinject#branch)
let t15 = (tv15 * ti15 - 1) / (tv15 + ti15 + 2)
let gain0 = mag(t0)
let phase0 = 180 / pi * cph(t0)
let gain15 = mag(t15)
let phase15 = 180 / pi * cph(t15)
meas ac fc0 when gain0 = 1 fall = last
meas ac pc0 find phase0 at = fc0
meas ac fc15 when gain15 = 1 fall = last
meas ac pc15 find phase15 at = fc15
let pm_code0_deg = 180 + pc0
let pm_code15_deg = 180 + pc15
print fc0 fc15 pm_code0_deg pm_code15_deg
.endc
.end
