IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF  ?= signoff

BUILD  := build
CONFIG := signoff/polar_pa.toml
CORE_CONFIG := signoff/pa_core.toml

RTL_SOURCES := rtl/pa_test_seq.sv
RTL_BENCH   := tests/rtl/pa_test_seq_tb.sv
RTL_HEADERS := tests/rtl/seq_serial.svh

MODEL_TABLE_TT := $(BUILD)/signoff/polar_pa.sim.model_check/spec/model_check/tt/model_table.txt
OFDM_RECORD    := tests/cases/ofdm_record.txt

.PHONY: sweep cosim layout test rtl-test unit signoff crossings seq seq-flow datasheet model-ofdm clean

# Typical envelope sweep of the whole macro, with its table of figures
sweep: cosim layout
	$(SIGNOFF) sim $(CONFIG) pa_sweep --corner tt

cosim: $(BUILD)/pa_test_seq.vvp

# The drawn core; sign-off reads this GDS and never builds it.
layout: $(BUILD)/gds/pa_core.gds

$(BUILD)/gds/pa_core.gds: layout/pa_core.py
	$(KLAYOUT_PYTHON) layout/pa_core.py $@

test: cosim rtl-test unit signoff

$(BUILD)/pa_test_seq.vvp: $(RTL_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s pa_test_seq -o $@ $(RTL_SOURCES)

$(BUILD)/pa_test_seq_tb.vvp: $(RTL_SOURCES) $(RTL_BENCH) $(RTL_HEADERS) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -I tests/rtl -s pa_test_seq_tb -o $@ $(RTL_SOURCES) $(RTL_BENCH)

# The bench always exits 0, so the verdict is read from its failures line.
rtl-test: $(BUILD)/pa_test_seq_tb.vvp
	$(VVP) -n $< | tee $(BUILD)/pa_test_seq_tb.log
	grep -q '^failures = 0$$' $(BUILD)/pa_test_seq_tb.log

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Whole sign-off of the drawn core, then of the macro; SIGNOFF FAIL exits non-zero.
# Open rows are listed after both.
signoff: cosim layout
	$(SIGNOFF) run $(CORE_CONFIG); core=$$?; \
	$(SIGNOFF) run $(CONFIG); macro=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	test $$core -eq 0 && test $$macro -eq 0

# Corner crossings, outside CI; the verdict is PARTIAL because only the rows are judged
crossings: cosim layout
	$(SIGNOFF) run signoff/crossings.toml --only spec -v > $(BUILD)/crossings.log; \
	status=$$?; cat $(BUILD)/crossings.log; exit $$status

# Sequencer reset test and bench around the model
seq:
	$(SIGNOFF) sim $(CONFIG) seq_reset --corner tt
	$(SIGNOFF) sim $(CONFIG) seq_bench --corner tt

# Stock OpenROAD flow on the sequencer, about a minute
seq-flow:
	$(SIGNOFF) sim $(CONFIG) seq_flow --corner tt

# Plots and the table of characteristics from finished sign-off runs, outside CI.
# LABEL names the run's date and source, as in LABEL="CI run of 2026-12-23, extracted core".
RUN      ?= $(BUILD)/signoff/polar_pa
CORE_RUN ?= $(BUILD)/signoff/pa_core
LABEL    ?=

datasheet: layout
	@test -n "$(LABEL)" || { echo 'make datasheet needs LABEL="date and source of the run"' >&2; exit 1; }
	$(PYTHON) doc/plot_datasheet.py --run $(RUN) --label "$(LABEL)"
	$(PYTHON) doc/characteristics.py --run $(RUN) $(if $(CORE_RUN),--core-run $(CORE_RUN)) --label "$(LABEL)"
	$(KLAYOUT_PYTHON) doc/plot_layout.py $(BUILD)/gds/pa_core.gds doc/pa_core_layout.png

# The model on the OFDM-like record, outside CI. The tt table of an earlier
# model_check run in build/ is used when there is one.
model-ofdm: $(MODEL_TABLE_TT) $(OFDM_RECORD)
	$(PYTHON) model/ofdm_run.py $(MODEL_TABLE_TT) $(OFDM_RECORD) doc/model_ofdm.png doc/model.rst

$(MODEL_TABLE_TT): | $(BUILD)/gds/pa_core.gds
	$(SIGNOFF) sim $(CONFIG) model_check --corner tt

$(OFDM_RECORD): model/ofdm_record.py
	$(PYTHON) model/ofdm_record.py $@

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
