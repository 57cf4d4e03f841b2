# nippy-tune
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup sim test pytest signoff pending clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# typical AC sweep, codes 1 to 15
sim:
	$(SIGNOFF) sim signoff/nippy_tune.toml ac --corner tt
	@grep '^code ' build/signoff/nippy_tune.sim.ac/spec/ac/tt/run.log

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
