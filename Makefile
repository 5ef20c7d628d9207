PYTHON ?= python3
CONFIG = signoff/sculpin.toml

.PHONY: start test pytest signoff loop window

# typical start-up transient, full range
start:
	signoff sim $(CONFIG) start_full --corner tt

# pytest, then the whole sign-off run
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# loop gain of both ranges at typical
loop:
	signoff sim $(CONFIG) loop_full --corner tt
	signoff sim $(CONFIG) loop_econ --corner tt

# the linear window of the loop analysis note
window:
	$(PYTHON) doc/loop_window.py
