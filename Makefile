BUILD := build
CMAKE_DIR := $(BUILD)/cmake
ECMIS := $(CMAKE_DIR)/ecmis
JOBS ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS) --output-sync=target

SKY130_CELLS := a21oi_1 inv_1 buf_1
SG13G2_CELLS := nand2_2 inv_1 buf_1
BASE_CORNERS := tt_025C
KITS := sky130 sg13g2

comma := ,
empty :=
space := $(empty) $(empty)
cells_of = $($(shell echo $(1) | tr a-z A-Z)_CELLS)
prefix_sky130 := sky130_fd_sc_hd__
prefix_sg13g2 := sg13g2_

.PHONY: all deps ecmis libraries signoff report test unit clean fault-pullup yosys-map
.DELETE_ON_ERROR:
.SECONDARY:

all: report

deps: $(BUILD)/.deps
$(BUILD)/.deps: scripts/install-deps.sh
	bash scripts/install-deps.sh
	mkdir -p $(BUILD) && touch $@

ecmis: $(ECMIS)
$(ECMIS): $(BUILD)/.deps $(wildcard src/*.cpp src/*.hpp tests/unit/*.cpp) CMakeLists.txt
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	$(MAKE) -C $(CMAKE_DIR) --no-print-directory
	touch $@

$(BUILD)/models/sky130/ecmis_fets.spice: $(ECMIS) kits/sky130.toml
	$(ECMIS) devices sky130 $(BUILD)/models/sky130

$(BUILD)/extracted/$(prefix_sky130)%.spice: signoff/sky130.toml | $(BUILD)/.deps
	signoff extract signoff/sky130.toml $(prefix_sky130)$*

$(BUILD)/groups/sky130/%.groups: $(BUILD)/extracted/$(prefix_sky130)%.spice $(ECMIS) magic/groups.tcl
	$(ECMIS) groups sky130 $* $< $@ $(BUILD)/run/groups/sky130/$*

$(BUILD)/groups/sg13g2/%.groups: $(ECMIS) magic/groups.tcl kits/sg13g2.toml
	$(ECMIS) groups sg13g2 $* $$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@ $(BUILD)/run/groups/sg13g2/$*

# one job per kit, cell and base corner
define cell_rules
$(BUILD)/char/$(1)/$(3)/$(2)/summary.json: $(BUILD)/groups/$(1)/$(2).groups $(if $(filter sky130,$(1)),$(BUILD)/extracted/$(prefix_sky130)$(2).spice) $(ECMIS) decks/session.sp kits/$(1).toml $(if $(filter sky130,$(1)),$(BUILD)/models/sky130/ecmis_fets.spice)
	$(ECMIS) characterise $(1) $(2) $(3)

$(BUILD)/golden/$(3)/$(prefix_$(1))$(2).sp: $(BUILD)/groups/$(1)/$(2).groups $(ECMIS)
	$(ECMIS) golden $(1) $(2) $(3)
endef

define corner_rules
$(BUILD)/lib/$(1)/$(2).lib: $(foreach cell,$(call cells_of,$(1)),$(BUILD)/char/$(1)/$(2)/$(cell)/summary.json $(BUILD)/golden/$(2)/$(prefix_$(1))$(cell).sp)
	$(ECMIS) liberty $(1) $(2) --cells $(subst $(space),$(comma),$(call cells_of,$(1)))
endef

$(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(foreach cell,$(call cells_of,$(kit)),$(eval $(call cell_rules,$(kit),$(cell),$(corner))))))
$(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(eval $(call corner_rules,$(kit),$(corner)))))

LIBRARIES := $(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(BUILD)/lib/$(kit)/$(corner).lib))
SPLITS := g1l_04 g1s_04 g1l_08 g1s_08 g1l_12 g1s_12
ALL_LIBRARIES := $(foreach kit,$(KITS),$(foreach corner,$(BASE_CORNERS),$(foreach name,$(corner) $(addprefix $(corner)_,$(SPLITS)),$(BUILD)/lib/$(kit)/$(name).lib)))
libraries: $(LIBRARIES)

# a library that Yosys cannot map with fails, unless signoff/pending lists it as ecmis:yosys:PATH
yosys-map: $(LIBRARIES)
	bash yosys/map.sh $(ALL_LIBRARIES) > $(BUILD)/yosys-map.txt || true
	@cat $(BUILD)/yosys-map.txt
	bash scripts/listed.sh $(BUILD)/yosys-map.txt ecmis:yosys signoff/pending $(words $(ALL_LIBRARIES))

# signoff's verdict is its last line; only SIGNOFF PASS is signed off, and OPEN is accepted while signoff/pending lists what failed
signoff: $(LIBRARIES)
	@status=0; for kit in $(KITS); do \
	    signoff run signoff/$$kit.toml > $(BUILD)/signoff-$$kit.txt 2>&1 || status=1; \
	    cat $(BUILD)/signoff-$$kit.txt; \
	done; exit $$status

report: $(LIBRARIES)
	$(ECMIS) report --kits $(subst $(space),$(comma),$(KITS)) --corners $(subst $(space),$(comma),$(BASE_CORNERS))

unit: $(ECMIS)
	cd $(CMAKE_DIR) && ctest -j$(JOBS) --output-on-failure

# an accuracy figure that signoff judges (kit median, delays and slews) never stands in signoff/pending
test: unit signoff yosys-map
	$(ECMIS) report --kits $(subst $(space),$(comma),$(KITS)) --corners $(subst $(space),$(comma),$(BASE_CORNERS))
	@echo "signoff/pending:"; cat signoff/pending
	bash scripts/accuracy-rows.sh signoff/pending

# the build of the planted fault: only the two 12% split corners of sky130 a21oi_1 are made again
fault-pullup:
	cmake -S . -B $(BUILD)/fault-cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	$(MAKE) -C $(BUILD)/fault-cmake --no-print-directory ecmis
	$(BUILD)/fault-cmake/ecmis characterise sky130 a21oi_1 tt_025C --splits g1l_12,g1s_12 --grid-from nominal
	$(BUILD)/fault-cmake/ecmis liberty sky130 tt_025C --cells $(subst $(space),$(comma),$(SKY130_CELLS)) --splits g1l_12,g1s_12

clean:
	rm -rf $(BUILD)
