# BOWRIQ: tests, sign-off and the benches one at a time

VENV := build/venv
RUN := PATH=$(abspath $(VENV))/bin:$$PATH
CONFIG := signoff/bowriq.toml
CORNER ?= tt

.PHONY: setup test pytest signoff loop model ring pfd pump quad divider pump-sweep quad-sweep lint logic plots \
	crossings results ring-spread-fresh clean

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: pytest signoff

pytest: setup
	$(RUN) python -m pytest -q tests

# Only a last line of SIGNOFF PASS is signed off; OPEN means every miss is on signoff/pending.
signoff: setup
	$(RUN) signoff run $(CONFIG) | tee build/signoff.log
	cat signoff/pending
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

loop model ring pfd pump quad divider: setup
	$(RUN) signoff sim $(CONFIG) $@ --corner $(CORNER)

# pll_ctrl: Verilator and yosys lint, then the cocotb bench against the loop model
lint:
	python3 benches/logic.py --lint

logic: setup
	$(RUN) python benches/logic.py

# The whole run takes the first 10 seeds of the pump and quad benches. The full sets (30 and 20 seeds) run
# here at every corner and both wire scales, outside CI; their results are recorded in the README.
pump-sweep quad-sweep: setup
	sed -E 's#benches/(pump|quad)\.py"#benches/\1.py --sweep"#' $(CONFIG) > build/sweep.toml
	$(RUN) signoff sim build/sweep.toml $(@:-sweep=) --corner tt,ss,ff --out build/$@

# The ring's tail spread on 200 seeds that no other run uses (7001 to 7200), at every corner, outside CI;
# its figures are recorded in the README beside the whole run's seeds 1 to 200. This form prints the two
# spread rows alone, so signoff sim reads the ring's other rows as not measured and exits 1; the target
# passes when both spread rows are met at all three corners.
ring-spread-fresh: setup
	sed -E 's#benches/ring\.py"#benches/ring.py --spread-seeds 7001"#' $(CONFIG) > build/spread.toml
	-$(RUN) signoff sim build/spread.toml ring --corner tt,ss,ff --at wire_scale=1 --out build/ring-spread-fresh \
		> build/ring-spread-fresh.log
	cat build/ring-spread-fresh.log
	grep -q '^row ring_tail_sigma, met ' build/ring-spread-fresh.log
	grep -q '^row amp_bias_sigma, met ' build/ring-spread-fresh.log

# Each block's shortest bench at the crossings of the ranges, outside CI (hours): results in doc/crossings.rst
crossings: setup
	$(RUN) python benches/crossings.py

# Every row's figure and every bench's time from the last full run, into doc/results.rst
results:
	python3 benches/results.py

# Copy the plots of the last full run into the documentation
plots:
	cp build/signoff/bowriq/spec/ring/tt/ring_tuning.png doc/img/ring_tuning.png
	cp build/signoff/bowriq/spec/loop/tt/lock_transient.png doc/img/lock_transient.png
	cp build/signoff/bowriq/spec/model/ss/phase_noise.png doc/img/phase_noise_ss.png

clean:
	rm -rf build
