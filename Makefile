# bocamp-sizer build

export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BOCSIZE = tclsh bin/bocsize
PYTHON_EXE ?= python3
DEVICES = sg13_lv_nmos sg13_hv_nmos sg13_hv_pmos
TOOL = $(wildcard lib/bocsize/*.tcl)
VIEWS = bocamp_cascode.params.tcl bocamp_cascode.spice bocamp_cascode.sym \
	bocamp_driver.params.tcl bocamp_driver.spice bocamp_driver.sym bocamp_match.spice \
	bocamp_driver.predicted bocamp_opamp.params.tcl bocamp_opamp.spice bocamp_opamp.sym \
	bocamp_opamp.predicted

.PHONY: all tables cells views layout guard-ring latchup test check signoff update-cells clean

all: tables cells layout

# tables at the specification corners
define device_tables
$(1)_TABLES := $$(shell $(BOCSIZE) lut paths -dev $(1))
ifeq ($$($(1)_TABLES),)
$$(error bocsize lut paths -dev $(1) named no table)
endif
TABLES += $$($(1)_TABLES)
$$($(1)_TABLES) &: lib/bocsize/lut.tcl
	$(BOCSIZE) lut build -dev $(1)
endef
$(foreach device,$(DEVICES),$(eval $(call device_tables,$(device))))

tables: $(TABLES)

# sized views, rebuilt beside the committed ones in cells/
cells: build/cells/bocamp_driver.spice build/cells/bocamp_opamp.spice

build/cells/bocamp_driver.spice: $(TOOL) lib/bocsize/topology.txt signoff/driver.limits.toml $(TABLES)
	$(BOCSIZE) driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 3.3 -idd 25m -out build/cells

build/cells/bocamp_opamp.spice: $(TOOL) lib/bocsize/topology.txt signoff/driver.limits.toml $(TABLES)
	$(BOCSIZE) opamp -topology two_stage -load gatebias -pm 60 -out build/cells

# copy rebuilt views over the committed ones after a sizing change
update-cells: cells
	cp $(VIEWS:%=build/cells/%) cells/

# netlists and symbols from the committed params alone
views:
	$(BOCSIZE) driver -views cells
	$(BOCSIZE) opamp -views cells

# layouts from the committed params; one run writes every cell
# The kit's PCell library writes preprocessed modules under one fixed name in the
# temporary folder, so parallel runs (fault builds) each get a folder of their own.
LAYOUTS = build/gds/bocamp_cascode.gds build/gds/bocamp_opamp.gds build/gds/bocamp_driver.gds

layout: $(LAYOUTS)

$(LAYOUTS) &: cells/bocamp_cascode.params.tcl cells/bocamp_opamp.params.tcl cells/bocamp_driver.params.tcl lib/bocsize/topology.txt $(wildcard layout/*.py)
	mkdir -p build/tmp/layout
	TMPDIR=$(CURDIR)/build/tmp/layout klayout -zz -r layout/generate.py -rd cell=all -rd params=cells -rd out=build/gds

# own ring of the op-amp inside the driver
guard-ring: $(LAYOUTS)
	$(PYTHON_EXE) checks/guard_ring.py build/gds/bocamp_driver.gds bocamp_opamp

# latch-up reach of every cell
latchup: $(LAYOUTS)
	$(PYTHON_EXE) checks/latchup.py build/gds/bocamp_driver.gds bocamp_cascode bocamp_opamp bocamp_driver

test:
	tclsh tests/run.tcl

signoff:
	signoff run signoff/driver.toml

# the tests beside the whole sign-off, since each takes many minutes
check: all
	@tclsh tests/run.tcl > build/tests.log 2>&1 & tests=$$!; \
	echo "check: the tests run beside sign-off and write build/tests.log"; \
	signoff run signoff/driver.toml; verdict=$$?; \
	wait $$tests; status=$$?; \
	echo "check: the tests' output (build/tests.log)"; cat build/tests.log; \
	if [ $$verdict -ne 0 ]; then echo "check: signoff exited $$verdict"; exit 1; fi; \
	exit $$status

clean:
	rm -rf build
