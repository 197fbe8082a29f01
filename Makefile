PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

CORNER ?= typical
SCHEMATICS := $(wildcard cells/*/*.sch)
NETLISTS := $(addprefix build/netlist/,$(notdir $(SCHEMATICS:.sch=.spice)))
HEADERS := $(addprefix build/header/,typical.spice slow.spice fast.spice)

vpath %.sch $(sort $(dir $(SCHEMATICS)))

.PHONY: all netlists headers test unit signoff sim clean loop-long loop-slow static-phase venv rtl-lint rtl-synth
all: netlists headers build/spice/.spiceinit rtl-synth

netlists: $(NETLISTS)

headers: $(HEADERS)

# xschem keeps its undo files in memory, so several netlists can be made at once
build/netlist/%.spice: %.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $< >/dev/null
	@grep -q '^\.subckt' $@ || { echo "netlist $@ has no .subckt"; rm -f $@; exit 1; }

build/header/%.spice: signoff/serfrac.limits.toml benches/header.tcl
	@mkdir -p $(@D)
	tclsh benches/header.tcl $* $< > $@

build/spice/.spiceinit:
	@mkdir -p $(@D)
	{ echo 'set num_threads=1'; echo 'set ng_nomodcheck'; echo 'set numdgt=10'; \
	  for f in $(KIT)/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$f"; done; \
	  echo 'setcs sourcepath = ( $$sourcepath '"'$(CURDIR)'"' )'; } > $@

# the logic: lint, and synthesis onto the kit's standard cells
RTL := $(wildcard rtl/*.sv)
rtl-lint:
	verilator --lint-only -Wall --top-module serfrac_logic $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -s serfrac_logic -o build/rtl/serfrac_logic.vvp $(RTL)

rtl-synth: build/rtl/serfrac_logic.v

build/rtl/serfrac_logic.v: $(RTL) rtl/synth.tcl
	@mkdir -p $(@D)
	yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

# one deck by hand: make sim DECK=benches/ring/ring_tran.sp CORNER=typical
sim: all
	tclsh benches/sim.tcl $(DECK) $(CORNER)

# The typical settling run on transistors over 320 reference cycles, outside CI
# because it takes about two and a half hours of one core. The bench is reached
# through a link so that the run gets a folder of its own.
LOOP_LONG := runs/loop-long-typical
LOOP_RECORD := doc/records/loop_long_typical.txt
loop-long: all
	@mkdir -p runs doc/records
	ln -sf ../benches/loop.tcl runs/loop-long.tcl
	LOOP_RUNS=settle_w39 LOOP_SETTLE_CYCLES=320 tclsh benches/sim.tcl runs/loop-long.tcl typical; status=$$?; \
	{ echo "# written by make loop-long from $(LOOP_LONG), schematic, Debian's ngspice 44.2"; \
	  echo "commit $$(git rev-parse HEAD)"; echo "exit $$status"; \
	  grep -E '^(transistor_|initial_offset_|last_offset_|control_common_|vcm_|cm_|count_errors_|sign_errors_|preset_|first_period_|pump_gain|cpu_s_|wall_s_)[a-z0-9_]* = ' $(LOOP_LONG)/command.log; \
	  grep -E '^loop: ' $(LOOP_LONG)/command.log | sed 's/^/# /'; \
	  tclsh benches/loop/cycle_record.tcl $(LOOP_LONG) settle_w39; } > $(LOOP_RECORD); \
	echo "windows, cycles and CPU time in $(LOOP_RECORD)"; exit $$status

# The step and lag runs at slow alone, with their record; the sign-off run
# makes them too.
LOOP_SLOW := runs/loop-slow-slow
LOOP_SLOW_RECORD := doc/records/loop_slow.txt
loop-slow: all
	@mkdir -p runs doc/records
	ln -sf ../benches/loop.tcl runs/loop-slow.tcl
	LOOP_RUNS="step_w39_lead ten_w39_lag" tclsh benches/sim.tcl runs/loop-slow.tcl slow; status=$$?; \
	{ echo "# written by make loop-slow from $(LOOP_SLOW), schematic, Debian's ngspice 44.2"; \
	  echo "commit $$(git rev-parse HEAD)"; echo "exit $$status"; \
	  grep -E '^(initial_offset_|last_offset_|control_common_|vcm_|cm_|count_errors_|sign_errors_|preset_|first_period_|release_shift_|reference_delay|pump_gain|step_retry_|cpu_s_|wall_s_)[a-z0-9_]* = ' $(LOOP_SLOW)/command.log; \
	  grep -E '^loop: ' $(LOOP_SLOW)/command.log | sed 's/^/# /'; } > $(LOOP_SLOW_RECORD); \
	echo "figures and CPU time in $(LOOP_SLOW_RECORD)"; exit $$status

# The static phase error over the control range, -0.4, 0 and +0.4 V, on 40
# mismatch samples at slow and 10 at fast, outside CI for its length (about 20
# minutes of eight cores at slow). signoff sim judges the rows of
# sweeps/static_phase.toml; the record holds its verdicts and each sample's
# figures, failures too, and names the commit it started on, marked dirty
# when the tree had changes.
STATIC_PHASE_RECORD := doc/records/static_phase.txt
STATIC_PHASE_JOBS ?= 8
static-phase: all
	@mkdir -p runs doc/records
	commit=$$(git describe --always --dirty --abbrev=40); status=0; \
	for run in slow:40 fast:10; do corner=$${run%:*}; rm -rf runs/static-phase-$$corner; \
	  signoff sim sweeps/static_phase.toml pump_controls --corner $$corner --schematic --samples $${run#*:} \
	    -j $(STATIC_PHASE_JOBS) --out runs/static-phase-$$corner > runs/static-phase-$$corner.log 2>&1 || status=1; \
	done; \
	{ echo "# written by make static-phase from runs/static-phase-slow and runs/static-phase-fast, schematic, Debian's ngspice 44.2"; \
	  echo "commit $$commit"; echo "exit $$status"; \
	  for corner in slow fast; do echo "## $$corner"; sed 's/^/# /' runs/static-phase-$$corner.log; \
	    for log in runs/static-phase-$$corner/spec/pump_controls/*_sample_*/command.log; do \
	      echo "$$(basename $$(dirname $$log)): $$(grep -E '^(offset_ps|offset_low_ps|offset_high_ps|spe_worst_ps) = ' $$log | tr '\n' ' ')"; \
	    done | sort -t_ -k3 -n; done; } > $(STATIC_PHASE_RECORD); \
	echo "verdicts and figures in $(STATIC_PHASE_RECORD)"; exit $$status

# the model's interpreter, with the pinned packages; clean leaves it
PYTHON := $(CURDIR)/.venv/bin/python
venv: .venv/.installed

.venv/.installed: model/requirements.txt benches/logic/requirements.txt
	python3 -m venv .venv
	.venv/bin/python -m pip install -q --no-cache-dir -r model/requirements.txt -r benches/logic/requirements.txt
	touch $@

unit: all venv
	for config in sweeps/*.toml; do signoff validate $$config || exit 1; done
	tclsh tests/all.tcl
	$(PYTHON) -m unittest discover -s model/tests -t . -q

test: unit
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build runs

RING_TYPICAL ?= runs/ring-typical/command.log
RING_SLOW ?= runs/ring-slow/command.log
RING_FAST ?= runs/ring-fast/command.log
BEHAVIOURAL_W39 ?= runs/behavioural-typical/behavioural_w39.txt
STEP_LOG ?= runs/loop-typical/command.log
STEP_PARAMS ?= runs/loop-typical/model_step_w39_lead.json
NOISE_PARAMS ?= runs/model-slow/params.json

# redrawn from runs already made, with no simulation
.PHONY: plots
plots: venv
	$(PYTHON) doc/plots/tuning.py -o doc/tuning.png typical=$(RING_TYPICAL) slow=$(RING_SLOW) fast=$(RING_FAST)
	$(PYTHON) doc/plots/lock.py -w 39 -o doc/lock_transient.png $(BEHAVIOURAL_W39)
	$(PYTHON) doc/plots/settle.py -o doc/lock_transistor.png $(LOOP_RECORD)
	$(PYTHON) doc/plots/step.py --run step_w39_lead -o doc/step_response.png $(STEP_PARAMS) $(STEP_LOG)
	$(PYTHON) doc/plots/phase_noise.py $(NOISE_PARAMS) doc/phase_noise.png
