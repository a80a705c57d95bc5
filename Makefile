# Layouts of the lean gm_cell, gm_cell_single and tune_dac.
CELLS = gm_cell gm_cell_single tune_dac
KIT = $(PDK_ROOT)/ihp-sg13g2
KLAYOUT = klayout
PYTHON = $(PYTHON_EXE)

VENV = build/venv

GDS = $(CELLS:%=build/gds/%.gds)
MERGED = $(CELLS:%=build/merged/%.spice)
PORT_CASES = $(addprefix build/tests/ports/,good.gds missing_label.gds subcell_label.gds \
	off_metal.gds non_metal_layer.gds truncated.gds empty.gds)
RING_CASES = $(addprefix build/tests/rings/,good.gds tap_gap.gds metal_gap.gds no_contact.gds wrong_kind.gds \
	wrong_supply.gds both_supplies.gds untied.gds subcell_label.gds no_ring.gds empty.gds no_device.gds \
	truncated.gds zero_bytes.gds)

.DELETE_ON_ERROR:
.PHONY: all gds merged check-rings test venv signoff port-cases ring-cases clean

all: gds

# LAYOUT
gds: $(GDS)

build/gds/%.gds: layout/%.py $(wildcard layout/lib/*.py) cells/%.spice
	@test -d "$(KIT)" || { echo "no IHP SG13G2 kit at '$(KIT)'; set PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D)
	@rm -f $@
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout $(KLAYOUT) -zz -r layout/$*.py \
		-rd netlist=cells/$*.spice -rd out=$@
	@test -s $@ || { echo "layout/$*.py wrote no $@" >&2; exit 1; }

check-rings: gds
	@test -n "$(PYTHON)" || { echo "PYTHON_EXE is not set" >&2; exit 1; }
	@status=0; for cell in $(CELLS); do \
		$(PYTHON) layout/check_rings.py build/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

# TESTS
test: venv
	tclsh tests/all.tcl

# The scipy reference runs in a venv of its own, with the versions that wrote the committed cases.
venv: $(VENV)/installed

$(VENV)/installed: tests/reference/requirements.txt
	@test -n "$(PYTHON)" || { echo "PYTHON_EXE is not set" >&2; exit 1; }
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r tests/reference/requirements.txt
	touch $@

port-cases: $(PORT_CASES)

$(PORT_CASES) &: tests/cases/port_cases.py
	@test -n "$(PYTHON)" || { echo "PYTHON_EXE is not set" >&2; exit 1; }
	$(PYTHON) tests/cases/port_cases.py build/tests/ports

ring-cases: $(RING_CASES)

$(RING_CASES) &: tests/cases/ring_cases.py
	@test -n "$(PYTHON)" || { echo "PYTHON_EXE is not set" >&2; exit 1; }
	$(PYTHON) tests/cases/ring_cases.py build/tests/rings

# EXTRACTION
# signoff extracts each cell, and its parallel fingers are merged for the simulations of the rows.
merged: $(MERGED)

build/merged/%.spice: build/gds/%.gds layout/merge_fingers.py cells/%.spice
	@test -n "$(PYTHON)" || { echo "PYTHON_EXE is not set" >&2; exit 1; }
	@mkdir -p $(@D)
	signoff extract signoff/extract.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $* $@ --schematic cells/$*.spice

# SIGNOFF
signoff: gds merged
	signoff run signoff/rx_filter.toml

clean:
	rm -rf build
