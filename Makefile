SIGNOFF ?= signoff
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/gds/plumbvref_core.gds
# The system Python, which Debian's python3-pytest serves.
PYTHON ?= /usr/bin/python3
CONFIG := signoff/plumbvref.toml
LIMITS := signoff/plumbvref.limits.toml
CORNER ?= typ

# The corners of the locked limits, so that they are listed once.
CORNERS := $(shell awk '/^\[\[corner\]\]/ {block = 1; next} block && /^name *=/ {gsub(/.*= *"|".*/, ""); print; block = 0}' $(LIMITS) 2>/dev/null)

# Every configuration under signoff/ except the locked limits that they include.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

# Mismatch run of the dc bench for the datasheet's sigma, more samples than the locked row's 50.
SIGMA_SAMPLES ?= 300
SIGMA_JOBS ?= 3
SIGMA_OUT ?= build/sigma
JOBS ?= 3

# DATASHEET PLOTS
PLOTS := build/plots
PLOT_TYPICAL := plot-wake plot-loop plot-brownout plot-psrr
empty :=
comma := ,
CORNER_LIST := $(subst $(empty) $(empty),$(comma),$(strip $(CORNERS)))

.PHONY: typ wake test signoff pytest layout model arguments gds picture

typ: gds
	$(SIGNOFF) sim $(CONFIG) dc tempco line loop wake --corner typ --samples 0

wake: arguments gds
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER) --samples 0 $(AT)

.PHONY: sigma records yield

sigma: gds
	$(SIGNOFF) sim $(CONFIG) dc --corner typ --samples $(SIGMA_SAMPLES) -j $(SIGMA_JOBS) --out $(SIGMA_OUT)
	$(PYTHON) model/sigma.py $(SIGMA_OUT)

# Long records on the Verilog-A model, fitted at every corner. Each writes a generated table under doc/.
RECORDS_OUT ?= build/records
YIELD_OUT ?= build/yield
YIELD_SAMPLES ?= 10000

# The dip and the 1 ms ramp at typ run on the transistors too, beside the model.
records: gds
	$(SIGNOFF) sim $(CONFIG) model brownout --samples 0 -j $(JOBS) --out $(RECORDS_OUT)
	$(SIGNOFF) sim $(CONFIG) dip --corner typ --samples 0 --out $(RECORDS_OUT)/dip
	$(SIGNOFF) sim $(CONFIG) ramp --corner typ --samples 0 --at tramp=1e-3 --out $(RECORDS_OUT)/ramp
	$(PYTHON) model/records.py --runs $(RECORDS_OUT) --dip $(RECORDS_OUT)/dip --ramp $(RECORDS_OUT)/ramp \
	  --work $(RECORDS_OUT)/work --out doc/model_records.rst

# The dc samples come from make sigma, the wake-up samples from the wake_mismatch row's corner.
yield: gds
	$(SIGNOFF) sim $(CONFIG) wake --corner slow --samples 30 -j $(JOBS) --out $(YIELD_OUT)/wake
	$(SIGNOFF) sim $(CONFIG) model --corner typ,slow --samples 0 -j 2 --out $(YIELD_OUT)/model
	$(PYTHON) model/yields.py --dc $(SIGMA_OUT) --wake $(YIELD_OUT)/wake --models $(YIELD_OUT)/model \
	  --samples $(YIELD_SAMPLES) --work $(YIELD_OUT)/work --out doc/model_yield.rst

arguments:
	@test -n "$(CORNERS)" || { echo "make: no corner could be read from $(LIMITS)" >&2; exit 2; }
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: there is no corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2 ;; esac
	@if [ -n "$(VDD)" ] && ! echo "$(VDD)" | grep -Eq '^[0-9]*\.?[0-9]+$$'; then \
	  echo "make: VDD='$(VDD)' is not a supply in volts (for example VDD=1.1)" >&2; exit 2; fi
	@if [ -n "$(TEMP)" ] && ! echo "$(TEMP)" | grep -Eq '^-?[0-9]*\.?[0-9]+$$'; then \
	  echo "make: TEMP='$(TEMP)' is not a temperature in C (for example TEMP=-20)" >&2; exit 2; fi

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds
	@test -n "$(CONFIGS)" || { echo "make: no configuration under signoff/" >&2; exit 2; }
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit $$?; \
	done

# The GDS is redrawn on every call, so that it always follows the script and the kit's PCells.
gds:
	@mkdir -p $(dir $(GDS))
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd gds=$(GDS) -r layout/plumbvref_core.py

picture: gds
	@echo "make picture: doc/layout.png is generated from $(GDS); commit it with the layout script"
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd gds=$(GDS) -rd png=doc/layout.png -r layout/picture.py

# Every PNG of the datasheet plots is generated from fresh runs of its bench, each run in a folder of its
# own under build/plots.
.PHONY: plots plot-tempco $(PLOT_TYPICAL)
.NOTPARALLEL: plots

plots: plot-tempco $(PLOT_TYPICAL)
	@echo "make plots: doc/tempco.png, doc/wake.png, doc/loop.png, doc/brownout.png and doc/psrr.png are generated; commit them with doc/plots.py"

plot-tempco: gds
	@test -n "$(CORNERS)" || { echo "make: no corner could be read from $(LIMITS)" >&2; exit 2; }
	$(SIGNOFF) sim $(CONFIG) tempco --corner $(CORNER_LIST) --samples 0 -j 2 --out $(PLOTS)/tempco
	$(PYTHON) doc/plots.py tempco --runs $(PLOTS)/tempco --corners $(CORNER_LIST) --limits $(LIMITS) --png doc/tempco.png

$(PLOT_TYPICAL): plot-%: gds
	$(SIGNOFF) sim $(CONFIG) $* --corner typ --samples 0 --out $(PLOTS)/$*
	$(PYTHON) doc/plots.py $* --runs $(PLOTS)/$* --corners typ --limits $(LIMITS) --png doc/$*.png

layout: gds
	$(SIGNOFF) run signoff/plumbvref_core.toml

# Seconds of the last sign-off of every configuration, by bench and check, for the README's table.
.PHONY: cost
cost:
	$(PYTHON) tools/cost.py $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))

model: arguments gds
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0
