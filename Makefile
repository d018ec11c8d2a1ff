# Skalder build and test
PYTHON ?= python3
IVERILOG ?= iverilog
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all model rtl layout layout-png wait unit flow signoff pending main records plots crossings passband test clean

all: model rtl layout

model: build/model/ladder_design.inc build/model/tone_start.inc build/model/sizing.inc

build/model/ladder_design.inc build/model/tone_start.inc: model/ladder_design.py
	mkdir -p build/model
	$(PYTHON) model/ladder_design.py --include build/model/ladder_design.inc \
	  --tone-start build/model/tone_start.inc

# the sizing table's bench figures, from the committed design constants
build/model/sizing.inc: model/size_integrators.py model/ladder_design.py benches/ladder_design.inc
	mkdir -p build/model
	$(PYTHON) model/size_integrators.py --include build/model/sizing.inc > /dev/null

# drawn si_int1, written by a klayout.db script (PYTHON_EXE has the klayout module)
layout: build/gds/si_int1.gds

build/gds/si_int1.gds: layout/si_int1.py cells/si_int1.spice cells/sc_cmfb.spice
	$(PYTHON_EXE) layout/si_int1.py

# the committed picture of the drawn cell
layout-png: layout/si_int1.py
	$(PYTHON_EXE) layout/si_int1.py --out build/png/si_int1.gds --png doc/si_int1_layout.png

rtl: build/rtl/trim_sar_cosim.so

# trim_sar for ngspice's d_cosim, verilated by ngspice's vlnggen script. Its shim calls the
# model's eval() in ngspice's own thread; Icarus's shim (ivlng) hands over between two threads
# and was seen to deadlock (doc/failures.rst). vlnggen names its output after a .v argument.
build/rtl/trim_sar_cosim.so: rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	rm -rf build/rtl/verilator
	mkdir -p build/rtl/verilator
	cp rtl/trim_sar.sv build/rtl/verilator/trim_sar.sv
	cp rtl/trim_sar_cosim.sv build/rtl/verilator/trim_sar_cosim.v
	cd build/rtl/verilator && ngspice vlnggen +systemverilogext+v trim_sar_cosim.v trim_sar.sv > vlnggen.log 2>&1
	cp build/rtl/verilator/trim_sar_cosim.so $@

build/rtl/trim_sar_tb.vvp: rtl/trim_sar.sv tests/trim_sar_tb.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $^

# the start-up wait that the sampled design needs
wait:
	$(PYTHON) model/ladder_design.py --wait

# measurement, ladder and SAR unit tests
# The SAR bench around the model and the reset test run in the logic sign-off bench.
unit: build/rtl/trim_sar_tb.vvp
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	vvp -n build/rtl/trim_sar_tb.vvp

# trim_sar through the OpenROAD flow into build/flow, outside sign-off
flow:
	bash flow/run.sh

# the whole sign-off, one run a configuration, as many simulations side by side as the CPU quota
# allows (tools/cores.py); signoff's own default counts the affinity mask alone
signoff: all
	@jobs=$$($(PYTHON) tools/cores.py) || exit 1; echo "signoff runs $$jobs simulations side by side"; \
	status=0; for config in $(CONFIGS); do signoff run -j $$jobs $$config || status=1; done; exit $$status

# the passband on transistors at tt, outside sign-off: tone_100k's run gives the header and
# netlist, then twelve tones from 40 to 480 kHz run side by side (doc/passband.rst)
passband: all
	signoff sim signoff/skalder.toml tone_100k --corner tt --out build/passband/sim
	@jobs=$$($(PYTHON) tools/cores.py) || exit 1; \
	$(PYTHON) benches/passband.py --sim build/passband/sim/spec/tone_100k/tt --out build/passband/run --jobs $$jobs

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the main job: whole circuit at typical, start-up trim and a 100 kHz tone, run side by side
main: all
	$(PYTHON) tools/main_job.py

# the model's long records at typical: the model bench's block simulations, then its full
# response, THD against level and the trim over many offsets (doc/model.rst)
records: all
	signoff sim signoff/skalder.toml model --corner tt --samples 0 --out build/records/sim
	$(PYTHON) model/records.py --params build/records/sim/spec/model/tt/model_params.txt \
	  --out build/records/tt | tee build/records/tt.txt

# the datasheet's plots, from the records, the model's trim and, for the transistors' points, the
# rows of a whole sign-off run (VALUES); they are committed with the commit they name
VALUES ?= build/signoff/skalder/spec/values.csv
PASSBAND ?= build/passband/run/passband.txt
plots: records
	$(PYTHON) doc/plots.py --records build/records/tt --values $(VALUES) --passband $(PASSBAND) \
	  --label "make plots at $$(git rev-parse --short HEAD)" --out doc

# each block's shortest bench at the crossings of the supply, temperature and passive ranges
CROSSING_BENCHES := bias clock dac comparator decision sense_pass compliance sar_cosim settle cmfb_loop \
  branch_si_int1 branch_si_int2 branch_si_int3 branch_si_int4 branch_si_int5
CROSSINGS := ss_cold_high,ff_hot_low,ss_low_rc,ff_high_rc

crossings: all
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 4 \
	    --out build/crossings/$$bench || status=1; \
	done; exit $$status

test: unit signoff pending

clean:
	rm -rf build
