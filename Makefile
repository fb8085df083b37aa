# ----------------------------------------------------------------------------
# Makefile                builds, benches and sign-off of tenon-clock
# ----------------------------------------------------------------------------
SHELL   := /bin/bash
CORNER  ?= tt
CORNERS := tt ss ff
VENV    := .venv
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

export PATH       := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
export TMPDIR     := /tmp

.PHONY: all venv netlist rtl build lock acquire pytest rtl-test test model logic sweep datasheet clean

all: build

# ============================================================================
# Python environment
# ============================================================================
venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	@touch $@

# ============================================================================
# Leaf cells and logic
# ============================================================================
netlist: $(NETLIST)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

RTL := rtl/dll_pkg.sv rtl/dll_sync.sv rtl/dll_loop.sv rtl/dll_refmon.sv rtl/dll_regs.sv rtl/dll_ctrl.sv

rtl: build/rtl/dll_ctrl.vvp

build/rtl/dll_ctrl.vvp: $(RTL) rtl/dll_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s dll_ctrl_cosim -o $@ $(RTL) rtl/dll_ctrl_cosim.sv

build: venv netlist rtl

# ============================================================================
# Main job: the whole loop on transistors at one corner
# ============================================================================
lock: build
	@case "$(CORNER)" in tt|ss|ff) ;; \
	  *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)" >&2; exit 2 ;; esac
	signoff sim signoff/dll.toml loop --corner $(CORNER) | tee build/lock.$(CORNER).log
	@grep -E '^loop ' build/lock.$(CORNER).log | tr ',' '\n' | grep -E 'locked=|spe_ps=' \
	  || { echo "the loop bench printed no lock figures" >&2; exit 1; }

# ============================================================================
# Whole acquisition from reset at one corner, outside the sign-off
# ============================================================================
acquire: build
	@case "$(CORNER)" in tt|ss|ff) ;; \
	  *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)" >&2; exit 2 ;; esac
	set -o pipefail; signoff sim signoff/dll.toml acquire --corner $(CORNER) --out build/acquire/$(CORNER) \
	  | tee build/acquire.$(CORNER).log

# ============================================================================
# Tests and sign-off
# ============================================================================
pytest: venv
	python3 -m pytest -q tests

rtl-test: rtl
	bash tests/rtl/run.sh

test: build pytest rtl-test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# ============================================================================
# Loop model: fit, lock rows, and the phase step against the transistors
# ============================================================================
model: build
	@case "$(CORNER)" in tt|ss|ff) ;; \
	  *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)" >&2; exit 2 ;; esac
	set -o pipefail; signoff sim signoff/dll.toml model loop --corner $(CORNER) --out build/model/$(CORNER) \
	  | tee build/model.$(CORNER).log
	cp build/model/$(CORNER)/spec/loop/$(CORNER)/step_response.png build/model/step_response.$(CORNER).png
	@echo "phase-step plot: build/model/step_response.$(CORNER).png"

# ============================================================================
# Control logic: Icarus testbenches, then cocotb around the fitted model
# ============================================================================
logic: build
	set -o pipefail; signoff sim signoff/dll.toml logic --corner tt --out build/logic | tee build/logic.log
	@echo "make logic: the OpenROAD flow script of the control logic is not built yet and runs later"

# ============================================================================
# Not built yet (each stands in signoff/pending)
# ============================================================================
sweep datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build
