# Roleak

CORNER ?=
CELLS ?=
STATISTICS_CORNER ?= tt_025C_1v80
CAPACITANCE ?=
ROLEAK = tclsh bin/roleak
STAGE = $(ROLEAK) $(1) $(if $(CORNER),-corner $(CORNER)) $(CELLS)

export OMP_NUM_THREADS = 1

.PHONY: all views models netlists leakage capacitance compare liberty merge readback units paths mapping rules check reports screening rsm hybrid table montecarlo hard-points moments statistics library-qa cost test signoff clean

all: check reports statistics
	$(ROLEAK) cost $(if $(CORNER),-corner $(CORNER)) leakage capacitance paths screening rsm hybrid table montecarlo hard-points

views:
	$(call STAGE,views)

models: views
	$(call STAGE,models)

netlists: views
	$(call STAGE,netlists)

leakage: models netlists
	$(call STAGE,leakage)

capacitance: models netlists
	$(call STAGE,capacitance)

compare: leakage capacitance
	$(call STAGE,compare)

liberty: compare
	$(call STAGE,liberty)

merge: liberty
	$(call STAGE,merge)

readback: merge
	$(call STAGE,readback)

units: merge
	$(call STAGE,units)

paths: models netlists
	$(call STAGE,paths)

mapping: merge
	$(call STAGE,mapping)

rules: merge
	$(call STAGE,rules)

check: readback units paths mapping rules

reports: compare

screening: leakage
	$(ROLEAK) screening -corner $(or $(CORNER),$(STATISTICS_CORNER)) $(CELLS)

rsm: screening
	$(ROLEAK) rsm -corner $(or $(CORNER),$(STATISTICS_CORNER)) $(CELLS)

hybrid: rsm
	$(ROLEAK) hybrid -corner $(or $(CORNER),$(STATISTICS_CORNER)) $(CELLS)

table: hybrid
	$(ROLEAK) table -corner $(or $(CORNER),$(STATISTICS_CORNER)) $(CELLS)

montecarlo: hybrid
	$(ROLEAK) montecarlo -corner $(or $(CORNER),$(STATISTICS_CORNER)) $(CELLS)

moments: montecarlo
	$(ROLEAK) moments -corner $(or $(CORNER),$(STATISTICS_CORNER)) $(CELLS)

hard-points: screening
	$(ROLEAK) hard-points -corner $(or $(CORNER),$(STATISTICS_CORNER)) $(CELLS)

STATISTICS_BUILD = $(or $(ROLEAK_BUILD),build)
STATISTICS_AT = $(or $(CORNER),$(STATISTICS_CORNER))

statistics: moments hard-points table
	python3 check/rsm_check.py $(STATISTICS_BUILD)/rsm/$(STATISTICS_AT)
	python3 check/hybrid_check.py $(STATISTICS_BUILD)/rsm/$(STATISTICS_AT) $(STATISTICS_BUILD)/hybrid/$(STATISTICS_AT)
	python3 check/moments_check.py $(STATISTICS_BUILD)/rsm/$(STATISTICS_AT) $(STATISTICS_BUILD)/hybrid/$(STATISTICS_AT) $(STATISTICS_BUILD)/annex/$(STATISTICS_AT)/annex.csv
	python3 check/montecarlo_check.py $(STATISTICS_BUILD)/rsm/$(STATISTICS_AT) $(STATISTICS_BUILD)/hybrid/$(STATISTICS_AT) $(STATISTICS_BUILD)/montecarlo/$(STATISTICS_AT) $(STATISTICS_BUILD)/annex/$(STATISTICS_AT)/annex.csv
	python3 check/table_check.py $(STATISTICS_BUILD)/rsm/$(STATISTICS_AT) $(STATISTICS_BUILD)/hybrid/$(STATISTICS_AT) $(STATISTICS_BUILD)/table/$(STATISTICS_AT) $(STATISTICS_BUILD)/annex/$(STATISTICS_AT)/table.csv
	$(ROLEAK) cost -corner $(STATISTICS_AT) screening rsm hybrid table montecarlo hard-points

# Print the cost table also when cells were refused, then give the run's status
library-qa:
	CAPACITANCE=$(CAPACITANCE) $(ROLEAK) library-qa -corner $(or $(CORNER),tt_025C_1v80) $(CELLS); \
	status=$$?; $(ROLEAK) cost -corner $(or $(CORNER),tt_025C_1v80) library-qa && exit $$status

cost:
	$(ROLEAK) cost $(if $(CORNER),-corner $(CORNER))

test:
	tclsh tests/all.tcl
	python3 -m unittest discover -s check

signoff: all
	signoff run signoff/roleak.toml

clean:
	rm -rf build
