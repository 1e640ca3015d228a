IVERILOG ?= iverilog
VVP      ?= vvp

BUILD := build

RTL_SOURCES := rtl/pa_test_seq.sv
RTL_BENCH   := tests/rtl/pa_test_seq_tb.sv

.PHONY: rtl-test clean

$(BUILD)/pa_test_seq.vvp: $(RTL_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s pa_test_seq -o $@ $(RTL_SOURCES)

$(BUILD)/pa_test_seq_tb.vvp: $(RTL_SOURCES) $(RTL_BENCH) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s pa_test_seq_tb -o $@ $(RTL_SOURCES) $(RTL_BENCH)

# The bench always exits 0, so the verdict is read from its failures line.
rtl-test: $(BUILD)/pa_test_seq_tb.vvp
	$(VVP) -n $< | tee $(BUILD)/pa_test_seq_tb.log
	grep -q '^failures = 0$$' $(BUILD)/pa_test_seq_tb.log

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
