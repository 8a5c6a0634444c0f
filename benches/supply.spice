* Bench supply and reference current

* supply with its source resistance and the pin decoupling
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
csupply vdd 0 100p

* 10 uA into iref from a source of 100 MOhm and 1 pF
iref vdd iref_pin 10u
riref vdd iref_pin 100meg
ciref iref_pin 0 1p

* preset_n high from time zero: the loop is preset only at power-up
vpreset_unit preset_unit 0 1
epreset preset_drive 0 preset_unit 0 {vdd}
rpreset preset_drive preset_n 50
