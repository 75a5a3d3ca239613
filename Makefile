# ----------------------------------------------------------------------------
# Makefile   build, check and refresh the views of the library
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
CONFIG  := signoff/mabrik.toml
CELLS   := $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('$(CONFIG)', 'rb'))['library']['cells']))")
KIT     := sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__xor2_2 \
           sky130_fd_sc_hd__maj3_2
TYPICAL := $(BUILD)/liberty/mabrik__tt_025C_1v80.lib

.PHONY: all layout extract liberty verilog datasheets views decks check test signoff \
        cross-check counter-sim block block-sim pin-access study sizing sweep clean

# ---- views -----------------------------------------------------------------

all: layout liberty verilog datasheets

layout: $(BUILD)/.installed
	@start=$$(date +%s); $(PYTHON) -m mabrik build --out $(BUILD) && \
	  echo "phase views $$(( $$(date +%s) - start )) s"

# The kit cells serve the cross-checks of the characteriser and the sweep.
extract: layout
	@start=$$(date +%s); $(SIGNOFF) extract $(CONFIG) $(CELLS) $(KIT) >/dev/null && \
	  echo "phase extraction $$(( $$(date +%s) - start )) s"

liberty: extract
	@start=$$(date +%s); $(PYTHON) -m mabrik.characterisation.characterize --out $(BUILD)/liberty && \
	  echo "phase characterisation $$(( $$(date +%s) - start )) s"

verilog: liberty
	$(PYTHON) -m mabrik.characterisation.verilog --liberty $(TYPICAL) --out $(BUILD)/verilog

datasheets: liberty
	$(PYTHON) -m mabrik.characterisation.datasheet --liberty-dir $(BUILD)/liberty --out $(BUILD)/datasheets

$(BUILD)/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p $(BUILD) && touch $@

# Committed views are refreshed by hand after a change, so that sign-off can
# compare them with the ones just built.
views: all
	cp $(BUILD)/lef/*.lef views/lef/
	mkdir -p views/liberty views/verilog doc/datasheets
	cp $(BUILD)/liberty/*.lib views/liberty/
	cp $(BUILD)/verilog/*.v views/verilog/
	cp $(BUILD)/datasheets/*.rst $(BUILD)/datasheets/*.svg doc/datasheets/

# The drive100 deck is generated, so that its edges and measures follow the
# same table as the script that reads them.
decks:
	$(PYTHON) -m mabrik.studies.drive100 deck > benches/drive100.sp

# ---- block -----------------------------------------------------------------

# The counter is placed and routed as written, on a platform written from the
# rule file into the run folder.
block: layout liberty
	@start=$$(date +%s); rm -rf $(BUILD)/block && mkdir -p $(BUILD)/block && \
	  $(PYTHON) -m mabrik.layout.platform --out $(BUILD)/block/platform && \
	  BLOCK_OUT=$(BUILD)/block BLOCK_BUILD=$(BUILD) openroad -exit -no_init block/flow.tcl \
	    > $(BUILD)/block/flow.log 2>&1 || { tail -20 $(BUILD)/block/flow.log; exit 1; }; \
	  grep "^counter18: " $(BUILD)/block/flow.log && \
	  $(PYTHON) block/stream.py $(BUILD)/block/6_final.def $(BUILD)/block/counter18.gds \
	    --top counter18 --lef $(BUILD)/lef/*.lef --gds $(BUILD)/gds/*.gds && \
	  openroad -python -no_init -no_splash -exit block/figures.py $(BUILD)/block/6_final.odb && \
	  echo "phase block $$(( $$(date +%s) - start )) s"

# The models' specify delays hold the counter's delay constraints, so the
# testbench is always compiled with -gspecify. block-sim runs it again on the
# netlist that OpenROAD wrote after routing.
TESTBENCH = mkdir -p $(BUILD)/$@ && iverilog -g2005 -gspecify -o $(BUILD)/$@/sim block/counter18_tb.v

counter-sim:
	@start=$$(date +%s); $(TESTBENCH) block/counter18.v views/verilog/mab_*.v && \
	  vvp -n $(BUILD)/$@/sim && echo "phase counter-sim $$(( $$(date +%s) - start )) s"

block-sim: block
	@$(TESTBENCH) $(BUILD)/block/6_final.v views/verilog/mab_*.v && vvp -n $(BUILD)/$@/sim

# OpenROAD's pin access runs on rows of every cell in each orientation, and
# the probe holds each signal pin's on-grid access points to the rule file.
pin-access: layout
	@mkdir -p $(BUILD)/$@ && $(PYTHON) -m mabrik.layout.platform --out $(BUILD)/$@/platform && \
	  openroad -python -no_init -no_splash -exit block/pinaccess.py $(BUILD)/$@/platform \
	    $(BUILD)/lef > $(BUILD)/$@/run.log 2>&1; status=$$?; \
	  sed -n '/^Cell /,$$p' $(BUILD)/$@/run.log; \
	  [ $$status -eq 0 ] || { tail -5 $(BUILD)/$@/run.log; exit $$status; }

# ---- checks ----------------------------------------------------------------

check: all counter-sim block block-sim test signoff cross-check

test: extract
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests && \
	  echo "phase unit-tests $$(( $$(date +%s) - start )) s"

signoff: all block
	@start=$$(date +%s); $(SIGNOFF) run $(CONFIG) && \
	  echo "phase signoff $$(( $$(date +%s) - start )) s"

# The kit cells of the typical drive100 run against the kit's Liberty, the
# characteriser's figures against their second sources, and each output's
# slew at its max_capacitance at ss against the band
cross-check: $(BUILD)/signoff/mabrik/spec/drive100/tt/run.log
	@start=$$(date +%s); $(PYTHON) -m mabrik.studies.drive100 cross-check $< && \
	  $(PYTHON) -m mabrik.studies.crosscheck && \
	  $(PYTHON) -m mabrik.studies.maxcap && \
	  echo "phase cross-check $$(( $$(date +%s) - start )) s"

study: $(BUILD)/.installed
	$(PYTHON) -m mabrik study --out $(BUILD)/study

sizing: extract
	$(PYTHON) -m mabrik keeper --cell mab_c2_2 --out $(BUILD)/sizing/mab_c2_2
	$(PYTHON) -m mabrik keeper --cell mab_c2r_2 --out $(BUILD)/sizing/mab_c2r_2

sweep: extract
	$(PYTHON) -m mabrik sweep --out $(BUILD)/sweep

clean:
	rm -rf $(BUILD)
