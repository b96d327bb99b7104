# ----------------------------------------------------------------------------
# Makefile    frieze-upmix build and check targets
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
OPENVAF ?= openvaf
MODEL   := build/osdi/frieze_upmix_model.osdi
RUN     := build/signoff/frieze_upmix
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := tran s22 stab enable
CROSSINGS := ss_cold_high ff_hot_low res_slow_hbt_fast res_fast_hbt_slow
TOP_CROSSINGS := tt,ss_cold,ff_hot,ss_hot_low,ss_hot_high,ss_cold_high,ff_cold_low,ff_cold_high,ff_hot_low

.PHONY: FORCE all characterise layout pictures model extract probes iq-probes rules typical em test signoff \
        check configs crossings mismatch iq-mismatch iq-stiff absmax longrun twotone lodrive datasheet tables

# ============================================================================
# Generated views
# ============================================================================

all: characterise layout model probes

characterise:
	$(PYTHON) -m upmix.characterise --out characterisation --plot doc/npn13g2_unit.png

LEAVES  := core bias lo_buffer
DRAWN   := $(LEAVES) frieze_upmix

layout:
	@for cell in $(LEAVES); do \
	  $(PYTHON) layout/$$cell.py --out build/gds/$$cell.gds || exit 1; \
	done
	$(PYTHON) layout/frieze_upmix.py --out build/gds/frieze_upmix.gds --lef build/lef/frieze_upmix.lef

model: $(MODEL)

$(MODEL): models/frieze_upmix_model.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

pictures: layout
	@for cell in $(LEAVES); do \
	  $(PYTHON) layout/$$cell.py --out build/gds/$$cell.gds --png doc/$${cell}_layout.png || exit 1; \
	done
	$(PYTHON) layout/frieze_upmix.py --out build/gds/frieze_upmix.gds --lef build/lef/frieze_upmix.lef \
	  --png doc/frieze_upmix_layout.png

# The mixer's probes name the nets of the extracted leaves, which the sign-off
# simulates, and those of the whole part extracted for the top's own benches;
# the quadrature pair's name its schematic. The start nodeset holds every net
# of the mixer at its typical operating point (design note on the
# operating-point NaN)
extract: layout
	@for cell in $(LEAVES); do \
	  $(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; \
	done

probes: extract iq-probes model
	$(PYTHON) -m upmix.netlist probes --top frieze_upmix --instance xdut --cells cells \
	  $(foreach cell,$(LEAVES),--replace build/extracted/$(cell).spice) \
	  --out benches/vce_probes.inc --enable benches/enable_probes.inc \
	  --nodeset benches/thermal_nodeset.inc
	$(SIGNOFF) sim signoff/frieze_upmix.toml start --corner tt --samples 0 --out build/start \
	  > build/start.txt
	$(PYTHON) -m upmix.netlist start --top frieze_upmix --instance xdut --cells cells \
	  $(foreach cell,$(LEAVES),--replace build/extracted/$(cell).spice) \
	  --op build/start/spec/start/tt/start_op.txt --out benches/start_nodeset.inc
	$(SIGNOFF) extract signoff/top.toml frieze_upmix
	$(PYTHON) -m upmix.netlist probes --top frieze_upmix --instance xdut --cells cells \
	  --replace build/extracted/frieze_upmix.spice --out benches/top_vce_probes.inc \
	  --units benches/top_vce_units.csv

iq-probes:
	$(PYTHON) -m upmix.netlist probes --top frieze_iq --instance xdut --cells cells \
	  --out benches/iq/vce_probes.inc --enable benches/iq/enable_probes.inc \
	  --nodeset benches/iq/thermal_nodeset.inc

# ============================================================================
# Runs
# ============================================================================

# Every bench of the mixer needs the extracted leaves' probes and the model,
# which its configuration loads
# A row that signoff/pending lists as unmet may miss; a bench that gives no
# figure, or any other miss, fails
typical: probes model
	@mkdir -p build
	@echo "$(SIGNOFF) sim signoff/frieze_upmix.toml $(BENCHES) --corner tt --samples 0"; \
	$(SIGNOFF) sim signoff/frieze_upmix.toml $(BENCHES) --corner tt --samples 0 > build/typical.txt; \
	status=$$?; cat build/typical.txt; [ $$status -eq 0 ] && exit 0; \
	if grep -q '^row [a-z0-9_]*, not measured' build/typical.txt; then exit 1; fi; \
	missed=$$(sed -n 's/^row \([a-z0-9_]*\), missed.*/\1/p' build/typical.txt); \
	[ -n "$$missed" ] || exit 1; \
	for row in $$missed; do \
	  grep -q "^frieze_upmix:spec:$$row " signoff/pending || \
	    { echo "typical: row $$row is missed and not in signoff/pending" >&2; exit 1; }; \
	  echo "typical: row $$row is missed, as signoff/pending lists"; \
	done

# Resistor current density at every corner, EN driven stiffly
em: layout model
	@mkdir -p build
	$(SIGNOFF) sim signoff/frieze_upmix.toml em --corner tt,ss_cold,ff_hot --samples 0 --out build/em > build/em.txt
	@grep '^row em_ratio' build/em.txt

# Latch-up and wide-metal spacing on every drawn cell, and the drawn straps
# against the current-density bench's currents at ff_hot
EM_HOT := build/em_rules/spec/em/ff_hot/command.log

RULES = $(SIGNOFF) sim signoff/frieze_upmix.toml em --corner ff_hot --samples 0 \
          --out build/em_rules > build/em_rules.txt && \
        for cell in $(DRAWN); do \
          echo "$$cell:"; \
          $(PYTHON) -m upmix.rules build/gds/$$cell.gds --top $$cell \
            --straps build/gds/$$cell.straps.csv --currents $(EM_HOT) || exit 1; \
        done | tee build/rules.txt; exit $${PIPESTATUS[0]}

rules: layout model
	@$(RULES)

test:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	@for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || exit 1; \
	done

configs:
	@echo $(CONFIGS)

# The tests, the rule script and every configuration run side by side, each
# into a log of its own that is printed when all have ended. Their views are
# built once before, so no run reads a GDS that another rewrites.
CHECK_LOGS := build/check_test.log build/check_rules.log \
              $(patsubst signoff/%.toml,build/check_%.log,$(CONFIGS))

# The posts refuse a deck bench whose log reports the thermal NaN; the
# command benches' and the compress bench's logs are read here
check: all
	@$(MAKE) --no-print-directory -k -j $(words $(CHECK_LOGS)) $(CHECK_LOGS); status=$$?; \
	cat $(CHECK_LOGS); exit $$status
	$(PYTHON) -m upmix.runlog $(RUN)/spec/model $(RUN)/spec/em $(RUN)/spec/compress
	@echo "signoff/pending:"
	@cat signoff/pending

build/check_test.log: FORCE
	@mkdir -p build
	$(PYTHON) -m pytest -q tests > $@ 2>&1

build/check_rules.log: FORCE
	@mkdir -p build
	@{ $(RULES) ; } > $@ 2>&1

# The quadrature pair's run is shorter than the mixer's, so it takes three
# cores and leaves the rest to the mixer, which sets the wall time
CORES_frieze_iq := 3

build/check_%.log: FORCE
	@mkdir -p build
	$(SIGNOFF) run signoff/$*.toml $(if $(CORES_$*),-j $(CORES_$*)) > $@ 2>&1

FORCE:

# ============================================================================
# Records outside CI
# ============================================================================

# Each block's benches once at the crossings of the specification's ranges,
# and the compression headroom of the whole part extracted at every crossing
# of the slow and fast models, with the EN driver at 20 ohm and stiff
crossings: probes model
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim signoff/crossings/frieze_upmix_crossings.toml tran s22 stab enable compress \
	    --corner $$corner --samples 0 --out build/crossings/$$corner \
	    > build/crossings/$$corner.txt || status=1; \
	done; \
	$(SIGNOFF) sim signoff/crossings/top_crossings.toml top_compress --corner $(TOP_CROSSINGS) \
	  --samples 0 --out build/crossings/top > build/crossings/top.txt || status=1; \
	$(SIGNOFF) sim signoff/crossings/top_crossings.toml top_compress --corner $(TOP_CROSSINGS) \
	  --samples 0 --at ren=1e-3 --out build/crossings/top_stiff > build/crossings/top_stiff.txt \
	  || status=1; \
	grep -h '^row' build/crossings/*.txt; exit $$status

# LO leakage of 200 mismatch samples at tt
mismatch: probes model
	@mkdir -p build
	$(SIGNOFF) sim signoff/frieze_upmix.toml tran --corner tt --samples 200 --out build/mismatch > build/mismatch.txt
	$(PYTHON) -m upmix.mismatch build/mismatch/spec/tran --samples 200

# Sideband suppression and LO leakage of the quadrature pair over 200
# mismatch samples at tt
iq-mismatch: iq-probes
	@mkdir -p build
	$(SIGNOFF) sim signoff/frieze_iq.toml ssbmc --corner tt --samples 200 --out build/iq_mismatch \
	  > build/iq_mismatch.txt
	$(PYTHON) -m upmix.mismatch build/iq_mismatch/spec/ssbmc --samples 200 --figure ssb_dbc \
	  --limit 30 --lower
	$(PYTHON) -m upmix.mismatch build/iq_mismatch/spec/ssbmc --samples 200 --figure lo_leak_dbm \
	  --limit -25

# The quadrature pair's benches that CI runs with the 20 ohm EN driver alone,
# rerun with a stiff one: compression and LO power steps at every corner, the
# 20 mismatch samples at tt
iq-stiff: iq-probes
	@mkdir -p build
	$(SIGNOFF) sim signoff/frieze_iq.toml compress lopower --corner tt,ss_cold,ff_hot --samples 0 \
	  --at ren=1e-3 --out build/iq_stiff > build/iq_stiff.txt; status=$$?; \
	$(SIGNOFF) sim signoff/frieze_iq.toml ssbmc --corner tt --samples 20 \
	  --at ren=1e-3 --out build/iq_stiff_mismatch > build/iq_stiff_mismatch.txt || status=1; \
	grep -h '^row' build/iq_stiff.txt build/iq_stiff_mismatch.txt; exit $$status

# tran's figures 300 ns after its window, at every corner and for the 20
# mismatch samples of tt
longrun: probes model
	@mkdir -p build
	$(SIGNOFF) sim signoff/frieze_upmix.toml tranlong --corner tt,ss_cold,ff_hot --samples 0 \
	  --out build/longrun > build/longrun.txt
	$(SIGNOFF) sim signoff/frieze_upmix.toml tranlong --corner tt --samples 20 \
	  --out build/longrun_mismatch > build/longrun_mismatch.txt
	@grep -h '_change' build/longrun/spec/tranlong/*/post.log

# The specification's two tones at 99 and 101 MHz over 1 us on the
# transistors, beside the sign-off's 200 ns run, at every corner
twotone: probes model
	@mkdir -p build
	$(SIGNOFF) sim signoff/frieze_upmix.toml twotonelong twotone --corner tt,ss_cold,ff_hot \
	  --samples 0 --out build/twotone > build/twotone.txt; status=$$?; \
	$(PYTHON) -m upmix.tables --twotone build/twotone \
	  --record-label "make twotone of $$(date -u -r build/twotone.txt +%Y-%m-%d)" || status=1; \
	exit $$status

# tran's figures at LO powers from -9 to +6 dBm and LO frequencies from 1.7
# to 1.9 GHz, at every corner, and the datasheet's LO drive plot
lodrive: probes model
	@mkdir -p build
	$(SIGNOFF) sim signoff/frieze_upmix.toml lodrive losweep --corner tt,ss_cold,ff_hot \
	  --samples 0 --out build/lodrive > build/lodrive.txt
	$(PYTHON) -m upmix.tables --lodrive build/lodrive \
	  --record-label "make lodrive of $$(date -u -r build/lodrive.txt +%Y-%m-%d)"
	$(PYTHON) -m upmix.datasheet --only lo --sweeps build/lodrive --out doc \
	  --label "make lodrive of $$(date -u -r build/lodrive.txt +%Y-%m-%d)"

# IF and LO drive at which the first HBT reaches 1.5 V, at every corner
absmax: probes model
	@mkdir -p build
	$(SIGNOFF) sim signoff/frieze_upmix.toml absmax --corner tt,ss_cold,ff_hot --samples 0 \
	  --out build/absmax > build/absmax.txt
	@grep -h 'absmax_\(if\|lo\)_dbm\|first unit' build/absmax/spec/absmax/*/post.log

# Results tables of the README and the datasheet from one whole run, by
# default the last make check in this tree
RUNS  ?= build/signoff
RULES ?= build/rules.txt
LABEL ?= make check of $(shell date -u -r $(RUNS)/frieze_upmix/report.json +%Y-%m-%d 2>/dev/null)

tables:
	$(PYTHON) -m upmix.tables --runs $(RUNS) --rules $(RULES) --label "$(LABEL)"

# Datasheet plots from the last whole sign-off run of the mixer, and the
# benches that no row uses (LO frequency sweep and noise) at its corners
datasheet: pictures model
	@mkdir -p build
	$(SIGNOFF) sim signoff/frieze_upmix.toml losweep lodrive noise --corner tt,ss_cold,ff_hot \
	  --samples 0 --out build/datasheet > build/datasheet.txt
	$(PYTHON) -m upmix.datasheet --run $(RUN) --sweeps build/datasheet --out doc \
	  --label "signoff run of $$(date -u -r $(RUN)/report.json +%Y-%m-%d)"
