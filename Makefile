SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/whiga.toml
BENCHES := convert residue loop startup pd noise cmfb comparator logic
VVP := build/whiga_ctrl_cosim.vvp
CLOCK := build/clock_40mhz.txt
GDS := build/gds/whiga_opamp.gds
MERGED := build/extracted/whiga_opamp_merged.spice
EXTRACTED := build/extracted/whiga_opamp.spice
MODEL := build/model/tb_whiga_model
MODEL_SOURCES := model/lint.vlt model/whiga_model_pkg.sv rtl/whiga_ctrl.sv \
  model/whiga_stage_model.sv model/whiga_adc_model.sv model/tb_whiga_model.sv

.PHONY: setup build gds extracted layout typ corners crossings slew-record convert-worst sizing datasheet flow model model-check dnl test clean

setup:
	bash tools/setup.sh

build: $(VVP) $(CLOCK) $(GDS) $(MERGED) $(MODEL)

$(VVP): rtl/whiga_ctrl.sv bench/cosim/whiga_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -s whiga_ctrl_cosim -o $@ $^

# the real-number model's harness; Verilator's own C++ flags (-Os), never
# -march=native
$(MODEL): $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary --timing --no-sched-zero-delay -j 2 --Mdir build/model/obj \
	  -o ../tb_whiga_model --top-module tb_whiga_model $(MODEL_SOURCES)

# the model on ideal parameters: SNDR near 61 dB, INL and DNL near zero
model-check: $(MODEL)
	$(PYTHON) -m whiga.model tests/cases/model_ideal.params build/model/ideal --plots build/model/ideal

# the model testbench at tt and the slow corners, then the datasheet's plots
# of the model at ss_hot.
MODEL_RUNS := build/model_runs
# signoff sim exits non-zero while model_agreement is missed at the slow
# corners (signoff/pending), so its status is printed and the plots are drawn
# from the ss_hot run, which fails if that run gave no parameters
model: build
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot --samples 0 -j 3 --out $(MODEL_RUNS) || \
	  echo "make model: signoff sim exited non-zero, see the rows above"
	test -s $(MODEL_RUNS)/spec/model/ss_hot/model.params
	$(PYTHON) -m whiga.model $(MODEL_RUNS)/spec/model/ss_hot/model.params build/model/plots \
	  --plots doc/plots --title "Model with ss_hot parameters (make model at $$(git rev-parse --short HEAD))"

# transistor codes a quarter LSB apart at the stages' decision points, at tt,
# against the noiseless model with tt parameters; outside CI
dnl: build
	$(PYTHON) -m whiga.dnl decks bench/convert.sp build/dnl
	signoff sim dnl/dnl.toml dnl_m150 dnl_m75 dnl_zero dnl_p75 dnl_p150 --corner tt --samples 0 -j 5 \
	  --out build/dnl_runs
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/dnl_model
	$(PYTHON) -m whiga.dnl quiet build/dnl_model/spec/model/tt/model.params build/dnl/quiet.params
	$(PYTHON) -m whiga.model build/dnl/quiet.params build/dnl/model
	$(PYTHON) -m whiga.dnl compare build/dnl_runs/spec build/dnl/model/ramp.txt | tee build/dnl/compare.md

# the convert bench's master clock as d_source events (generated, not committed)
$(CLOCK): whiga/clock.py
	mkdir -p build
	$(PYTHON) -m whiga.clock $@

# drawn core (generated, not committed)
$(GDS): layout/whiga_opamp.py
	mkdir -p build/gds
	$(PYTHON) layout/whiga_opamp.py $@

gds:
	mkdir -p build/gds
	$(PYTHON) layout/whiga_opamp.py $(GDS)

# the benches simulate signoff's extraction with each device's parallel
# fingers merged into one instance (signoff/*.toml, extracted). Clearing
# merged_core makes signoff extract write Magic's netlist, not the merged one.
EXTRACT = rm -f $(MERGED) && \
  signoff extract -D merged_core= signoff/core.toml whiga_opamp && \
  $(PYTHON) tools/merge_fingers.py $(EXTRACTED) $(MERGED)

$(MERGED): $(GDS) spice/whiga_opamp.spice tools/merge_fingers.py
	$(EXTRACT)

extracted: gds
	$(EXTRACT)

# the P and N nets' capacitance in Magic's netlist, each pair within 5%
layout: extracted
	signoff run signoff/core.toml --only drc,lvs
	$(PYTHON) tools/plot_layout.py $(GDS) doc/plots/whiga_opamp_layout.png "whiga_opamp, one stage's op-amp core"
	$(PYTHON) -m whiga.pairs $(EXTRACTED)

typ: build
	signoff sim $(CONFIG) convert --corner tt --samples 0

corners: build
	signoff sim $(CONFIG) $(BENCHES)

# corners the specification's ranges allow beyond the signed-off five, run
# outside CI; doc/crossings.rst records the figures
CROSSINGS := ss_lowrc_cold,ff_hot_lowv,ff_highrc_cold,sf,fs
crossings: build
	signoff sim crossings/crossings.toml convert residue loop --corner $(CROSSINGS) \
	  --samples 0 -j 3 --out build/crossings

# currents of MA and of the rising slew in the worst residue step, on the
# extracted core at the five corners and in ten mismatch samples at ss_cold;
# outside CI. signoff sim exits non-zero while a sample misses the record's
# row, so its status is printed and the record kept
slew-record: build
	signoff sim slew/slew.toml slew_record --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 3 \
	  --out build/slew_record
	signoff sim slew/slew.toml slew_record --corner ss_cold --samples 10 -j 3 --out build/slew_record_samples || \
	  echo "make slew-record: signoff sim exited non-zero, see the rows above"

# the convert testbench on the inputs of each op-amp's largest residue steps,
# at ss_cold and in three mismatch samples; outside CI
convert-worst: build
	signoff sim convert_worst/convert_worst.toml convert_worst --corner ss_cold --samples 3 -j 3 \
	  --out build/convert_worst

sizing:
	$(PYTHON) sizing/gmid_tables.py
	$(PYTHON) sizing/size_opamp.py

# plots, then doc/datasheet.md, from the last signoff run of $(CONFIG)
RUN := build/signoff/whiga
datasheet:
	PYTHONPATH=. $(PYTHON) tools/plot_datasheet.py $(RUN) doc/plots
	PYTHONPATH=. $(PYTHON) tools/datasheet.py $(RUN) doc/datasheet.md

# whiga_ctrl through the stock OpenROAD flow, about six CPU-minutes
flow:
	bash flow/run.sh build/flow
	$(PYTHON) -m whiga.flow build/flow

# the configurations run side by side, so the drawn core's runs fill the cores
# that the converter's last runs leave idle; each log is printed when all end
test: build
	$(PYTHON) -m pytest -q tests
	status=0; pids=(); logs=(); for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  log=build/$$(basename $$config .toml).signoff.log; logs+=($$log); \
	  signoff run $$config > $$log 2>&1 & pids+=($$!); \
	done; \
	for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for log in "$${logs[@]}"; do echo "== $$log"; cat $$log; done; exit $$status

clean:
	rm -rf build spec
