# jelly-gm: targets are the files they make (architecture plan section 6).
PYTHON   ?= python3
KLAYOUT  ?= klayout
PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

all: tables build/design.json build/netlist/ota.spice build/gds/ota.gds build/cell/ota.json

# the optimiser's record at the data rate RATE (jelly_gm/optimize.py, docs/sizing.md): a design, or an
# infeasible result with its binding row; one worker process a (k, start) pair
RATE ?= 1e6
JOBS ?= 8

# the committed design records (docs/sizing.md sections 1 and 9): `jelly-gm size` judged by ngspice at each
# rate, RATE in b/s in the name (docs/sizing_1e6.json, docs/sizing_5e5.json, docs/sizing_2e6.json). No
# prerequisites: a record is remade only when asked (make -B docs/sizing_1e6.json), never by a clone's
# file times; the run folder is build/judge_RATE, the command prints its wall time and counts.
docs/sizing_%.json:
	$(PYTHON) -m jelly_gm.cli size --rate $* --jobs $(JOBS) --out $@ --judge-dir build/judge_$*

# gm/ID tables (jelly_gm/tables.py, docs/tables.md): one ngspice run a device and corner, the
# corners read from the specification; built in parallel by one command, never committed
DEVICES := sg13_hv_nmos sg13_hv_pmos
CORNERS := $(shell $(PYTHON) -c "from jelly_gm import kit; print(' '.join(c['name'] for c in kit.corners()))")
ifeq ($(strip $(CORNERS)),)
$(error no corners read from signoff/channel_filter.limits.toml (jelly_gm.kit.corners() failed))
endif
TABLES  := $(foreach d,$(DEVICES),$(foreach c,$(CORNERS),build/tables/$(d)_$(c).npz))
CHARTS  := $(foreach d,$(DEVICES),$(foreach k,gmid_ic ft_gmid gain_gmid gamma_ic flicker_ic,docs/charts/$(d)_$(k).png))

$(TABLES) &: jelly_gm/tables.py jelly_gm/kit.py signoff/channel_filter.limits.toml
	$(PYTHON) -m jelly_gm.tables build/tables

tables: $(TABLES)

# design charts (committed; CI does not remake them)
$(CHARTS) docs/charts/README.md &: $(TABLES) jelly_gm/charts.py
	mkdir -p docs/charts
	$(PYTHON) -m jelly_gm.charts build/tables docs/charts

charts: $(CHARTS) docs/charts/README.md

build/design.json: $(TABLES) jelly_gm/optimize.py jelly_gm/ota.py jelly_gm/ladder.py jelly_gm/calibration.py \
		jelly_gm/filters.py signoff/channel_filter.limits.toml signoff/channel_filter.toml cells/ota.json
	$(PYTHON) -m jelly_gm.cli size --rate $(RATE) --jobs $(JOBS) --out $@

# the candidate OTA written from the 1 Mb/s record (run S1): parameter file of schema v2 and its schematic
# netlist (jelly_gm/cell.py, docs/ota.md section 11); the tails' widths come from the tables
build/cell/ota.json build/cell/ota.spice &: docs/sizing_S1.json $(TABLES) jelly_gm/cell.py jelly_gm/netlist.py \
		jelly_gm/optimize.py cells/ota.json
	$(PYTHON) -m jelly_gm.cli cell --record docs/sizing_S1.json --out build/cell/ota.json --netlist build/cell/ota.spice

build/netlist/ota.spice: cells/ota.json jelly_gm/netlist.py
	$(PYTHON) -m jelly_gm.netlist cells/ota.json $@

build/gds/ota.gds: cells/ota.json layout/ota.py layout/rows.py jelly_gm/netlist.py
	mkdir -p build/gds
	$(KLAYOUT) -zz -t -r layout/ota.py -rd params=cells/ota.json -rd out=$@

# the project's own guard-ring rule on the OTA (layout/rules/guard_ring.py); fails on a gap
build/rules/ota.guard_ring.txt: build/gds/ota.gds layout/rules/guard_ring.py
	mkdir -p build/rules
	$(PYTHON) -m layout.rules.guard_ring build/gds/ota.gds > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@
	cat $@

# the project's own latch-up rule LU.b on the OTA (layout/rules/latchup.py): every part of an NMOS
# Activ within 20 um of a substrate tie; fails on a part beyond it
build/rules/ota.latchup.txt: build/gds/ota.gds layout/rules/latchup.py
	mkdir -p build/rules
	$(PYTHON) -m layout.rules.latchup build/gds/ota.gds > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@
	cat $@

# the OTA's results table from the last signoff run (committed; CI does not remake it)
docs/ota_results.md: build/signoff/channel_filter/spec/values.csv jelly_gm/results.py
	$(PYTHON) -m jelly_gm.results build/signoff/channel_filter > $@.tmp
	mv $@.tmp $@

# copy the locked specification and pending list's siblings from ../shared (never the pending list)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# the tests need the tables, the OTA's netlist and layout, not the optimiser's record (make builds it)
test: tables build/netlist/ota.spice build/gds/ota.gds build/rules/ota.guard_ring.txt build/rules/ota.latchup.txt
	$(PYTHON) -m pytest -q tests
	signoff run signoff/channel_filter.toml

.PHONY: all lock test tables charts
