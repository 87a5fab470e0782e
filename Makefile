# ansatz-sizer

PYTHON ?= python3
VENV := .venv
HDL21_VENV := .venv-hdl21
JOBS ?= $(shell nproc)
# Test workers take two cores each, so that a module's shared simulations run two at a time
TEST_WORKERS ?= $(shell expr $(JOBS) / 2 \| 1)
CONFIG := signoff/integrator_ota.toml
SECOND := requirements/second_integrator.toml
SECOND_CONFIG := signoff/relaxed_ota.toml
# hdl21 7.0.0 installs on Python 3.10 to 3.12 only, and a pyenv shim may exist without its version, so
# each candidate is run before it is taken
HDL21_PYTHON ?= $(shell for candidate in python3.12 python3.11 python3.10; do \
	$$candidate -c 'import sys; sys.exit(not (3, 10) <= sys.version_info[:2] <= (3, 12))' 2>/dev/null \
	&& { echo $$candidate; break; }; done)

.PHONY: all venv model run views test pytest verify-short signoff datasheet clean

all: run

venv: $(VENV)/.installed $(HDL21_VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

$(HDL21_VENV)/.installed: constraints/hdl21.txt
	@test -n "$(HDL21_PYTHON)" || { echo "make: hdl21 7.0.0 needs Python 3.10 to 3.12, and none of python3.12, python3.11 or python3.10 on the path runs"; exit 1; }
	@echo "Hdl21 environment on $(HDL21_PYTHON)"
	$(HDL21_PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install --quiet -c constraints/hdl21.txt hdl21==7.0.0 sky130-hdl21==7.0.0
	touch $@

# Search the least op-amp figures of both integrators, the first's from the default requirement, and record
# the second integrator's figures at its locked limits for doc/modulator.rst
model: venv
	$(VENV)/bin/ansatz-sizer model -j $(JOBS)
	$(VENV)/bin/ansatz-sizer model --integrator second -j $(JOBS)
	mkdir -p build/model
	$(VENV)/bin/python studies/second_integrator/figures.py > build/model/second_integrator_figures.txt
	mv build/model/second_integrator_figures.txt studies/second_integrator/recorded.txt

# Sweep the tables, size from the default requirement and build every view, then search the second
# integrator's least figures, size the relaxed OTA on the same tables and build its views
run: venv
	@started=$$(date +%s); \
	$(VENV)/bin/ansatz-sizer run -j $(JOBS) && \
	$(VENV)/bin/ansatz-sizer model --integrator second -j $(JOBS) && \
	$(VENV)/bin/ansatz-sizer size --requirement $(SECOND) -j $(JOBS) && \
	$(VENV)/bin/ansatz-sizer run --requirement $(SECOND) --from-sizing && \
	echo "== stage run took $$(( $$(date +%s) - started )) s"

# Rebuild both blocks' netlists, symbols and layouts from their committed sizings with the package in
# this folder, as the planted layout faults do in their copies, where the venv points at the original
views:
	env PYTHONPATH=. $(PYTHON) -m ansatz_sizer.cli run --from-sizing
	env PYTHONPATH=. $(PYTHON) -m ansatz_sizer.cli run --requirement $(SECOND) --from-sizing

pytest: run
	$(VENV)/bin/pytest -v -n $(TEST_WORKERS) --dist loadgroup --durations=10

verify-short: run
	$(VENV)/bin/ansatz-sizer verify --short -j $(JOBS)
	$(VENV)/bin/ansatz-sizer verify --short --requirement $(SECOND) -j $(JOBS)

signoff: run
	signoff run $(CONFIG) -j $(JOBS)
	signoff run $(SECOND_CONFIG) -j $(JOBS)

# Write both blocks' datasheets from their last sign-off runs
datasheet: venv
	$(VENV)/bin/ansatz-sizer datasheet -j $(JOBS)
	$(VENV)/bin/ansatz-sizer datasheet --requirement $(SECOND) -j $(JOBS)

# Run every check, then print the open items whether or not one failed. The two blocks are signed off
# at the same time, each with its own log, so that one run's tail overlaps the other's. Each datasheet
# is written again from this run's report and must agree with the committed one. The failed stages
# and tests are printed again last, because CI shows the end of the output.
test: run
	@status=0; failed=""; started=$$(date +%s); mkdir -p build/test; \
	stage() { echo "== stage $$1 took $$(( $$(date +%s) - started )) s"; started=$$(date +%s); }; \
	fail() { status=1; failed="$$failed $$1"; }; \
	{ $(VENV)/bin/pytest -v -rfE -n $(TEST_WORKERS) --dist loadgroup --durations=10; echo $$? > build/test/pytest.status; } \
		2>&1 | tee build/test/pytest.log; \
	test "$$(cat build/test/pytest.status)" = 0 || fail pytest; stage pytest; \
	$(VENV)/bin/ansatz-sizer verify --short -j $(JOBS) || fail verify-short; stage verify-short; \
	$(VENV)/bin/ansatz-sizer verify --short --requirement $(SECOND) -j $(JOBS) || fail verify-short-second; \
	stage verify-short-second; \
	{ signoff run $(CONFIG) -j $(JOBS) > build/test/signoff.log 2>&1; echo $$? > build/test/signoff.status; } & \
	{ signoff run $(SECOND_CONFIG) -j $(JOBS) > build/test/signoff-second.log 2>&1; \
		echo $$? > build/test/signoff-second.status; } & \
	wait; \
	cat build/test/signoff.log; test "$$(cat build/test/signoff.status)" = 0 || fail signoff; \
	cat build/test/signoff-second.log; test "$$(cat build/test/signoff-second.status)" = 0 || fail signoff-second; \
	stage "signoff, both blocks at once"; \
	rm -f build/datasheet/datasheet.md build/datasheet/relaxed_ota/datasheet.md; \
	$(VENV)/bin/ansatz-sizer datasheet -j $(JOBS) --out build/datasheet/datasheet.md \
		--against designs/integrator_ota/datasheet.md || fail datasheet; stage datasheet; \
	$(VENV)/bin/ansatz-sizer datasheet --requirement $(SECOND) -j $(JOBS) \
		--out build/datasheet/relaxed_ota/datasheet.md --against designs/relaxed_ota/datasheet.md \
		|| fail datasheet-second; stage datasheet-second; \
	$(VENV)/bin/ansatz-sizer check-model -j $(JOBS) || fail check-model; stage check-model; \
	$(VENV)/bin/ansatz-sizer check-model --requirement $(SECOND) -j $(JOBS) || fail check-model-second; \
	stage check-model-second; \
	$(VENV)/bin/ansatz-sizer check-guard-ring || fail check-guard-ring; \
	$(VENV)/bin/ansatz-sizer check-guard-ring --requirement $(SECOND) || fail check-guard-ring-second; \
	stage check-guard-ring; \
	$(VENV)/bin/ansatz-sizer check-modulator || fail check-modulator; stage check-modulator; \
	echo "Open items in signoff/pending:"; \
	cat signoff/pending; \
	if [ $$status -ne 0 ]; then \
		echo "Failed stages:$$failed"; \
		grep -E '^(FAILED|ERROR) ' build/test/pytest.log || true; \
	else echo "Every stage passed"; fi; \
	exit $$status

clean:
	rm -rf build
