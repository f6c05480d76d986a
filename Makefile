# mystic-null: build, simulate and sign off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim test pytest signoff cases clean

all: cosim

include mk/cosim.mk

# WHOLE-CIRCUIT POWER-UP AT TT
sim: cosim
	signoff sim signoff/mystic_null.toml powerup --corner tt | tee build/sim.log
	@grep -E "vref_mv|code|cal_done_us" build/sim.log >/dev/null || { echo "sim: the powerup bench printed no figures" >&2; exit 1; }

# TESTS AND SIGN-OFF
test: cosim pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
