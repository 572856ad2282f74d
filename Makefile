PYTHON ?= python3
BUILD ?= build
PARAMS ?= params/primitives.toml
REBUILD_PARAMS ?= tests/cases/params/rebuild.toml
REBUILD ?= $(BUILD)/rebuild

.PHONY: all rebuild test pytest check-ring signoff clean

all:
	embra build $(PARAMS) --out $(BUILD)

rebuild:
	embra build $(REBUILD_PARAMS) --out $(REBUILD)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all rebuild
	signoff run signoff/primitives.toml
	signoff run signoff/primitives.toml -D params=rebuild -D build=$(REBUILD)

check-ring: all rebuild
	embra check-ring $(BUILD)/gds/guard_ring.gds guard_ring
	embra check-ring $(REBUILD)/gds/guard_ring.gds guard_ring

test: pytest check-ring signoff

clean:
	rm -rf $(BUILD)
