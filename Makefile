PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tubsteer.toml
SEED ?= 3
export PYTHONPATH := $(CURDIR)/python

NOCRR := build/nocrr/tubsteer_core_nocrr.spice
SWITCH_NOCRR := build/nocrr/tubsteer_switch_nocrr.spice

.PHONY: all build decoder stimulus stimulus-check test check typ sim static static-agreement noise yield datasheet characterise layout extract bit-lines layout-png vss-drop crossings band crr-sweep clean

all: build

build: $(NOCRR) $(SWITCH_NOCRR) stimulus-check layout decoder
	$(PYTHON) -m tubsteer.band decks

$(NOCRR): cells/tubsteer.spice cells/tubsteer_core.spice cells/tubsteer_switch.spice python/tubsteer/netlist.py
	$(PYTHON) -m tubsteer.netlist nocrr $@

$(SWITCH_NOCRR): cells/tubsteer_switch.spice python/tubsteer/netlist.py
	$(PYTHON) -m tubsteer.netlist switch_nocrr $@

# the decoder through the stock OpenROAD flow, then its routed gate netlist as SPICE
DECODER := build/decoder
DECODER_SOURCES := rtl/tubsteer_decoder.sv flow/decoder.py $(wildcard flow/decoder/*)
decoder: $(DECODER)/tubsteer_decoder.spice

$(DECODER)/tubsteer_decoder.spice: $(DECODER_SOURCES) python/tubsteer/decoder_netlist.py
	$(PYTHON) flow/decoder.py $(DECODER)
	$(PYTHON) -m tubsteer.decoder_netlist $(DECODER)/tubsteer_decoder.v $@

# the committed stimulus must be exactly what the generator writes
stimulus:
	$(PYTHON) -m tubsteer.stimulus benches/stimulus

stimulus-check:
	rm -rf build/stimulus
	$(PYTHON) -m tubsteer.stimulus build/stimulus
	diff -r benches/stimulus build/stimulus

# the bit-line budget test reads the extraction of the array as drawn now
test: build extract
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ runs whole; the pending list is printed whatever the verdict
check: test
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "pending rows (signoff/pending):"; \
	cat signoff/pending; \
	echo "minutes of each simulation, by bench and corner:"; \
	$(PYTHON) -m tubsteer.runtime build/signoff/tubsteer build/signoff/array || status=1; \
	exit $$status

typ: build
	$(SIGNOFF) sim $(CONFIG) tone --corner tt
	$(SIGNOFF) sim $(CONFIG) midscale --corner tt

# benches of signoff/tubsteer.toml on the array as drawn now, for example
# make sim BENCH="tone midscale" CORNERS=tt,ss; SAMPLES is passed on when set
BENCH ?=
CORNERS ?= tt
sim: build
	@test -n "$(BENCH)" || { echo "make sim: name the benches in BENCH"; exit 1; }
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNERS) $(if $(SAMPLES),--samples $(SAMPLES))

# the full static sweep of all 1024 codes under mismatch sample SEED; signoff runs
# samples 1 to SEED (two at least) and this prints the last
static: build
	$(SIGNOFF) sim $(CONFIG) static_sweep --corner tt --samples $$(( $(SEED) < 2 ? 2 : $(SEED) ))
	@grep -E '^(dnl_lsb|inl_lsb) = ' build/signoff/tubsteer.sim.static_sweep/spec/static_sweep/tt_sample_$(SEED)/post.log \
		|| (echo "no figures for sample $(SEED)"; exit 1)

# superposition against the full sweep, samples 1 and 2 at every corner
static-agreement: build
	$(SIGNOFF) sim $(CONFIG) static static_sweep --corner tt,ss,ff --samples 2
	@for corner in tt ss ff; do for sample in 1 2; do for bench in static static_sweep; do \
		log=build/signoff/tubsteer.sim.static+static_sweep/spec/$$bench/$${corner}_sample_$$sample/post.log; \
		grep -qE '^dnl_lsb' $$log 2>/dev/null || { echo "no figures in $$log"; exit 1; }; \
		echo "$$corner sample $$sample $$bench: $$(grep -E '^(dnl|inl)_lsb' $$log | tr '\n' ' ')"; \
	done; done; done

# the model over 300 mismatch seeds at tt, ss and ff, outside the sign-off: the model
# bench without mismatch, then the unit currents and the static rows of samples 1 to 8
YIELD := build/yield
# A missed row ends the model run non-zero, so its status is not taken; the yield
# script refuses any corner whose parameters the model bench did not write.
yield: build
	rm -rf $(YIELD)
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss,ff --out $(YIELD)/model || true
	$(SIGNOFF) sim $(CONFIG) model_units static --corner tt,ss,ff --samples 8 --out $(YIELD)/samples
	$(PYTHON) -m tubsteer.yields $(YIELD) $(YIELD)/results.json doc/yield.md doc/plots/yield.png

# the datasheet from a sign-off run, named by DATASHEET_LABEL, and the documents of make
# characterise, make yield, make band and make noise; its plots go to doc/plots. An empty
# DATASHEET_RUN leaves the sign-off rows "not run".
DATASHEET_RUN ?= build/signoff/tubsteer
DATASHEET_LABEL ?= the sign-off run in $(DATASHEET_RUN)
datasheet:
	$(PYTHON) -m tubsteer.datasheet doc/datasheet.md doc/plots $(if $(DATASHEET_RUN),--run $(DATASHEET_RUN) --label "$(DATASHEET_LABEL)") \
		--band doc/band.md

# setup and hold of d to clk at three clock duty cycles, power by supply and latency of a
# toggling record at 50 and 100 MS/s, full scale against iref and the output compliance, at
# tt, ss and ff, outside the sign-off; the file completed is written only after a clean exit
CHARACTERISE := build/signoff/characterise
characterise: build
	$(PYTHON) -m tubsteer.characterise decks
	$(SIGNOFF) sim benches/characterise.toml $$($(PYTHON) -m tubsteer.characterise benches) --corner tt,ss,ff -j $(JOBS) \
		--out $(CHARACTERISE) && touch $(CHARACTERISE)/completed
	$(PYTHON) -m tubsteer.characterise summary $(CHARACTERISE) doc/characterisation.md

# output noise estimate by .noise at codes 0, 511 and 1023, outside the sign-off
noise: build
	$(SIGNOFF) sim $(CONFIG) noise --corner tt,ss,ff -j 2
	$(PYTHON) -m tubsteer.noise build/signoff/tubsteer.sim.noise/spec/noise doc/noise.md

# unit array: layout, capacitance-only extraction, site map, vss drop by hand
layout:
	$(PYTHON) layout/tubsteer_array.py build/gds/tubsteer_array.gds

extract: layout decoder
	$(SIGNOFF) extract signoff/array.toml tubsteer_array
	$(SIGNOFF) extract $(CONFIG) tubsteer_decoder

bit-lines: extract
	$(PYTHON) layout/bit_lines.py build/extracted/tubsteer_array.spice

layout-png:
	$(PYTHON) layout/plot_array.py doc/array.png

vss-drop:
	$(PYTHON) layout/vss_drop.py

# each block's shortest bench at the crossings of the specification's ranges, outside the sign-off
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_passives_low,ff_passives_high,ss_hot_low_supply,ff_cold_high_supply
crossings: build
	$(SIGNOFF) sim benches/crossings.toml switch_cell latch loop startup headroom static fullscale function midscale --corner $(CROSSINGS)

# tones across the band at the corners of BAND_CORNERS, then midscale and the switch cell at every
# corner, each with and without the CRR capacitors. signoff empties each --out folder first and the
# file completed is written only after a clean exit, so the summary never reads a failed or earlier
# run. The comparison's midscale carries the open row bit_skew, which ends its run non-zero, so its
# file completed is written whatever the exit, and the summary refuses any figure it lacks. The
# model then plays the same records and a 1024-clock one at 29.0 MHz at every corner.
BAND := benches/band.toml
BAND_TONES := build/signoff/band_tones
BAND_COMPARE := build/signoff/band_compare
BAND_MODEL ?= build/signoff/band_model
JOBS ?= 2
BAND_CORNERS ?= tt,ss,ff
band: build
	$(PYTHON) -m tubsteer.band decks
	$(SIGNOFF) sim $(BAND) $$($(PYTHON) -m tubsteer.band benches tones) --corner $(BAND_CORNERS) -j $(JOBS) --out $(BAND_TONES) \
		&& touch $(BAND_TONES)/completed
	$(SIGNOFF) sim $(BAND) $$($(PYTHON) -m tubsteer.band benches compare) --corner tt,ss,ff -j $(JOBS) --out $(BAND_COMPARE); \
		touch $(BAND_COMPARE)/completed
	$(SIGNOFF) sim $(BAND) model_band model_band_nocrr --corner tt,ss,ff -j $(JOBS) --out $(BAND_MODEL) \
		&& touch $(BAND_MODEL)/completed
	$(PYTHON) -m tubsteer.band summary $(BAND_TONES) $(BAND_COMPARE) $(BAND_MODEL) doc/band.md doc/plots/band.png

# the CRR capacitors at 0, 0.5, 1 and 2 times their size, tones at 24.2 and 28.9 MHz at tt,
# outside the sign-off; the file completed is written only after a clean exit
CRR_SWEEP := build/signoff/crr_sweep
crr-sweep: build
	$(SIGNOFF) sim $(BAND) $$($(PYTHON) -m tubsteer.band benches sweep) --corner tt -j $(JOBS) --out $(CRR_SWEEP) \
		&& touch $(CRR_SWEEP)/completed
	$(PYTHON) -m tubsteer.band sweep-summary $(CRR_SWEEP) doc/crr_sweep.md

clean:
	rm -rf build
