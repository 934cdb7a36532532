CARGO ?= cargo
PYTHON ?= python3
SIGNOFF ?= signoff
CODTILE := target/release/codtile
DESCRIPTIONS := descriptions/dac10.toml
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: update-views all views test rust-test python-test budget signoff fit clean

all: views

$(CODTILE): $(SOURCES)
	$(CARGO) build --release --locked

views: $(CODTILE)
	@for description in $(DESCRIPTIONS); do $(CODTILE) build $$description || exit 1; done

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

test: rust-test python-test budget signoff

# the unit fit takes several minutes and is run on purpose, not by the tests
fit:
	$(PYTHON) characterisation/unit_fit.py

clean:
	rm -rf build

# committed abstracts, held to the built ones by signoff's rebuilt check
update-views: views
	mkdir -p views/lef
	cp build/lef/*.lef views/lef/
