PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
KELPAIR := $(BIN)/kelpair
STAMP := $(VENV)/.installed

PRIM := build/prim
LISTED = $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('signoff/ia.toml', 'rb'))['library']['cells']))")

all: prims opamp

$(STAMP): pyproject.toml
	test -x $(BIN)/python || $(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e '.[test]'
	touch $@

venv: $(STAMP)

# PRIMITIVES LISTED IN signoff/ia.toml
prims: $(STAMP)
	$(KELPAIR) prim diffpair --dev sg13_lv_pmos --w 8u --l 2u --nf 4 --order ABBA --dummies 2 --ring ntap -o $(PRIM)
	$(KELPAIR) prim diffpair --dev sg13_lv_nmos --w 40u --l 4u --nf 8 --order ABBA --dummies 2 --ring ptap -o $(PRIM)
	$(KELPAIR) prim diffpair --dev sg13_lv_nmos --w 16u --l 1u --nf 8 --order ABAB --dummies 1 --ring none -o $(PRIM)
	$(KELPAIR) prim diffpair --dev sg13_lv_pmos --w 8u --l 2u --nf 4 --order ABBA --dummies 2 --ring none -o $(PRIM)
	$(KELPAIR) prim diffpair --dev sg13_lv_pmos --w 4u --l 0.525u --nf 4 --order ABBA --dummies 2 --ring ntap -o $(PRIM)
	$(KELPAIR) prim diffpair --dev sg13_lv_pmos --w 4u --l 0.825u --nf 4 --order ABBA --dummies 2 --ring ntap -o $(PRIM)
	$(KELPAIR) prim diffpair --dev sg13_lv_pmos --w 0.8u --l 0.465u --nf 4 --order ABBA --dummies 2 --ring ntap -o $(PRIM)
	$(KELPAIR) prim diffpair --dev sg13_lv_pmos --w 0.8u --l 0.765u --nf 4 --order ABBA --dummies 2 --ring ntap -o $(PRIM)
	$(KELPAIR) prim mirror --dev sg13_lv_nmos --ratio 1:4 --order ABAB -o $(PRIM)
	$(KELPAIR) prim mirror --dev sg13_lv_pmos --w 40u --l 4u --ratio 1:1 --order ABBA --dummies 2 --ring ntap -o $(PRIM)
	$(KELPAIR) prim diffpair --dev sg13_lv_nmos --w 400u --l 4u --nf 40 --order ABBA --dummies 2 --ring ptap --rows 4 -o $(PRIM)
	$(KELPAIR) prim mirror --dev sg13_lv_pmos --w 750u --l 4u --ratio 1:1 --nf 80 --order ABBA --dummies 2 --ring ntap --rows 8 -o $(PRIM)
	$(KELPAIR) prim mos --dev sg13_lv_nmos --w 2u --l 0.13u --nf 2 -o $(PRIM)
	$(KELPAIR) prim mos --dev sg13_lv_pmos --w 0.3u --l 0.135u --nf 2 -o $(PRIM)
	$(KELPAIR) prim ladder --res rppd --bits 8 --dummies 1 -o $(PRIM)
	$(KELPAIR) prim string --res rppd --units 118 --taps 4,8,16,32 --dummies 1 -o $(PRIM)
	$(KELPAIR) prim ratio --res rppd --a 32 --b 256 --dummies 1 -o $(PRIM)
	$(KELPAIR) prim res --res rppd --w 1.4u --l 20.2u -o $(PRIM)
	$(KELPAIR) prim mim --w 32.6u --l 32.6u -o $(PRIM)
	$(KELPAIR) prim mim --w 33.7u --l 33.7u -o $(PRIM)

# A1/A2 FROM THE SIZING TARGETS
opamp: $(STAMP)
	$(BIN)/python -m kelpair.blocks.opamp -o build/opamp

# every listed cell through the layout checker but the MIM, which has no units to match
CHECKED = $(filter-out cap_%,$(LISTED))

check: prims
	$(KELPAIR) check $(CHECKED:%=$(PRIM)/%.json)

unit: $(STAMP)
	$(BIN)/python -m pytest -q tests

signoff: prims opamp
	signoff run signoff/ia.toml

test: check opamp
	$(BIN)/python -m pytest -q tests
	signoff run signoff/ia.toml

# the committed gm/ID tables, which neither make nor make test regenerates
tables: $(STAMP)
	$(BIN)/python -m kelpair.sizing.tables --workers 2 -o kelpair/sizing/data

clean:
	rm -rf build

.PHONY: all venv prims opamp check unit signoff test tables clean
