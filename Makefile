BUILD := build

.PHONY: rtl pytest

rtl: $(BUILD)/rtl/lugmix_tester.vvp

$(BUILD)/rtl/lugmix_tester.vvp: tb/lugmix_tester_cosim.sv rtl/lugmix_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s lugmix_tester_cosim -o $@ tb/lugmix_tester_cosim.sv rtl/lugmix_ctrl.sv

pytest:
	python3 -m pytest -q tests

# whole circuit at typical, then the tests and every configuration's sign-off
.PHONY: main test signoff

main: rtl
	signoff sim signoff/lugmix.toml system --corner tt

test: rtl pytest signoff

signoff: rtl
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status
