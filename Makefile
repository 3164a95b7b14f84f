PYTHON ?= python3
STIMULUS = $(addprefix build/stimulus/,static.sp testmode.sp function.sp settle.sp dynamic.sp)

.PHONY: all logic stimulus test signoff function clean

all: logic stimulus

# LOGIC
logic: build/logic/bodsegdac_logic.sp

build/logic/bodsegdac_logic.v: rtl/bodsegdac_logic.sv rtl/synth.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c rtl/synth.tcl

build/logic/bodsegdac_logic.sp: build/logic/bodsegdac_logic.v rtl/gate_spice.py
	$(PYTHON) rtl/gate_spice.py $< $@

# BENCH STIMULUS
stimulus: $(STIMULUS)

$(STIMULUS) &: benches/stimulus.py
	$(PYTHON) benches/stimulus.py build/stimulus

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

# MAIN JOB
function: all
	signoff sim signoff/bodsegdac.toml function --corner typical --samples 0
	$(PYTHON) doc/plot_function.py

clean:
	rm -rf build
