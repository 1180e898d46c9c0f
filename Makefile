# BALIX build, tests and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/balix.toml
CELLS := balix_bias balix_ifin balix_tca balix_quad balix_tia balix_outbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNERS := tt ss_3v0_m40 ff_3v6_85
JOBS ?= 2
comma := ,

.PHONY: all netlists model venv run test signoff tca-dc oppoint replica-loop lo-leakage offset-split crossings im3 card model-check curves dr3 cascode-units gds pex layout-png clean

all: venv netlists pex model

# ENVIRONMENT
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# NETLISTS
# xschem wants a settings folder under HOME, and runs started together need undo in memory.
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

# MODEL
model: build/model/balix.osdi

build/model/balix.osdi: model/balix.va
	@mkdir -p build/model
	openvaf $< -o $@

# MAIN JOB
run: all
	signoff sim $(CONFIG) function --corner tt | tee build/run.log
	$(PY) -m balix_meas.plot spectrum build/signoff/balix.sim.function/spec/function/tt build/spectrum_tt.png

# TESTS
test: all
	$(PY) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)
	@echo "signoff/pending:"; cat signoff/pending

# DESIGN-REVIEW RUNS
tca-dc: all
	for corner in $(CORNERS); do signoff sim $(CONFIG) tca_dc --corner $$corner; done 2>&1 | tee build/tca_dc.log

oppoint: all
	for corner in $(CORNERS); do signoff sim $(CONFIG) oppoint --corner $$corner; done 2>&1 | tee build/oppoint.log

# Each block's shortest bench once at every crossing of the ranges
CROSSINGS := ff_3v0_85 ff_3v6_m40 ss_3v6_85 ss_3v0_m40_rc_bcs ff_3v6_85_rc_wcs
CROSSING_BENCHES := oppoint conversion tia_loop replica_loop startup output_match
# Every bench runs even where one misses a row, so that the record is whole.
crossings: all
	@rm -f build/crossings.log; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim tools/crossings.toml $$bench --corner $(subst $(eval) ,$(comma),$(CROSSINGS)) -j $(JOBS) \
	        --out build/signoff/crossings.$$bench 2>&1 | tee -a build/crossings.log || status=1; \
	done; exit $$status

replica-loop: all
	for corner in $(CORNERS); do signoff sim $(CONFIG) replica_loop --corner $$corner; done 2>&1 | tee build/replica_loop.log

# The 16 samples as a list and a histogram; doc/lo_leakage_hist.png is this target's output.
LO_RUN := build/signoff/balix.sim.lo_leakage
lo-leakage: all
	signoff sim $(CONFIG) lo_leakage --corner tt -j 3 | tee build/lo_leakage.log
	$(PY) tools/lo_hist.py $(LO_RUN)/spec/lo_leakage doc/lo_leakage_hist.png | tee build/lo_leakage_samples.txt

# Input offset of one TCA sample split over its device groups (design review DR2)
SPLIT := build/offset_split
offset-split: all
	signoff sim $(CONFIG) tca_offset --corner tt --out $(SPLIT)
	$(PY) -m balix_meas.offset split $(SPLIT) --seed 2 | tee build/offset_split.log

# Two-tone IM3 and OP1dB on transistors, IM3_CORNERS corners at a time with IM3_JOBS runs side
# by side in each, recorded in doc/runs.rst
IM3_OUT := build/signoff/im3
IM3_JOBS ?= 5
IM3_CORNERS ?= 1
im3: all
	-signoff sim $(CONFIG) im3 --corner $(subst $(eval) ,$(comma),$(CORNERS)) -j $(IM3_CORNERS) -D im3_options=--jobs=$(IM3_JOBS) \
	    --out $(IM3_OUT) 2>&1 | tee build/im3.log
	$(PY) -m balix_meas.im3 record $(IM3_OUT)/spec/im3 doc/runs.rst

# npn13G2 current and Vce against the kit's model card, at rest and at OP1dB, corners one
# after another, recorded in doc/runs.rst
CARD_OUT := build/signoff/card
card: all
	-signoff sim $(CONFIG) card --corner $(subst $(eval) ,$(comma),$(CORNERS)) -j 1 --out $(CARD_OUT) 2>&1 | tee build/card.log
	$(PY) -m balix_meas.card record $(CARD_OUT)/spec/card doc/runs.rst

# The model bench at the three corners, then the model at every level of the im3 runs
# (design review DR9), recorded in doc/runs.rst; make im3 must have run first.
MODEL_OUT := build/signoff/model-check
model-check: all
	-signoff sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(CORNERS)) -j 3 --out $(MODEL_OUT) 2>&1 | tee build/model_check.log
	$(PY) -m balix_meas.model record $(MODEL_OUT)/spec/model doc/runs.rst
	SPICE_USERINIT_DIR=$(CURDIR)/$(MODEL_OUT)/spice $(PY) -m balix_meas.model check $(MODEL_OUT)/spec/model $(IM3_OUT)/spec/im3 doc/runs.rst

# Datasheet curves from the im3 and model-check runs and an output match run at the three
# corners; make im3 and make model-check must have run first.
MATCH_OUT := build/signoff/match
curves: all
	-signoff sim $(CONFIG) output_match --corner $(subst $(eval) ,$(comma),$(CORNERS)) --out $(MATCH_OUT) 2>&1 | tee build/match.log
	$(PY) -m balix_meas.plot linearity $(MODEL_OUT)/spec/model $(IM3_OUT)/spec/im3 doc/linearity.png
	$(PY) -m balix_meas.plot if-response $(MODEL_OUT)/spec/model doc/if_response.png
	$(PY) -m balix_meas.plot match $(MATCH_OUT)/spec/output_match doc/output_match.png

clean:
	rm -rf build

# LO leakage with mismatch off, then with a planted 0.53 mV input offset in a copy
DR3 := build/dr3
dr3: all
	signoff sim $(CONFIG) lo_leakage --corner tt --samples 0 | tee build/dr3_matched.log
	rm -rf $(DR3) && mkdir -p $(DR3)/copy/build
	rsync -a --exclude build --exclude .git ./ $(DR3)/copy/
	ln -s $(CURDIR)/$(VENV) $(DR3)/copy/$(VENV)
	cd $(DR3)/copy && patch -p1 < tests/cases/planted_offset.patch && $(MAKE) netlists
	cd $(DR3)/copy && signoff sim $(CONFIG) lo_leakage --corner tt --samples 0 | tee ../planted.log
	signoff sim $(CONFIG) tca_dc --corner tt | tee build/dr3_gm.log
	$(PY) -m balix_meas.offset $(DR3)/copy/build/signoff/balix.sim.lo_leakage/spec/lo_leakage/tt --offset 0.53e-3 \
	    --gm-ratio-db "$$(sed -n 's/.*gm_if_over_dc_db=\([-+0-9.eE]*\).*/\1/p' build/dr3_gm.log)" | tee build/dr3_planted.log

# Two and four cascode units a side at ss_3v0_m40, conversion and two-tone IM3 (design review DR20)
CASCODE := build/cascode_units
cascode-units: all
	rm -rf $(CASCODE) && mkdir -p $(CASCODE)/copy/build
	rsync -a --exclude build --exclude .git ./ $(CASCODE)/copy/
	ln -s $(CURDIR)/$(VENV) $(CASCODE)/copy/$(VENV)
	sed -i -e 's/QC1\[1:0\]/QC1[3:0]/' -e 's/QC2\[1:0\]/QC2[3:0]/' $(CASCODE)/copy/cells/balix_quad.sch
	cd $(CASCODE)/copy && $(MAKE) netlists
	for bench in conversion im3; do \
	    signoff sim $(CONFIG) $$bench --corner ss_3v0_m40 -D im3_options=--skip-op1db -D im3_levels=0.02,0.04 --out $(CASCODE)/two_$$bench & \
	    (cd $(CASCODE)/copy && signoff sim $(CONFIG) $$bench --corner ss_3v0_m40 -D im3_options=--skip-op1db -D im3_levels=0.02,0.04 \
	        --out $(CURDIR)/$(CASCODE)/four_$$bench); \
	    wait; \
	done 2>&1 | tee build/cascode_units.log

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

gds: build/gds/balix_core.gds

build/gds/balix_core.gds: layout/balix_core.tcl layout/resistor_layers.py
	@mkdir -p build/gds
	rm -f $@
	BALIX_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/balix_core.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS, see build/gds/balix_core.log"; exit 1; }
	klayout -b -r layout/resistor_layers.py -rd gds=$@

# The extraction with the core's inner nets renamed from xquad_vlob to xquad.vlob, so
# that a probe such as xdut.xopen.xcore.xquad.vlob still reaches them through the
# hand-written levels above. Both configurations simulate this netlist. Dummies with
# every terminal on gnd are dropped: they carry nothing, but Magic hands one of them
# the whole gnd diffusion, and the operating point at ff_3v6_85 then fails.
# Self-heating is turned off in the core's npn13G2 here: with it on, the kit's thermal
# limiting meets a NaN at zero current and the extracted core's operating point fails
# in most mismatch samples and corners. The schematic keeps it on.
PEX := build/pex/balix_core.spice
pex: $(PEX)

$(PEX): build/gds/balix_core.gds layout/extract.toml netlist/balix_core.spice \
        build/netlist/balix_tca.spice build/netlist/balix_quad.spice
	@mkdir -p build/pex
	signoff extract layout/extract.toml balix_core
	sed -E -e '/^X[0-9]+ gnd gnd gnd gnd /d' -e 's/\b(xquad|xtca)_/\1./g' \
	    -e 's/^(X\S+ .* npn13g2 nx=1)$$/\1 selft=0/' \
	    build/extracted/balix_core.spice > $@
	@test "$$(grep -c 'npn13g2 nx=1 selft=0$$' $@)" = "$$(grep -ci npn13g2 $@)" || \
	    { echo "an extracted npn13G2 kept self-heating, see $@"; exit 1; }

# Committed picture of the drawn core
layout-png: build/gds/balix_core.gds
	klayout -b -r tools/layout_png.py -rd gds=$< -rd png=doc/balix_core_layout.png
