PYTHON ?= python3
# Run from the project's root, so that a fault's copy builds with its own patched package.
EMBRA ?= $(PYTHON) -m embra.cli
BUILD ?= build
PARAMS ?= params/primitives.toml
REBUILD_PARAMS ?= tests/cases/params/rebuild.toml
REBUILD ?= $(BUILD)/rebuild
DAC_PARAMS ?= params/csdac8.toml
DAC ?= $(BUILD)/csdac8
RANGE_SETS ?= mirror_least mirror_long mirror_many mirror_wide mirror_narrow mirror_flat mirror_split
LOGIC_SETS ?= logic_least logic_two_taps logic_widest
RING_CORNER_SETS ?= ring_a ring_b
SWEEP_SETS ?= ring_sweep_least ring_sweep_0p6 ring_sweep_1p0
ARRAY_SETS ?= array_least array_fingers
HEAD_SETS ?= head_sweep_least head_sweep_long head_sweep_fold_short head_sweep_fold_long
UNIT_CELL_SETS ?= unit_cell_lu2
RANGE ?= $(BUILD)/range
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BENCHES ?= dc_short dc_release mc step compliance startup

.PHONY: all rebuild dac array-extraction switch-row-extraction dac-extraction benches range test pytest icarus check-ring signoff signoff-dac signoff-range release clean

all:
	embra build $(PARAMS) --out $(BUILD)

rebuild:
	embra build $(REBUILD_PARAMS) --out $(REBUILD)

dac:
	$(EMBRA) build $(DAC_PARAMS) --out $(DAC)

# The own extractions with resistance of the source array and of the switch row, which
# signoff/csdac8_array.toml and signoff/heads.toml name as their extracted netlists.
array-extraction: dac
	$(PYTHON) -m embra.extraction $(DAC)/gds/csdac8_array.gds csdac8_array $(DAC)/spice/csdac8_array.spice \
		$(DAC)/extracted/csdac8_array.spice --work $(DAC)/extraction

switch-row-extraction: dac
	$(PYTHON) -m embra.extraction $(DAC)/gds/csdac8_switch_row.gds csdac8_switch_row $(DAC)/spice/csdac8_switch_row.spice \
		$(DAC)/extracted/csdac8_switch_row.spice --work $(DAC)/extraction_switch_row

# The whole DAC, which signoff/csdac8.toml names as its extracted netlist: resistance everywhere
# but in the logic row, whose kit cells get capacitance alone.
dac-extraction: dac
	$(PYTHON) -m embra.extraction $(DAC)/gds/embra_csdac8.gds embra_csdac8 $(DAC)/spice/embra_csdac8.spice \
		$(DAC)/extracted/embra_csdac8.spice --work $(DAC)/extraction_dac --capacitance-only logic_row

# xschem finds the DAC's symbol in the DAC's build, which `make dac` writes. It may exit 0
# without a netlist, so each deck is checked.
benches:
	mkdir -p $(BUILD)/benches
	for bench in $(BENCHES); do \
		rm -f $(BUILD)/benches/$$bench.spice; \
		xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath $(DAC))/xschem" \
			-o $(abspath $(BUILD))/benches xschem/benches/$$bench.sch || exit 1; \
		test -s $(BUILD)/benches/$$bench.spice || { echo "xschem wrote no netlist of $$bench" >&2; exit 1; }; \
	done

range:
	for set in $(RANGE_SETS) $(LOGIC_SETS) $(RING_CORNER_SETS) $(SWEEP_SETS) $(ARRAY_SETS) $(HEAD_SETS) $(UNIT_CELL_SETS); do embra build tests/cases/params/$$set.toml --out $(RANGE)/$$set || exit 1; done

pytest:
	$(PYTHON) -m pytest -q tests

icarus:
	embra check-logic verilog/logic_row.v

signoff: all rebuild dac array-extraction switch-row-extraction dac-extraction benches
	signoff run signoff/primitives.toml
	signoff run signoff/primitives.toml -D set=rebuild -D params=rebuild -D build=$(REBUILD)
	signoff run signoff/primitives.toml -D set=csdac8 -D params=csdac8 -D build=$(DAC)
	signoff run signoff/heads.toml -D build=$(DAC)
	signoff run signoff/csdac8_array.toml -D build=$(DAC)
	signoff run signoff/csdac8.toml -D build=$(DAC)

# The DAC's own sign-off alone, in the short form unless FORM=release.
FORM ?= short
signoff-dac: dac dac-extraction benches
	signoff run signoff/csdac8.toml -D build=$(DAC) -D form=$(FORM)

# Every configuration in its release form, where nothing may be open. It fails while
# signoff/pending holds rows.
release: all rebuild dac array-extraction switch-row-extraction dac-extraction benches
	status=0; \
	signoff run signoff/primitives.toml --release || status=1; \
	signoff run signoff/primitives.toml -D set=rebuild -D params=rebuild -D build=$(REBUILD) --release || status=1; \
	signoff run signoff/primitives.toml -D set=csdac8 -D params=csdac8 -D build=$(DAC) --release || status=1; \
	signoff run signoff/heads.toml -D build=$(DAC) --release || status=1; \
	signoff run signoff/csdac8_array.toml -D build=$(DAC) --release || status=1; \
	signoff run signoff/csdac8.toml -D build=$(DAC) -D form=release --release || status=1; \
	exit $$status

signoff-range: range
	status=0; for set in $(RANGE_SETS); do \
		signoff run tests/cases/signoff/mirror_range.toml -D set=$$set -D build=$(RANGE)/$$set || status=1; \
	done; \
	for set in $(LOGIC_SETS); do \
		signoff run tests/cases/signoff/logic_range.toml -D set=$$set -D build=$(RANGE)/$$set || status=1; \
	done; \
	for set in $(RING_CORNER_SETS); do \
		signoff run signoff/primitives.toml -D set=$$set -D params=default -D build=$(RANGE)/$$set || status=1; \
	done; \
	for set in $(SWEEP_SETS); do \
		signoff run tests/cases/signoff/ring_sweep.toml -D set=$$set -D build=$(RANGE)/$$set || status=1; \
	done; \
	for set in $(ARRAY_SETS); do \
		signoff run tests/cases/signoff/array_range.toml -D set=$$set -D build=$(RANGE)/$$set --only drc,lvs,pex || status=1; \
	done; \
	for set in $(HEAD_SETS); do \
		signoff run tests/cases/signoff/head_sweep.toml -D set=$$set -D build=$(RANGE)/$$set --only drc,lvs || status=1; \
	done; \
	for set in $(UNIT_CELL_SETS); do \
		signoff run tests/cases/signoff/unit_cell_range.toml -D set=$$set -D build=$(RANGE)/$$set --only drc,lvs || status=1; \
	done; exit $$status

# Every standalone ring, the sweep's too, since the check stands in for their LVS.
check-ring: all rebuild dac range
	embra check-ring $(BUILD)/gds/guard_ring.gds guard_ring
	embra check-ring $(REBUILD)/gds/guard_ring.gds guard_ring
	embra check-ring $(DAC)/gds/guard_ring.gds guard_ring
	for set in $(RING_CORNER_SETS); do embra check-ring $(RANGE)/$$set/gds/guard_ring.gds guard_ring || exit 1; done
	for set in $(SWEEP_SETS); do \
		files=$$(ls $(RANGE)/$$set/gds/ring_*.gds) || exit 1; \
		echo "$$files" | xargs -P $$(nproc) -I {} sh -c 'embra check-ring {} $$(basename {} .gds)' || exit 1; \
	done

test: pytest icarus check-ring signoff signoff-range

clean:
	rm -rf $(BUILD)
