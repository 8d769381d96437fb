# ----------------------------------------------------------------------
# Makefile  layouts, schematics, tests and sign-off
# ----------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

PDK        ?= sky130A
MAGIC       = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MIRRORS     = mirror_n_small mirror_n_medium mirror_n_large mirror_p_small mirror_p_medium mirror_p_large \
              mirror_n_multi_small mirror_p_multi_medium mirror_n_multi_large
PAIRS       = pair_n_small pair_n_medium pair_n_large pair_p_small pair_p_medium pair_p_large
RINGS       = ring_nwell_small ring_nwell_medium ring_nwell_large \
              ring_dnwell_small ring_dnwell_medium ring_dnwell_large \
              ring_tap_n_small ring_tap_p_medium ring_tap_wells_large
CAPS        = cap_small cap_medium cap_large
DEVICES     = device_n_small device_n_medium device_n_large device_p_small device_p_medium device_p_large
CELLS       = $(MIRRORS) $(PAIRS) $(RINGS) $(CAPS) $(DEVICES)
SOURCES     = $(wildcard locant/*.tcl) layout/build.tcl layout/cells.tcl
SIZING      = $(addprefix sizing/,size_opamp.tcl design.tcl limits.tcl ngspice.tcl tables.tcl operating_point.tcl \
                sizes_file.tcl offset.tcl confirm.tcl model.tcl loop.tcl search.tcl)

AMPLIFIER_GROUPS = opamp_nmirror opamp_pmirror opamp_pair opamp_top opamp_tail_cascode opamp_pcascode \
                   opamp_ncascode opamp_pcas opamp_ncas opamp_pdiode opamp_ndiode opamp_pfloat opamp_nfloat \
                   opamp_pout opamp_nout opamp_cc

.PHONY: all cells layout netlists tables sizes op studies amplifier test tests signoff clean kit check-guard

all: cells layout netlists

kit:
	@test -n "$(PDK_ROOT)" -a -f "$(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc" \
	  || { echo "PDK_ROOT must name the folder that holds $(PDK)"; exit 1; }

# ----------------------------------------------------------------------
# Primitive test cells, one Magic run a cell
# ----------------------------------------------------------------------

cells: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(SOURCES) | kit
	@mkdir -p build/log
	@CELL=$* BUILD=build $(MAGIC) layout/build.tcl < /dev/null > build/log/$*.log 2>&1 \
	  || { cat build/log/$*.log; exit 1; }
	@tail -n 1 build/log/$*.log

# ----------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------

# The group cells, floorplan and wired top cell from the sizes file, in
# one Magic run that also times three drawings. A fault's copy builds
# this target alone, so it never redraws the primitive test cells.
layout: build/gds/opamp.gds

$(AMPLIFIER_GROUPS:%=build/gds/%.gds) build/gds/opamp_floorplan.gds build/gds/opamp.gds &: $(SOURCES) layout/amplifier.tcl \
  layout/build_amplifier.tcl netlist/opamp_sizes.spice netlist/opamp.spice $(SIZING) | kit
	@mkdir -p build/log
	@BUILD=build $(MAGIC) layout/build_amplifier.tcl < /dev/null > build/log/amplifier_layout.log 2>&1 \
	  || { cat build/log/amplifier_layout.log; exit 1; }
	@grep '^build_amplifier.tcl:' build/log/amplifier_layout.log

# ----------------------------------------------------------------------
# Schematics, compared with the committed ones at sign-off
# ----------------------------------------------------------------------

netlists: $(CELLS:%=build/netlist/%.spice)

$(MIRRORS:%=build/netlist/%.spice) &: netlist/primitives/mirrors.tcl netlist/primitives/write.tcl
	tclsh netlist/primitives/mirrors.tcl build/netlist

$(PAIRS:%=build/netlist/%.spice) &: netlist/primitives/pairs.tcl netlist/primitives/write.tcl
	tclsh netlist/primitives/pairs.tcl build/netlist

$(RINGS:%=build/netlist/%.spice) &: netlist/primitives/rings.tcl netlist/primitives/write.tcl
	tclsh netlist/primitives/rings.tcl build/netlist

$(CAPS:%=build/netlist/%.spice) &: netlist/primitives/caps.tcl netlist/primitives/write.tcl
	tclsh netlist/primitives/caps.tcl build/netlist

$(DEVICES:%=build/netlist/%.spice) &: netlist/primitives/devices.tcl netlist/primitives/write.tcl
	tclsh netlist/primitives/devices.tcl build/netlist

# ----------------------------------------------------------------------
# gm/Id tables, one ngspice run a device, corner and length
# ----------------------------------------------------------------------

# The sizing reads TABLE_LENGTHS from this file and refuses any other L,
# so the list must stay on one line of plain numbers in um.
TABLE_DEVICES = nfet pfet
TABLE_CORNERS = tt ss_hot ff_cold sf_cold fs_hot
TABLE_LENGTHS = 0.5 1 2 4 8 20
table_file    = sizing/tables/$(1)_$(2)_l$(subst .,p,$(3)).tbl
TABLES        = $(foreach d,$(TABLE_DEVICES),$(foreach c,$(TABLE_CORNERS),\
                  $(foreach l,$(TABLE_LENGTHS),$(call table_file,$(d),$(c),$(l)))))

tables: $(TABLES)

define table_rule
$(call table_file,$(1),$(2),$(3)): sizing/characterise.tcl sizing/limits.tcl sizing/ngspice.tcl \
  signoff/opamp.limits.toml | kit
	@tclsh sizing/characterise.tcl $(1) $(2) $(3) $$@
endef

$(foreach d,$(TABLE_DEVICES),$(foreach c,$(TABLE_CORNERS),$(foreach l,$(TABLE_LENGTHS),\
  $(eval $(call table_rule,$(d),$(c),$(l))))))

# ----------------------------------------------------------------------
# Amplifier sizes and operating point
# ----------------------------------------------------------------------

sizes:
	tclsh sizing/size_opamp.tcl netlist/opamp_sizes.spice

op:
	tclsh sizing/op_report.tcl doc/opamp_op.txt

studies:
	tclsh sizing/studies.tcl
	tclsh sizing/supply_study.tcl
	tclsh sizing/allowance_study.tcl
	tclsh sizing/offset_study.tcl

# The committed sizes must be what the script writes, and the operating
# point must meet its checks at every corner.
amplifier: | kit
	@mkdir -p build/log
	@start=$$(date +%s); \
	tclsh sizing/size_opamp.tcl build/opamp_sizes.spice > build/log/sizes.log 2>&1 \
	  || { cat build/log/sizes.log; exit 1; }; \
	cmp -s build/opamp_sizes.spice netlist/opamp_sizes.spice \
	  || { echo "netlist/opamp_sizes.spice differs from what make sizes writes"; exit 1; }; \
	tclsh sizing/op_report.tcl build/opamp_op.txt > build/log/op.log 2>&1 \
	  || { cat build/log/op.log; exit 1; }; \
	grep -E '^(corner|worst)' build/opamp_op.txt; \
	echo "stage amplifier: $$(( $$(date +%s) - start )) s"

# ----------------------------------------------------------------------
# Guard-ring rule on one built ring cell, make check-guard CELL=...
# INNER=n|p, or on the amplifier round its input pair, make check-guard
# CELL=opamp
# ----------------------------------------------------------------------

PYTHON_EXE ?= python3

GUARD_INNER = $(CELL)_core
ifeq ($(CELL),opamp)
GUARD_INNER = opamp_pair
GUARD_RINGS = ntap:tail ptap:VSS moat:VDD
else ifneq ($(filter ring_tap_wells_%,$(CELL)),)
GUARD_RINGS = ptap:SUB
else ifneq ($(filter ring_tap_%,$(CELL)),)
GUARD_RINGS = $(if $(filter p,$(INNER)),ntap:TAP,ptap:TAP)
else ifeq ($(INNER),p)
GUARD_RINGS = ntap:TAP ptap:SUB moat:MOAT
else ifneq ($(filter ring_dnwell_%,$(CELL)),)
GUARD_RINGS = ptap:TAP dnwell:MOAT
else
GUARD_RINGS = ptap:TAP moat:MOAT
endif

check-guard: build/gds/$(CELL).gds
	@test -n "$(CELL)" -a \( "$(CELL)" = opamp -o "$(INNER)" = n -o "$(INNER)" = p \) \
	  || { echo "usage: make check-guard CELL=ring_cell INNER=n|p, or make check-guard CELL=opamp"; exit 2; }
	$(PYTHON_EXE) checks/guard_ring.py build/gds/$(CELL).gds $(CELL) $(GUARD_INNER) $(GUARD_RINGS)

# ----------------------------------------------------------------------
# Tests, then sign-off
# ----------------------------------------------------------------------

test: tests amplifier signoff

tests: all
	@mkdir -p build/log
	@start=$$(date +%s); \
	$(MAGIC) tests/run.tcl < /dev/null > build/log/tests.log 2>&1; status=$$?; \
	grep -E '^(pass|FAIL|miss|listed|tests:)' build/log/tests.log || cat build/log/tests.log; \
	echo "stage tests: $$(( $$(date +%s) - start )) s"; exit $$status

# The two sign-off runs go one after the other, so they never share the
# cores.
signoff: tests amplifier
	@start=$$(date +%s); \
	signoff run signoff/primitives.toml 2>&1 | tee build/log/signoff.log; \
	primitives=$$?; echo "stage signoff primitives: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); \
	signoff run signoff/opamp.toml 2>&1 | tee build/log/signoff_opamp.log; \
	opamp=$$?; echo "stage signoff opamp: $$(( $$(date +%s) - start )) s"; \
	exit $$(( primitives || opamp ))

clean:
	rm -rf build
