PYTHON ?= python3
CONFIG = signoff/sculpin.toml

.PHONY: start test pytest signoff loop window neutralizer-window loop-corners preamp econ-rx9k blocks

# typical start-up transient, full range
start: pex
	signoff sim $(CONFIG) start_full --corner tt

# pytest, then the whole sign-off run of every configuration
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pex
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# loop gain of both ranges at typical
loop: pex
	signoff sim $(CONFIG) loop_full --corner tt
	signoff sim $(CONFIG) loop_econ --corner tt

# the linear window of the loop analysis note
window:
	$(PYTHON) doc/loop_window.py

# the neutralizer's linear window from the preamp testbench at the four and the crossing corners,
# beside the loop testbenches, and the table even when signoff sim reports a missed row
neutralizer-window: pex
	-signoff sim $(CONFIG) preamp loop_full loop_econ stability --corner $(CORNERS) --samples 0 -j $(CORES) \
		--out $(SWEEP)_window
	-signoff sim corners/crossings.toml preamp loop_full loop_econ stability --corner $(CROSSINGS) \
		--samples 0 -j $(CORES) --out $(SWEEP)_window_crossings
	$(PYTHON) doc/neutralizer_window.py $(SWEEP)_window $(SWEEP)_window_crossings

# preamplifier and loop figures of the full range over corners, with what-if references
loop-corners: pex
	$(PYTHON) doc/loop_corners.py

# economy range with the 8.95 kOhm resonator at the four corners
econ-rx9k: pex
	signoff sim $(CONFIG) start_econ_rx9k --corner $(CORNERS) --samples 0 -j $(CORES) --out $(SWEEP)_econ_rx9k

# block testbenches at the four corners; squarer_block at 20 and 300 mV on XI
blocks: pex
	signoff sim $(CONFIG) bias_block squarer_rest squarer_rail preamp --corner $(CORNERS) --samples 0 \
		-j $(CORES) --out $(SWEEP)_blocks
	signoff sim $(CONFIG) squarer_block --corner $(CORNERS) --at xi_amp=20m,300m --samples 0 \
		-j $(CORES) --out $(SWEEP)_squarer

# preamplifier gain, lag and poles of both ranges at typical
preamp: pex
	signoff sim $(CONFIG) preamp --corner tt

# RECORDED SWEEPS
# Every sweep gets its own --out folder, because signoff sim runs that share one refuse to start together.
CORES ?= $(shell nproc)
SWEEP ?= build/sweep
SEEDS ?= 4
CROSSINGS = ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs
CORNERS = tt,ss_cold,ss_hot,ff_cold

.PHONY: mismatch-300 duty-mismatch crossings range-switch no-resonator resonator-spread

# full-range loop gain over 300 mismatch seeds at ss_cold
mismatch-300: pex
	signoff sim $(CONFIG) loop_full --corner ss_cold --samples 300 -j $(CORES) --out $(SWEEP)_mismatch_300

# duty cycle of both ranges over SEEDS mismatch seeds at ss_cold, beside the nominal record
duty-mismatch: pex
	signoff sim $(CONFIG) start_full start_econ --corner ss_cold --samples $(SEEDS) -j $(CORES) --out $(SWEEP)_duty_mismatch

# each block's shortest testbench at the crossing corners, without the mismatch row
crossings: pex
	signoff sim corners/crossings.toml loop_full loop_econ stability bias_block squarer_block \
		--corner $(CROSSINGS) --samples 0 -j $(CORES) --out $(SWEEP)_crossings

# RANGE toggled while running, at tt and ss_hot side by side
range-switch: pex
	signoff sim $(CONFIG) range_switch --corner tt,ss_hot -j $(CORES) --out $(SWEEP)_range_switch

# the macro with the resonator removed, XN tied to XI and 0.1 pF on each port, both ranges at the
# four corners
no-resonator: pex
	signoff sim $(CONFIG) no_resonator --corner $(CORNERS) --at full_range=1,0 --samples 0 -j $(CORES) \
		--out $(SWEEP)_no_resonator
	$(PYTHON) -m sculpin.figures $(SWEEP)_no_resonator --corners $(CORNERS) no_resonator.oscillates \
		no_resonator.xi_amp_mv no_resonator.xi_freq_mhz no_resonator.clk_edges no_resonator.clk_freq_mhz \
		no_resonator.idd_ma

# both loop testbenches with the resonator's Cf and port capacitances 10% low and high at the four
# corners, and the table even when signoff sim reports a missed row
resonator-spread: pex
	-signoff sim $(CONFIG) loop_full loop_econ --corner $(CORNERS) --at cf_scale=0.9,1.1 --at port_scale=0.9,1.1 \
		--samples 0 -j $(CORES) --out $(SWEEP)_resonator_spread
	$(PYTHON) -m sculpin.figures $(SWEEP)_resonator_spread --corners $(CORNERS) loop_full.gain_db \
		loop_full.rise_db loop_econ.gain_db loop_econ.rise_db

# AMPLITUDE AFTER A KICK
.PHONY: kick kick-png
KICKS ?= 0.6,0.05

# the full range at ss_cold kicked above and below its final amplitude, one record each
kick: pex
	signoff sim $(CONFIG) kick_full --corner ss_cold --at kick=$(KICKS) --samples 0 -j $(CORES) --out $(SWEEP)_kick

# doc/kick_ss_cold.png from the kick folder, named by RUN; needs matplotlib
kick-png:
	test -n "$(RUN)" || { echo 'name the run that made $(SWEEP)_kick, as RUN="make kick of <commit>"'; exit 1; }
	$(PYTHON) doc/plots.py --kick $(SWEEP)_kick doc/kick_ss_cold.png --title "$(RUN)"

# MODEL SWEEPS
# Each corner fits the model as the model testbench does, then sweeps the model alone.
.PHONY: model-rx model-supply amplitude-rx

# the model against Rx at the four corners, with the transistor check points at tt
model-rx: pex
	signoff sim $(CONFIG) model_sweep --corner $(CORNERS) --at transistor_rx=1 --samples 0 -j $(CORES) \
		--out $(SWEEP)_model_rx

# model and transistor frequency against supply, one fit at each supply, and the pushing of each corner
model-supply: pex
	signoff sim $(CONFIG) model_supply --corner $(CORNERS) --at vdd=$(SUPPLIES) --samples 0 -j $(CORES) \
		--out $(SWEEP)_model_supply
	$(PYTHON) model/sweep.py --pushing $(SWEEP)_model_supply

SUPPLIES ?= 1.08,1.2,1.32

# doc/amplitude_rx.png from the model-rx folder, named by RUN; needs matplotlib
amplitude-rx:
	test -n "$(RUN)" || { echo 'name the run that made $(SWEEP)_model_rx, as RUN="make model-rx of <commit>"'; exit 1; }
	$(PYTHON) doc/plots.py --amplitude-rx $(SWEEP)_model_rx doc/amplitude_rx.png --title "$(RUN)"

# LAYOUT
KLAYOUT_RUN = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
DRAWN = sculpin_amp sculpin_bias

.PHONY: layout ties pex layout-png plots datasheet

# The kit's PCell library writes preprocessed code under TMPDIR by a fixed name, and two KLayout
# runs at once (planted faults, sweeps) broke each other's PCells, so each run gets its own.
klayout_each = for cell in $(DRAWN); do \
		tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_RUN) $(1); status=$$?; \
		rm -rf $$tmp; [ $$status = 0 ] || exit 1; \
	done

layout:
	mkdir -p build/gds
	$(call klayout_each,layout/$$cell.py)

# The kit's deck passes an N+ area whole once any part of it is near a tie, so LU.b is measured
# here on every part.
ties: layout
	$(call klayout_each,layout/ties.py -rd cell=$$cell)

# Magic's netlists with alike fingers folded into one device each, which sculpin.toml simulates
pex: ties
	mkdir -p build/pex
	for cell in $(DRAWN); do \
		signoff extract signoff/$$cell.toml $$cell && \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/pex/$$cell.spice || exit 1; \
	done

# the XI envelope of start_full at ss_cold in the loop analysis note, from the last sign-off run;
# needs matplotlib
WAVE ?= build/signoff/sculpin/spec/start_full/ss_cold/wave.txt
plots:
	$(PYTHON) doc/plots.py $(WAVE) doc/xi_envelope_ss_cold.png --vdd 1.08 \
		--title "start_full, ss_cold, extracted core, sign-off run"

# the datasheet's table and curves from a sign-off build, named by RUN; needs matplotlib
DATASHEET_BUILD ?= build/signoff/sculpin
datasheet:
	test -n "$(RUN)" || { echo 'name the run that made $(DATASHEET_BUILD), as RUN="CI of <commit>"'; exit 1; }
	$(PYTHON) doc/datasheet.py $(DATASHEET_BUILD) doc/datasheet_table.rst --run "$(RUN)"
	$(PYTHON) doc/plots.py --datasheet $(DATASHEET_BUILD) doc

# doc/layout_amp.png and doc/layout_bias.png, which are committed
layout-png: layout
	$(call klayout_each,layout/png.py -rd cell=$$cell)
