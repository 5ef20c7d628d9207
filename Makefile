PYTHON ?= python3
CONFIG = signoff/sculpin.toml

.PHONY: start test pytest signoff loop window preamp econ-rx9k blocks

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

# economy range with the 8.95 kOhm resonator at the four corners
econ-rx9k:
	for corner in tt ss_cold ss_hot ff_cold; do signoff sim $(CONFIG) start_econ_rx9k --corner $$corner; done

# block testbenches at the four corners
blocks:
	for corner in tt ss_cold ss_hot ff_cold; do signoff sim $(CONFIG) bias_block --corner $$corner; done
	for corner in tt ss_cold ss_hot ff_cold; do signoff sim $(CONFIG) squarer_block --corner $$corner; done

# preamplifier gain, lag and poles of both ranges at typical
preamp:
	signoff sim $(CONFIG) preamp --corner tt
