# mystic-null: build, simulate and sign off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim test pytest signoff cases clean

all: cosim

include mk/cosim.mk

# WHOLE-CIRCUIT POWER-UP AT TT
sim: cosim layout
	signoff sim signoff/mystic_null.toml powerup --corner tt --samples 0 | tee build/sim.log
	@grep -E "vref_mv|code|cal_done_us" build/sim.log >/dev/null || { echo "sim: the powerup bench printed no figures" >&2; exit 1; }

# TESTS AND SIGN-OFF
test: cosim pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The pending list is printed first, so that signoff's verdict stays the last line.
signoff: cosim layout
	@echo "signoff/pending, the rows not met and the parts not built yet:"
	@cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/cases/make_model_cases.py
	$(PYTHON) tests/cases/make_post_cases.py
	$(PYTHON) tests/cases/make_step_cases.py
	$(PYTHON) tests/cases/make_event_cases.py
	$(PYTHON) tests/cases/make_flow_cases.py

clean:
	rm -rf build

# DESIGN-REVIEW RUNS
# Runs outside CI. Their results, failures too, are recorded in the document Design-review runs with
# the commit they ran on.
REVIEW := build/review
SIM := signoff sim signoff/mystic_null.toml
# every crossing of MOS and rhigh corners, and sf and fs
XSIM := signoff sim review/crossings.toml

.PHONY: review review-core review-vth review-dac review-hold review-rz review-cpu review-powerup-100

review: review-core review-vth review-dac review-hold review-rz review-cpu

$(REVIEW): cosim layout
	mkdir -p $@

review-core: | $(REVIEW)
	for corner in tt slow fast; do $(SIM) core_dc --schematic --corner $$corner; done | tee $(REVIEW)/core_dc.log

review-vth: | $(REVIEW)
	for corner in tt slow fast; do $(SIM) vth_sweep --corner $$corner; done | tee $(REVIEW)/vth_sweep.log

review-dac: | $(REVIEW)
	for corner in tt fast; do $(SIM) dac_codes --corner $$corner --samples 10; done | tee $(REVIEW)/dac_codes.log

review-hold: | $(REVIEW)
	for corner in tt slow fast; do $(SIM) hold --corner $$corner; done | tee $(REVIEW)/hold.log

# The loop bench on a copy of the tree whose nulling resistor Rz is replaced by a short.
review-rz: | $(REVIEW)
	rm -rf $(REVIEW)/rz_shorted && mkdir -p $(REVIEW)/rz_shorted
	git ls-files | grep -v '^build/' | tar -cf - -T - | tar -xf - -C $(REVIEW)/rz_shorted
	sed -i 's/^XRZ \(\S*\) \(\S*\) .*/VRZ \1 \2 0/' $(REVIEW)/rz_shorted/circuits/amp.sp
	grep -q '^VRZ ' $(REVIEW)/rz_shorted/circuits/amp.sp
	cd $(REVIEW)/rz_shorted && for corner in tt slow fast; do $(SIM) loop --corner $$corner; done | tee ../rz_shorted.log

review-cpu: cosim layout | $(REVIEW)
	$(SIM) powerup --corner slow --samples 0 | tee $(REVIEW)/cpu.log
	grep -h -E "Total (elapsed|analysis) time" build/signoff/mystic_null.sim.powerup/spec/powerup/slow/run.log | tee -a $(REVIEW)/cpu.log

# The whole-circuit power-up over 100 fixed-seed mismatch samples at slow and at fast, beyond the 10 of
# CI. About 200 runs of 2 CPU minutes each; REVIEW_JOBS sets the cores they share.
REVIEW_JOBS ?= 8
review-powerup-100: cosim layout | $(REVIEW)
	$(SIM) powerup -j $(REVIEW_JOBS) --corner slow,fast --samples 100 --out $(REVIEW)/powerup100 | tee $(REVIEW)/powerup100.log
	$(PYTHON) review/powerup_samples.py $(REVIEW)/powerup100 | tee -a $(REVIEW)/powerup100.log

# DATASHEET PLOTS
# The benches of the datasheet's figures into build/plots/, then the PNGs in doc/.
.PHONY: plots

plots: cosim layout
	$(PYTHON) doc/plots.py

# LAYOUT
# The drawn leaves, the project's own LU.b and wide-metal check on them, and their pictures in doc/.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_GDS := $(foreach cell,pair_array res_string input_pair,build/gds/$(cell).gds)

.PHONY: layout pictures

layout: $(LAYOUT_GDS) build/merged/pair_array.spice
	$(PYTHON) layout/rules.py $(LAYOUT_GDS)

# The whole circuit simulates the pair array from Magic's extraction with its parallel fingers merged.
build/merged/pair_array.spice: build/gds/pair_array.gds layout/merge.py
	signoff extract signoff/pair_array.toml pair_array
	$(PYTHON) layout/merge.py build/extracted/pair_array.spice $@

$(LAYOUT_GDS) &: layout/draw.py circuits/generate.py
	$(KLAYOUT) -r layout/draw.py
	@for gds in $(LAYOUT_GDS); do test -f $$gds || { echo "layout: $$gds was not written" >&2; exit 1; }; done

pictures: $(LAYOUT_GDS)
	$(KLAYOUT) -r layout/pictures.py

# CORE CROSSINGS AND TEMPERATURE DRIFT
# Runs outside CI, recorded in the documents Core and start-up and Crossings of the block benches.
# Each target works in its own run folder and runs at most two simulations at a time, so that
# make -j2 review-crossings runs its two halves side by side.
PAIRINGS := tt tt_bcs tt_wcs ss_typ ss_bcs slow ff_typ fast ff_wcs
BLOCK_BENCHES := startup_block amp_ol dac_codes hold latch mid_tap logic_seq

.PHONY: review-tempco-pairings review-tempco-worst review-crossings review-crossings-core review-crossings-blocks review-window

# Tempco at the nine MOS and rhigh pairings, each calibrated at 27 C.
review-tempco-pairings: cosim | $(REVIEW)
	for corner in $(PAIRINGS); do \
		$(XSIM) tempco -j 1 --corner $$corner --samples 0 --at temp=27 --out $(REVIEW)/tempco_pairings_$$corner || exit 1; \
	done | tee $(REVIEW)/tempco_pairings.log

# Tempco over the ten fixed-seed mismatch samples of CI at slow and fast. The samples whose trim lies
# furthest from code 32 carry the largest PTAT drift of the DAC correction.
review-tempco-worst: cosim | $(REVIEW)
	for corner in slow fast; do \
		$(SIM) tempco -j 2 --corner $$corner --samples 10 --out $(REVIEW)/tempco_worst_$$corner; \
	done | tee $(REVIEW)/tempco_worst.log
	for run in $(REVIEW)/tempco_worst_*/spec/tempco/*/command.log; do \
		code=$$(sed -n 's/^code = //p' $$run); tc=$$(sed -n 's/^tc_ppm = //p' $$run); \
		echo "$$(basename $$(dirname $$run)) code $${code:-none} distance $$( [ -n "$$code" ] && echo $$(( code > 32 ? code - 32 : 32 - code )) || echo none) tc_ppm $${tc:-none}"; \
	done | sort -k5,5nr | tee $(REVIEW)/tempco_worst.txt

# core_dc at the nine pairings and at sf and fs, then each block's shortest bench slow and cold at
# 1.32 V and fast and hot at 0.9 V. A bench that fails is logged and the next one runs.
review-crossings: review-crossings-core review-crossings-blocks review-window

# The top of the core's operating window (VA plus the amplifier tail's saturation margin) at the
# cold and slow pairings, where VA is highest.
review-window: cosim | $(REVIEW)
	for corner in ss_typ ss_bcs slow; do \
		$(XSIM) window_top --schematic -j 1 --corner $$corner --samples 0 --out $(REVIEW)/window_$$corner; \
	done 2>&1 | tee $(REVIEW)/window.log

review-crossings-core: | $(REVIEW)
	for corner in $(PAIRINGS) sf fs; do \
		$(XSIM) core_dc --schematic -j 1 --corner $$corner --samples 0 --out $(REVIEW)/crossings_core_$$corner; \
	done 2>&1 | tee $(REVIEW)/crossings_core.log

review-crossings-blocks: cosim | $(REVIEW)
	for bench in $(BLOCK_BENCHES); do \
		$(SIM) $$bench -j 1 --corner slow --samples 0 --at vdd=1.32 --out $(REVIEW)/crossings_$${bench}_slow; \
		$(SIM) $$bench -j 1 --corner fast --samples 0 --at vdd=0.9 --out $(REVIEW)/crossings_$${bench}_fast; \
	done 2>&1 | tee $(REVIEW)/crossings_blocks.log
