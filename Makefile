# Olaboost build and test

PYTHON ?= python3
BUILD := build
IVERILOG ?= iverilog

RTL := rtl/tmctl.sv
COSIM := $(BUILD)/rtl/tmctl_cosim.vvp

.PHONY: all rtl system test unit signoff clean

all: system

# Co-simulation image of the test-mode counter
rtl: $(COSIM)

$(COSIM): $(RTL) tb/tmctl_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

# Whole circuit at typical
system: rtl
	signoff sim signoff/olaboost.toml system --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# Everything CI runs
test: rtl unit
	signoff lock
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
