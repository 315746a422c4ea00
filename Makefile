# vestile build, sign-off and tests

VENV ?= .venv
PYTHON ?= python3
STAMP := $(VENV)/.installed

.PHONY: venv build signoff check test clean

venv: $(STAMP)

# install the package and its test tools
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -e '.[test]'
	touch $@

build: $(STAMP)
	$(VENV)/bin/vestile build

signoff: build
	signoff run signoff/col16.toml

check: build
	$(VENV)/bin/vestile check --all

# Exit status 5 means pytest collected no test, which counts as a failure.
test: check
	@echo "$(VENV)/bin/python -m pytest -q tests"
	@$(VENV)/bin/python -m pytest -q tests || { status=$$?; \
	  if [ $$status -eq 5 ]; then echo "make: pytest collected no test" >&2; fi; \
	  exit $$status; }

clean:
	rm -rf build .pytest_cache vestile.egg-info
	find vestile tests -name __pycache__ -type d -prune -exec rm -rf {} +
