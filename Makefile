# digqpre: make sim (the main job), make test (what CI runs), make BENCH
# (one bench at one corner: make tail CORNER=ss_cold).
CONFIG  := signoff/digqpre.toml
CORNER  ?= tt
SIM     := signoff sim $(CONFIG)
BENCHES := pulse noise decay tail idle swing startup shaper_q loop_shaper loop_replica

.PHONY: sim test pytest signoff $(BENCHES) linearity loop_preamp dr3 plots

# the channel at tt with a 5 fC pulse: gain and peaking time, ENC, power
sim:
	$(SIM) pulse --corner tt
	$(SIM) noise --corner tt
	$(SIM) idle --corner tt

# what CI runs: the measurements' tests, then sign-off, whole
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@echo "open items (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending
	signoff run $(CONFIG)

$(BENCHES):
	$(SIM) $@ --corner $(CORNER)

ILEAK ?= 0,5e-8
linearity:
	$(SIM) $@ --corner $(CORNER) --at ileak=$(ILEAK)

CDET ?= 5e-13,1e-12
loop_preamp:
	$(SIM) $@ --corner $(CORNER) --at cdet=$(CDET)

# DR3 of the design review: va - in and Rf over vdd at tt
dr3:
	$(SIM) pulse --corner tt --at vdd=1.08,1.32
	$(SIM) decay --corner tt --at vdd=1.08,1.32

# the PNG plots in docs/ (needs matplotlib), from the last signoff run
plots:
	python3 scripts/plots.py
