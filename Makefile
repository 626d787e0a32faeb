SPEC ?= specs/qvco_2g45.yaml
OUT ?= build/qvco
TCLSH ?= tclsh
MARGINTUNE = $(TCLSH) bin/margintune

.PHONY: all build views montecarlo test signoff clean

# the main job: every step, the Monte Carlo and the report again with it,
# then the committed views are refreshed from build/
all: build
	$(MARGINTUNE) montecarlo --spec $(SPEC) --out $(OUT)
	$(MARGINTUNE) report --spec $(SPEC) --out $(OUT)
	$(TCLSH) tools/update_views.tcl $(OUT)

build:
	$(MARGINTUNE) run --spec $(SPEC) --out $(OUT)

views:
	$(MARGINTUNE) views --spec $(SPEC) --out $(OUT)

# the quadrature Monte Carlo, which 'run' leaves out
montecarlo:
	$(MARGINTUNE) montecarlo --spec $(SPEC) --out $(OUT)

test:
	$(TCLSH) tests/all.tcl

signoff:
	signoff run signoff/qvco.toml

clean:
	rm -rf build
