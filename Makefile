# vestile build, sign-off and tests

VENV ?= .venv
PYTHON ?= python3
STAMP := $(VENV)/.installed

.PHONY: venv build signoff crossings characterise check test clean

venv: $(STAMP)

# install the package and its test tools
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -e '.[test]'
	touch $@

build: $(STAMP)
	$(VENV)/bin/vestile build

# One run of the extracted col16 takes 3.8 GB, so at most five run at once
COL16_JOBS := $(shell n=$$(nproc); echo $$((n < 5 ? n : 5)))

signoff: build
	signoff run signoff/col16.toml -j $(COL16_JOBS)

# The page is written after a failed run too, so that it shows the miss, but
# not after an error or a signal, and the target keeps signoff's status.
crossings: build
	signoff run signoff/crossings.toml -j 2; status=$$?; \
	  if [ $$status -le 1 ]; then $(VENV)/bin/vestile crossings || exit 1; fi; \
	  exit $$status

# Every run is made even after one fails, so that all runs print their
# figures, and the target fails at the end if any run failed.
characterise: build
	@start=$$(date +%s); failed=""; \
	echo "characterise: leakage, nominal at every corner"; \
	signoff sim signoff/col16.toml leakage --corner tt,ss_hot,ff_cold,fs_hot,sf_cold \
	  --out build/characterise/leakage/nominal -j 2 || failed="$$failed leakage/nominal"; \
	echo "characterise: decision, nominal at every corner"; \
	signoff sim signoff/col16.toml decision --corner tt,ss_hot,ff_cold,fs_hot,sf_cold \
	  --out build/characterise/decision/nominal -j 2 || failed="$$failed decision/nominal"; \
	for bench in read_current writetrip; do \
	  echo "characterise: $$bench, nominal at every corner"; \
	  signoff sim signoff/col16.toml $$bench --corner tt,ss_hot,ff_cold,fs_hot,sf_cold \
	    --out build/characterise/$$bench/nominal -j 2 || failed="$$failed $$bench/nominal"; \
	  for corner in tt ss_hot ff_cold fs_hot sf_cold; do \
	    echo "characterise: $$bench, 40 samples at $$corner"; \
	    signoff sim signoff/col16.toml $$bench --corner $$corner --samples 40 \
	      --out build/characterise/$$bench/$$corner -j 2 || failed="$$failed $$bench/$$corner"; \
	  done; \
	done; \
	echo "characterise: done in $$(( $$(date +%s) - start )) s"; \
	if [ -n "$$failed" ]; then echo "make: signoff sim failed for$$failed" >&2; exit 1; fi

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
