# Goalder build and test targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard schematics/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists cosim sim blocks crossings mismatch offset model model-params flow datasheet test clean

all: netlists cosim

netlists: $(NETLISTS)

# NETLISTS FROM SCHEMATICS
# xschem leaves a top cell's .subckt lines commented; signoff reads them as they are.
build/netlists/%.spice: schematics/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd schematics && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/netlists -N $*.spice $*.sch > $(CURDIR)/build/netlists/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# The amplifier's own sign-off loads it with the schematic bias block and pass pair. Its
# configuration includes them from one file, with the subcircuit lines that xschem comments out.
netlists: build/netlists/ea_neighbours.spice

build/netlists/ea_neighbours.spice: build/netlists/gd_bias.spice build/netlists/gd_pass.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $^ > $@

# The pass pair's sign-off loads it with the network and the mirror, and biases its cascodes
# from gd_bias, all as schematics.
netlists: build/netlists/pass_neighbours.spice

build/netlists/pass_neighbours.spice: build/netlists/gd_bias.spice build/netlists/gd_tnet.spice build/netlists/gd_mirror.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $^ > $@

# The range switches' own sign-off loads them with the network's schematic in the same way.
netlists: build/netlists/rsw_neighbours.spice

build/netlists/rsw_neighbours.spice: build/netlists/gd_tnet.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $^ > $@

# The buffer's sign-off loads it with the network and its trim switches and biases it from
# gd_bias, all as schematics.
netlists: build/netlists/fvf_neighbours.spice

build/netlists/fvf_neighbours.spice: build/netlists/gd_bias.spice build/netlists/gd_tnet.spice build/netlists/gd_trim.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $^ > $@

# LAYOUTS FROM MAGIC SCRIPTS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
LAYOUTS := gd_tnet gd_ea gd_mirror gd_pass gd_trim gd_rsw gd_bias gd_fvf
layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic would load a stale top cell from the folder and paint over it, so it goes first.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f build/layout/$*.mag build/layout/$*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
	  < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "no GDS from layout/$*.tcl, see build/layout/$*.log"; exit 1; }

# CONTROLLER CO-SIMULATION
# The dc bench runs both controllers under Icarus through d_cosim, from this compiled file.
cosim: build/gd_ctrl_cosim.vvp

build/gd_ctrl_cosim.vvp: benches/gd_ctrl_cosim.sv rtl/gd_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

sim: netlists layout cosim
	signoff sim signoff/goalder.toml dc --corner tt

# Block benches with figures but no row; signoff run leaves them out.
blocks: netlists layout
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/goalder.toml tnet fvf mirror ea --corner $$corner --out build/blocks/$$corner || exit 1; \
	done

# CROSSINGS AND MISMATCH, OUTSIDE CI
# Each leaf's block bench and every whole-circuit bench but match, between and beyond the three corners.
CROSSINGS := x_slow_cold x_fast_hot_low x_ss_bcs_cold x_ff_wcs_hot x_fast_cold x_fast_cold_low x_ff_wcs_cold
CROSSING_BENCHES := tnet fvf ea mirror dc line loop startup rangestep trimstep ripple compliance
JOBS ?= 4

crossings: netlists layout cosim
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do \
	  echo "== signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner"; \
	  signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j $(JOBS) \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || status=1; \
	  cat build/crossings/$$corner.log; \
	done; exit $$status

# The match bench with 300 samples at tt; CI keeps the 30 of the specification.
mismatch: netlists layout
	@mkdir -p build/mismatch
	signoff sim signoff/goalder.toml match --corner tt --samples 300 -j $(JOBS) --out build/mismatch/run \
	  > build/mismatch/match.log 2>&1; status=$$?; cat build/mismatch/match.log; exit $$status

# MISMATCH SHARES, OUTSIDE CI
# One schematic sample of the match bench leaves its deck and cells, which tools/offset_shares.py
# reruns with the mismatch of one device group at a time. signoff takes two samples at least, and
# its verdict on two samples is ignored here because the script checks the files and its own runs.
OFFSET_SEEDS ?= 30

offset: netlists
	@mkdir -p build/offset
	rm -rf build/offset/work
	-signoff sim signoff/goalder.toml match --corner tt --samples 2 -j 2 --schematic --out build/offset/run \
	  > build/offset/match.log 2>&1
	python3 tools/offset_shares.py --run build/offset/run --work build/offset/work --seeds $(OFFSET_SEEDS) --jobs 2

# REAL-NUMBER MODEL ALONE
model:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/model.vvp model/goalder_model.sv benches/model_tb.sv
	vvp -n build/model/model.vvp +goalder_params=model/params/ss_cold.params

# MODEL PARAMETERS FOR THE CONTROLLER BENCH
# The controller bench runs once, with no corner, so it reads the model's parameters of the slowest
# corner from a committed copy that this target writes from the model bench. The bench runs two
# ngspice at once itself, so its three codes run one after another.
model-params: netlists layout
	signoff sim signoff/goalder.toml model --corner ss_cold -j 1 --out build/model-params
	cp build/model-params/spec/model/ss_cold/goalder_model.params model/params/ss_cold.params

# CONTROLLER FLOW
# The kit's stock OpenROAD flow on gd_ctrl, in build/flow, then its figures.
flow:
	flow/run.sh
	python3 tools/flow_figures.py

# DATASHEET CURVES, OUTSIDE CI
# The plots need matplotlib, which Debian's python3-matplotlib gives /usr/bin/python3. The mismatch
# histogram reads the per-sample logs of the last `make mismatch`. signoff sim judges the rows
# of the typical corner alone at every corner that it is given, so its status is ignored here.
# The plot and table scripts fail on any curve or figure that a bench did not write.
DATASHEET_BENCHES := dc line ripple startup rangestep loop compliance model sweep psrr noise off
DATASHEET_CORNERS := tt ss_cold ff_hot
PLOT_PYTHON ?= /usr/bin/python3
MISMATCH_RUN ?= build/mismatch/run

# The trim bench would also run the 30 mismatch samples of the trim_sigma row, so the sweep
# asks for none. Its search rows read "not measured" there.
TRIM_SWEEP := trim --schematic --samples 0 -j 1 --at trim_sweep=1 --at temp=27

datasheet: netlists layout cosim
	@mkdir -p build/datasheet/trim_sweep
	@for corner in $(DATASHEET_CORNERS); do \
	  echo "== signoff sim signoff/datasheet/datasheet.toml $(DATASHEET_BENCHES) --corner $$corner --schematic"; \
	  signoff sim signoff/datasheet/datasheet.toml $(DATASHEET_BENCHES) --corner $$corner --schematic \
	    -j $(JOBS) --out build/datasheet/$$corner > build/datasheet/$$corner.log 2>&1; \
	  grep -E '^(row|Not a sign-off)' build/datasheet/$$corner.log; \
	  echo "== signoff sim signoff/datasheet/datasheet.toml $(TRIM_SWEEP) --corner $$corner"; \
	  signoff sim signoff/datasheet/datasheet.toml $(TRIM_SWEEP) --corner $$corner \
	    --out build/datasheet/trim_sweep/$$corner > build/datasheet/trim_sweep/$$corner.log 2>&1; \
	  grep -E '^(row trim_(sweep_checks|step_max|step_min|reach)|Not a sign-off)' build/datasheet/trim_sweep/$$corner.log; \
	done
	$(PLOT_PYTHON) tools/datasheet_plots.py --runs build/datasheet --mismatch $(MISMATCH_RUN)/spec/match \
	  --out doc/plots

# Every configuration in signoff/ runs whole; the limits files are included by them.
test: netlists layout cosim
	@start=$$(date +%s); status=0; \
	python3 tests/run.py || status=1; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	echo; echo "make test wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf build
