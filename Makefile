# Herlume build
PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := csa_core feedback_array reset_fb reset_bias leak_comp bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(filter $(CELLS),$(basename $(notdir $(wildcard cells/*.sch)))))

.DELETE_ON_ERROR:

.PHONY: all netlists clean

all: netlists cosim stimuli layouts merged model

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $(CURDIR)/$< >$(@D)/$*.log 2>&1
	@grep -qi '^\.subckt $*' $@ || { cat $(@D)/$*.log; rm -f $@; exit 1; }
	@! grep -i -e "symbol not found" -e "is missing" $(@D)/$*.log $@

# drawn blocks, each placed and wired by its own KLayout script from IHP's PCells
DRAWN := csa_core feedback_array reset_fb reset_bias bias
LAYOUTS := $(patsubst layout/%.py,build/layout/%.gds,$(wildcard $(patsubst %,layout/%.py,$(DRAWN))))
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: layouts
layouts: $(LAYOUTS)

build/layout/%.gds: layout/%.py
	@mkdir -p $(@D)
	klayout -zz -r $< -rd output=$(CURDIR)/$@ >$(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; echo "$<: no layout written"; exit 1; }

# the core's extracted netlist with its parallel fingers merged, which the
# channel benches simulate; Magic lists each of its 250 fingers as a device
.PHONY: merged
merged: build/merged/csa_core.spice

# core_netlist is emptied, so that signoff extracts the layout instead of
# reading the merged netlist that this rule makes
build/merged/%.spice: build/layout/%.gds build/netlist/%.spice herlume/fingers.py
	signoff extract signoff/herlume.toml $* -D core_netlist= >build/layout/$*.extract.log 2>&1 || { cat build/layout/$*.extract.log; exit 1; }
	python3 -m herlume.fingers build/extracted/$*.spice $@

# small layout plots for the documents, committed with this rule as their generator
.PHONY: plots
plots: $(patsubst build/layout/%.gds,doc/layout_%.png,$(LAYOUTS))

doc/layout_%.png: build/layout/%.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd input=$(CURDIR)/$< -rd output=$(CURDIR)/$@

# Icarus image and the d_cosim subcircuit that runs it
.PHONY: cosim
cosim: build/cosim/trim_reg.spice

build/cosim/trim_reg.vvp: rtl/trim_reg.sv rtl/trim_reg_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s trim_reg_cosim -o $@ $^

build/cosim/trim_reg.spice: top/trim_reg.spice.in build/cosim/trim_reg.vvp
	sed 's|@TRIM_REG_IMAGE@|$(CURDIR)/build/cosim/trim_reg.vvp|' $< >$@

# Verilog-A channel model
.PHONY: model
model: build/model/herlume.osdi

build/model/herlume.osdi: model/herlume.va
	@mkdir -p $(@D)
	openvaf $< -o $@ >$(@D)/herlume.log 2>&1 || { cat $(@D)/herlume.log; exit 1; }

# tester pin sources for the benches, remade when their schedule here changes
STIMULI_ARGS_channel := --reset 20e-9 70e-9 --load 200e-9:3 --load 1.5e-6:8
STIMULI_ARGS_rise := --reset 20e-9 70e-9 --load 200e-9:0 --load 10e-6:15
STIMULI_ARGS_inl := --reset 20e-9 70e-9 --load 200e-9:0

# these load code 8 without a reset, which would also preset the leakage loop
STIMULI_ARGS_reset := --load 200e-9:8
STIMULI_ARGS_leak := --load 200e-9:8
STIMULI_ARGS_power := --load 200e-9:8
STIMULI_ARGS_burst := --load 200e-9:8
STIMULI_ARGS_fall := --load 200e-9:8

STIMULI := $(patsubst %,build/stimuli/%.spice,channel rise inl reset leak power burst fall)
.PHONY: stimuli
stimuli: $(STIMULI)

build/stimuli/%.spice: herlume/stimuli.py herlume/serial.py Makefile
	$(if $(STIMULI_ARGS_$*),,$(error no tester schedule for bench $*))
	@mkdir -p $(@D)
	python3 -m herlume.stimuli $@ $(STIMULI_ARGS_$*)

clean:
	rm -rf build

# tests: the measurement and trim code, then the sign-off of every configuration
.PHONY: test channel
test: all
	python3 -m pytest tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# the channel bench at the typical corner
channel: all
	signoff sim signoff/herlume.toml channel --corner typ

# the trim register's testbench and reset test, and its stock flow (work
# folders under build/)
.PHONY: logic flow
logic:
	signoff sim signoff/herlume.toml logic --corner typ

flow:
	signoff sim signoff/herlume.toml flow --corner typ

# Records too long for CI, each left in build/records/ with its table

# baseline, trimmed gain and INL over 32 fixed-seed mismatch samples at typ
.PHONY: mismatch32
mismatch32: all
	signoff sim signoff/herlume.toml channel trim inl --corner typ --samples 32 --out build/records/mismatch32

# every channel row on Magic's own netlist of the core, finger by finger, at
# the four corners and over mismatch, against the merged one that CI runs
EXTRACTED_BENCHES := channel rise noise trim inl leak loop power startup reset burst fall pulse steps
.PHONY: extracted
extracted: all
	signoff sim signoff/herlume.toml $(EXTRACTED_BENCHES) -D core_netlist= --out build/records/extracted

# the crossings of the specification's ranges, every corner of benches/crossings.toml
CROSSINGS := ff_hot_low_bcs,ff_hot_low_wcs,ss_bcs_room_low,ss_bcs_hot_low,ff_wcs_room_high,ff_wcs_cold_high
CROSSING_BENCHES := channel rise trim steps leak fall startup reset
.PHONY: crossings
crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/records/crossings

# one crossing alone, for example make crossing-ss_bcs_hot_low
crossing-%: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $* --out build/records/crossing-$*

# Records on the Verilog-A model, each at the four corners from the model
# parameters that the model bench fits there
comma := ,
MODEL_CORNERS := typ slow_hot slow_cold fast_cold
MODEL_PARAMETERS := build/records/model/spec/model

.PHONY: model-parameters model-linearity model-trains model-step
model-parameters: all
	signoff sim signoff/herlume.toml model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) --out build/records/model

# linearity from 1 to 60 fC at every code
model-linearity: model-parameters
	for corner in $(MODEL_CORNERS); do \
	  python3 -m herlume.records linearity $(MODEL_PARAMETERS)/$$corner/model_parameters.json build/records/model-linearity/$$corner || exit 1; \
	done

# pulse trains with no leakage and on 1 uA
model-trains: model-parameters
	for corner in $(MODEL_CORNERS); do \
	  python3 -m herlume.records trains $(MODEL_PARAMETERS)/$$corner/model_parameters.json build/records/model-trains/$$corner || exit 1; \
	done

# leakage step from 0 to 1 uA and back over 20 ms
model-step: model-parameters
	for corner in $(MODEL_CORNERS); do \
	  python3 -m herlume.records step $(MODEL_PARAMETERS)/$$corner/model_parameters.json build/records/model-step/$$corner || exit 1; \
	done

# ENC against leakage from 0 to 200 nA at the four corners
.PHONY: enc-leakage
enc-leakage: all
	signoff sim signoff/herlume.toml enc_leakage --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) --out build/records/enc_leakage

# datasheet plots from the last sign-off run and the ENC record, committed
# with this rule as their generator
.PHONY: datasheet-plots
datasheet-plots:
	python3 -m herlume.plots build/signoff/herlume/spec build/records/enc_leakage/spec doc \
	  --source "$(PLOT_SOURCE)"
