# Nourish-Bridge

CONFIG := signoff/rectifier.toml
CORNER ?= tt
BENCHES := rectify modes sweep idle detector

.PHONY: all test $(BENCHES)

all: rectify modes

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	python3 -m pytest -q tests
	signoff run $(CONFIG)
