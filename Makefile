# Murdac

CONFIG := signoff/murdac.toml
CORNERS := tt ss_cold ff_hot
BUILD := build
IVERILOG := iverilog -g2012
SIGNOFF_SIM := signoff sim $(CONFIG)

RECORD := $(BUILD)/record.txt
STIMULUS := $(BUILD)/dac_stimulus.vvp
SHAPER := $(BUILD)/murdac_record.vvp

.PHONY: all tools typ corners mc noise headroom switching test signoff ntf core-check \
        layout obn datasheet clean

all: $(RECORD) $(STIMULUS)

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

# build the bench's code player around the selection logic
$(STIMULUS): benches/dac_stimulus.sv rtl/murdac_select.sv $(RECORD) | tools
	$(IVERILOG) -DRECORD_FILE=\"$(abspath $(RECORD))\" -o $@ benches/dac_stimulus.sv rtl/murdac_select.sv

# run the whole DAC at the typical corner
typ: all
	$(SIGNOFF_SIM) dac --corner tt

# run the whole DAC at every corner
corners: all
	@for corner in $(CORNERS); do \
	  echo "== dac at $$corner"; \
	  $(SIGNOFF_SIM) dac --corner $$corner || exit 1; \
	done

# run the fixed-seed unit mismatch
mc:
	$(SIGNOFF_SIM) mismatch

noise:
	@for corner in $(CORNERS); do $(SIGNOFF_SIM) noise --corner $$corner || exit 1; done

headroom:
	@for corner in $(CORNERS); do $(SIGNOFF_SIM) headroom --corner $$corner || exit 1; done

switching:
	@for corner in $(CORNERS); do $(SIGNOFF_SIM) switching --corner $$corner || exit 1; done

test: all
	python3 -m unittest discover -s tests -v

signoff: all
	signoff run $(CONFIG)

# regenerate the NTF coefficients (needs pydsm)
ntf:
	python3 scripts/ntf_synth.py

core-check:
	python3 scripts/core_netlist.py --check

layout obn datasheet:
	@echo "error: make $@ is not built yet; signoff/pending lists it" >&2; exit 2

clean:
	rm -rf $(BUILD)
