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

clean:
	rm -rf build

# DESIGN-REVIEW RUNS
# Runs outside CI. Their results, failures too, are recorded in the document Design-review runs with
# the commit they ran on.
REVIEW := build/review
SIM := signoff sim signoff/mystic_null.toml

.PHONY: review review-core review-vth review-dac review-hold review-rz review-cpu review-powerup-100

review: review-core review-vth review-dac review-hold review-rz review-cpu

$(REVIEW): cosim layout
	mkdir -p $@

review-core: | $(REVIEW)
	for corner in tt slow fast; do $(SIM) core_dc --corner $$corner; done | tee $(REVIEW)/core_dc.log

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
# CI. About 200 runs of 2 CPU minutes each.
review-powerup-100: cosim layout | $(REVIEW)
	$(SIM) powerup --corner slow,fast --samples 100 --out $(REVIEW)/powerup100 | tee $(REVIEW)/powerup100.log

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
