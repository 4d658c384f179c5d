# GAMLO logic build

# Paths are relative to this folder
BUILD   := ../build/rtl
SRC     := gamlo_mash111.sv gamlo_ctrl.sv gamlo_ctrl_cosim.sv
SHARED  := $(BUILD)/gamlo_ctrl_cosim.so
PATHINC := $(BUILD)/gamlo_ctrl_cosim.param

.PHONY: all lint synth clean $(PATHINC)

all: $(SHARED) $(PATHINC)

# Compile the d_cosim library with Verilator through ngspice's vlnggen
# (an Icarus object runs once a process, so the .ac and .noise after a
# transient would find it dead; vlnggen names the library after the first
# .v source, hence the copy of the wrapper)
$(SHARED): $(SRC) | $(BUILD)
	rm -rf $(BUILD)/gamlo_ctrl_cosim_obj_dir $@
	cp gamlo_ctrl_cosim.sv $(BUILD)/gamlo_ctrl_cosim.v
	cd $(BUILD) && ngspice -- vlnggen +systemverilogext+v --top-module gamlo_ctrl_cosim \
	  gamlo_ctrl_cosim.v $(abspath gamlo_mash111.sv gamlo_ctrl.sv) > vlnggen.log 2>&1
	test -f $@ || { cat $(BUILD)/vlnggen.log; exit 1; }

# Rewrite the library's absolute path for the ngspice fragment each time
# (d_cosim opens it from the run folder, which varies)
# Copy the library to a lower-case path where needed: ngspice lower-cases the
# d_cosim library name, so a capital in the clone's path would not load
$(PATHINC): $(SHARED) | $(BUILD)
	@so="$(abspath $(SHARED))"; \
	if echo "$$so" | grep -q '[A-Z]'; then \
	  dir=/tmp/gamlo_cosim_$$(echo "$$so" | md5sum | cut -c1-12); \
	  mkdir -p $$dir && cp "$$so" $$dir/gamlo_ctrl_cosim.so && so=$$dir/gamlo_ctrl_cosim.so; \
	fi; \
	echo ".param gamlo_cosim_so=\"$$so\"" > $@; \
	echo "wrote $@ ($$so)"

$(BUILD):
	mkdir -p $@

# Lint all sources
lint:
	verilator --lint-only -Wall --top-module gamlo_ctrl_cosim $(SRC)

# Synthesise the controller generically
synth:
	yosys -q -p "read_slang $(SRC); synth -top gamlo_ctrl; tee -o /dev/stdout stat"

clean:
	rm -rf $(SHARED) $(PATHINC) $(BUILD)/gamlo_ctrl_cosim.v $(BUILD)/gamlo_ctrl_cosim_obj_dir
