# ------------------------------------------------------------------------------
# Makefile    nampadbuffer simulation and test targets
# ------------------------------------------------------------------------------
PYTHON ?= python3
CORNER ?= tt_3v30_27c
BUILD  ?= build
JOBS   ?= $(shell nproc)
KV     ?= 2
PIN    ?= INP
RANGE  ?= 1
FREQ   ?=
TEMP   ?=
RETURN ?= VSS

PDK_ROOT ?= /opt/pdk

CONFIG    = signoff/nampadbuffer.toml
CLAMP     = signoff/rail_clamp.toml
CROSSINGS = crossings/crossings.toml
RC        = rc/rc.toml
RC_EXTRACT = rc/extract.toml
MODEL     = model/model.toml
EXTRACT   = layout/extract.toml
SIM       = signoff sim
PAD       = signoff/esd_pad.toml

# The kit's PCell library preprocesses its modules under fixed names in the
# temporary folder, so each drawing takes a folder of its own.
DRAW      = TMPDIR=$$(mktemp -d) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

# The configurations and the layout scripts name these paths, so they stay in
# build/ whatever BUILD is.
GDS        = build/layout/rail_clamp.gds
MAGIC      = build/magic/rail_clamp.spice
MERGED     = build/extracted/rail_clamp_merged.spice
PAD_GDS    = build/layout/esd_pad.gds
PAD_MAGIC  = build/magic/esd_pad.spice
PAD_MERGED = build/extracted/esd_pad_merged.spice
DRAWN      = $(GDS) $(MERGED) $(PAD_GDS) $(PAD_MERGED)
SETUP      = $(BUILD)/.setup

# hbm rows set their own temperatures, so these two corners stand for the
# device and passive crossings of the zap
HBM_CROSSED = ss_bcs_3v00_85c,ff_wcs_3v60_85c

# worst zaps on the resistance and capacitance extraction
# Both pads are the one drawn cell with equal top-level estimates, so INP
# stands for INN.
RC_CORNERS = ss_3v00_m40c,ff_3v60_85c,ss_bcs_3v00_85c
RC_KV      = 2,-2
RC_PAD     = 1
RC_RETURN  = 0,1

# sweeps of the behavioural model
MODEL_KV   = 0.5,1,2,3,4,-0.5,-1,-2,-3,-4
MODEL_PAD  = 1,2
MODEL_FREQ = 1e3,2e3,5e3,1e4,2e4,5e4,1e5,2e5,5e5,1e6
MODEL_G4   = 0,1

.PHONY: setup typ hbm thd input edge timing crossings rc model gds extracted layout plots test signoff clean

# A target whose recipe fails is removed, so that a GDS which fails
# layout/rules.py is drawn and checked again by the next make.
.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r $<
	mkdir -p $(@D) && touch $@

# ------------------------------------------------------------------------------
# Whole circuit at one corner
# ------------------------------------------------------------------------------
typ: $(DRAWN)
	$(SIM) $(CONFIG) func thd_g1 noise_g4 power leak --corner $(CORNER) --samples 0 \
	  -j $(JOBS) --out $(BUILD)/typ

# rows of each kind of zap, by return and kV
HBM_ROWS_VSS_2 = hbm_vddvss hbm_gate hbm_vds_2kv hbm_vprot_2kv hbm_retrigger_2kv hbm_rs_rise_2kv
HBM_ROWS_VSS_4 = hbm_vddvss_4kv hbm_vds_4kv hbm_vprot_4kv
HBM_ROWS_VDD_2 = hbm_vdd_vds_2kv hbm_vdd_retrigger_2kv
HBM_ROWS_VDD_4 = hbm_vdd_vds_4kv hbm_vdd_rs_rise_4kv
HBM_ROWS_PAD_2 = hbm_pad_vds_2kv hbm_pad_gate_2kv hbm_pad_oxide_2kv hbm_pad_retrigger_2kv hbm_pad_rs_rise_2kv
HBM_ROWS       = $(HBM_ROWS_$(RETURN)_$(patsubst -%,%,$(KV)))

# RETURN is VSS or VDD (the other rail floats), or PAD (the other pad, both
# rails floating). signoff sim judges every row of the bench on whatever ran,
# so the target prints the zap's peaks and only the rows of its own kind of
# zap; the whole output stays in sim.log beside the runs.
hbm: $(DRAWN)
	@case "$(PIN)" in INP) pad=1 ;; INN) pad=2 ;; *) echo "hbm: PIN is INP or INN"; exit 1 ;; esac; \
	case "$(RETURN)" in VSS) ret="to_vdd=0 --at to_pad=0" ;; VDD) ret="to_vdd=1 --at to_pad=0" ;; \
	  PAD) ret="to_vdd=0 --at to_pad=1" ;; *) echo "hbm: RETURN is VSS, VDD or PAD"; exit 1 ;; esac; \
	out=$(BUILD)/hbm/$(KV)kv_$(PIN)_$(RETURN); mkdir -p $$out; \
	$(SIM) $(CONFIG) hbm --corner $(CORNER) --at kv=$(KV) --at pad=$$pad --at $$ret \
	  $(if $(TEMP),--at temp=$(TEMP)) -j $(JOBS) --out $$out/sim > $$out/sim.log 2>&1; status=$$?; \
	grep -E '^hbm |^Not a sign-off' $$out/sim.log | sed -e '/^hbm /s/, /\n    /g'; \
	rows="$(HBM_ROWS)"; \
	for row in $$rows; do grep -E "^row $$row," $$out/sim.log || { echo "hbm: row $$row not printed"; status=1; }; done; \
	[ -n "$$rows" ] || echo "hbm: no row holds a $(KV) kV zap returned through $(RETURN)"; \
	echo "hbm: rows of other zaps left out, whole output in $$out/sim.log"; \
	exit $$status

# FREQ (a comma list) runs thd_freq there instead of the 20 kHz row bench
thd: $(DRAWN)
	@case "$(RANGE)" in 1|4) ;; *) echo "thd: RANGE is 1 or 4"; exit 1 ;; esac; \
	if [ -n "$(FREQ)" ]; then \
	  $(SIM) $(CONFIG) thd_freq --corner $(CORNER) --at freq=$(FREQ) --at g4=$$(( $(RANGE) / 4 )) \
	    -j $(JOBS) --out $(BUILD)/thd/freq_g$(RANGE); \
	else \
	  $(SIM) $(CONFIG) thd_g$(RANGE) --corner $(CORNER) --samples 0 -j $(JOBS) --out $(BUILD)/thd/g$(RANGE); \
	fi

# pad capacitance and leakage at the sign-off corners, for the datasheet
input: $(DRAWN)
	$(SIM) $(CONFIG) input -j $(JOBS) --out $(BUILD)/input

# pad device turn-on on 1 ns input edges at the sign-off corners, for the
# datasheet
edge: $(DRAWN)
	$(SIM) $(CONFIG) edge -j $(JOBS) --out $(BUILD)/edge

# one 2 kV zap at tt on the drawn blocks extracted and on their schematics,
# alternated TIMING_RUNS times on one core each
# A call of signoff sim extracts each drawn cell and matches it by LVS before
# it simulates, whatever the number of zaps, so the analysis time that ngspice
# prints is timed beside the whole call.
TIMING_RUNS ?= 3

timing: $(DRAWN)
	@mkdir -p $(BUILD)/timing; rm -f $(BUILD)/timing/times; \
	for run in $$(seq $(TIMING_RUNS)); do \
	  for netlist in extracted schematic; do \
	    rm -rf $(BUILD)/timing/$$netlist; start=$$(date +%s.%N); \
	    $(SIM) $(CONFIG) hbm --corner tt_3v30_27c --at kv=2 --at pad=1 --at to_vdd=0 --at to_pad=0 --at temp=27 \
	      $$([ $$netlist = schematic ] && echo --schematic) -j 1 --out $(BUILD)/timing/$$netlist \
	      > $(BUILD)/timing/$$netlist.log 2>&1 || { echo "timing: $$netlist run failed"; exit 1; }; \
	    end=$$(date +%s.%N); \
	    analysis=$$(grep -h "Total analysis time" $(BUILD)/timing/$$netlist/spec/hbm/*/run.log | awk '{ print $$NF }'); \
	    [ -n "$$analysis" ] || { echo "timing: no analysis time in the $$netlist run"; exit 1; }; \
	    echo "$$netlist $$start $$end $$analysis" >> $(BUILD)/timing/times; \
	  done; \
	done; \
	awk '{ took = $$3 - $$2; call[$$1] += took; zap[$$1] += $$4; \
	       printf "timing: one 2 kV zap, %s, %.2f s a call, %.2f s of analysis\n", $$1, took, $$4 } \
	  END { printf "timing: extracted against schematic, %.2f times a call, %.2f times the analysis\n", \
	        call["extracted"] / call["schematic"], zap["extracted"] / zap["schematic"] }' \
	  $(BUILD)/timing/times

# ------------------------------------------------------------------------------
# Crossed corners, outside sign-off
# ------------------------------------------------------------------------------
# Every group runs even when one misses a row, so that doc/crossings.rst holds
# the failures too; the target fails afterwards.
crossings: $(DRAWN)
	@status=0; \
	$(SIM) $(CROSSINGS) hbm --corner $(HBM_CROSSED) -j $(JOBS) \
	  --out $(BUILD)/crossings/hbm || status=1; \
	$(SIM) $(CROSSINGS) leak ramp step unpowered edge -j $(JOBS) \
	  --out $(BUILD)/crossings/clamp || status=1; \
	$(SIM) $(CROSSINGS) func thd_g1 thd_g4 noise_g4 stab startup input --samples 0 -j $(JOBS) \
	  --out $(BUILD)/crossings/buffer || status=1; \
	$(PYTHON) -m nampad.tables --out doc/crossings.rst --title "nampadbuffer crossing runs" \
	  --intro crossings/intro.rst --run "make crossings on $$(date -u +%Y-%m-%d), rail clamp and pads extracted, other blocks schematic" \
	  "1. Pad protection=$(BUILD)/crossings/hbm" \
	  "2. Rail clamp, unpowered pads and fast edges=$(BUILD)/crossings/clamp" \
	  "3. Buffer=$(BUILD)/crossings/buffer" || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Resistance and capacitance extraction, outside sign-off
# ------------------------------------------------------------------------------
# The port resistances and the worst zaps both run even when one fails, and
# the target fails afterwards. Each zap takes about 12 minutes on one core.
rc: $(GDS) $(PAD_GDS)
	@status=0; \
	signoff extract $(RC_EXTRACT) rail_clamp esd_pad --out $(BUILD)/rc/extract --to $(BUILD)/rc/extracted || exit 1; \
	$(PYTHON) layout/merge.py $(BUILD)/rc/extracted/esd_pad.spice --out build/rc/esd_pad_merged.spice \
	  $(PAD_MERGE) || exit 1; \
	$(PYTHON) -m nampad.ports $(BUILD)/rc/extracted/rail_clamp.spice --gate gate || status=1; \
	for port in VSS PROT; do \
	  $(PYTHON) -m nampad.ports $(BUILD)/rc/extracted/esd_pad.spice --gate gate_n --port $$port || status=1; \
	done; \
	for port in VDD PROT; do \
	  $(PYTHON) -m nampad.ports $(BUILD)/rc/extracted/esd_pad.spice --gate gate_p --port $$port || status=1; \
	done; \
	$(SIM) $(RC) hbm --corner $(RC_CORNERS) --at kv=$(RC_KV) --at pad=$(RC_PAD) --at to_vdd=$(RC_RETURN) \
	  --at to_pad=0 --at temp=85 -j $(JOBS) --out $(BUILD)/rc/hbm || status=1; \
	$(SIM) $(RC) hbm --corner $(RC_CORNERS) --at kv=$(RC_KV) --at pad=$(RC_PAD) --at to_vdd=0 \
	  --at to_pad=1 --at temp=85 -j $(JOBS) --out $(BUILD)/rc/hbm_pad || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Behavioural model records, outside sign-off
# ------------------------------------------------------------------------------
# The cards are fitted at tt_3v30_27c, and model/model.toml reads them and the
# compiled model from build/model. Both sweeps run even when the fit or one
# sweep fails, so that doc/model.rst holds the failures too; the target fails
# afterwards.
model: $(DRAWN)
	@status=0; \
	mkdir -p $(BUILD)/model; \
	rm -f $(BUILD)/model/cards_tt.inc $(BUILD)/model/nampadbuffer.osdi; \
	$(SIM) $(CONFIG) model --corner tt_3v30_27c -j $(JOBS) --out $(BUILD)/model/fit || status=1; \
	cp $(BUILD)/model/fit/spec/model/tt_3v30_27c/model_cards.inc $(BUILD)/model/cards_tt.inc || exit 1; \
	openvaf model/nampadbuffer.va -o $(BUILD)/model/nampadbuffer.osdi || exit 1; \
	$(SIM) $(MODEL) model_thd --corner tt_3v30_27c --at freq=$(MODEL_FREQ) --at g4=$(MODEL_G4) \
	  -j $(JOBS) --out $(BUILD)/model/thd || status=1; \
	$(SIM) $(MODEL) model_hbm --corner tt_3v30_27c --at kv=$(MODEL_KV) --at pad=$(MODEL_PAD) \
	  -j $(JOBS) --out $(BUILD)/model/hbm || status=1; \
	$(PYTHON) -m nampad.records --out doc/model.rst --images doc/img \
	  --run "make model on $$(date -u +%Y-%m-%d)" \
	  --thd $(BUILD)/model/thd --freq $(MODEL_FREQ) --g4 $(MODEL_G4) \
	  --hbm $(BUILD)/model/hbm --kv $(MODEL_KV) --pad $(MODEL_PAD) || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Drawn rail clamp and pad cell
# ------------------------------------------------------------------------------
gds: $(GDS) $(PAD_GDS)

extracted: $(MERGED) $(PAD_MERGED)

$(GDS): layout/rail_clamp.py layout/drawing.py cells/rail_clamp.spice $(SETUP)
	$(DRAW) layout/rail_clamp.py
	$(PYTHON) layout/rules.py $@

# signoff extract copies a cell's own netlist where the configuration names
# one, so Magic's netlist comes from layout/extract.toml, which names none.
$(MAGIC): $(GDS) $(EXTRACT)
	signoff extract $(EXTRACT) rail_clamp -j 1 --to $(@D)

$(MERGED): $(MAGIC) layout/merge.py
	$(PYTHON) layout/merge.py $< --out $@

# The pad cell's devices stand in closed guard rings, which the ring rule checks.
$(PAD_GDS): layout/esd_pad.py layout/drawing.py layout/rules.py cells/esd_pad.spice $(SETUP)
	$(DRAW) layout/esd_pad.py
	$(PYTHON) layout/rules.py $@ --rings

$(PAD_MAGIC): $(PAD_GDS) $(EXTRACT)
	signoff extract $(EXTRACT) esd_pad -j 1 --to $(@D)

# The top level's substrate PNP carries the GCPMOS drain junction, and Rs keeps
# its self-heating under the schematic's name, which the HBM bench reads.
PAD_MERGE = --drop-junction sg13_hv_pmos:PROT --heat XRs:PAD:PROT

$(PAD_MERGED): $(PAD_MAGIC) layout/merge.py
	$(PYTHON) layout/merge.py $< --out $@ $(PAD_MERGE)

layout: $(DRAWN)
	signoff run $(CLAMP)
	signoff run $(PAD)
	$(SIM) $(CONFIG) hbm --corner tt_3v30_27c --at kv=2 --at pad=1 --at to_vdd=0 --at to_pad=0 -j $(JOBS) \
	  --out $(BUILD)/layout/hbm
	$(SIM) $(CONFIG) leak -j $(JOBS) --out $(BUILD)/layout/leak

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
plots: $(DRAWN)
	$(SIM) $(CONFIG) hbm --corner tt_3v30_27c --at kv=2 --at pad=1 --at to_vdd=0 --at to_pad=0 --at temp=27 \
	  -j $(JOBS) --out $(BUILD)/plots/hbm
	$(SIM) $(CONFIG) thd_g1 --corner tt_3v30_27c --samples 0 -j $(JOBS) --out $(BUILD)/plots/thd_g1
	$(PYTHON) -m nampad.plots --hbm $(BUILD)/plots/hbm --thd $(BUILD)/plots/thd_g1 \
	  --netlist "rail clamp and pads extracted, other blocks schematic"

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(DRAWN)
	signoff run $(CLAMP)
	signoff run $(PAD)
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
