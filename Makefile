PYTHON ?= python3
JOBS ?= 4
SIM := signoff sim
TYP := build/typ
CORNERS := build/corners
CROSSINGS := build/crossings
MODEL := build/model
SWITCHING := build/range_switch
RAILS := build/rails
POWER_DOWN := build/power_down
RX := build/rx/typ
# plot name and run folder of each eye that make rx draws
RX_EYES := 15mvpp_high:0.015_range_high_1 15mvpp_low:0.015_range_high_0 40mvpp_high:0.04_range_high_1 \
	40mvpp_low:0.04_range_high_0 200mvpp_high:0.2_range_high_1 200mvpp_low:0.2_range_high_0
RANGE ?= hi
PRBS ?= 15
CORNER ?= typical
CONFIG := signoff/gielink.toml
CROSSING_CONFIG := tools/crossings.toml
SAMPLES := 30
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: typ rx corners crossings model model-arguments model-corners switching rails power-down datasheet tables test pytest signoff clean gds core

# pip installs requirements.txt once, when one of its packages is missing
PACKAGES := build/python-packages.stamp

$(PACKAGES): requirements.txt
	@$(PYTHON) -c "import numpy, scipy, skrf, matplotlib, gdstk, pytest" 2>/dev/null || \
		{ echo "make: installing the Python packages of requirements.txt with pip"; \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt; }
	@mkdir -p $(dir $@) && touch $@

# every target that simulates the core draws it first, since the benches take the extracted core
typ: gds
	rm -rf $(TYP)
	$(SIM) $(CONFIG) sparams eye --corner typical --samples 0 -j $(JOBS) --out $(TYP)/sim
	cp $(TYP)/sim/spec/sparams/typical_range_high_1/gielink.s2p $(TYP)/gielink_high.s2p
	cp $(TYP)/sim/spec/sparams/typical_range_high_0/gielink.s2p $(TYP)/gielink_low.s2p
	$(PYTHON) -m gielink.plots --sparams $(TYP)/gielink_high.s2p $(TYP)/gielink_low.s2p \
		--eye $(TYP)/sim/spec/eye/typical_range_high_1/eye.txt --out $(TYP)

# the receive path at typical in both ranges, with the eyes at 15, 40 and 200 mvpp
# and the 5 mvpp stretch case
rx: gds
	rm -rf $(RX)
	@status=0; \
	$(SIM) $(CONFIG) rx_sparams rx_eye --corner typical --samples 0 -j $(JOBS) --out $(RX)/sim || status=1; \
	cp $(RX)/sim/spec/rx_sparams/typical_range_high_1/gielink_rx.s3p $(RX)/gielink_rx_high.s3p || exit 1; \
	cp $(RX)/sim/spec/rx_sparams/typical_range_high_0/gielink_rx.s3p $(RX)/gielink_rx_low.s3p || exit 1; \
	$(PYTHON) -m gielink.rxplots --sparams $(RX)/gielink_rx_high.s3p $(RX)/gielink_rx_low.s3p \
		$(foreach case,$(RX_EYES),--eye $(word 1,$(subst :, ,$(case)))=$(RX)/sim/spec/rx_eye/typical_amp_$(word 2,$(subst :, ,$(case)))/rx_eye.txt) \
		--out $(RX) || exit 1; \
	if [ $$status != 0 ]; then echo "make rx: signoff sim exited non-zero, see its rows above"; fi; \
	exit $$status

# signoff sim exits 1 on a missed row as well as on a failed run. Its status is
# kept until the table is written, and the table fails by itself on a run
# folder that is missing or incomplete. The supply runs are the exception: they
# give the datasheet every corner and range, while their row supply_current_high
# holds at typical in the high range only and signoff sim judges it at every
# corner and range that it runs (the high range draws more than 14 mA at
# slow and hot), so their status is not kept; signoff run judges that row.
corners: gds
	rm -rf $(CORNERS)
	@status=0; \
	corners=$$($(PYTHON) -m gielink.corners --config $(CONFIG) --list) || exit 1; \
	$(SIM) $(CONFIG) sparams eye noise compression headroom --corner $$corners --samples 0 \
		-j $(JOBS) --out $(CORNERS)/benches || status=1; \
	$(SIM) $(CONFIG) supply --corner $$corners --at range_high=0,1 --samples 0 \
		-j $(JOBS) --out $(CORNERS)/supply || \
		echo "make corners: status of the supply runs not kept, their row holds at typical only"; \
	$(SIM) $(CONFIG) sparams --corner typical --samples $(SAMPLES) -j $(JOBS) --out $(CORNERS)/mismatch || status=1; \
	for corner in $$(echo $$corners | tr , ' '); do \
		cp $(CORNERS)/benches/spec/sparams/$${corner}_range_high_1/gielink.s2p $(CORNERS)/$${corner}_high.s2p || exit 1; \
		cp $(CORNERS)/benches/spec/sparams/$${corner}_range_high_0/gielink.s2p $(CORNERS)/$${corner}_low.s2p || exit 1; \
	done; \
	$(PYTHON) -m gielink.corners --config $(CONFIG) --out $(CORNERS) --name corners \
		--title "gielink-ladder at the locked corners" \
		--mismatch $(CORNERS)/mismatch --mismatch-corners typical --samples $(SAMPLES) \
		$(CORNERS)/benches $(CORNERS)/supply || exit 1; \
	if [ $$status != 0 ]; then echo "make corners: signoff sim exited non-zero, see its rows above"; fi; \
	exit $$status

# every corner of the crossing configuration, typical and the locked corners included
crossings: gds
	rm -rf $(CROSSINGS)
	@status=0; \
	$(SIM) $(CROSSING_CONFIG) cell_taps bias_dc --at range_high=0,1 --samples 0 \
		-j $(JOBS) --out $(CROSSINGS)/blocks || status=1; \
	$(SIM) $(CROSSING_CONFIG) sparams headroom eye --samples 0 -j $(JOBS) --out $(CROSSINGS)/amplifier || status=1; \
	worst=$$($(PYTHON) -m gielink.corners --config $(CROSSING_CONFIG) --pick gain_high,gain_low \
		$(CROSSINGS)/amplifier) || exit 1; \
	$(SIM) $(CROSSING_CONFIG) sparams --corner $$worst --samples $(SAMPLES) -j $(JOBS) \
		--out $(CROSSINGS)/mismatch || status=1; \
	$(PYTHON) -m gielink.corners --config $(CROSSING_CONFIG) --out $(CROSSINGS) --name crossings \
		--title "gielink-ladder at the crossings of the corners" --pick gain_high,gain_low \
		--mismatch $(CROSSINGS)/mismatch --samples $(SAMPLES) \
		$(CROSSINGS)/blocks $(CROSSINGS)/amplifier || exit 1; \
	if [ $$status != 0 ]; then echo "make crossings: signoff sim exited non-zero, see its rows above"; fi; \
	exit $$status

# the model bench at one corner, then the model's figures for RANGE (hi or lo) and PRBS (7, 15 or 31)
model: model-arguments gds
	rm -rf $(MODEL)/$(CORNER)
	$(SIM) $(CONFIG) model --corner $(CORNER) --samples 0 --out $(MODEL)/$(CORNER)
	$(PYTHON) -m gielink.model --run $(MODEL)/$(CORNER)/spec/model/$(CORNER) --range $(RANGE) --prbs $(PRBS) \
		--out $(MODEL)/$(CORNER)

model-arguments:
	@case "$(RANGE)" in hi|lo) ;; *) echo "make model: RANGE must be hi or lo" >&2; exit 2;; esac
	@case "$(PRBS)" in 7|15|31) ;; *) echo "make model: PRBS must be 7, 15 or 31" >&2; exit 2;; esac

# the model bench at every locked corner, for the datasheet
model-corners: gds
	rm -rf $(MODEL)/corners
	$(SIM) $(CONFIG) model --samples 0 -j $(JOBS) --out $(MODEL)/corners

# the RANGE switching bench at every locked corner, for the datasheet
switching: gds
	rm -rf $(SWITCHING)
	$(SIM) $(CONFIG) range_switch --samples 0 -j $(JOBS) --out $(SWITCHING)

# both rail cases at twice and four times the estimate, every locked corner and both ranges
rails: gds
	rm -rf $(RAILS)/runs
	$(SIM) $(CONFIG) rails rails_pins --samples 0 --at rail_scale=2,4 --at range_high=0,1 -j $(JOBS) \
		--out $(RAILS)/runs

# power-down current, match and wake-up at every locked corner, for the datasheet
power-down: gds
	rm -rf $(POWER_DOWN)
	$(SIM) $(CONFIG) power_down --samples 0 -j $(JOBS) --out $(POWER_DOWN)

# from the folders of make corners, crossings, model-corners, switching and power-down.
# A target whose folder has no table yet is run first, which takes about half an hour
# on 8 cores for them all. CI does not run it.
datasheet: $(PACKAGES)
	@test -f $(CORNERS)/corners.md || $(MAKE) corners
	@test -f $(CROSSINGS)/crossings.md || $(MAKE) crossings
	@test -f $(MODEL)/corners/spec/values.csv || $(MAKE) model-corners
	@test -f $(SWITCHING)/spec/values.csv || $(MAKE) switching
	@test -f $(POWER_DOWN)/spec/values.csv || $(MAKE) power-down
	$(PYTHON) -m gielink.datasheet --corners $(CORNERS) --crossings $(CROSSINGS) \
		--model $(MODEL)/corners --switching $(SWITCHING) --power-down $(POWER_DOWN) --out doc

# the layout also writes the rail geometry, from which the rail netlist follows
gds: $(PACKAGES)
	$(PYTHON) layout/gl_core.py
	$(PYTHON) -m gielink.rails netlist --geometry build/gds/gl_core_rails.json --out build/rails/gl_core_rails.spice
	$(PYTHON) -m gielink.rxloop --limiter ip/gl_limiter.spice --out build/rx/gl_limiter_loop.spice

core: gds
	signoff run signoff/gl_core.toml

tables: $(PACKAGES)
	$(PYTHON) tables/npn13g2_ft.py
	$(PYTHON) tables/cell_taps.py

# the tests read the written abstract, so the core is drawn first
pytest: gds
	$(PYTHON) -m pytest -q tests

signoff: gds
	@set -e; for config in $(SIGNOFF_CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

test: pytest signoff

clean:
	rm -rf build
