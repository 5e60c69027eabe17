PYTHON ?= python3

.PHONY: test pytest signoff

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/gasket_steer.toml
