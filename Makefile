PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tubsteer.toml
SEED ?= 3
export PYTHONPATH := $(CURDIR)/python

NOCRR := build/nocrr/tubsteer_nocrr.spice

.PHONY: all build stimulus stimulus-check test check typ static layout extract layout-png vss-drop clean

all: build

build: $(NOCRR) stimulus-check

$(NOCRR): cells/tubsteer.spice cells/tubsteer_switch.spice python/tubsteer/netlist.py
	$(PYTHON) -m tubsteer.netlist nocrr $@

# the committed stimulus must be exactly what the generator writes
stimulus:
	$(PYTHON) -m tubsteer.stimulus benches/stimulus

stimulus-check:
	rm -rf build/stimulus
	$(PYTHON) -m tubsteer.stimulus build/stimulus
	diff -r benches/stimulus build/stimulus

test: build
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ runs whole; the pending list is printed whatever the verdict
check: test
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "pending rows (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

typ: build
	$(SIGNOFF) sim $(CONFIG) tone --corner tt
	$(SIGNOFF) sim $(CONFIG) midscale --corner tt

# the static sweep of mismatch sample SEED; signoff runs samples 1 to SEED and this prints the last
static: build
	$(SIGNOFF) sim $(CONFIG) static --corner tt --samples $(SEED)
	@grep -E '^(dnl_lsb|inl_lsb) = ' build/signoff/tubsteer.sim.static/spec/static/tt_sample_$(SEED)/post.log \
		|| (echo "no figures for sample $(SEED)"; exit 1)

# unit array: layout, capacitance-only extraction, site map, vss drop by hand
layout:
	$(PYTHON) layout/tubsteer_array.py build/gds/tubsteer_array.gds

extract: layout
	$(SIGNOFF) extract signoff/array.toml tubsteer_array

layout-png:
	$(PYTHON) layout/plot_array.py doc/array.png

vss-drop:
	$(PYTHON) layout/vss_drop.py

clean:
	rm -rf build
