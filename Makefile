PYTHON ?= python3
BUILD ?= build
PARAMS ?= params/primitives.toml
REBUILD_PARAMS ?= tests/cases/params/rebuild.toml
REBUILD ?= $(BUILD)/rebuild

.PHONY: all rebuild test pytest signoff clean

all:
	embra build $(PARAMS) --out $(BUILD)

rebuild:
	embra build $(REBUILD_PARAMS) --out $(REBUILD)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all rebuild
	signoff run signoff/primitives.toml
	signoff run signoff/primitives.toml -D params=rebuild -D build=$(REBUILD)

test: pytest signoff

clean:
	rm -rf $(BUILD)
