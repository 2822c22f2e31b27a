# Nourish-Bridge

CONFIG := signoff/rectifier.toml
CORNER ?= tt
BENCHES := rectify modes sweep idle detector

.PHONY: all test tables $(BENCHES)

all: rectify modes

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	python3 -m pytest -q tests
	signoff run $(CONFIG)

# README tables, from the figures of the last sign-off run
tables:
	python3 -m measure.crossing build/signoff/rectifier
