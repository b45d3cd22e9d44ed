# mk/flow.mk: the SAR logic (rtl/sar_cal.sv) through the kit's stock OpenROAD flow, and the
# flow's gate-level netlist in one cal run. Included by the project's Makefile.
#
#   make flow       flow/run_flow.sh in build/flow/work (~2 min on 2 cores), then the flow
#                   bench's figures from its reports (violations, slack_slow_ns, slack_fast_ns)
#   make gate-cal   the routed netlist (6_final.v) with the kit's sg13g2_stdcell Verilog,
#                   compiled by Icarus behind flow/sar_cal_gate.v, replaces the RTL in ONE cal
#                   run at tt (d_cosim, ivlng; ~5-9 min on one core), in a scratch copy of the
#                   tree (build/ left out) whose cells/okadualband.spice loads the gate-level
#                   image; writes docs/records/gate_cal_tt.txt
#   make gate-rtl-test  the RTL's self-checking Icarus bench on the routed netlist (seconds)
#   make gate-cal-rtl   the same scratch set-up with the RTL image, as the record's reference
#                   (one more cal run at tt); run it before gate-cal to have it in the record.
# signoff sim leaves both runs in build/runs/C_gatecal and build/runs/C_gatecal_rtl; the record
# (flow/gate_cal_record.py) reads their nominal tt folders.

FLOW_WORK  := build/flow/work
FLOW_RES   := $(FLOW_WORK)/results/ihp-sg13g2/sar_cal/base
GATE_DIR   := build/flow/gatecal
STDCELL_V  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
FLOW_SRC   := rtl/sar_cal.sv flow/run_flow.sh flow/config.mk flow/constraint.sdc \
              $(wildcard flow/*.tcl)
FLOW_HOME  ?= /opt/orfs/flow
export FLOW_HOME

.PHONY: flow gate-cal gate-cal-rtl

flow:
	flow/run_flow.sh $(FLOW_WORK)
	python3 benches/flow_bench.py --work $(FLOW_WORK)

$(FLOW_RES)/6_final.v: $(FLOW_SRC)
	flow/run_flow.sh $(FLOW_WORK)

# a scratch copy of the project's tree as it stands (tracked and new files, not build/), its
# drawn cells and the SAR image that its cells/okadualband.spice loads ($ROOT is the scratch
# tree's root there); STATE says which commit and which uncommitted files it holds
define scratch_tree
	rm -rf $(GATE_DIR)/$(1)
	mkdir -p $(GATE_DIR)/$(1)/build/rtl
	git ls-files -co --exclude-standard -z | tar -cf - --null --ignore-failed-read -T - | tar -xf - -C $(GATE_DIR)/$(1)
	{ git rev-parse --short=10 HEAD; git status --porcelain --untracked-files=all | wc -l; } \
	  > $(GATE_DIR)/$(1)/STATE
	cd $(GATE_DIR)/$(1) && $(LAYOUT_PY) layout/core.py > layout.log
endef

gate-cal: $(FLOW_RES)/6_final.v $(VENV)/.installed
	$(call scratch_tree,gate)
	sed -i 's|\$$ROOT/build/rtl/sar_cal\.vvp|$$ROOT/build/rtl/sar_cal_gate.vvp|' $(GATE_DIR)/gate/cells/okadualband.spice
	@grep -q 'sim_args=\["\$$ROOT/build/rtl/sar_cal_gate\.vvp"\]' $(GATE_DIR)/gate/cells/okadualband.spice \
	  || { echo "gate-cal: cells/okadualband.spice no longer names build/rtl/sar_cal.vvp" >&2; exit 1; }
	# the kit's cell models carry specify blocks that Icarus skips with a 'sorry' each (their
	# delays are 0.0 anyway): the compiler's output goes to a log
	iverilog -g2012 -s sar_cal_gate -o $(GATE_DIR)/gate/build/rtl/sar_cal_gate.vvp \
	  flow/sar_cal_gate.v $(FLOW_RES)/6_final.v $(STDCELL_V)/sg13g2_udp.v $(STDCELL_V)/sg13g2_stdcell.v \
	  > $(GATE_DIR)/iverilog.log 2>&1 || { cat $(GATE_DIR)/iverilog.log >&2; exit 1; }
	# a missed row is recorded too: the record's script fails only when the run left no figures
	-set -o pipefail; cd $(GATE_DIR)/gate && signoff sim signoff/okadualband.toml cal --corner tt --samples 0 -j 1 \
	  --out $(CURDIR)/build/runs/C_gatecal | tee $(CURDIR)/$(GATE_DIR)/gate_tt.log
	python3 flow/gate_cal_record.py $(GATE_DIR) $(FLOW_WORK) > $(GATE_DIR)/gate_cal_tt.txt
	mv $(GATE_DIR)/gate_cal_tt.txt docs/records/gate_cal_tt.txt
	cat docs/records/gate_cal_tt.txt

gate-cal-rtl: $(VENV)/.installed
	$(call scratch_tree,rtl)
	iverilog -g2012 -Wall -o $(GATE_DIR)/rtl/build/rtl/sar_cal.vvp $(GATE_DIR)/rtl/rtl/sar_cal.sv
	set -o pipefail; cd $(GATE_DIR)/rtl && signoff sim signoff/okadualband.toml cal --corner tt --samples 0 -j 1 \
	  --out $(CURDIR)/build/runs/C_gatecal_rtl | tee $(CURDIR)/$(GATE_DIR)/rtl_tt.log

# The RTL's self-checking Icarus bench (tests/rtl/sar_cal_tb.sv) on the routed netlist, with the
# kit's cell models: the netlist has no NOMINAL_CODE parameter (synthesised at its default, 44,
# the bench's value), so it runs a copy of the bench without the override. Fails on any
# failed check or unknown output.
.PHONY: gate-rtl-test
gate-rtl-test: $(FLOW_RES)/6_final.v
	@mkdir -p $(GATE_DIR)
	sed 's/sar_cal #(.NOMINAL_CODE(NOMINAL)) dut/sar_cal dut/' tests/rtl/sar_cal_tb.sv > $(GATE_DIR)/sar_cal_tb_gate.sv
	@grep -q 'sar_cal dut (' $(GATE_DIR)/sar_cal_tb_gate.sv \
	  || { echo "gate-rtl-test: tests/rtl/sar_cal_tb.sv no longer instantiates sar_cal as expected" >&2; exit 1; }
	iverilog -g2012 -s sar_cal_tb -o $(GATE_DIR)/sar_cal_tb_gate.vvp $(GATE_DIR)/sar_cal_tb_gate.sv \
	  $(FLOW_RES)/6_final.v $(STDCELL_V)/sg13g2_udp.v $(STDCELL_V)/sg13g2_stdcell.v \
	  > $(GATE_DIR)/iverilog_tb.log 2>&1 || { cat $(GATE_DIR)/iverilog_tb.log >&2; exit 1; }
	vvp -n $(GATE_DIR)/sar_cal_tb_gate.vvp | tee $(GATE_DIR)/sar_cal_tb_gate.log
	grep -qx 'failures = 0' $(GATE_DIR)/sar_cal_tb_gate.log && grep -qx 'x_outputs = 0' $(GATE_DIR)/sar_cal_tb_gate.log
