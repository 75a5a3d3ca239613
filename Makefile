# ----------------------------------------------------------------------------
# Makefile   build, check and refresh the views of the library
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
CONFIG  := signoff/mabrik.toml

.PHONY: all views decks check test signoff cross-check study sizing sweep clean

# ---- views -----------------------------------------------------------------

all: $(BUILD)/.installed
	@start=$$(date +%s); $(PYTHON) -m mabrik build --out $(BUILD) && \
	  echo "phase views $$(( $$(date +%s) - start )) s"

$(BUILD)/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p $(BUILD) && touch $@

# Committed views are refreshed by hand after a change, so that sign-off can
# compare them with the ones just built.
views: all
	cp $(BUILD)/lef/*.lef views/lef/

# The drive100 deck is generated, so that its edges and measures follow the
# same table as the script that reads them.
decks:
	$(PYTHON) -m mabrik.drive100 deck > benches/drive100.sp

# ---- checks ----------------------------------------------------------------

check: all test signoff cross-check

test: $(BUILD)/.installed
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests && \
	  echo "phase unit-tests $$(( $$(date +%s) - start )) s"

signoff: all
	@start=$$(date +%s); $(SIGNOFF) run $(CONFIG) && \
	  echo "phase signoff $$(( $$(date +%s) - start )) s"

# The kit cells of the typical drive100 run against the kit's Liberty
cross-check: $(BUILD)/signoff/mabrik/spec/drive100/tt/run.log
	@start=$$(date +%s); $(PYTHON) -m mabrik.drive100 cross-check $< && \
	  echo "phase cross-check $$(( $$(date +%s) - start )) s"

study: $(BUILD)/.installed
	$(PYTHON) -m mabrik study --out $(BUILD)/study

sizing: all
	$(SIGNOFF) extract $(CONFIG) mab_c2_2 mab_c2r_2
	$(PYTHON) -m mabrik keeper --cell mab_c2_2 --out $(BUILD)/sizing/mab_c2_2
	$(PYTHON) -m mabrik keeper --cell mab_c2r_2 --out $(BUILD)/sizing/mab_c2r_2

sweep: all
	$(SIGNOFF) extract $(CONFIG) sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__buf_8 \
	  sky130_fd_sc_hd__xor2_2 sky130_fd_sc_hd__maj3_2
	$(PYTHON) -m mabrik sweep --out $(BUILD)/sweep

clean:
	rm -rf $(BUILD)
