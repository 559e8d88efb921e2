PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# the every-landing tier; the characterisation, signoff/stage2_char.toml, runs by make char
CONFIGS := signoff/primitives.toml signoff/stage2.toml

# each step prints its time, for the CI budget
timed = start=$$(date +%s); $(1); status=$$?; echo "time: $(2) $$(( $$(date +%s) - start )) s"; [ $$status -eq 0 ]

.PHONY: all build test pytest signoff char study study-dnw study-kickback study-ota study-comparator study-ladder study-clocks lock clean

all: build

$(VENV)/done: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build: $(VENV)/done
	@$(call timed,$(PY) -m oroprim.build build,build)

pytest: $(VENV)/done
	@$(call timed,$(PY) -m pytest -q,pytest)

signoff: build
	@for config in $(CONFIGS); do \
	  $(call timed,signoff run $$config,signoff $$config) || exit 1; \
	done

test:
	@$(MAKE) --no-print-directory pytest
	@$(MAKE) --no-print-directory signoff

# the comparator pairing study; its deck loads the kit from PDK_ROOT
study: build
	mkdir -p build/study
	{ echo "* tap pairing study at tt"; \
	  echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	  echo ".include build/netlist/pair_nfet.spice"; \
	  sed 1d benches/study/tap_pairing.sp; } > build/study/tap_pairing.sp
	ngspice -b build/study/tap_pairing.sp > build/study/tap_pairing.log 2>&1
	grep -E '^(tap_v|-?[0-9])' build/study/tap_pairing.log

# kickback of the plan's latch onto ladder taps of some resistance; the deck loads the kit from PDK_ROOT
study-kickback:
	benches/study/run benches/study/kickback.sp tt 27 1.8
	grep -E '^rtap_ohm' build/study/kickback_tt27.log

# the kit's DRC on a deep n-well without its n-well ring
study-dnw: build
	$(PY) benches/study/dnw_nowell.py
	signoff run benches/study/dnw_nowell.toml --only drc -v || true

# the OTA's open-loop response on the extracted netlist and its plot, the hand calculation and
# the output swing on the schematic
study-ota: build
	signoff sim benches/study/ota_study.toml ota_bode --corner tt,ss_hot
	signoff sim benches/study/ota_study.toml ota_hand --schematic --corner tt,ss_hot
	signoff sim benches/study/ota_study.toml ota_swing --schematic --corner ss_hot,ss_cold
	$(PY) benches/study/ota_bode_plot.py

# the full characterisation before a release, in the background; it must fit 4 hours on 8 cores once
# every bench exists; its log is build/char.log and its report build/signoff/stage2_char/report.json
char: build
	nohup signoff run signoff/stage2_char.toml > build/char.log 2>&1 &
	@echo "signoff run signoff/stage2_char.toml started; its log is build/char.log"

# copies the locked specification; CI reads the committed copies
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

clean:
	rm -rf build

# the comparator's preamplifier gain and its threshold against the tap resistance at tt, the hand calculation of its offset from the kit's
# mismatch parameters, 300 mismatch samples of the offset bench on the schematic at tt with every condition searched and their spread
# at each condition, and the decision time and supply current on the extracted cell, 30 samples at tt, ss_cold and ff_hot
study-comparator: build
	benches/study/run benches/study/comparator_gain.sp tt 27 1.8 $(CURDIR)/build/netlist/comparator.spice
	benches/study/run benches/study/comparator_kickback.sp tt 27 1.8 $(CURDIR)/build/netlist/comparator.spice
	grep -E '^rtap_ohm' build/study/comparator_kickback_tt27.log
	grep -E '^tap_v' build/study/comparator_gain_tt27.log
	$(PY) benches/study/comparator_hand.py $$(awk '$$1 == "tap_v" && $$3 == "0" {print $$6}' build/study/comparator_gain_tt27.log)
	signoff sim signoff/stage2.toml comparator --schematic --samples 300 --corner tt --at every=1 --out build/signoff/comparator_spread
	$(PY) benches/study/comparator_spread.py build/signoff/comparator_spread/spec/comparator
	signoff sim signoff/stage2.toml comparator --samples 30 --corner tt,ss_cold,ff_hot --at timing=1 --out build/signoff/comparator_timing

# the threshold ladder's taps against their ideal voltages, their Thevenin resistance and the current, on the schematic
# at tt and on the extracted cell at every corner
study-ladder: build
	signoff sim benches/study/ladder.toml ladder --schematic --corner tt --samples 0
	signoff sim benches/study/ladder.toml ladder --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0

# the clock block's function, delays, edges and supply current on the schematic at tt, ss_cold and ff_hot, and
# on the extracted cell at tt
study-clocks: build
	signoff sim benches/study/clocks_study.toml clocks --schematic -j 2 --out build/signoff/clocks_schematic
	signoff sim benches/study/clocks_study.toml clocks --corner tt --out build/signoff/clocks_extracted
