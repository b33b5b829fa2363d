PYTHON ?= python3
CONFIG := signoff/mounch.toml

.PHONY: all deps cosim test whole cpu-rate mim-area mismatch review review-blocks review-r5 review-r7 \
	review-phase desense crossings crossings-branch crossings-whole layout layout-picture clean

all: cosim

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

cosim:
	$(MAKE) -f rtl/Makefile cosim

test: deps cosim
	$(PYTHON) -m pytest -q tests
	tests/logic/run.sh

# Whole circuit at the typical corner, printing gain and rejection
whole: deps cosim
	signoff sim $(CONFIG) whole --corner typical

# CPU time of every bench that a row names, in units of the power bench's CPU time at typical on the same
# machine (CORNERS=typical,slow_cold,fast_hot for all three)
CORNERS ?= typical
cpu-rate: deps cosim
	$(PYTHON) benches/cpu_rate.py $(CONFIG) build/cpu_rate $(CORNERS)

# MIM area of the notch core and of the whole IP, against the kit's recommended total per chip
mim-area:
	$(PYTHON) -m mounch.mim_area notch_core,mounch spice/*.spice

# Calibration under mismatch, outside CI: the whole bench with four fixed-seed draws at slow_cold and
# fast_hot, and the nominal runs at both corners
mismatch: deps cosim
	signoff sim review/mismatch.toml whole --corner slow_cold,fast_hot -j 5 --out build/mismatch

# Review runs outside CI, at the three corners: the block benches that no row names, the detector
# minimum against the residue minimum (review finding R5), the first hold after a cold start against
# a settled one (R7), and the blocker level that desensitises the passband by 1 dB
review: review-blocks review-r5 review-r7 review-phase desense

review-blocks: deps cosim
	signoff sim $(CONFIG) gm_gain tank_b branch dda_bias detector comparator_offset comparator_kick logic_cosim --corner typical,slow_cold,fast_hot -j 3 --out build/review_blocks
	signoff sim $(CONFIG) gm_gain --corner slow_cold --at temp=85 --out build/review_crossing

review-r5: deps cosim
	signoff sim $(CONFIG) review_r5 --corner typical,slow_cold,fast_hot -j 3 --out build/review_r5

review-r7: deps cosim
	signoff sim $(CONFIG) review_r7 --corner typical,slow_cold,fast_hot -j 3 --out build/review_r7

# Decisions between neighbouring codes around the best, at four phases of the pilot against the 850 MHz
# LO. Each corner runs its four phases at once.
review-phase: deps cosim
	signoff sim $(CONFIG) review_phase --corner typical,slow_cold,fast_hot -j 2 --out build/review_phase

desense: deps
	signoff sim $(CONFIG) desense --corner typical,slow_cold,fast_hot -j 3 --out build/desense

# CROSSINGS
# Each block's shortest bench once at the crossings that the ranges allow, outside CI. The supply and
# temperature crossings run on the locked corners with --at, and review/crossings.toml adds the skew and
# passive corners. Two crossings run at once, one ngspice each, and each writes its own folder. The
# table fails on a run that is missing or failed, or on a row missed.
CROSSINGS_CONFIG := review/crossings.toml
CROSSINGS_DIR := build/crossings
CROSSINGS := ss_low_hot ff_low_hot ff_high_cold sf_low_cold fs_low_cold slow_cold_bcs fast_hot_wcs
CROSSING_ss_low_hot := --corner slow_cold --at temp=85
CROSSING_ff_low_hot := --corner fast_hot --at vdd=1.08
CROSSING_ff_high_cold := --corner fast_hot --at temp=-40
CROSSING_sf_low_cold := --corner sf_low_cold
CROSSING_fs_low_cold := --corner fs_low_cold
CROSSING_slow_cold_bcs := --corner slow_cold_bcs
CROSSING_fast_hot_wcs := --corner fast_hot_wcs
CROSSING_BENCHES := tank tank_b gm_threshold gm_gain gm_loop startup dda_bias dda_loop detector comparator_offset
WHOLE_CROSSINGS := ss_low_hot ff_high_cold

comma := ,
empty :=
space := $(empty) $(empty)
listed = $(subst $(space),$(comma),$(strip $(1)))

# crossing, group, benches
define crossing_run
rm -rf $(CROSSINGS_DIR)/$(1)/$(2) && mkdir -p $(CROSSINGS_DIR)/$(1)/$(2)
git describe --always --dirty > $(CROSSINGS_DIR)/$(1)/$(2)/commit
signoff sim $(CROSSINGS_CONFIG) $(3) $(CROSSING_$(1)) --samples 0 -j 1 --out $(CROSSINGS_DIR)/$(1)/$(2)/run \
	> $(CROSSINGS_DIR)/$(1)/$(2)/sim.log 2>&1; echo $$? > $(CROSSINGS_DIR)/$(1)/$(2)/status
endef

# crossings, group, benches
define crossing_table
$(PYTHON) benches/crossings_table.py $(CROSSINGS_DIR) $(2) $(CROSSINGS_DIR)/$(2).md \
	--crossings $(call listed,$(1)) --benches $(call listed,$(3))
endef

crossings: deps cosim
	$(MAKE) --no-print-directory -j 2 $(addprefix crossing-blocks-,$(CROSSINGS))
	$(call crossing_table,$(CROSSINGS),blocks,$(CROSSING_BENCHES))

# The notch core's branch bench takes about 10 CPU minutes a crossing, so it has its own target.
crossings-branch: deps cosim
	$(MAKE) --no-print-directory -j 2 $(addprefix crossing-branch-,$(CROSSINGS))
	$(call crossing_table,$(CROSSINGS),branch,branch)

crossings-whole: deps cosim
	$(MAKE) --no-print-directory -j 2 $(addprefix crossing-whole-,$(WHOLE_CROSSINGS))
	$(call crossing_table,$(WHOLE_CROSSINGS),whole,whole)

crossing-blocks-%:
	$(call crossing_run,$*,blocks,$(CROSSING_BENCHES))

crossing-branch-%:
	$(call crossing_run,$*,branch,branch)

crossing-whole-%:
	$(call crossing_run,$*,whole,whole)

# NOTCH CORE LAYOUT
# Magic draws the core from the kit's generators, and EXTBlock over each rppd is added to the GDS
# afterwards, since Magic writes none.
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_OUT := build/layout

layout:
	mkdir -p $(LAYOUT_OUT)
	rm -f $(LAYOUT_OUT)/notch_core.gds
	LAYOUT_OUT=$(LAYOUT_OUT) magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/notch_core.tcl > $(LAYOUT_OUT)/magic.log 2>&1 </dev/null
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT_OUT)/notch_core.gds

# The layout picture in doc/, drawn from the GDS that make layout writes
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_OUT)/notch_core.gds doc/notch_core_layout.png

clean:
	rm -rf build
