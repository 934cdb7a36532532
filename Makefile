CARGO ?= cargo
PYTHON ?= python3
SIGNOFF ?= signoff
CODTILE := target/release/codtile
DESCRIPTIONS := descriptions/dac10.toml
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: update-views all views test rust-test python-test budget rings feed feed-points op-states signoff fit clean

all: views

$(CODTILE): $(SOURCES)
	$(CARGO) build --release --locked

# the search runs again beside the committed sequence, which signoff holds equal to it
views: $(CODTILE)
	@for description in $(DESCRIPTIONS); do $(CODTILE) build $$description || exit 1; done
	@mkdir -p build/sequence
	@for description in $(DESCRIPTIONS); do \
		$(CODTILE) sequence $$description --out build/sequence/$$(basename $$description .toml).sequence || exit 1; \
	done

rust-test:
	$(CARGO) test --release --locked

python-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

budget: $(CODTILE)
	@for description in $(DESCRIPTIONS); do $(CODTILE) budget $$description || exit 1; done

# signoff's verdict decides the exit status, and a run that needed gmin or source stepping
# fails the cost table; the pending list and the table are printed either way
signoff: views
	@$(SIGNOFF) run signoff/dac10.toml; status=$$?; \
	echo; echo "signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^\s*$$'; \
	echo; $(PYTHON) characterisation/bench_cost.py build/signoff/dac10 || status=1; \
	exit $$status

rings: views
	@for description in $(DESCRIPTIONS); do \
		$(CODTILE) check-rings $$description || exit 1; \
		$(CODTILE) check-order $$description || exit 1; \
	done

# the committed report is held equal to this one by signoff
feed:
	@mkdir -p build
	$(PYTHON) characterisation/feed_network.py descriptions/dac10.toml --out build/feed_network.txt

test: rust-test python-test budget rings feed signoff

# the drop at four source contacts of the extracted matrix against the feed calculation; a study
# that takes about three minutes of one core, run on purpose and not by the tests
feed-points: views
	$(SIGNOFF) extract signoff/dac10.toml dac10_sources
	$(PYTHON) characterisation/feed_points.py build/extracted/dac10_sources.spice --work build/feed_points

# the sources bench's operating point by plain Newton against gmin stepping and a tight
# tolerance, at each corner and in one sample that needs the deck's nodeset, from the runs of
# the last sign-off; about four minutes of three cores
op-states:
	$(PYTHON) characterisation/op_states.py $(addprefix build/signoff/dac10/spec/sources/,tt ss_cold ff_hot tt_sample_2)

# the unit fit takes several minutes and is run on purpose, not by the tests
fit:
	$(PYTHON) characterisation/unit_fit.py

clean:
	rm -rf build

# committed abstracts, held to the built ones by signoff's rebuilt check
update-views: views
	mkdir -p views/lef
	cp build/lef/*.lef views/lef/
