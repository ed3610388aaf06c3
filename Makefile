PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CELLS = boot_switch gate_booster sample_caps flip_switches ota cmfb bias
NETLISTS = $(CELLS:%=build/xschem/%.spice)
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists test signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s $@

build/xschem/flip_switches.spice: xschem/boot_switch.sch xschem/gate_booster.sch

test:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	for config in sh_core ota flip_switches klaxon_hold; do signoff run signoff/$$config.toml || exit 1; done

clean:
	rm -rf build

# block and whole-IP checks outside signoff, at the corner that CORNER names
# corner: process, vdd, temperature, passives
CORNER ?= tt
tt = tt 1.8 27 nom
ss_cold = ss 1.62 -40 high
ss_hot = ss 1.62 85 high
ff_cold = ff 1.98 -40 low
ss_cold_vmax = ss 1.98 -40 high
ff_hot_vmin = ff 1.62 85 low
ss_cold_passives_low = ss 1.62 -40 low
ff_cold_passives_high = ff 1.98 -40 high
corner = $(or $($(CORNER)),$(error unknown corner $(CORNER)))
CORNER_DIR = build/cells/$(CORNER)
COMBINED = $(PDK_ROOT)/sky130A/libs.tech/combined

CHECKS = switches_ron boot_switch_stress ota_loop ota_step ota_noise ota_reset bias_startup cmfb_tran
.PHONY: checks switches boosters cmrecovery corner

corner:
	@mkdir -p $(CORNER_DIR)
	@cp benches/cells/.spiceinit $(CORNER_DIR)/
	@printf '%s\n' '* $(CORNER)' \
	  '.lib $(COMBINED)/sky130.lib.spice $(word 1,$(corner))' \
	  '.include $(COMBINED)/continuous/parameters_res_$(word 4,$(corner)).spice' \
	  '.include $(COMBINED)/continuous/parameters_cap_$(word 4,$(corner)).spice' \
	  '.temp $(word 3,$(corner))' \
	  '.param vsup=$(word 2,$(corner)) vdd=$(word 2,$(corner))' > $(CORNER_DIR)/corner.inc
	@echo '.include $(CURDIR)/build/xschem/ota.spice' > $(CORNER_DIR)/ota.inc

switches: netlists corner
	cd $(CORNER_DIR) && ngspice -b $(CURDIR)/benches/cells/switches_ron.sp 2>&1 | grep -v '^$$'

boosters: netlists corner
	cd $(CORNER_DIR) && ngspice -b $(CURDIR)/benches/cells/booster_k.sp 2>&1 | grep -E '^(line|reset|short|track|hold|k_)|rror'

cmrecovery: netlists corner
	cd $(CORNER_DIR) && ngspice -b $(CURDIR)/benches/checks/cm_recovery.sp 2>&1 | grep -E 'output common|rror'

checks: netlists corner
	for deck in $(CHECKS); do echo "== $$deck at $(CORNER)"; (cd $(CORNER_DIR) && ngspice -b $(CURDIR)/benches/cells/$$deck.sp 2>&1 | grep -v '^$$' | tail -n 25); done

# the OTA's first-stage reset at every process, passives, supply end and temperature end: a switch on a
# plain or boosted gate needs 200 mV of overdrive in track and its gate within vdd + 0.1 V of the first
# stage; RESET_VIEW=extracted runs the OTA's joined extraction in place of its schematic
RESET_VIEW ?= schematic
RESET_OTA = $(if $(filter extracted,$(RESET_VIEW)),build/joined/ota.spice,$(if $(filter schematic,$(RESET_VIEW)),build/xschem/ota.spice,$(error RESET_VIEW is schematic or extracted)))
.PHONY: resetgrid

resetgrid: netlists $(if $(filter extracted,$(RESET_VIEW)),build/joined/ota.spice)
	@for process in tt ss ff; do for passives in low high; do for supply in 1.62 1.98; do for temp in -40 85; do \
	  dir=build/cells/grid_$${process}_$${passives}_$${supply}_$${temp}; mkdir -p $$dir; cp benches/cells/.spiceinit $$dir/; \
	  printf '%s\n' "* $$process $$supply $$temp $$passives" ".lib $(COMBINED)/sky130.lib.spice $$process" \
	    ".include $(COMBINED)/continuous/parameters_res_$$passives.spice" \
	    ".include $(COMBINED)/continuous/parameters_cap_$$passives.spice" ".temp $$temp" \
	    ".param vsup=$$supply vdd=$$supply" > $$dir/corner.inc; \
	  echo '.include $(CURDIR)/$(RESET_OTA)' > $$dir/ota.inc; \
	  (cd $$dir && ngspice -b $(CURDIR)/benches/cells/ota_reset.sp > ota_reset.log 2>&1); \
	  printf '%-3s %-5s %5s V %4s C  ' $$process $$passives $$supply $$temp; \
	  grep -E '^(stage|gate|reset_k|reset_overdrive_mv|reset_ohm|reset_stress_v) = ' $$dir/ota_reset.log | awk '{printf "%s %.4g  ", $$1, $$3}'; \
	  grep -E 'under the 200 mV|past vdd|rror' $$dir/ota_reset.log | head -n 1; echo; \
	done; done; done; done

# drawn core: layout from its script, and the netlist it is matched against
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout

DRAWN = sh_core flip_switches ota

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/lvs/%.spice) $(DRAWN:%=build/joined/%.spice)

# the netlist that every bench simulates: Magic's extraction, as signoff extract writes it from the
# block's own configuration less the extracted key that names this file, with identical parallel fingers
# joined into one device each (m and mult equal, so the kit's mismatch keeps the whole area)
build/joined/%.spice: build/layout/%.gds build/lvs/%.spice signoff/%.toml klaxon/join.py
	@mkdir -p build/joined
	grep -v '^extracted = ' signoff/$*.toml > build/joined/$*.toml
	signoff extract build/joined/$*.toml $* > build/joined/$*.log 2>&1 || (cat build/joined/$*.log; exit 1)
	$(PYTHON) -m klaxon.join build/extracted/$*.spice --out $@

# each script removes only its own cells, whose saved copies would name generated cells not on disk
build/layout/sh_core.gds: layout/sh_core.tcl layout/devices.tcl layout/bootstrap.tcl layout/boot_switch.tcl
	rm -f build/layout/sh_core.gds build/layout/sh_core.mag build/layout/boot_switch.mag
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sh_core.tcl < /dev/null > build/magic.log 2>&1 || (tail -n 20 build/magic.log; exit 1)
	@test -s $@

# extraction replaces the estimated wire loads, so LVS sees the leaves without them
build/lvs/sh_core.spice: spice/sh_core.spice build/xschem/boot_switch.spice build/xschem/sample_caps.spice
	@mkdir -p build/lvs
	cat build/xschem/boot_switch.spice build/xschem/sample_caps.spice spice/sh_core.spice | grep -v '^cwire_' > $@

build/layout/flip_switches.gds: layout/flip_switches.tcl layout/devices.tcl layout/bootstrap.tcl layout/boot_switch.tcl layout/gate_booster.tcl
	rm -rf build/layout/flip_switches $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/flip_switches.tcl < /dev/null > build/magic_flip_switches.log 2>&1 || (tail -n 20 build/magic_flip_switches.log; exit 1)
	@test -s $@

# each gate booster of the schematic becomes the cell of its own battery size, as drawn
build/lvs/flip_switches.spice: build/xschem/flip_switches.spice klaxon/lvs.py
	@mkdir -p build/lvs
	$(PYTHON) -m klaxon.lvs $< > $@

build/layout/ota.gds: layout/ota.tcl layout/devices.tcl layout/bootstrap.tcl layout/gate_booster.tcl
	rm -f build/layout/ota.gds build/layout/ota.mag build/layout/gate_booster_10p5.mag
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl < /dev/null > build/magic_ota.log 2>&1 || (tail -n 20 build/magic_ota.log; exit 1)
	@test -s $@

# the reset's gate booster becomes the cell of its battery size, as drawn
build/lvs/ota.spice: build/xschem/ota.spice klaxon/lvs.py
	@mkdir -p build/lvs
	$(PYTHON) -m klaxon.lvs $< > $@

# each block's shortest testbench at the crossings of the specification's ranges
CROSSINGS = ss_cold_vmax ff_hot_vmin ss_cold_passives_low ff_cold_passives_high
.PHONY: crossings

crossings: netlists
	for corner in $(CROSSINGS); do $(MAKE) --no-print-directory checks CORNER=$$corner > build/crossings_$$corner.log 2>&1; done

# numerical floor of the sfdr testbench at tt: the same record with reltol ten times tighter and half
# the time step, and the largest bin of the two records' difference apart from DC and the tone
FLOOR_DIR = build/floor
.PHONY: sfdrfloor

sfdrfloor: netlists layout
	@mkdir -p $(FLOOR_DIR)
	sed -e 's#^tran 0.5n 26.8u 1.2u 1n$$#tran 0.25n 26.8u 1.2u 0.5n#' -e 's#^option numdgt=12$$#option numdgt=12 reltol=1e-5#' \
	  -e 's#^.include \([a-z]*\.inc\)$$#.include ../../benches/\1#' -e 's#^.include ../spice/#.include ../../spice/#' benches/sfdr.sp > $(FLOOR_DIR)/sfdr.sp
	@grep -q 'reltol=1e-5' $(FLOOR_DIR)/sfdr.sp && grep -q '^tran 0.25n' $(FLOOR_DIR)/sfdr.sp
	sed 's#benches/sfdr.sp#$(FLOOR_DIR)/sfdr.sp#' signoff/klaxon_hold.toml > $(FLOOR_DIR)/floor.toml
	signoff sim signoff/klaxon_hold.toml sfdr --corner tt --at incm=0.9
	signoff sim $(FLOOR_DIR)/floor.toml sfdr --corner tt --at incm=0.9
	$(PYTHON) -m klaxon.spectrum floor build/signoff/klaxon_hold.sim.sfdr/spec/sfdr/tt_incm_0.9/sfdr.txt \
	  build/signoff/floor.sim.sfdr/spec/sfdr/tt_incm_0.9/sfdr.txt

# datasheet curves from a whole sign-off run (RUNS, by default the last one in build/signoff), whose
# revision REVISION names
.PHONY: plots

RUNS ?= build/signoff/klaxon_hold/spec
GDS ?= build/layout/sh_core.gds build/layout/ota.gds build/layout/flip_switches.gds

plots: $(GDS)
	$(if $(REVISION),,$(error give REVISION, the revision of the sign-off run in $(RUNS)))
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib
	$(PYTHON) -m klaxon.plots --revision $(REVISION) --runs $(RUNS) --layout $(GDS) --out doc

# records too long for CI, from the model that the model testbench fits at tt: SNDR and ENOB at
# 4096 points, and SFDR against input level and input frequency, each without and with noise
MODEL_FIT ?= build/signoff/klaxon_hold.sim.model/spec/model/tt
MODEL_DIR ?= build/model/tt
.PHONY: modelfit modelsweeps

modelfit: netlists layout
	signoff sim signoff/klaxon_hold.toml model --corner tt

modelsweeps:
	@test -s $(MODEL_FIT)/params.json || { echo "no fitted model in $(MODEL_FIT): run make modelfit first" >&2; exit 1; }
	$(PYTHON) -m klaxon.model build $(MODEL_FIT)/params.json --dir $(MODEL_DIR)
	$(PYTHON) -m klaxon.model run --dir $(MODEL_DIR) --periods 4096 --bin 1951 --noise --sndr
	$(PYTHON) -m klaxon.model sweep --dir $(MODEL_DIR) --kind amplitude
	$(PYTHON) -m klaxon.model sweep --dir $(MODEL_DIR) --kind frequency

# joined fingers against Magic's own extraction at tt: sfdr, settling and the spur with mismatch off, and
# the spur and the offset over the mismatch samples, through a copy of the configuration that names the
# unjoined netlists
JOIN_DIR = build/joincheck
.PHONY: joincheck

joincheck: netlists layout
	@mkdir -p $(JOIN_DIR)
	sed 's#build/joined/#build/extracted/#' signoff/klaxon_hold.toml > $(JOIN_DIR)/unjoined.toml
	@grep -q 'build/extracted/ota.spice' $(JOIN_DIR)/unjoined.toml
	for config in signoff/klaxon_hold.toml $(JOIN_DIR)/unjoined.toml; do \
	  out=$(JOIN_DIR)/$$(basename $$config .toml); \
	  signoff sim $$config sfdr --corner tt --at incm=0.9 --out $$out/sfdr && \
	  signoff sim $$config settling spur --corner tt --samples 0 --out $$out/nominal && \
	  signoff sim $$config settling spur --corner tt -j 2 --out $$out/samples || exit 1; \
	done

# the extracted netlists less the metal4-over-metal3 capacitance that Magic counts inside every MIM unit,
# with the noise at ff, 1.62 V and 85 C and the loop at ss_cold run on both
MIM_DIR = build/mimcheck
.PHONY: mimcheck

mimcheck: netlists layout
	@mkdir -p $(MIM_DIR)
	for cell in $(DRAWN); do $(PYTHON) -m klaxon.mimoverlap build/joined/$$cell.spice --out $(MIM_DIR)/$$cell.spice || exit 1; done
	sed 's#build/joined/#$(MIM_DIR)/#' signoff/klaxon_hold.toml > $(MIM_DIR)/mimcheck.toml
	@grep -q '$(MIM_DIR)/ota.spice' $(MIM_DIR)/mimcheck.toml
	for config in signoff/klaxon_hold.toml $(MIM_DIR)/mimcheck.toml; do \
	  out=$(MIM_DIR)/$$(basename $$config .toml); \
	  signoff sim $$config noise --corner ff_cold --at temp=85 --at vdd=1.62 --out $$out/noise && \
	  signoff sim $$config loop --corner ss_cold --out $$out/loop || exit 1; \
	done
