# Synthesizer build, benches and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim model rtl-test pytest signoff test lock loop-full dev-loop plots clean

all: cosim model

cosim:
	$(MAKE) -C rtl cosim

model:
	$(MAKE) -C model

rtl-test:
	$(MAKE) -C rtl test

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim model
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: cosim model rtl-test pytest
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# closed loop at typical, 617.28 MHz, with the lock-transient plot
lock: cosim model
	signoff sim signoff/pll.toml loop --corner tt --out build/signoff/lock \
	  || echo "lock: a row of the loop bench failed or was missed at tt; the plot is drawn from the same run"
	$(PYTHON) scripts/plot_lock.py build/signoff/lock/spec/loop/tt doc/img/lock_tt.png \
	  "617.28 MHz, tt, settling run"

# whole transistor loop at one corner, kept as a recorded run
loop-full: cosim model
	LOOP_FULL=1 signoff sim signoff/pll.toml loop --corner $(or $(CORNER),tt) --out build/signoff/loop-full
	$(PYTHON) scripts/plot_lock.py build/signoff/loop-full/spec/loop/$(or $(CORNER),tt) doc/img/lock_full_$(or $(CORNER),tt).png \
	  "617.28 MHz at $(or $(CORNER),tt), whole loop in transistors"

# behavioural loop around the real logic, a design aid
dev-loop: cosim
	mkdir -p build/dev
	cd build/dev && ngspice -b ../../dev/loop_behavioural.sp > loop_behavioural.log 2>&1

plots:
	signoff sim signoff/pll.toml vco --corner tt --out build/signoff/plots
	$(PYTHON) scripts/plot_vco.py build/signoff/plots/spec/vco/tt/vco_tuning.txt --out doc/img/vco_tuning.png --title "vco bench, tt, schematic"

clean:
	rm -rf build spec
