SHELL := /bin/bash
CARGO ?= cargo
PYTHON ?= python3
SIGNOFF ?= signoff
VENV := build/venv
ACHXO := target/release/achxo
CONFIG := signoff/xo_trim.toml

# prints how long a stage took and keeps its exit status
timed = start=$$(date +%s); $(2); status=$$?; echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all views signoff test venv cargo-test pytest check-layout check-rules check-sizing pending probe mc drive plots floorplan rom-coupling lock clean

all: signoff

$(ACHXO): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
	@$(call timed,cargo-build,$(CARGO) build --release --locked)

# the views of a cell that no longer exists must not be judged
views: $(ACHXO) spec.toml
	@rm -rf build/gds build/spice build/pins build/groups
	@$(call timed,views,$(ACHXO) build --spec spec.toml --out build)

signoff: views
	@$(call timed,signoff,$(SIGNOFF) run $(CONFIG))

$(VENV)/bin/pytest: requirements.txt
	@$(call timed,venv,$(PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install --quiet -r requirements.txt)

venv: $(VENV)/bin/pytest

cargo-test:
	@$(call timed,cargo-test,$(CARGO) test --release --locked)

pytest: venv views
	@$(call timed,pytest,ACHXO=$(ACHXO) $(VENV)/bin/pytest -q tests)

# guard rings around every MOS group and dummy rings around every cap array
check-layout: venv views
	@$(call timed,check-layout,$(VENV)/bin/python checks/layout.py build)

# LU.b and the wide-metal spacing rules on every built cell
check-rules: venv views
	@$(call timed,check-rules,$(VENV)/bin/python checks/rules.py build/gds/*.gds)

# the Rust sizing against an own scipy solve of eq. 11
check-sizing: venv $(ACHXO)
	@$(call timed,check-sizing,$(VENV)/bin/python checks/sizing.py $(ACHXO) spec.toml)

pending:
	@echo "signoff/pending, every row that is open:"; cat signoff/pending

# pytest reads the figures of the signoff run, so it runs after it
test: cargo-test check-layout check-rules check-sizing pending
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pytest

# the amplifier's design bench on the extracted xo_amp, then at the budget's load of 18.1 pF
probe: views
	$(SIGNOFF) sim $(CONFIG) amp_probe --corner tt,ss_hot,ss_cold
	$(SIGNOFF) sim $(CONFIG) amp_probe --corner ss_hot --at cload=18.1p

# 1,000 mismatch samples of the probe at the corners of negres_margin_mc, outside CI, each corner in
# its own folder
mc: views
	$(SIGNOFF) sim $(CONFIG) xo_ac --corner tt --samples 1000 --out build/mc/tt
	$(SIGNOFF) sim $(CONFIG) xo_ac --corner ss_hot --samples 1000 --out build/mc/ss_hot
	$(SIGNOFF) sim $(CONFIG) xo_ac --corner ss_cold --samples 1000 --out build/mc/ss_cold

# the drive bench at codes 0, 7, 8 and 15 at every corner at 3.6 V, and the check transient at tt with
# the whole crystal started at the amplitude found, outside CI
drive: views
	$(SIGNOFF) sim $(CONFIG) xo_drive --at vdd=3.6 --at more=1 --samples 0 -j 5 --out build/drive
	$(SIGNOFF) sim $(CONFIG) xo_drive --corner tt --at vdd=3.6 --at check=1 --samples 0 --out build/drive_check

# the plots of doc/xo_core.rst and doc/xo_top.rst, from the folder of the last signoff run
plots: venv
	$(VENV)/bin/python measure/plot_core.py build/signoff/xo_trim doc
	$(VENV)/bin/python measure/plot_top_seq.py build/signoff/xo_trim/spec/top_seq/tt doc

# the floor plan of doc/xo_top.rst, drawn from the built GDS with xo_core's blocks shown
floorplan: venv views
	$(VENV)/bin/python measure/floorplan.py build/gds/xo_top.gds doc/xo_top_floorplan.png xo_core

# the wiring and coupling of the bit lines of the extracted trim_rom, and the held line of each word that couples most
rom-coupling: views
	$(SIGNOFF) extract $(CONFIG) trim_rom
	$(PYTHON) measure/rom_coupling.py build/extracted/trim_rom.spice

# copies the locked specification from ../shared, as the lock check expects
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build target
