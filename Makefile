PYTHON ?= python3

.PHONY: test requirements pytest signoff

test: requirements pytest signoff

requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest: requirements
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/gasket_steer.toml
