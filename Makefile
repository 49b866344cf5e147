COSIM_DIR := build/cosim
LOGIC_DIR := build/logic
COSIM_LIB := $(COSIM_DIR)/macula_cal_cosim.so
CAL_RTL   := rtl/macula_cal.sv
COSIM_RTL := rtl/macula_cal_cosim.sv $(CAL_RTL)
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_V    := $(KIT_CELLS)/sg13g2_udp.v $(KIT_CELLS)/sg13g2_stdcell.v
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS      ?= $(shell nproc)

.PHONY: all cosim whole test test-logic test-unit signoff clean layout layout-png

all: cosim

cosim: $(COSIM_LIB)

# --x-initial-edge lets the asynchronous reset act at the first evaluation,
# before any clock edge, as it does in silicon. vlnggen names its library after
# a .v argument, refuses to run beside an old inputs.h and writes into the
# current directory, so it runs in an empty directory and the library is
# renamed. The kit's cell models reach Verilator through a command file, so
# that no .v argument renames the library, and their specify blocks are
# ignored. The grep fails the build if Verilator
# ever emits the two output vectors in another order.
$(COSIM_LIB): $(COSIM_RTL) Makefile
	rm -rf $(COSIM_DIR)/vlnggen
	mkdir -p $(COSIM_DIR)/vlnggen
	printf '%s\n' $(CELL_V) > $(COSIM_DIR)/kit_cells.f
	cd $(COSIM_DIR)/vlnggen && ngspice vlnggen -- --x-initial-edge -Wno-SPECIFYIGN --top-module macula_cal_cosim \
		$(abspath $(COSIM_RTL)) -f $(abspath $(COSIM_DIR)/kit_cells.f) > ../vlnggen.log 2>&1
	tr -d '\n' < $(COSIM_DIR)/vlnggen/_obj_dir/outputs.h \
		| grep -q 'VL_DATA(,d_out_upper,24,0)VL_DATA(,d_out_lower,24,0)'
	mv $(COSIM_DIR)/vlnggen/.so $@

# the whole row with its logic at the typical corner
whole: cosim layout
	signoff sim signoff/macula.toml whole --corner tt_1v20_27c

test: test-unit test-logic signoff

# signoff exits 0 on PASS and OPEN, non-zero on FAIL and ERROR
# The configurations run one after the other, each on every core, so that the two never hold more
# jobs than the machine has cores. Every configuration runs even after one fails, and the CPU time of
# each bench is printed from their run folders at the end.
signoff: cosim layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@status=0; folders=""; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config -j $(JOBS)"; \
		signoff run $$config -j $(JOBS) || status=1; \
		folders="$$folders build/signoff/$$(basename $$config .toml)"; \
	done; \
	python3 scripts/cputime.py $$folders || status=1; \
	exit $$status

# the drawn pixel from its script; the GDS is built, never committed
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/macula_pixel.py

layout-png: layout
	python3 layout/plot_layout.py

test-logic: $(LOGIC_DIR)/macula_cal_tb.log $(COSIM_DIR)/macula_cal_cosim.log

$(LOGIC_DIR)/macula_cal_tb.log: $(CAL_RTL) tests/logic/macula_cal_tb.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/macula_cal_tb.vvp $^ $(CELL_V) > $(LOGIC_DIR)/macula_cal_tb.compile 2>&1 \
		|| { cat $(LOGIC_DIR)/macula_cal_tb.compile; exit 1; }
	vvp -n $(LOGIC_DIR)/macula_cal_tb.vvp > $@.run
	cat $@.run
	grep -q ' passed, 0 failed$$' $@.run
	mv $@.run $@

$(COSIM_DIR)/macula_cal_cosim.log: $(COSIM_LIB) tests/cosim/macula_cal_cosim.spice
	ngspice -b tests/cosim/macula_cal_cosim.spice > $@.run 2>&1
	grep -E 'passed|miss' $@.run
	grep -q ' passed, 0 failed$$' $@.run
	mv $@.run $@

test-unit:
	python3 tests/run_unit.py

clean:
	rm -rf $(COSIM_DIR) $(LOGIC_DIR) $(MODEL_DIR)

# The untrimmed spread of the 1 nA rate at tt over 32 mismatch seeds, in total and by device group,
# outside CI. It writes doc/untrimmed_spread.rst, and fails after writing it if any run failed.
.PHONY: spread
spread: layout
	python3 scripts/spread.py --samples 32 --jobs 4

# Each block's shortest bench at the crossings of process, supply, temperature and passives, outside
# CI. It writes doc/crossings.rst, and fails after writing it if any run failed.
.PHONY: crossings
crossings:
	python3 crossings/crossings.py --jobs 4 --minutes 30

# Each mutant of tests/mutants/ in a copy of the project under the logic bench, outside CI. It
# writes doc/mutants.rst, and fails after writing it if a mutant was missed or a run failed.
.PHONY: mutants
mutants:
	python3 scripts/mutants.py

# The row model's testbenches. The row's is compiled with the kit's cell models for any kit cell that
# macula_cal instantiates; Icarus cannot check the cells' timing paths and says so on every build.
MODEL_DIR   := build/model
MODEL_SV    := model/macula_pixel_model.sv model/macula_pixel_set.svh
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: model
all: model
model: $(MODEL_DIR)/macula_row_tb.vvp $(MODEL_DIR)/macula_pixel_tb.vvp

$(MODEL_DIR)/macula_row_tb.vvp: model/macula_row_tb.sv model/macula_row_model.sv $(MODEL_SV) $(CAL_RTL) Makefile
	mkdir -p $(MODEL_DIR)
	iverilog -g2012 -I model -s macula_row_tb -o $@ -l $(KIT_VERILOG)/sg13g2_udp.v -l $(KIT_VERILOG)/sg13g2_stdcell.v \
		model/macula_row_tb.sv model/macula_row_model.sv model/macula_pixel_model.sv $(CAL_RTL) \
		> $(MODEL_DIR)/iverilog.log 2>&1 || { cat $(MODEL_DIR)/iverilog.log; exit 1; }

$(MODEL_DIR)/macula_pixel_tb.vvp: model/macula_pixel_tb.sv $(MODEL_SV) Makefile
	mkdir -p $(MODEL_DIR)
	iverilog -g2012 -I model -s macula_pixel_tb -o $@ model/macula_pixel_tb.sv model/macula_pixel_model.sv

# The datasheet's plots from the run folder of the last `signoff run signoff/macula.toml` (make test),
# outside CI. The layout's picture comes from layout-png.
.PHONY: datasheet-plots
datasheet-plots:
	python3 scripts/datasheet_plots.py build/signoff/macula
