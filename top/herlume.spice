* Herlume channel
.include ../build/cosim/trim_reg.spice

* The core output has its own pin (outc) so that a loop-gain probe can be
* placed between it and the rest of the out net. herlume joins the two.
.subckt herlume_analog in out outc iref code0 code1 code2 code3 preset_n vdd vss

* bias and references
xbias iref vbp vcp vcn vbn vbc vref ibc irst vdd vss bias

* amplifier and feedback
xcore in outc vbp vcp vcn vbn vbc vdd vss csa_core
xfb in out code0 code1 code2 code3 vdd vss feedback_array

* reset
xrstb irst vref vgr vdd vss reset_bias
xrst in out vgr vss reset_fb

* leakage compensation, preset at power-up only
xleak out vref in ibc preset_n vdd vss leak_comp

.ends herlume_analog

.subckt herlume in out iref sck sdi upd rst_n preset_n sdo vdd vss
xanalog in out out iref code0 code1 code2 code3 preset_n vdd vss herlume_analog
xreg sck sdi upd rst_n code0 code1 code2 code3 sdo vdd vss trim_reg_cosim
.ends herlume
