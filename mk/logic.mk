# ttd_ctrl: transistor netlist, Icarus benches and the OpenROAD flow

PYTHON ?= python3

.PHONY: logic-netlist logic-check logic-flow

logic-netlist: build/logic/ttd_ctrl.sp

build/logic/ttd_ctrl.sp: rtl/ttd_ctrl.sv scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py --rtl rtl/ttd_ctrl.sv --out $@

logic-check:
	bash scripts/logic_check.sh

logic-flow:
	bash scripts/logic_flow.sh
