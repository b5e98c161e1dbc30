# Synthesizer build, benches and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim rtl-test pytest signoff test lock loop-full dev-loop plots clean

all: cosim

cosim:
	$(MAKE) -C rtl cosim

rtl-test:
	$(MAKE) -C rtl test

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: cosim rtl-test pytest
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# closed loop at typical, 617.28 MHz, with the lock-transient plot
lock: cosim
	signoff sim signoff/pll.toml loop --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/pll.sim.loop/spec/loop/tt doc/img/lock_tt.png

# whole transistor loop at one corner, kept as a recorded run
loop-full: cosim
	LOOP_FULL=1 signoff sim signoff/pll.toml loop --corner $(or $(CORNER),tt)

# behavioural loop around the real logic, a design aid
dev-loop: cosim
	mkdir -p build/dev
	cd build/dev && ngspice -b ../../dev/loop_behavioural.sp > loop_behavioural.log 2>&1

plots:
	$(PYTHON) scripts/plot_vco.py build/signoff/pll.sim.vco/spec/vco/tt doc/img/vco_tuning.png

clean:
	rm -rf build spec
