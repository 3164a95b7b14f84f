PYTHON ?= python3
STIMULUS = $(addprefix build/stimulus/,static.sp static_transient.sp model.sp testmode.sp function.sp settle.sp dynamic.sp)

.PHONY: all logic stimulus layout layout-plot test signoff function clean records static-agreement crossed yield model-records half-scale sfdr-agreement step-20ps plots

all: logic stimulus layout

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

# LAYOUT
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

BLOCKS = core bias driver loads

layout: $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

layout-plot: layout
	$(PYTHON) doc/plot_layout.py

# CHECKS
test:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

# MAIN JOB
function: all
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/bodsegdac.toml function --corner typical --samples 0
	$(PYTHON) doc/plot_function.py --output build/plots/function.png

# RECORDS
# Runs too long for CI. Each leaves its run folder and a table in build/records/.
records:
	mkdir -p build/records

static-agreement: all records
	signoff sim signoff/bodsegdac.toml static static_transient --corner typical,slow --samples 0 -j 4 --out build/records/static_agreement
	$(PYTHON) benches/compare_static.py build/records/static_agreement/spec typical slow | tee build/records/static_agreement.md

# The driver deck uses VDDD alone, and signoff sim refuses such a deck when the corners set two supplies,
# so the driver runs once for each supply. The table is written even when a run fails, and the status is returned after it.
CROSSED_LOW_SUPPLY = sf_cold,sf_hot,fs_cold,fs_hot,slow_low_rc_cold,slow_low_rc_hot,fast_low_supply
CROSSED_HIGH_SUPPLY = fast_high_rc,fast_high_rc_high_vddd,slow_high_supply

crossed: all records
	status=0; \
	signoff sim benches/crossed.toml source static headroom testmode settle function --corner $(CROSSED_LOW_SUPPLY),$(CROSSED_HIGH_SUPPLY) --samples 0 -j 6 --out build/records/crossed || status=1; \
	signoff sim benches/crossed.toml driver --corner $(CROSSED_LOW_SUPPLY) --samples 0 -j 6 --out build/records/crossed/driver_1v62 || status=1; \
	signoff sim benches/crossed.toml driver --corner $(CROSSED_HIGH_SUPPLY) --samples 0 -j 6 --out build/records/crossed/driver_1v98 || status=1; \
	$(PYTHON) benches/crossed_table.py build/records/crossed/spec/values.csv build/records/crossed/driver_*/spec/values.csv > build/records/crossed.md || exit 1; \
	cat build/records/crossed.md; \
	exit $$status

yield: all records
	signoff sim signoff/bodsegdac.toml static --corner typical --samples 300 -j 3 --out build/records/yield
	$(PYTHON) benches/yield_summary.py build/records/yield/spec/values.csv > build/records/yield.md
	cat build/records/yield.md

# Block simulations and the 256-code sweep at 300 mismatch samples, each with the model's
# 128-sample and 4096-sample spectra. The run's own figures are summarised from its logs.
model-records: all records
	MODEL_LONG_RECORD=1 signoff sim signoff/bodsegdac.toml model --corner typical --samples 300 -j 6 --out build/records/model
	$(PYTHON) benches/model_records.py build/records/model/spec/model > build/records/model.md
	cat build/records/model.md

# Power and spectrum at 0.5 mA full scale (IBIAS 31.4 uA), typical. The dynamic bench takes about 10 minutes.
half-scale: all records
	signoff sim signoff/bodsegdac.toml dynamic --corner typical --samples 0 --at ibias=31.4u --out build/records/half_scale
	cat build/records/half_scale/spec/table.md

# Transistor and model SFDR side by side at the four corners, without mismatch. The table is
# written even when a row fails, and the status is returned after it.
sfdr-agreement: all records
	status=0; \
	signoff sim signoff/bodsegdac.toml dynamic model --corner typical,slow,fast,fast_high_rc --samples 0 -j 8 --out build/records/sfdr_agreement || status=1; \
	$(PYTHON) benches/sfdr_table.py build/records/sfdr_agreement/spec/values.csv > build/records/sfdr_agreement.md || exit 1; \
	cat build/records/sfdr_agreement.md; \
	exit $$status

# The transient rows again on a 20 ps step, against the 50 ps of the benches. About 45 minutes on
# 8 cores, because a whole-circuit function run alone takes 20 minutes on this step.
step-20ps: all records
	status=0; \
	signoff sim signoff/bodsegdac.toml settle dynamic function --corner typical,slow,fast,fast_high_rc --at step=20p --samples 0 -j 8 --out build/records/step_20ps || status=1; \
	cat build/records/step_20ps/spec/table.md; \
	exit $$status

# DATASHEET PLOTS
# The static samples run at 27 C alone, because the rows that carry -40 and 85 C would add runs that
# no plot reads. The dynamic bench takes about 10 minutes. The function target draws its plot in
# build/plots/, and only this target copies it to doc/, so a run of make function leaves doc/ as committed.
PLOTS = build/records/plots

plots: function records
	signoff sim signoff/bodsegdac.toml static --corner typical --samples 30 --at temp=27 -j 4 --out $(PLOTS)/static
	signoff sim signoff/bodsegdac.toml settle --corner slow --at temp=-40,85 --samples 0 -j 2 --out $(PLOTS)/settle
	signoff sim signoff/bodsegdac.toml dynamic model --corner typical --samples 0 -j 2 --out $(PLOTS)/dynamic
	$(PYTHON) doc/plot_linearity.py --output doc/linearity.png $(PLOTS)/static/spec/static/typical_temp_27.0 $(PLOTS)/static/spec/static/typical_temp_27.0_sample_*
	$(PYTHON) doc/plot_settling.py --output doc/settling.png $(PLOTS)/settle/spec/settle/slow_temp_-40.0 $(PLOTS)/settle/spec/settle/slow_temp_85.0
	$(PYTHON) doc/plot_spectrum.py --output doc/spectrum.png --model $(PLOTS)/dynamic/spec/model/typical $(PLOTS)/dynamic/spec/dynamic/typical
	cp build/plots/function.png doc/function.png

clean:
	rm -rf build
