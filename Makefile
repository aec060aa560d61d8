# rumba-biquad build targets

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
COSIM_CELLS := sg13g2_lgcp_1

# Every python3 below, signoff's post scripts too, is the venv's
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.DELETE_ON_ERROR:
.PHONY: cosim venv test typical gmid

cosim: build/rtl/rumba_seq.vvp

# Isolated from the system's packages
venv: $(VENV)/requirements.stamp

# python3 here is the system's until the venv exists
$(VENV)/requirements.stamp: requirements.txt
	test -x $(VENV)/bin/python3 || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	python3 -m pytest -q tests

# Both DVCCs drawn from their schematics with the kit's PCells
.PHONY: gds
gds: venv
	python3 layout/dvcc.py

# Pictures of the drawn DVCCs for the docs, committed
.PHONY: plots
plots: gds
	python3 layout/plot.py

# LU.b and wide-metal spacing on the drawn DVCCs, and the body net of each of their resistors
.PHONY: rules
rules: gds
	python3 layout/rules.py build/gds/dvcc1.gds build/gds/dvcc2.gds
	python3 layout/bodies.py build/gds/dvcc1.gds build/gds/dvcc2.gds

# Main job at typical: the response, wake-up and noise of the whole circuit
typical: venv cosim gds
	for bench in ac wake noise; do \
	  signoff sim signoff/rumba_biquad.toml $$bench --corner tt || exit 1; \
	done

gmid: venv
	python3 sizing/gmid.py

# Newton's start for the ac and offset benches, from the ac bench's operating point at each corner,
# into benches/awake_start.inc, committed. Run it again when a netlist of the macro changes.
START_CORNERS := tt ss_cold ff_hot
.PHONY: awake-start
awake-start: venv cosim gds
	# The nominal run of each corner, without the mismatch samples. signoff sim exits 1 where a row of
	# tt alone reads as missed at another corner; the runs are read below, and a missing one stops it.
	signoff sim signoff/rumba_biquad.toml ac --corner tt,ss_cold,ff_hot \
	  --samples 0 --out build/awake_start || true
	python3 -m rumba.nodeset benches/awake_start.inc \
	  $(foreach corner,$(START_CORNERS),build/awake_start/spec/ac/$(corner)) \
	  --source "signoff sim of the netlist at commit $$(git rev-parse --short HEAD)"

# Block benches at the crossings of the specification's ranges, once and outside CI, into doc/crossings.md
.PHONY: crossings
crossings: venv cosim gds
	PYTHONPATH=. python3 crossings/run.py
	PYTHONPATH=. python3 crossings/report.py

# Sequencer testbench and reset test in Icarus, each printing its figure line. SEQ_OUT takes the
# build, and signoff points it at its own run folder.
SEQ_OUT ?= build/seq
SEQ_SOURCES := rtl/rumba_seq.sv build/rtl/kit_cells.v $(KIT_VERILOG)/sg13g2_udp.v

.PHONY: seq-bench seq-reset
seq-bench: top := rumba_seq_tb
seq-bench: figure := failures
seq-reset: top := rumba_seq_reset_tb
seq-reset: figure := unknown_outputs

seq-bench seq-reset: build/rtl/kit_cells.v
	mkdir -p $(SEQ_OUT)
	iverilog -g2012 -s $(top) -o $(SEQ_OUT)/$(top).vvp tb/$(top).sv $(SEQ_SOURCES)
	vvp -n $(SEQ_OUT)/$(top).vvp > $(SEQ_OUT)/$(top).log; status=$$?; \
	  cat $(SEQ_OUT)/$(top).log; \
	  grep -q '^$(figure) = [0-9][0-9]*$$' $(SEQ_OUT)/$(top).log || { echo "$(top) printed no $(figure)" >&2; exit 1; }; \
	  exit $$status

# Sequencer through the stock flow, typed out as the kit's cells for the standby bench
FLOW_SOURCES := rtl/rumba_seq.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh flow/*.py)

.PHONY: seq-netlist
seq-netlist: build/flow/rumba_seq.spice

build/flow/rumba_seq.spice: $(FLOW_SOURCES) | venv
	flow/run.sh build/flow
	python3 flow/spice_netlist.py build/flow/rumba_seq_final.v $@ --ports CLK PD VDDD_OK EN PRE READY

# The model over temperature and supply from block runs at each point, once and outside CI, into doc/sweep.md
.PHONY: sweep
sweep: venv gds
	PYTHONPATH=. python3 sweep/run.py
	PYTHONPATH=. python3 sweep/report.py

# Sequencer for d_cosim
build/rtl/rumba_seq.vvp: rtl/rumba_seq_cosim.sv rtl/rumba_seq.sv build/rtl/kit_cells.v
	iverilog -g2012 -s rumba_seq_cosim -o $@ $^ $(KIT_VERILOG)/sg13g2_udp.v

# Icarus complains about every ifnone edge path in the kit's library, so we copy out of it only the
# cells that the sequencer instantiates.
build/rtl/kit_cells.v: $(KIT_VERILOG)/sg13g2_stdcell.v Makefile
	mkdir -p $(@D)
	awk -v cells="$(COSIM_CELLS)" ' \
	  BEGIN { n = split(cells, list, " "); for (i = 1; i <= n; i++) wanted[list[i]] = 1 } \
	  /^`timescale/ { held = "" } \
	  { held = held $$0 "\n" } \
	  $$1 == "module" && ($$2 in wanted) { copying = 1; found[$$2] = 1; printf "%s", held; next } \
	  copying { print } \
	  /^`endcelldefine/ { copying = 0; held = "" } \
	  END { for (c in wanted) if (!(c in found)) { print "no kit model for " c > "/dev/stderr"; exit 1 } }' \
	  $< > $@

# The stopband floor at 100 MHz and the path that sets it, at the three corners, outside CI
.PHONY: stopband
stopband: venv cosim gds
	for corner in tt ss_cold ff_hot; do \
	  signoff sim studies/stopband.toml stopband --corner $$corner --out build/stopband/$$corner || exit 1; \
	done
	grep -h " = " build/stopband/*/spec/stopband/*/run.log

# Datasheet curves and the model's fitted parameters from a whole signoff run:
# make datasheet-plots RUN=build/signoff/rumba_biquad LABEL="CI run of .ci/run on commit ..."
.PHONY: datasheet-plots
datasheet-plots: venv
	python3 -m rumba.plots $(RUN) "$(LABEL)"
	for corner in tt ss_cold ff_hot; do \
	  { echo "# Generated by rumba/model_bench.py in the $(LABEL), copied unchanged below."; \
	    cat $(RUN)/spec/model/$$corner/model_params.toml; } > doc/model/$$corner.toml || exit 1; \
	done
