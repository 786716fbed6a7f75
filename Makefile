BUILD := build
PYTHON := python3

.PHONY: deps rtl pytest

# python packages the measurements and tests import
deps: $(BUILD)/deps.stamp

$(BUILD)/deps.stamp:
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check numpy scipy pytest
	touch $@

rtl: $(BUILD)/rtl/lugmix_tester.vvp

$(BUILD)/rtl/lugmix_tester.vvp: tb/lugmix_tester_cosim.sv rtl/lugmix_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s lugmix_tester_cosim -o $@ tb/lugmix_tester_cosim.sv rtl/lugmix_ctrl.sv

pytest: deps
	$(PYTHON) -m pytest -q tests

# whole circuit at typical, then the tests and every configuration's sign-off
.PHONY: main test signoff

main: deps rtl
	signoff sim signoff/lugmix.toml system --corner tt

test: deps rtl pytest signoff

signoff: deps rtl
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status
