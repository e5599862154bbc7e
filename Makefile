# Murdac

CONFIG := signoff/murdac.toml
CORNERS := tt ss_cold ff_hot
BUILD := build
IVERILOG := iverilog -g2012
SIGNOFF_SIM := signoff sim $(CONFIG)
CROSSINGS := crossings/crossings.toml
CROSSING_CORNERS := ss_hot ff_low ss_passive_low ff_passive_high
CROSSING_BENCHES := headroom switching noise array startup bias_noise
SAMPLES ?= 10
DATASHEET_CONFIGS := murdac murdac_diff_array murdac_unit_array
# cores for a sign-off run that make starts, for example JOBS=2
SIGNOFF_JOBS := $(if $(JOBS),-j $(JOBS))

RECORD := $(BUILD)/record.txt
STIMULUS := $(BUILD)/dac_stimulus.vvp
SHAPER := $(BUILD)/murdac_record.vvp
# The mode benches play one sine period in 50 codes, at the level that reaches m = 0 and m = 32
SHORT_RECORD := $(BUILD)/record50.txt
SHORT_LINES := 50
SHORT_LEVEL_DB := -0.2
MODE_STIMULI := $(BUILD)/dac_stimulus_rotate.vvp $(BUILD)/dac_stimulus_dwa.vvp

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ARRAY_GDS := $(BUILD)/layout/murdac_diff_array.gds
UNIT_GDS := $(BUILD)/layout/murdac_unit_array.gds
UNIT_CONFIG := signoff/murdac_unit_array.toml
UNIT_FLAT := $(BUILD)/extracted/murdac_unit_array.spice
UNIT_MERGED := $(BUILD)/extracted/murdac_unit_array_merged.spice
ARRAY_SOURCES := $(wildcard layout/*.tcl) cells/murdac_unit_array.spice cells/murdac_diff_array.spice \
                 scripts/merge_extraction.py $(UNIT_CONFIG)
OBN_RUN := $(BUILD)/obn
THDN_RUN := $(BUILD)/thdn_sweep

.PHONY: all tools typ corners mc noise noise-png headroom switching startup bias-noise test signoff ntf core-check \
        crossings crossing-dac tied-bit quad-mismatch gds layout layout-png logic flow model obn thdn-sweep overload agree agree-modes agree-png datasheet clean

all: $(RECORD) $(STIMULUS) $(SHORT_RECORD) $(MODE_STIMULI)

# check tools
tools:
	@for tool in iverilog vvp ngspice signoff python3; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH; it is required (see README)" >&2; exit 1; }; \
	done

# build the model's shaper and its 100-code record
$(SHAPER): model/murdac_record.sv model/murdac_shaper.sv model/murdac_ntf.svh | tools
	@mkdir -p $(BUILD)
	$(IVERILOG) -I model -o $@ model/murdac_record.sv model/murdac_shaper.sv

$(RECORD): $(SHAPER)
	vvp -n $(SHAPER) +record=$@

$(SHORT_RECORD): $(SHAPER)
	vvp -n $(SHAPER) +record=$@ +samples=$(SHORT_LINES) +amplitude_db=$(SHORT_LEVEL_DB)

# build the bench's code player around the selection logic
$(STIMULUS): benches/dac_stimulus.sv rtl/murdac_select.sv $(RECORD) | tools
	$(IVERILOG) -DRECORD_FILE=\"$(abspath $(RECORD))\" -o $@ benches/dac_stimulus.sv rtl/murdac_select.sv

# build the code players of the rotate (1) and dwa (2) modes on the short record
$(BUILD)/dac_stimulus_rotate.vvp: SELECT_MODE := 1
$(BUILD)/dac_stimulus_dwa.vvp: SELECT_MODE := 2
$(MODE_STIMULI): benches/dac_stimulus.sv rtl/murdac_select.sv $(SHORT_RECORD) | tools
	$(IVERILOG) -DRECORD_FILE=\"$(abspath $(SHORT_RECORD))\" -DRECORD_LINES=$(SHORT_LINES) -DSELECT_MODE=$(SELECT_MODE) \
	  -o $@ benches/dac_stimulus.sv rtl/murdac_select.sv

# run the whole DAC at the typical corner
typ: all $(UNIT_MERGED)
	$(SIGNOFF_SIM) dac --corner tt

# run the whole DAC at every corner
corners: all $(UNIT_MERGED)
	@for corner in $(CORNERS); do \
	  echo "== dac at $$corner"; \
	  $(SIGNOFF_SIM) dac --corner $$corner || exit 1; \
	done

# run the fixed-seed unit mismatch (make mc SAMPLES=100 JOBS=2 for the long run on two cores)
mc: $(UNIT_MERGED)
	$(SIGNOFF_SIM) mismatch --samples $(SAMPLES) $(SIGNOFF_JOBS)

noise: $(UNIT_MERGED)
	@for corner in $(CORNERS); do $(SIGNOFF_SIM) noise --corner $$corner || exit 1; done

# plot the output noise density at tt from the noise bench's own run
noise-png: $(UNIT_MERGED)
	$(SIGNOFF_SIM) noise --corner tt
	python3 scripts/noise_png.py --run $(BUILD)/signoff/murdac.sim.noise/spec/noise/tt --png doc/noise_density.png

headroom: $(UNIT_MERGED)
	@for corner in $(CORNERS); do $(SIGNOFF_SIM) headroom --corner $$corner || exit 1; done

switching: $(UNIT_MERGED)
	@for corner in $(CORNERS); do $(SIGNOFF_SIM) switching --corner $$corner || exit 1; done

startup: $(UNIT_MERGED)
	@for corner in $(CORNERS); do $(SIGNOFF_SIM) startup --corner $$corner || exit 1; done

bias-noise: $(UNIT_MERGED)
	@for corner in $(CORNERS); do $(SIGNOFF_SIM) bias_noise --corner $$corner || exit 1; done

# run the once-off 100-seed threshold spread of the quad's switch pairs at ss_cold
quad-mismatch: $(UNIT_MERGED)
	$(SIGNOFF_SIM) quad_mismatch --corner ss_cold --samples 100 -j 2

test: all
	python3 -m unittest discover -s tests -v

signoff: all $(UNIT_MERGED)
	signoff run $(CONFIG)

# run the short benches at the once-off crossing corners
crossings: all $(UNIT_MERGED)
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# run the whole DAC at one crossing corner (make crossing-dac CORNER=ss_hot)
crossing-dac: all $(UNIT_MERGED)
	@test -n "$(CORNER)" || { echo "error: name the corner, for example make crossing-dac CORNER=ss_hot" >&2; exit 2; }
	signoff sim $(CROSSINGS) dac --corner $(CORNER)

# run the dac at ss_cold on a copy with unit 31's bit tied off; error_every_corner must fail
tied-bit:
	rm -rf $(BUILD)/tied_bit
	mkdir -p $(BUILD)/tied_bit
	git ls-files -z | xargs -0 cp --parents -t $(BUILD)/tied_bit
	cd $(BUILD)/tied_bit && patch -p1 < tests/faults/unit31_bit_tied.patch && $(MAKE) all gds
	cd $(BUILD)/tied_bit && signoff sim signoff/murdac.toml dac --corner ss_cold | tee dac.log
	@if grep -q "row error_every_corner, met" $(BUILD)/tied_bit/dac.log; then \
	  echo "error: error_every_corner is met with unit 31's bit tied off" >&2; exit 1; \
	fi
	@grep -q "row error_every_corner" $(BUILD)/tied_bit/dac.log || { echo "error: no error_every_corner row in the run" >&2; exit 1; }
	@echo "tied bit caught: error_every_corner fails"

# run the self-checking logic bench and the reset test in Icarus
logic:
	@for tool in iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH; the logic bench needs it" >&2; exit 1; }; \
	done
	$(SIGNOFF_SIM) logic --corner tt

# run the logic through the stock OpenROAD flow, then time it at the slow and fast corners
flow:
	@for tool in openroad yosys klayout signoff python3; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH; the flow needs it" >&2; exit 1; }; \
	done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "error: set FLOW_HOME to the OpenROAD flow's folder (its Makefile)" >&2; exit 1; }
	$(SIGNOFF_SIM) flow --corner tt

# regenerate the NTF coefficients (needs pydsm)
ntf:
	python3 scripts/ntf_synth.py

core-check:
	python3 scripts/core_netlist.py --check

# draw both arrays, then extract the main array and merge its parallel devices
gds:
	@for tool in magic signoff python3; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH; it is required to build the arrays (see README)" >&2; exit 1; }; \
	done
	@test -f $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc || { echo "error: no sky130A kit under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@mkdir -p $(dir $(ARRAY_GDS))
	@rm -f $(ARRAY_GDS) $(UNIT_GDS) $(UNIT_FLAT) $(UNIT_MERGED)
	@echo "drawing $(ARRAY_GDS), Magic's log in $(BUILD)/layout/magic.log"
	@MURDAC_ARRAY_GDS=$(ARRAY_GDS) $(MAGIC) layout/murdac_diff_array.tcl </dev/null >$(BUILD)/layout/magic.log 2>&1 \
	  || { tail -n 20 $(BUILD)/layout/magic.log >&2; echo "error: Magic failed to draw the array" >&2; exit 1; }
	@grep "^murdac_diff_array:" $(BUILD)/layout/magic.log
	@grep -q "^murdac_diff_array: wrote" $(BUILD)/layout/magic.log && test -s $(ARRAY_GDS) \
	  || { echo "error: Magic wrote no $(ARRAY_GDS)" >&2; exit 1; }
	@echo "drawing $(UNIT_GDS), Magic's log in $(BUILD)/layout/unit_magic.log"
	@MURDAC_UNIT_ARRAY_GDS=$(UNIT_GDS) $(MAGIC) layout/murdac_unit_array.tcl </dev/null >$(BUILD)/layout/unit_magic.log 2>&1 \
	  || { tail -n 20 $(BUILD)/layout/unit_magic.log >&2; echo "error: Magic failed to draw the main array" >&2; exit 1; }
	@grep "^murdac_unit_array:" $(BUILD)/layout/unit_magic.log
	@grep -q "^murdac_unit_array: wrote" $(BUILD)/layout/unit_magic.log && test -s $(UNIT_GDS) \
	  || { echo "error: Magic wrote no $(UNIT_GDS)" >&2; exit 1; }
	@echo "extracting the main array to $(UNIT_FLAT)"
	@signoff extract -D merged= $(UNIT_CONFIG) murdac_unit_array \
	  || { echo "error: signoff could not extract the main array" >&2; exit 1; }
	@python3 scripts/merge_extraction.py --input $(UNIT_FLAT) --output $(UNIT_MERGED)

# draw the arrays when a source of theirs is newer than the merged netlist
$(UNIT_MERGED): $(ARRAY_SOURCES)
	$(MAKE) gds

# draw both arrays, sign each off alone, then run the whole DAC at tt on their extractions
layout: gds all
	signoff run signoff/murdac_diff_array.toml
	signoff run $(UNIT_CONFIG)
	$(SIGNOFF_SIM) dac --corner tt

# redraw the layout picture from the built GDS
layout-png: gds
	$${PYTHON_EXE:-python3} scripts/layout_png.py
	$${PYTHON_EXE:-python3} scripts/layout_png.py --gds $(UNIT_GDS) --png doc/murdac_unit_array.png

# run the model bench at every corner with its three seeds
model: all $(UNIT_MERGED)
	@for corner in $(CORNERS); do \
	  echo "== model at $$corner"; \
	  $(SIGNOFF_SIM) model --corner $$corner || exit 1; \
	done

# run the model bench at tt and draw the spectra of its first seed, the three modes' too
# signoff runs two samples at least, so the second is run and not drawn.
obn: all $(UNIT_MERGED)
	@python3 -c "import matplotlib" 2>/dev/null || { echo "error: python3 has no matplotlib, which draws the spectra" >&2; exit 1; }
	signoff sim --out $(OBN_RUN) $(CONFIG) model --corner tt --samples 2 $(SIGNOFF_JOBS)
	python3 scripts/spectrum_png.py --run $(OBN_RUN)/spec/model/tt_sample_1

# sweep THD+N from -60 to 0 dBFS in every mode at tt with two seeds on two cores, then draw it
thdn-sweep: all $(UNIT_MERGED)
	@python3 -c "import matplotlib" 2>/dev/null || { echo "error: python3 has no matplotlib, which draws the sweep" >&2; exit 1; }
	signoff sim --out $(THDN_RUN) $(CONFIG) thdn_sweep --corner tt --samples 2 -j 2
	python3 scripts/thdn_sweep_png.py --run $(THDN_RUN)/spec/thdn_sweep

# run the shaper alone at and beyond full scale, ideal DAC, and print its figures
overload: tools
	python3 tools/shaper_overload.py

# run the model against the transistors on the 100-code record at tt
agree: all $(UNIT_MERGED)
	$(SIGNOFF_SIM) agree --corner tt

# run the model against the transistors in the rotate and dwa modes on the 50-code record at tt
agree-modes: all $(UNIT_MERGED)
	$(SIGNOFF_SIM) agree_rotate --corner tt
	$(SIGNOFF_SIM) agree_dwa --corner tt

# plot the newest agree run's record
agree-png:
	python3 scripts/agree_png.py

# Write doc/datasheet.md from both sign-off runs. A configuration without tables
# is signed off first, which takes about 20 minutes for signoff/murdac.toml. The
# run gets no MAKEFLAGS, because a planted fault's own make gds would take this
# make's variables and build its layout elsewhere.
datasheet: all
	@for config in $(DATASHEET_CONFIGS); do \
	  if [ ! -f $(BUILD)/signoff/$$config/spec/values.csv ] || [ ! -f $(BUILD)/signoff/$$config/spec/table.md ]; then \
	    test -f $(UNIT_MERGED) || $(MAKE) gds || exit 1; \
	    echo "datasheet: no tables in $(BUILD)/signoff/$$config, running signoff run signoff/$$config.toml (about 20 minutes for the whole DAC)"; \
	    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run $(SIGNOFF_JOBS) --out $(BUILD)/signoff/$$config signoff/$$config.toml; \
	    test -f $(BUILD)/signoff/$$config/spec/values.csv || { echo "error: signoff run signoff/$$config.toml left no tables" >&2; exit 1; }; \
	  fi; \
	done
	python3 scripts/datasheet.py --runs $(BUILD)/signoff

clean:
	rm -rf $(BUILD)
