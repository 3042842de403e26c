PYTHON ?= python3
RUN := $(PYTHON) tools/kitspice.py
TYP := build/typ
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: typ tables test pytest signoff clean

typ: $(TYP)/gielink_high.s2p $(TYP)/gielink_low.s2p $(TYP)/eye/eye.txt
	$(PYTHON) -m gielink.plots --sparams $(TYP)/gielink_high.s2p $(TYP)/gielink_low.s2p --eye $(TYP)/eye/eye.txt --out $(TYP)

$(TYP)/gielink_%.s2p: benches/sparams.sp ip/*.spice
	$(RUN) $< --dir $(TYP)/sparams_$* --param range_high=$(if $(filter high,$*),1,0) > /dev/null
	@echo "range $*:"
	$(PYTHON) -m gielink.sparams --dir $(TYP)/sparams_$* --touchstone gielink_$*.s2p
	cp $(TYP)/sparams_$*/gielink_$*.s2p $@

$(TYP)/eye/eye.txt: benches/eye.sp benches/prbs7_20g.inc ip/*.spice
	$(RUN) $< --dir $(TYP)/eye --param range_high=1 > /dev/null
	@echo "range high:"
	$(PYTHON) -m gielink.eye --dir $(TYP)/eye

tables:
	$(PYTHON) tables/npn13g2_ft.py
	$(PYTHON) tables/cell_taps.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(SIGNOFF_CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

test: pytest signoff

clean:
	rm -rf build
