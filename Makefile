BUILD := build
CMAKE_DIR := $(BUILD)/cmake
ECMIS := $(CMAKE_DIR)/ecmis
JOBS ?= $(shell nproc)
# ngspice sessions one cell job may run at once, so that the longest jobs do not hold up the rest
SESSIONS ?= 3
# sessions of a fitted cell's characterisation, sweep and checks, which make up the longest chain
FITTED_SESSIONS ?= 6
MAKEFLAGS += -j$(JOBS) --output-sync=target
# ccache rewrites paths under the tree relative to the build folder, so a copy of the tree hits the same entries
export CCACHE_BASEDIR := $(CURDIR)

KITS := sky130 sg13g2
BASE_CORNERS := tt_025C tt_125C
SPLITS := g1l_04 g1s_04 g1l_08 g1s_08 g1l_12 g1s_12

# cell sets: make builds the main set, make test the CI sample, which fits CI's 20 minutes
SET ?= $(if $(filter test,$(MAKECMDGOALS)),sample,main)

main_sky130_tt_025C := a21oi_1 nand3_2 nor2_8 mux2_1 inv_1 buf_1 nand2_1
main_sky130_tt_125C := a21oi_1 nand3_2 nor2_8 mux2_1 inv_1 buf_1 nand2_1
main_sg13g2_tt_025C := nand2_2 a21oi_1 inv_1 buf_1
main_sg13g2_tt_125C := nand2_2 a21oi_1 inv_1 buf_1
main_fitted_sky130_tt_025C := a21oi_1 nand3_2 nor2_8 mux2_1
main_fitted_sky130_tt_125C := a21oi_1 nand3_2 nor2_8 mux2_1
main_fitted_sg13g2_tt_025C := nand2_2 a21oi_1
main_fitted_sg13g2_tt_125C := nand2_2 a21oi_1

sample_sky130_tt_025C := a21oi_1 inv_1 buf_1 nand2_1
sample_sky130_tt_125C := inv_1 buf_1 nand2_1
sample_sg13g2_tt_025C := nand2_2 inv_1 buf_1
sample_sg13g2_tt_125C := nand2_2 inv_1 buf_1
sample_fitted_sky130_tt_025C := a21oi_1
# CI's sample of a21oi_1's swept arcs: the rise and fall of the NAND-type input A1, so that the direction check runs,
# and the B1 rise that the pull-up fault acts on; the main set sweeps every arc
sample_sweep_arcs_sky130_tt_025C_a21oi_1 := A1-Y/rise A1-Y/fall B1-Y/rise

# cells with pair sweeps, the skew model and its playback
main_pairs_sky130_tt_025C := a21oi_1 nand3_2 nor2_8 mux2_1
main_pairs_sky130_tt_125C := a21oi_1 nand3_2 nor2_8 mux2_1
main_pairs_sg13g2_tt_025C := nand2_2 a21oi_1
main_pairs_sg13g2_tt_125C := nand2_2 a21oi_1
sample_pairs_sky130_tt_025C := a21oi_1
# CI's sample of a21oi_1's pairs: (A1, B1) both ways, a parallel and a series edge; the main set runs every pair
sample_pair_tables_sky130_tt_025C_a21oi_1 := A1,B1-Y/fall@A2=1 A1,B1-Y/rise@A2=1

comma := ,
empty :=
space := $(empty) $(empty)
listed = $(subst $(space),$(comma),$(strip $(1)))
cells_of = $($(SET)_$(1)_$(2))
fitted_of = $($(SET)_fitted_$(1)_$(2))
pairs_of = $($(SET)_pairs_$(1)_$(2))
pair_tables_of = $(addprefix --pair ,$($(SET)_pair_tables_$(1)_$(2)_$(3)))
sweep_arcs_of = $(addprefix --arc ,$($(SET)_sweep_arcs_$(1)_$(2)_$(3)))
configuration_of = $(if $(filter tt_025C,$(2)),$(1),$(1)_$(2))
prefix_sky130 := sky130_fd_sc_hd__
prefix_sg13g2 := sg13g2_
netlist_of = $(if $(filter sky130,$(1)),$(BUILD)/extracted/$(prefix_sky130)$(2).spice)
copies_of = $(if $(filter sky130,$(1)),$(BUILD)/models/sky130/ecmis_fets.spice)
CHECKS := unseen differences direction
PAIR_CHECKS := playback pair_differences

.PHONY: all deps ecmis libraries fits checks gate pairs costs signoff yosys-map report test unit cells clean fault-pullup fault-skew FORCE
.DELETE_ON_ERROR:
.SECONDARY:

all: report

deps: $(BUILD)/.deps
$(BUILD)/.deps: scripts/install-deps.sh
	bash scripts/install-deps.sh
	mkdir -p $(BUILD) && touch $@

ecmis: $(ECMIS)
# the flow waits for the command alone; the unit tests are built by their own target
$(ECMIS): $(BUILD)/.deps $(wildcard src/*.cpp src/*.hpp) CMakeLists.txt
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	$(MAKE) -C $(CMAKE_DIR) --no-print-directory ecmis
	touch $@

$(BUILD)/models/sky130/ecmis_fets.spice: $(ECMIS) kits/sky130.toml
	$(ECMIS) devices sky130 $(BUILD)/models/sky130

$(BUILD)/extracted/$(prefix_sky130)%.spice: signoff/sky130.toml | $(BUILD)/.deps
	signoff extract signoff/sky130.toml $(prefix_sky130)$* --to $(BUILD)/extracted --out $(BUILD)/run/extract/$*

$(BUILD)/groups/sky130/%.groups: $(BUILD)/extracted/$(prefix_sky130)%.spice $(ECMIS) magic/groups.tcl
	$(ECMIS) groups sky130 $* $< $@ $(BUILD)/run/groups/sky130/$*

$(BUILD)/groups/sg13g2/%.groups: $(ECMIS) magic/groups.tcl kits/sg13g2.toml
	$(ECMIS) groups sg13g2 $* $$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@ $(BUILD)/run/groups/sg13g2/$*

# one job per kit, cell and base corner
define cell_rules
$(BUILD)/char/$(1)/$(3)/$(2)/summary.json: $(BUILD)/groups/$(1)/$(2).groups $(call netlist_of,$(1),$(2)) $(ECMIS) decks/session.sp kits/$(1).toml $(call copies_of,$(1))
	$(ECMIS) characterise $(1) $(2) $(3) --sessions $(if $(filter $(2),$(call fitted_of,$(1),$(3))),$(FITTED_SESSIONS),$(SESSIONS)) --build $(BUILD)

$(BUILD)/golden/$(3)/$(prefix_$(1))$(2).sp: $(BUILD)/groups/$(1)/$(2).groups $(ECMIS)
	$(ECMIS) golden $(1) $(2) $(3) --build $(BUILD)
endef

# per-transistor sweep, fit and the three checks of a fitted cell, each one job
define fitted_rules
$(BUILD)/sets/sweep_$(1)_$(3)_$(2).arcs: FORCE
	@mkdir -p $$(@D)
	@echo "$(call sweep_arcs_of,$(1),$(3),$(2))" | cmp -s - $$@ || echo "$(call sweep_arcs_of,$(1),$(3),$(2))" > $$@

$(BUILD)/sweep/$(1)/$(3)/$(2).json: $(BUILD)/sets/sweep_$(1)_$(3)_$(2).arcs $(BUILD)/char/$(1)/$(3)/$(2)/summary.json $(BUILD)/groups/$(1)/$(2).groups $(call netlist_of,$(1),$(2)) $(ECMIS) kits/$(1).toml decks/session.sp $(call copies_of,$(1))
	$(ECMIS) sweep $(1) $(2) $(3) $(call sweep_arcs_of,$(1),$(3),$(2)) --sessions $(FITTED_SESSIONS) --build $(BUILD)

$(BUILD)/fit/$(1)/$(3)/$(2).json: $(BUILD)/sweep/$(1)/$(3)/$(2).json $(ECMIS)
	$(ECMIS) fit $(1) $(2) $(3) --build $(BUILD)

$(foreach check,$(CHECKS),$(BUILD)/checks/$(1)/$(3)/$(2)/$(check).json): $(BUILD)/checks/$(1)/$(3)/$(2)/%.json: $(BUILD)/fit/$(1)/$(3)/$(2).json $(BUILD)/char/$(1)/$(3)/$(2)/summary.json $(call netlist_of,$(1),$(2)) $(ECMIS) kits/$(1).toml decks/session.sp $(call copies_of,$(1))
	$(ECMIS) $$* $(1) $(2) $(3) $$(if $$(filter direction,$$*),,--sessions $(FITTED_SESSIONS)) --build $(BUILD)
endef

# pair sweep, skew model and its two checks of a cell, each one job, run at a lower priority than the fitted
# cell's characterisation and sweep, which make up the longest chain of CI
define pair_rules
$(BUILD)/sets/pairs_$(1)_$(3)_$(2).tables: FORCE
	@mkdir -p $$(@D)
	@echo "$(call pair_tables_of,$(1),$(3),$(2))" | cmp -s - $$@ || echo "$(call pair_tables_of,$(1),$(3),$(2))" > $$@

$(BUILD)/pairs/$(1)/$(3)/$(2).json: $(BUILD)/sets/pairs_$(1)_$(3)_$(2).tables $(BUILD)/groups/$(1)/$(2).groups $(call netlist_of,$(1),$(2)) $(ECMIS) kits/$(1).toml decks/session.sp $(call copies_of,$(1))
	nice -n 5 $(ECMIS) pairs $(1) $(2) $(3) $(call pair_tables_of,$(1),$(3),$(2)) --sessions $(FITTED_SESSIONS) --build $(BUILD)

$(BUILD)/pairs/$(1)/$(3)/$(2).model.json: $(BUILD)/pairs/$(1)/$(3)/$(2).json $(ECMIS)
	nice -n 5 $(ECMIS) skew $(1) $(2) $(3) --build $(BUILD)

$(BUILD)/checks/$(1)/$(3)/$(2)/playback.json: $(BUILD)/pairs/$(1)/$(3)/$(2).model.json $(ECMIS) kits/$(1).toml decks/session.sp $(call copies_of,$(1))
	nice -n 5 $(ECMIS) playback $(1) $(2) $(3) --sessions $(SESSIONS) --build $(BUILD)

$(BUILD)/checks/$(1)/$(3)/$(2)/pair_differences.json: $(BUILD)/pairs/$(1)/$(3)/$(2).model.json $(ECMIS) kits/$(1).toml decks/session.sp $(call copies_of,$(1))
	nice -n 5 $(ECMIS) pair-differences $(1) $(2) $(3) --sessions $(SESSIONS) --build $(BUILD)
endef

# the cell list is kept in a file that changes only with the list, so a library follows its set
define corner_rules
$(BUILD)/sets/$(1)_$(2).cells: FORCE
	@mkdir -p $$(@D)
	@echo "$(call cells_of,$(1),$(2))" | cmp -s - $$@ || echo "$(call cells_of,$(1),$(2))" > $$@

$(BUILD)/lib/$(1)/$(2).lib: $(BUILD)/sets/$(1)_$(2).cells $(foreach cell,$(call cells_of,$(1),$(2)),$(BUILD)/char/$(1)/$(2)/$(cell)/summary.json $(BUILD)/golden/$(2)/$(prefix_$(1))$(cell).sp)
	$(ECMIS) liberty $(1) $(2) --cells $(call listed,$(call cells_of,$(1),$(2))) --build $(BUILD)

$(BUILD)/costs/$(1)/$(2).csv: $(foreach cell,$(call fitted_of,$(1),$(2)),$(BUILD)/fit/$(1)/$(2)/$(cell).json $(BUILD)/checks/$(1)/$(2)/$(cell)/direction.json $(BUILD)/groups/$(1)/$(cell).groups) $(ECMIS)
	$(ECMIS) costs $(1) $(2) --cells $(call listed,$(call fitted_of,$(1),$(2))) --build $(BUILD)

pair-gate-$(1)-$(2): $(foreach cell,$(call pairs_of,$(1),$(2)),$(foreach check,$(PAIR_CHECKS),$(BUILD)/checks/$(1)/$(2)/$(cell)/$(check).json))
	$(ECMIS) pair-gate $(1) $(2) --cells $(call listed,$(call pairs_of,$(1),$(2))) --build $(BUILD)

gate-$(1)-$(2): $(BUILD)/lib/$(1)/$(2).lib $(foreach cell,$(call fitted_of,$(1),$(2)),$(foreach check,$(CHECKS),$(BUILD)/checks/$(1)/$(2)/$(cell)/$(check).json))
	$(ECMIS) gate $(1) $(2) --cells $(call listed,$(call fitted_of,$(1),$(2))) --build $(BUILD)
endef

$(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(foreach cell,$(call cells_of,$(kit),$(corner)),$(eval $(call cell_rules,$(kit),$(cell),$(corner))))))
$(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(foreach cell,$(call fitted_of,$(kit),$(corner)),$(eval $(call fitted_rules,$(kit),$(cell),$(corner))))))
$(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(foreach cell,$(call pairs_of,$(kit),$(corner)),$(eval $(call pair_rules,$(kit),$(cell),$(corner))))))
$(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(eval $(call corner_rules,$(kit),$(corner)))))

LIBRARIES := $(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(BUILD)/lib/$(kit)/$(corner).lib))
ALL_LIBRARIES := $(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(foreach name,$(corner) $(addprefix $(corner)_,$(SPLITS)),$(BUILD)/lib/$(kit)/$(name).lib)))
FITS := $(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(foreach cell,$(call fitted_of,$(kit),$(corner)),$(BUILD)/fit/$(kit)/$(corner)/$(cell).json)))
CHECK_FILES := $(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(foreach cell,$(call fitted_of,$(kit),$(corner)),$(foreach check,$(CHECKS),$(BUILD)/checks/$(kit)/$(corner)/$(cell)/$(check).json))))
COSTS := $(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(if $(call fitted_of,$(kit),$(corner)),$(BUILD)/costs/$(kit)/$(corner).csv)))
PAIR_GATES := $(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(if $(call pairs_of,$(kit),$(corner)),pair-gate-$(kit)-$(corner))))
GATES := $(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(if $(call fitted_of,$(kit),$(corner)),gate-$(kit)-$(corner))))
CONFIGURATIONS := $(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(call configuration_of,$(kit),$(corner))))
.PHONY: $(GATES) $(PAIR_GATES)

libraries: $(LIBRARIES)
fits: $(FITS)
checks: $(CHECK_FILES)
gate: $(GATES) $(PAIR_GATES)
pairs: $(PAIR_GATES)
costs: $(COSTS)

cells:
	@$(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),echo "$(kit) $(corner) $(call cells_of,$(kit),$(corner)) fitted: $(call fitted_of,$(kit),$(corner)) pairs: $(call pairs_of,$(kit),$(corner))";))

# a library that Yosys cannot map with fails, unless signoff/pending lists it as ecmis:yosys:PATH
yosys-map: $(LIBRARIES)
	bash yosys/map.sh $(ALL_LIBRARIES) > $(BUILD)/yosys-map.txt || true
	@cat $(BUILD)/yosys-map.txt
	bash scripts/listed.sh $(BUILD)/yosys-map.txt ecmis:yosys signoff/pending $(words $(ALL_LIBRARIES))

# the configurations name build/, so signoff judges only that folder; its verdict is its last line
SIGNOFFS := $(addprefix signoff-,$(CONFIGURATIONS))
.PHONY: $(SIGNOFFS)
signoff: $(SIGNOFFS)

# each configuration waits for its own corner's libraries only
$(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(eval signoff-$(call configuration_of,$(kit),$(corner)): $(BUILD)/lib/$(kit)/$(corner).lib)))

# the skew fault's command plays back sky130 a21oi_1's model in signoff's copy of build/, so it must be there
signoff-sky130: $(foreach check,$(PAIR_CHECKS),$(BUILD)/checks/sky130/tt_025C/a21oi_1/$(check).json)

$(SIGNOFFS): signoff-%:
	@[ "$(BUILD)" = build ] || { echo "signoff reads build/ as its configurations name it, not $(BUILD)"; exit 1; }
	@status=0; signoff run signoff/$*.toml -D set=$(SET) -j $(JOBS) > $(BUILD)/signoff-$*.txt 2>&1 || status=1; \
	    cat $(BUILD)/signoff-$*.txt; exit $$status

define closing
	$(ECMIS) report --kits $(call listed,$(KITS)) --corners $(call listed,$(BASE_CORNERS)) --build $(BUILD)
	@echo "signoff/pending:"; cat signoff/pending
	bash scripts/accuracy-rows.sh signoff/pending
endef

report: signoff yosys-map gate costs
	$(closing)

unit: $(ECMIS)
	$(MAKE) -C $(CMAKE_DIR) --no-print-directory ecmis_tests
	cd $(CMAKE_DIR) && ctest -j$(JOBS) --output-on-failure

test: unit signoff yosys-map gate costs
	$(closing)

# the build of the planted fault: only the two 12% split corners of sky130 a21oi_1 are made again
fault-pullup:
	cmake -S . -B $(BUILD)/fault-cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	$(MAKE) -C $(BUILD)/fault-cmake --no-print-directory ecmis
	$(BUILD)/fault-cmake/ecmis characterise sky130 a21oi_1 tt_025C --splits g1l_12,g1s_12 --grid-from nominal --sessions 2 --build $(BUILD)
	$(BUILD)/fault-cmake/ecmis liberty sky130 tt_025C --cells $(call listed,$(call cells_of,sky130,tt_025C)) --splits g1l_12,g1s_12 --build $(BUILD)

# the check of the planted skew fault: sky130 a21oi_1's skew model at tt_025C written again and played back
# into build/fault-skew, then every table whose value rows passed in the build's playback is judged on the
# value rows of the new one (ecmis value-rows)
fault-skew:
	cmake -S . -B $(BUILD)/fault-cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	$(MAKE) -C $(BUILD)/fault-cmake --no-print-directory ecmis
	$(BUILD)/fault-cmake/ecmis skew sky130 a21oi_1 tt_025C --build $(BUILD)
	$(BUILD)/fault-cmake/ecmis playback sky130 a21oi_1 tt_025C --sessions 4 --build $(BUILD) --out $(BUILD)/fault-skew/playback.json
	$(BUILD)/fault-cmake/ecmis value-rows $(BUILD)/checks/sky130/tt_025C/a21oi_1/playback.json $(BUILD)/fault-skew/playback.json

clean:
	rm -rf $(BUILD)
