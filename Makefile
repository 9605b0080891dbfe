# pucram build.
#   make          (all) the generated netlists and decks, the controller synthesised to
#                 sky130_fd_sc_hd (build/pucram_cal.spice)
#   make macro    the main job: the whole-macro bench at tt through signoff
#   make power    supply power by block at tt (outside CI)
#   make offset   the offset bench at tt with no mismatch, and its search tests (outside CI)
#   make curve    the trim's 32-code offset curve at five corners, in two orders (outside CI)
#   make drift    the calibrated offset at the other supply end, each temperature end, at sf (outside CI)
#   make convergence  the offset bench's tolerances: two mismatch samples at tt and ss, three reltols (outside CI)
#   make review-runs  the review's two checker runs: deliberate test bugs on a copy of the tree (outside CI)
#   make other-end    the 64-word whole-macro test at the other temperature end of every corner (outside CI)
#   make crossings    each block's shortest bench at the crossing corners of benches/crossings.toml (outside CI)
#   make trim     the trim's block bench at the five corners and both temperature ends, no mismatch (outside CI)
#   make sim-cal  the controller's self-checking Icarus bench, with the kit's Verilog model of dlclkp_1
#   make reset-test  the controller's reset test in Icarus: no output unknown or floating after reset
#   make flow     the controller through the kit's stock OpenROAD flow, slow and fast corners (about 2 minutes)
#   make test     the Python tests, in a venv of the build (pytest, numpy, scipy, matplotlib from PyPI)
#   make clean    removes what this Makefile builds
# Nothing under build/ is committed.

PDK_ROOT ?= /opt/pdk
HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIB      := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice
KIT_BB   := $(HD)/verilog/sky130_fd_sc_hd__blackbox.v
KIT_V    := $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v

YOSYS    ?= yosys
IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3
SIGNOFF  ?= signoff

B := build
CAL_RTL := rtl/pucram_cal.sv
CAL_TB  := tb/pucram_cal_tb.sv

# Synthesis. abc and dfflibmap map to the kit's cells (no lpflow cells: other supplies); remaining
# constants go to conb_1; the techmap ties each cell's VPWR/VPB to 1 and VGND/VNB to 0, which
# write_spice names vdd and vss; splitnets, hiding internal names and opt_clean -purge leave no
# aliased nets, so write_spice needs no jumper sources. The cell modules read first
# (hd_cells_bb.v) give every instance its pins in the kit SPICE order.
SYNTH := read_verilog -lib $(B)/hd/hd_cells_bb.v; \
	read_slang $(CAL_RTL) --top pucram_cal; \
	hierarchy -check -top pucram_cal; \
	synth -flatten -top pucram_cal; \
	dfflibmap -liberty $(LIB) -dont_use *lpflow*; \
	abc -liberty $(LIB) -dont_use *lpflow*; \
	setundef -zero; \
	hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	techmap -max_iter 1 -map $(B)/hd/hd_cells_pwr.v; \
	splitnets; \
	rename -hide w:* i:* o:* %u %d; \
	opt_clean -purge; \
	check -assert; \
	tee -o $(B)/pucram_cal_stat.txt stat -liberty $(LIB); \
	setattr -mod -unset top pucram_cal; \
	write_spice -pos vdd -neg vss $(B)/hd/pucram_cal_yosys.spice

VENV := $(B)/venv
GENERATED := cells/pucram_array.spice cells/pucram_top.spice benches/macro.sp benches/access.sp benches/leak.sp \
	benches/power.sp benches/offset.sp benches/curve.sp

.PHONY: all macro power offset drift curve convergence review-runs other-end crossings trim sim-cal test clean
.PHONY: reset-test flow

all: $(GENERATED) $(B)/pucram_cal.spice $(B)/pucram_cal_cosim.vvp

# Typed-out netlists and decks are committed; these rules keep them in step with their scripts.
cells/pucram_array.spice: cells/gen_array.py
	$(PYTHON) $<

cells/pucram_top.spice: cells/gen_top.py
	$(PYTHON) $<

benches/macro.sp benches/access.sp benches/leak.sp benches/power.sp &: benches/gen_benches.py benches/gen_offset.py cells/gen_top.py
	$(PYTHON) $<

benches/offset.sp benches/curve.sp &: benches/gen_offset.py cells/gen_top.py
	$(PYTHON) $<

macro: all
	$(SIGNOFF) sim signoff/pucram.toml macro --corner tt

# Outside CI: supply power by block over the alternating window at tt (no row judges it; the
# figures are recorded in doc/power.md)
power: all
	$(SIGNOFF) sim signoff/pucram.toml power --corner tt --out $(B)/power

# Outside CI: the offset bench at tt with no mismatch (its run minutes and figures are on the bench minutes
# page), after the tests of its searches on amplifiers drawn as sources
offset: all $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q tests/test_offset_search.py
	$(SIGNOFF) sim signoff/pucram.toml offset --corner tt --samples 0 --out $(B)/offset

# Outside CI: the drift run. A command bench of its own configuration (which includes the product's) calibrates
# from reset at DRIFT_CAL (TEMP,VDD) in one ngspice process, then holds the codes in test mode and searches each
# amplifier's offset at the opposite supply end with each temperature end (DRIFT_READ), one process each; prints
# drift_mv per amplifier and end, held to the plan's 8 mV. One corner, signoff's first two mismatch samples
# (signoff sim takes no fewer); make drift DRIFT_READ=125,1.62 runs one reading end only.
DRIFT := $(B)/drift
DRIFT_CORNER ?= sf
DRIFT_CAL ?= -40,1.98
DRIFT_READ ?= 125,1.62/-40,1.62
drift: all
	$(PYTHON) benches/gen_offset.py --drift $(DRIFT) --cal-at=$(DRIFT_CAL) --read-at=$(DRIFT_READ)
	$(SIGNOFF) sim $(DRIFT)/drift.toml offset_drift --corner $(DRIFT_CORNER) --samples 2 -j 2 --out $(DRIFT)/runs

# Outside CI: offsets at all 32 codes at the five corners with no mismatch, in two orders (16 down to 0
# then 17 up to 31, and 16 up to 31 then 15 down to 0), at the offset bench's settings (recorded in
# doc/trim-curve.md)
curve: all
	$(SIGNOFF) sim signoff/pucram.toml curve --corner tt,ss,ff,sf,fs --samples 0 -j 5 --out $(B)/curve

# Outside CI: the offset bench's convergence run (recorded on the convergence page). Decks of the offset
# bench with searches to 0.05 mV at reltol 1e-3, 1e-4 and 1e-5 (with and without device bypass) and a
# configuration that includes the product's; signoff's first two mismatch samples at tt and ss (signoff
# sim takes no fewer) at each reltol with bypass, then the chosen reltol without it; prints the table
# and the loosest reltol whose figures all lie within 0.25 mV of the tightest run's. Two runs at a time.
# Then the integration-method check: the deck in trapezoidal and gear integration at the committed reltol,
# searches to 0.05 mV, no mismatch, at tt and at ss, -40 C; the bench would leave gear for trapezoidal only
# if every figure lay within 0.05 mV of gear's.
CONV := $(B)/convergence
convergence: $(B)/pucram_cal_cosim.vvp
	$(PYTHON) benches/gen_offset.py --convergence $(CONV)
	$(SIGNOFF) sim $(CONV)/convergence.toml conv_r3 conv_r4 conv_r5 --corner tt,ss --samples 2 -j 2 --out $(CONV)/runs
	$(SIGNOFF) sim $(CONV)/convergence.toml $$($(PYTHON) benches/gen_offset.py --choose $(CONV)/runs)_nobypass \
		--corner tt,ss --samples 2 -j 2 --out $(CONV)/runs_nobypass
	$(PYTHON) benches/gen_offset.py --table $(CONV) | tee $(CONV)/table.md
	$(PYTHON) benches/gen_offset.py --method-check $(B)/method
	$(SIGNOFF) sim $(B)/method/method.toml method_trap method_gear --corner tt --samples 0 -j 2 --out $(B)/method/tt
	$(SIGNOFF) sim $(B)/method/method.toml method_trap method_gear --corner ss --at temp=-40 --samples 0 -j 2 \
		--out $(B)/method/ss_cold

# Outside CI: a pull-down resize that must move read_snm_mv and an access run with a flipped expected
# word that must fail, each a patch from tests/cases/review/ on a copy of the tree (recorded in
# doc/review-runs.md)
review-runs: all
	$(PYTHON) scripts/review_runs.py

# Outside CI: the whole-macro bench (calibration from reset, 64 writes, 64 checked reads) at the
# temperature end each corner's row does not run: ff and sf cold, ss and fs hot, tt at both ends,
# no mismatch; six runs of about 3.6 GB each (recorded in doc/other-end.md)
other-end: all
	$(SIGNOFF) sim signoff/pucram.toml macro --corner ff,sf --at temp=-40 --samples 0 -j 2 --out $(B)/other-end/cold
	$(SIGNOFF) sim signoff/pucram.toml macro --corner ss,fs --at temp=125 --samples 0 -j 2 --out $(B)/other-end/hot
	$(SIGNOFF) sim signoff/pucram.toml macro --corner tt --at temp=-40,125 --samples 0 -j 2 --out $(B)/other-end/tt

# Outside CI: the shortest bench of each block (sa: amplifier, trim, chain, dout latch; snm: the
# cell; access: decoders, ctrl, flops, column path; offset: trim and controller) at fast and hot with
# 1.62 V and at each MOS corner against the opposite passive corner, no mismatch (recorded in
# doc/crossings.md); slow and cold is the ss corner of every row
crossings: all
	$(SIGNOFF) sim benches/crossings.toml sa snm access offset --corner ff_hot_low,ss_cap_low,ff_cap_high --samples 0 -j 4 --out $(B)/crossings

# Outside CI: the trim's block bench (one amplifier and its trim: offsets at the carry and end codes, the
# half-step bias, the calibration search, read history and the held-code drift) at the five corners and
# both temperature ends, no mismatch (recorded on the trim's design page)
trim:
	$(SIGNOFF) sim signoff/pucram.toml trim --corner tt,ss,ff,sf,fs --at temp=-40,125 --samples 0 -j 2 --out $(B)/trim

$(B)/hd/hd_cells_bb.v $(B)/hd/hd_cells_pwr.v &: scripts/hd_cells.py $(KIT_SPICE) $(KIT_BB)
	$(PYTHON) scripts/hd_cells.py $(KIT_SPICE) $(KIT_BB) $(B)/hd

$(B)/hd/pucram_cal_yosys.spice: $(CAL_RTL) $(B)/hd/hd_cells_bb.v $(B)/hd/hd_cells_pwr.v
	TMPDIR=/tmp $(YOSYS) -q -l $(B)/pucram_cal_synth.log -p "$(SYNTH)"

$(B)/pucram_cal.spice: $(B)/hd/pucram_cal_yosys.spice scripts/spice_ports.py
	$(PYTHON) scripts/spice_ports.py $< $(KIT_SPICE) $@

$(B)/pucram_cal_tb.vvp: $(CAL_RTL) $(CAL_TB)
	@mkdir -p $(B)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s pucram_cal_tb -o $@ $(KIT_V) $(CAL_RTL) $(CAL_TB)

# The controller's RTL for the offset bench, which runs it in Icarus through ngspice's d_cosim.
# UNIT_DELAY is empty: the bench's bridge sets the controller's output delay.
$(B)/pucram_cal_cosim.vvp: $(CAL_RTL) benches/pucram_cal_cosim.sv
	@mkdir -p $(B)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s pucram_cal_cosim -o $@ $(KIT_V) $(CAL_RTL) benches/pucram_cal_cosim.sv

# Fails on any FAIL line or unless the bench reports failures = 0.
sim-cal: $(B)/pucram_cal_tb.vvp
	$(VVP) -n $< | tee $(B)/pucram_cal_tb.log
	@! grep -q '^FAIL' $(B)/pucram_cal_tb.log
	@grep -q '^failures = 0$$' $(B)/pucram_cal_tb.log

# The reset test (scripts/reset_test.sh, in build/reset); fails unless no output bit was unknown.
reset-test:
	bash scripts/reset_test.sh
	@grep -q '^reset_unknowns = 0$$' $(B)/reset/reset.log

# The stock OpenROAD flow on the controller (scripts/flow.sh, in build/flow); fails on a violation or a
# negative slack. signoff's flow bench runs the same script.
flow:
	@mkdir -p $(B)/flow
	bash scripts/flow.sh | tee $(B)/flow/figures.txt
	@grep -q '^violations = 0$$' $(B)/flow/figures.txt
	@grep -Eq '^slack_ns = [0-9]' $(B)/flow/figures.txt

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check pytest numpy scipy matplotlib

test: $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q tests

clean:
	rm -rf $(VENV) $(B)/hd $(B)/pucram_cal.spice $(B)/pucram_cal_stat.txt $(B)/pucram_cal_synth.log \
		$(B)/pucram_cal_tb.vvp $(B)/pucram_cal_tb.log $(B)/pucram_cal_cosim.vvp
