# digqpre: make sim (the main job), make test (what CI runs), make BENCH
# (one bench at one corner: make tail CORNER=ss_cold).
CONFIG  := signoff/digqpre.toml
CORNER  ?= tt
SIM     := signoff sim $(CONFIG)
BENCHES := pulse noise decay tail idle swing startup loop_shaper

.PHONY: sim test pytest signoff $(BENCHES) linearity loop_preamp plots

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
	signoff run $(CONFIG)

$(BENCHES):
	$(SIM) $@ --corner $(CORNER)

ILEAK ?= 0,5e-8
linearity:
	$(SIM) $@ --corner $(CORNER) --at ileak=$(ILEAK)

CDET ?= 5e-13,1e-12
loop_preamp:
	$(SIM) $@ --corner $(CORNER) --at cdet=$(CDET)
