PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# each step prints its time, for the CI budget
timed = start=$$(date +%s); $(1); status=$$?; echo "time: $(2) $$(( $$(date +%s) - start )) s"; [ $$status -eq 0 ]

.PHONY: all build test pytest signoff lock clean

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

test: build
	@$(MAKE) --no-print-directory pytest
	@$(MAKE) --no-print-directory signoff

# copies the locked specification; CI reads the committed copies
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

clean:
	rm -rf build
