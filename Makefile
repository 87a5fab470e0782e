# ansatz-sizer

PYTHON ?= python3
VENV := .venv
HDL21_VENV := .venv-hdl21
JOBS ?= $(shell nproc)
CONFIG := signoff/integrator_ota.toml

.PHONY: all venv run test pytest signoff clean

all: run

venv: $(VENV)/.installed $(HDL21_VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

$(HDL21_VENV)/.installed: constraints/hdl21.txt
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install --quiet -c constraints/hdl21.txt hdl21==7.0.0 sky130-hdl21==7.0.0
	touch $@

# Build every view from the committed sizing
run: venv
	$(VENV)/bin/ansatz-sizer run

pytest: run
	$(VENV)/bin/pytest -v

signoff: run
	signoff run $(CONFIG) -j $(JOBS)

test: pytest signoff
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
