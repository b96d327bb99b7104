# ----------------------------------------------------------------------------
# Makefile    frieze-upmix build and check targets
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
OPENVAF ?= openvaf
MODEL   := build/osdi/frieze_upmix_model.osdi
RUN     := build/signoff/frieze_upmix
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := tran s22 stab enable
CROSSINGS := ss_cold_high ff_hot_low res_slow_hbt_fast res_fast_hbt_slow

.PHONY: all characterise layout model extract probes rules typical test signoff check \
        configs crossings mismatch datasheet

# ============================================================================
# Generated views
# ============================================================================

all: characterise layout model probes

characterise:
	$(PYTHON) -m upmix.characterise --out characterisation --plot doc/npn13g2_unit.png

layout:
	$(PYTHON) layout/core.py --out build/gds/core.gds

model: $(MODEL)

$(MODEL): models/frieze_upmix_model.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

doc/core_layout.png: layout/core.py
	$(PYTHON) layout/core.py --out build/gds/core.gds --png doc/core_layout.png

# The probes name the nets of the extracted core, which the sign-off simulates
extract: layout
	$(SIGNOFF) extract signoff/core.toml core

probes: extract
	$(PYTHON) -m upmix.netlist probes --top frieze_upmix --instance xdut --cells cells \
	  --replace build/extracted/core.spice \
	  --out benches/vce_probes.inc --enable benches/enable_probes.inc

# ============================================================================
# Runs
# ============================================================================

typical: probes
	@mkdir -p build
	$(SIGNOFF) sim signoff/frieze_upmix.toml $(BENCHES) --corner tt --samples 0 > build/typical.txt
	@grep -v 'not measured' build/typical.txt

rules: layout
	$(PYTHON) -m upmix.rules build/gds/core.gds --top core

test:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	@for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || exit 1; \
	done

configs:
	@echo $(CONFIGS)

check: all test rules signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# ============================================================================
# Records outside CI
# ============================================================================

# Each block's benches once at the crossings of the specification's ranges
crossings: probes model
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim signoff/crossings/frieze_upmix_crossings.toml tran s22 stab enable compress \
	    --corner $$corner --samples 0 --out build/crossings/$$corner \
	    > build/crossings/$$corner.txt || status=1; \
	done; \
	grep -h '^row' build/crossings/*.txt; exit $$status

# LO leakage of 200 mismatch samples at tt
mismatch: probes
	@mkdir -p build
	$(SIGNOFF) sim signoff/frieze_upmix.toml tran --corner tt --samples 200 --out build/mismatch > build/mismatch.txt
	$(PYTHON) -m upmix.mismatch build/mismatch/spec/tran --samples 200

# Datasheet plots from the last whole sign-off run of the mixer, and the
# benches that no row uses (LO frequency sweep and noise) at its corners
datasheet: doc/core_layout.png model
	@mkdir -p build
	$(SIGNOFF) sim signoff/frieze_upmix.toml losweep noise --corner tt,ss_cold,ff_hot \
	  --samples 0 --out build/datasheet > build/datasheet.txt
	$(PYTHON) -m upmix.datasheet --run $(RUN) --sweeps build/datasheet --out doc \
	  --label "signoff run of $$(date -u -r $(RUN)/report.json +%Y-%m-%d)"
