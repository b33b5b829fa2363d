PYTHON ?= python3
CONFIG := signoff/mounch.toml

.PHONY: all deps cosim test whole cpu-rate mim-area mismatch review review-blocks review-r5 review-r7 review-phase desense clean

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

clean:
	rm -rf build
