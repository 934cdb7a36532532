CARGO ?= cargo
PYTHON ?= python3
SIGNOFF ?= signoff
CODTILE := target/release/codtile
DESCRIPTIONS := descriptions/dac10.toml
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: update-views all views test rust-test python-test budget rings feed feed-points signoff fit clean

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

# signoff's verdict decides the exit status; the pending list is printed either way
signoff: views
	@$(SIGNOFF) run signoff/dac10.toml; status=$$?; \
	echo; echo "signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^\s*$$'; \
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

# the unit fit takes several minutes and is run on purpose, not by the tests
fit:
	$(PYTHON) characterisation/unit_fit.py

clean:
	rm -rf build

# committed abstracts, held to the built ones by signoff's rebuilt check
update-views: views
	mkdir -p views/lef
	cp build/lef/*.lef views/lef/
