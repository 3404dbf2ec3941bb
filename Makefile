# Delquar receiver slice
CORNER ?= tt
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
# Put the project's own Python first, for the benches that signoff starts as python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/delquar.toml
RUNS := build/signoff/delquar.sim
PACKAGES := build/.python-packages

.PHONY: packages datasheet logic-check flow lane responses blocks deser oppoint powerseq operating-point preamp-headroom crossed-corners channel channel-rebuilt channel-check eye unit signoff test help

help:
	@echo "make lane [CORNER=tt|ss|ff]   training at CORNER, then the whole lane on transistors"
	@echo "make responses                the training chain alone at CORNER: responses, DAC scale, model"
	@echo "make test                     unit tests, then signoff run and the pending list"
	@echo "make blocks                   equaliser, slicer and bias parts, responses and training on the model at CORNER"
	@echo "make deser [CORNER=tt|ss|ff]  slicers through demux14, c2c and deser18, bits and line order at CORNER (outside sign-off)"
	@echo "make oppoint | powerseq | operating-point | preamp-headroom   one device-limit or convergence bench at CORNER"
	@echo "make crossed-corners          each block bench once at the four crossed corners (not in CI)"
	@echo "make channel                  regenerate and check the channel model"
	@echo "make eye                      lane eye plot at tt into doc/img"
	@echo "make model                    train the logic on the model (synthetic responses)"
	@echo "make model-plots              the blocks bench at tt, then its training trace and bathtub into doc/img"
	@echo "make logic-check              logic unit benches, reset test and synthesis"
	@echo "make datasheet                doc/datasheet.md and its plots from the last signoff run; with no run, runs signoff first (about 75 minutes on 8 cores)"
	@echo "make flow                     the logic through the stock OpenROAD flow, slow and fast corners"

# Install the pinned Python packages, again whenever the list changes
packages: $(PACKAGES)
$(PACKAGES): requirements.txt
	@mkdir -p build
	@test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# Print the lane's trained codes and comparison last; signoff sim's status is the target's
lane: $(PACKAGES)
	@signoff sim $(CONFIG) lane --corner $(CORNER); status=$$?; \
	echo "lane at $(CORNER), from the bench's own log:"; \
	grep -h "trained codes\|symbols compared" $(RUNS).lane/spec/lane/$(CORNER)/command.log || echo "lane: the bench printed no comparison"; \
	exit $$status

blocks oppoint powerseq responses: $(PACKAGES)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Take the logic through the stock OpenROAD flow and read its reports
# Run the deser bench on a copy of the configuration that holds its entry: its operating
# point does not solve yet, so sign-off does not run it (signoff/pending, deser_errors)
deser: $(PACKAGES)
	@mkdir -p build
	cat $(CONFIG) benches/deser_bench.toml > build/deser.toml
	signoff sim build/deser.toml deser --corner $(CORNER)

flow: $(PACKAGES)
	signoff sim $(CONFIG) flow --corner tt

operating-point: $(PACKAGES)
	signoff sim $(CONFIG) operating_point --corner $(CORNER)

preamp-headroom: $(PACKAGES)
	signoff sim $(CONFIG) preamp_headroom --corner $(CORNER)

crossed-corners: $(PACKAGES)
	$(PYTHON) benches/crossed_corners.py --out build/crossed

channel: $(PACKAGES)
	$(PYTHON) channel/fit.py
	$(PYTHON) channel/check.py build/channel --plot doc/img/channel_loss.png

eye: $(PACKAGES)
	signoff sim $(CONFIG) lane --corner tt
	cp $(RUNS).lane/spec/lane/tt/eye.png doc/img/lane_eye_tt.png

unit: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

channel-rebuilt: $(PACKAGES)
	@mkdir -p build/channel
	$(PYTHON) channel/fit.py --out build/channel/channel.spice
	$(PYTHON) channel/compare.py channel/channel.spice build/channel/channel.spice

channel-check: $(PACKAGES)
	$(PYTHON) channel/check.py build/channel

# Run the logic's unit benches and reset test, then synthesise it with no latch allowed
logic-check:
	logic/tests/run_benches.sh
	yosys -q -p 'read_slang logic/*.sv; synth -top delquar_logic; select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_DLATCHSR_*; tee -o build/logic_synth.txt stat'
	@echo "logic: synthesised with no latch, cell count in build/logic_synth.txt"

test: unit logic-check channel-rebuilt channel-check
	signoff run $(CONFIG)
	$(PYTHON) benches/cpu_tally.py build/signoff/delquar
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Write the datasheet from the last signoff run, and make one first when there is none. The
# datasheet names the run's commit, so a run starts only from a tree with nothing uncommitted,
# and the commit is kept beside the results with the hash of the run's report.
SIGNOFF_RESULTS := build/signoff/delquar
datasheet: $(PACKAGES)
	@status=0; \
	if [ ! -f $(SIGNOFF_RESULTS)/report.json ]; then \
	  git diff --quiet HEAD -- || { echo "datasheet: commit your changes first, so that the run has a commit to name"; exit 1; }; \
	  commit=$$(git rev-parse HEAD); \
	  echo "datasheet: no signoff results, running signoff run $(CONFIG) on $$commit first"; \
	  signoff run $(CONFIG) || status=$$?; \
	  test -f $(SIGNOFF_RESULTS)/report.json && \
	    echo "$$commit $$(sha256sum $(SIGNOFF_RESULTS)/report.json | cut -d' ' -f1)" > $(SIGNOFF_RESULTS).commit; \
	fi; \
	$(PYTHON) doc/build_datasheet.py --results $(SIGNOFF_RESULTS) || exit $$?; \
	exit $$status

# Real-number model: training on the synthetic lane, the budget, the logic bench
MODEL_PARAMETERS ?= tests/cases/model_synthetic.params
.PHONY: model model-plots logic-bench

model: $(PACKAGES)
	$(PYTHON) model/run.py --parameters $(MODEL_PARAMETERS) --out build/model_run
	$(PYTHON) model/budget.py --parameters $(MODEL_PARAMETERS) --out build/model_run

# Training trace and bathtub of the typical corner into doc/img, in 32 colours: the blocks
# bench at tt trains on the refined model of its transistor responses, and the budget reads
# that file at the codes it trained
TT_BLOCKS := $(RUNS).blocks/spec/blocks/tt
model-plots: $(PACKAGES)
	signoff sim $(CONFIG) blocks --corner tt
	$(PYTHON) model/budget.py --parameters $(TT_BLOCKS)/refit/model_parameters_refined.txt --out build/model_run_tt \
	  --codes $$(sed -n 's/^feedforward_code = //p' $(TT_BLOCKS)/refined_model/results.txt) \
	  $$(sed -n 's/^feedback_code = //p' $(TT_BLOCKS)/refined_model/results.txt)
	$(PYTHON) -c "from PIL import Image; [Image.open(a).convert('RGB').quantize(colors=32).save('doc/img/' + b, optimize=True) for a, b in (('$(TT_BLOCKS)/refined_model/training_trace.png', 'model_training_trace_tt.png'), ('build/model_run_tt/bathtub.png', 'model_bathtub_tt.png'))]"

logic-bench: $(PACKAGES)
	$(PYTHON) model/logic_bench.py
