# Audio delta-sigma modulator: co-simulation build, tests and sign-off

PYTHON ?= python3
COSIM  := build/cosim/offset_cal_cosim
RTL    := rtl/offset_cal.sv rtl/offset_cal_cosim.sv

.PHONY: all cosim unit signoff test conversion conversion-transistor reviews records solver-check xtrtol-check tone-record tone-period tone-ref20 dc-record crossings mim-check install clean

all: cosim gds merged

include layout/layout.mk

install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Icarus image of the calibration logic, for d_cosim in the transistor benches
cosim: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s offset_cal_cosim -o $@ $(RTL)

unit:
	$(PYTHON) -m pytest -q tests

# OpenROAD flow of the calibration logic on sg13g2_stdcell, in build/flow
.PHONY: flow
flow:
	bash scripts/flow.sh

# every configuration in signoff/ side by side, each log printed whole once all have finished
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: cosim gds merged
	mkdir -p build/logs
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.status ) & \
	done; wait; \
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/logs/signoff-$$name.log; \
		test "$$(cat build/logs/signoff-$$name.status)" = 0 || status=1; \
	done; \
	exit $$status

test: unit signoff

# main job: a conversion on the model at typical, its parameters from the block benches, with its spectrum
conversion: gds merged
	signoff sim signoff/modulator.toml sndr --corner tt --out build/conversion/sndr
	$(PYTHON) scripts/plot_datasheet.py build/conversion build/conversion --only model_spectrum

# the same tone on transistors (about 40 minutes of one core), with its bitstream plot
conversion-transistor: cosim gds merged
	signoff sim signoff/modulator.toml tone --corner tt --out build/conversion-transistor
	$(PYTHON) scripts/plot_conversion.py build/conversion-transistor/spec/tone/tt/tone_trace \
		build/conversion-transistor/conversion.png

# the datasheet's pictures in doc/, from runs in build/datasheet. No row reads the reference sweep or the SNDR
# against level, so their benches are declared in a configuration of their own, written here.
.PHONY: datasheet-plots
DATASHEET := build/datasheet

datasheet-plots: gds merged
	mkdir -p $(DATASHEET)
	printf '%s\n' 'include = "signoff/modulator.toml"' '' '[[bench]]' 'name = "sweep"' \
		'command = "python3 scripts/model_bench.py sweep"' \
		'cell = ["ota1", "ota2", "comparator", "sc1", "sc2", "bias", "clockgen", "dac"]' 'minutes = 30' \
		'' '[[bench]]' 'name = "level"' 'command = "python3 scripts/model_bench.py level"' \
		'cell = ["ota1", "ota2", "comparator", "sc1", "sc2", "bias", "clockgen", "dac"]' 'minutes = 30' \
		> $(DATASHEET)/sweep.toml
	signoff sim signoff/modulator.toml sndr --corner tt --out $(DATASHEET)/sndr
	signoff sim $(DATASHEET)/sweep.toml sweep --corner tt --out $(DATASHEET)/sweep
	for corner in tt fast_hot; do \
		signoff sim $(DATASHEET)/sweep.toml level --corner $$corner --out $(DATASHEET)/level-$$corner || exit 1; \
	done
	signoff sim signoff/modulator.toml ota1_ac --corner tt --out $(DATASHEET)/ota1_ac
	signoff sim signoff/modulator.toml int1_step --corner tt --out $(DATASHEET)/int1_step
	for corner in $(CORNERS); do \
		signoff sim signoff/modulator.toml cal --corner $$corner --samples 20 -j 2 --out $(DATASHEET)/cal-$$corner \
			|| exit 1; \
	done
	$(PYTHON) scripts/plot_datasheet.py $(DATASHEET) doc

# benches that carry no row, so that signoff run leaves them out: the first OTA's noise, the second OTA's gain at
# its load, the comparator and the DAC, each at the three corners
REVIEW_BENCHES := comparator dac
CORNERS        := tt slow_cold fast_hot

reviews:
	for bench in $(REVIEW_BENCHES); do for corner in $(CORNERS); do \
		signoff sim signoff/modulator.toml $$bench --corner $$corner --out build/reviews/$$bench-$$corner || exit 1; \
	done; done

# records too long for CI, in reviews/records.toml: chgtol against the default at each corner, and the
# full-period tone at tt with 10 ohm and with 20 ohm references (make -j2 tone-record runs both at once)
solver-check: cosim gds merged
	for corner in $(CORNERS); do \
		signoff sim reviews/records.toml chgtol --corner $$corner --out build/records/chgtol-$$corner || exit 1; \
	done

# the top bench's circuit with trtol forced to 1 by XSPICE and set back to 7, bits and y1 compared
xtrtol-check: cosim gds merged
	for corner in $(CORNERS); do for bench in xtrtol_base xtrtol_fast; do \
		signoff sim reviews/records.toml $$bench --corner $$corner --out build/records/$$bench-$$corner || exit 1; \
	done; \
	$(PYTHON) scripts/dsm_measure.py solver --folder build/records/xtrtol_base-$$corner/spec/xtrtol_base/$$corner \
		--trace solver_base --other $(CURDIR)/build/records/xtrtol_fast-$$corner/spec/xtrtol_fast/$$corner/solver_xtrtol \
		--names clock,bit,y1p,y1n --threshold 0.6 || exit 1; \
	done

tone-record: tone-period tone-ref20

tone-period tone-ref20: cosim gds merged
	signoff sim reviews/records.toml $(subst -,_,$@) --corner tt --out build/records/$@-tt

# dc inputs from -0.9 to +0.9 of full scale (0.6 V) at tt, 256 cycles each on the agreement bench's circuit,
# each about 20 minutes of one core (make -j2 dc-record runs two at a time). A level is run again only when its
# deck, configuration or circuit changed. Each density is printed beside its ideal value 0.5 + 0.4 share (input
# gain 0.8), and a level whose run stopped prints its log's last lines.
DC_SHARES := -0.9 -0.45 0 0.45 0.9
DC_RUNS   := $(DC_SHARES:%=build/records/dc%/finished)

$(DC_RUNS): build/records/dc%/finished: reviews/dc_record.sp reviews/dc_record.toml benches/tone_circuit.inc \
		$(wildcard cells/*.sp netlists/*.sp) | gds merged
	mkdir -p build/records
	-signoff sim reviews/dc_record.toml dc_record --corner tt --at vdc=$$(awk "BEGIN { print 0.6 * $* }") \
		--out build/records/dc$* > build/records/dc$*.log 2>&1
	touch $@

dc-record: $(DC_RUNS)
	status=0; for share in $(DC_SHARES); do \
		ideal=$$(awk "BEGIN { printf \"%.2f\", 0.5 + 0.4 * $$share }"); \
		echo "dc_record at $$share of full scale, ideal density $$ideal"; \
		$(PYTHON) scripts/dsm_measure.py density --folder build/records/dc$$share/spec/dc_record/tt_vdc_* \
			--trace dc_trace --threshold 0.6 --skip 4 --cycles 256 --ideal $$ideal \
			|| { tail -n 2 build/records/dc$$share.log; status=1; }; \
	done; exit $$status

records: solver-check xtrtol-check tone-record

# each block's shortest bench once at the crossings of the specification's ranges, in reviews/crossings.toml
CROSSING_BENCHES := ota1_ac ota1_loop int1_step int1_plate ota2_ac ota2_loop comparator dac clock bias_start
CROSSINGS        := ff_hot_low ss_passive_fast ff_passive_slow

crossings: cosim gds merged
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
		xargs -P 2 -n 2 sh -c 'signoff sim reviews/crossings.toml $$0 --corner $$1 --out build/crossings/$$0-$$1 \
			> build/crossings/$$0-$$1.log 2>&1; tail -n 4 build/crossings/$$0-$$1.log'

# the first integrator's shortest benches at every crossing of 1.08 and 1.32 V with 0 and 70 C, for tt, ss and ff
# with slow, typical and fast passives (doc/crossings.rst). signoff sim exits non-zero on a missed row, which is a
# result here; a point that gave no figure fails the target.
GRID_BENCHES := ota1_ac ota1_loop int1_step
GRID_CORNERS := $(foreach process,tt ss ff,$(foreach passives,slow typical fast,grid_$(process)_$(passives)))

.PHONY: crossings-grid
crossings-grid: cosim gds merged
	mkdir -p build/crossings-grid
	-for bench in $(GRID_BENCHES); do for corner in $(GRID_CORNERS); do echo $$bench $$corner; done; done | \
		xargs -P 2 -n 2 sh -c 'signoff sim reviews/crossings.toml $$0 --corner $$1 --at vdd=1.08,1.32 --at temp=0,70 \
			-j 4 --out build/crossings-grid/$$0-$$1 > build/crossings-grid/$$0-$$1.log 2>&1'
	status=0; for bench in $(GRID_BENCHES); do for corner in $(GRID_CORNERS); do \
		values=build/crossings-grid/$$bench-$$corner/spec/values.csv; \
		echo "== $$bench $$corner"; cat build/crossings-grid/$$bench-$$corner/spec/table.md || status=1; \
		awk -F, 'NR > 1 { count[$$1]++ } END { for (row in count) if (count[row] != 4) exit 1; exit (NR < 2) }' $$values \
			|| { echo "$$bench $$corner: a supply and temperature point gave no figure"; status=1; }; \
	done; done; exit $$status

# one 20 um cap_cmim unit drawn and extracted: the bottom plate's capacitance to substrate against its Metal5 area
# and perimeter in Magic's rules (7.136 aF/um2 and 27.527 aF/um), recorded in the design notes
mim-check:
	mkdir -p build/mim_unit
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(LAYOUT_PYTHON) reviews/mim_unit/draw.py build/mim_unit/mim_unit.gds; \
		status=$$?; rm -rf "$$scratch"; exit $$status
	signoff extract reviews/mim_unit/mim.toml mim_unit
	grep -i "^C.* bot .*substrate\|^C.* untied_substrate bot" build/extracted/mim_unit.spice
	@python3 -c "print(f'Magic rules, full plate 21.2 x 21.2 um: {21.2 ** 2 * 7.136e-3 + 4 * 21.2 * 27.527e-3:.3f} fF, rim alone: {(21.2 ** 2 - 400) * 7.136e-3 + 4 * 21.2 * 27.527e-3:.3f} fF')"

clean:
	rm -rf build spec
