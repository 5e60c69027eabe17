PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: test requirements pytest signoff gds doc/layout.png

test: requirements pytest signoff

requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest: requirements
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the target fails if any of them did
signoff: gds
	status=0; \
	for config in signoff/unit_array.toml signoff/gasket_steer.toml; do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# drawn unit array, needs klayout.db (PYTHON_EXE has it on the design machines)
gds:
	$(LAYOUT_PYTHON) layout/unit_array.py build/gds/unit_array.gds

# the layout picture in doc/ is generated here, from a fresh GDS
doc/layout.png:
	$(LAYOUT_PYTHON) layout/unit_array.py build/gds/unit_array.gds --png $@
