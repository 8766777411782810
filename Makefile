# ------------------------------------------------------------------------------
# Makefile    nampadbuffer simulation and test targets
# ------------------------------------------------------------------------------
PYTHON ?= python3
CORNER ?= tt_3v30_27c
BUILD  ?= build
KV     ?= 2
PIN    ?= INP
RANGE  ?= 1

RUN = $(PYTHON) -m nampad.run

.PHONY: setup typ hbm thd crossings plots test signoff clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# ------------------------------------------------------------------------------
# Whole circuit at one corner
# ------------------------------------------------------------------------------
typ: setup
	@for bench in func thd_g1 noise_g4 power leak; do \
	  echo "== $$bench at $(CORNER)"; \
	  $(RUN) $$bench --corner $(CORNER) --dir $(BUILD)/typ/$$bench || exit 1; \
	done

hbm: setup
	@case "$(PIN)" in INP) pad=1 ;; INN) pad=2 ;; *) echo "hbm: PIN is INP or INN"; exit 1 ;; esac; \
	$(RUN) hbm --corner $(CORNER) --dir $(BUILD)/hbm/$(KV)kv_$(PIN) --param kv=$(KV) --param pad=$$pad

thd: setup
	@case "$(RANGE)" in 1|4) ;; *) echo "thd: RANGE is 1 or 4"; exit 1 ;; esac; \
	$(RUN) thd_g$(RANGE) --corner $(CORNER) --dir $(BUILD)/thd/g$(RANGE)

# crossed corners, outside sign-off; rewrites doc/crossings.rst
crossings: setup
	$(PYTHON) -m nampad.crossings --dir $(BUILD)/crossings

# datasheet plots at typical; rewrites doc/img
plots: setup
	$(PYTHON) -m nampad.plots --dir $(BUILD)/plots

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/nampadbuffer.toml

clean:
	rm -rf $(BUILD)
