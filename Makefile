# OBRA: build, unit tests, characterisation and sign-off.
# No -march=native anywhere (gcc 12 miscompiles under it on some hosts).

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -g -Wall -Wextra -Wno-unused-parameter
CPPFLAGS += -Isrc -isystem /usr/include/eigen3 -MMD -MP
LDLIBS   += -lboost_program_options -lcrypto -lpthread
BUILD    ?= build/obj
# Compile on every core; recipe lines of one target still run in order.
MAKEFLAGS += -j$(shell nproc)

LIB_SRC  := $(sort $(filter-out src/obra.cpp,$(wildcard src/*/*.cpp)))
LIB_OBJ  := $(LIB_SRC:%.cpp=$(BUILD)/%.o)
TEST_SRC := $(sort $(wildcard tests/unit/*.cpp))
TEST_OBJ := $(TEST_SRC:%.cpp=$(BUILD)/%.o)


.PHONY: all check model lib merge samples signoff clean fixtures study install bench
all: bin/obra

bin/obra: $(LIB_OBJ) $(BUILD)/src/obra.o
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LDLIBS)

$(BUILD)/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

build/test/unit_tests: $(LIB_OBJ) $(TEST_OBJ)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ -lgtest -lgtest_main $(LDLIBS)

# The README's test command: every unit test.
check: build/test/unit_tests bin/obra
	./build/test/unit_tests

# One module's tests alone, while working on it: make unit-liberty
unit-%:
	@mkdir -p build/unit
	$(CXX) $(filter-out -MMD -MP,$(CPPFLAGS)) $(CXXFLAGS) -o build/unit/$* \
	  $(sort $(wildcard src/$*/*.cpp) $(wildcard src/units/*.cpp)) $(EXTRA) \
	  $(wildcard tests/unit/$*_*.cpp) -lgtest -lgtest_main $(LDLIBS)
	./build/unit/$*

# The rooms call one another (the study's evaluation in src/fit judges as
# verify does, the steps drive every room), so the others are linked too.
unit-%: EXTRA += $(filter-out src/$*/% src/units/%,$(LIB_SRC))

-include $(LIB_OBJ:.o=.d) $(TEST_OBJ:.o=.d) $(BUILD)/src/obra.d

clean:
	rm -rf build bin

# ---------------------------------------------------------------------------
# Characterisation: make lib CELLS="lpflow_clkinvkapwr_2" VIEW=plain CORNER=tt
# CELLS defaults to the six cells of cells.txt; short names, the prefix
# sky130_fd_sc_hd__ is added.
CELLS    ?= lpflow_clkinvkapwr_2 lpflow_clkbufkapwr_8 lpflow_inputiso1p_1 lpflow_isobufsrc_4 lpflow_inputiso0n_1 lpflow_inputisolatch_1
VIEW     ?= plain
CORNER   ?= tt
KIT      ?= sky130A
JOBS     ?= 2
BUDGET   ?= 10
WORK     ?= build/obra
CORNER_NAME := $(patsubst tt,tt_025C_1v80,$(patsubst ss,ss_100C_1v40,$(patsubst ff,ff_n40C_1v95,$(CORNER))))
LIBDIR   := lib/$(VIEW)/$(CORNER_NAME)
MERGED   := $(LIBDIR)/obra_sky130_fd_sc_hd__$(CORNER_NAME).lib
SAMPLES  := samples/$(VIEW)/$(CORNER_NAME)

# The old merged library goes first, so a failed step never leaves a stale one
# for signoff to judge. A failed point or a verify miss does not stop the
# merge: run records it, fit and write leave its arc's cell out, verify lists
# the cells whose every arc passed, the merge takes those, and lib fails at
# the end where run, fit or write failed or verify found a pending row
# missing or stale.
# The model without verify or merge: plan, run, fit, write. The plane fault
# builds this on its copy, then runs verify.
model: bin/obra
	@mkdir -p $(WORK)
	rm -f $(WORK)/run.status $(WORK)/fit.status $(WORK)/write.status
	printf '%s\n' $(CELLS) > $(WORK)/cells.txt
	./bin/obra plan --kit $(KIT) --corner $(CORNER) --cells $(WORK)/cells.txt --budget $(BUDGET) --work $(WORK)
	./bin/obra run -j $(JOBS) --work $(WORK); echo $$? > $(WORK)/run.status
	./bin/obra fit -j $(JOBS) --work $(WORK); echo $$? > $(WORK)/fit.status
	./bin/obra write -j $(JOBS) -o lib --work $(WORK); echo $$? > $(WORK)/write.status

# The report is written into the work folder and copied here for commit.
lib: bin/obra
	rm -f $(MERGED) $(WORK)/verify.status
	$(MAKE) --no-print-directory model
	./bin/obra verify --dense -j $(JOBS) --pending signoff/pending --work $(WORK); echo $$? > $(WORK)/verify.status
	@test -f $(WORK)/reports/verify_$(VIEW)_$(CORNER_NAME).md || { echo "make lib: obra verify stopped before it wrote its report and cells.list (see above)"; exit 1; }
	@mkdir -p reports
	cp $(WORK)/reports/verify_$(VIEW)_$(CORNER_NAME).md reports/
	$(MAKE) --no-print-directory merge
	@test "$$(cat $(WORK)/run.status)" = 0 || { echo "make lib: obra run had failed points (see above); their arcs are left out"; exit 1; }
	@test "$$(cat $(WORK)/fit.status)" = 0 || { echo "make lib: obra fit failed on some arcs (see above); they are left out"; exit 1; }
	@test "$$(cat $(WORK)/write.status)" = 0 || { echo "make lib: obra write left cells out (see above)"; exit 1; }
	@test "$$(cat $(WORK)/verify.status)" = 0 || { echo "make lib: obra verify found a left-out cell without its pending row, or a listed cell that passes (see above)"; exit 1; }

# bin/obra and its deck templates, laid out as obra looks for them.
PREFIX ?= /usr/local
install: bin/obra
	install -d $(DESTDIR)$(PREFIX)/bin $(DESTDIR)$(PREFIX)/share/obra/templates
	install -m 755 bin/obra $(DESTDIR)$(PREFIX)/bin/obra
	install -m 644 templates/* $(DESTDIR)$(PREFIX)/share/obra/templates/

# header.lib and the cells of cells.list (verify's, after make lib; write's,
# after make model alone) into the merged library.
merge:
	@test "$$(tail -n 1 $(LIBDIR)/header.lib)" = "}" || { echo "make merge: $(LIBDIR)/header.lib does not close its library group"; exit 1; }
	{ sed '$$d' $(LIBDIR)/header.lib; while read -r c; do cat "$(LIBDIR)/cells/$$c.lib" || exit 1; done < $(LIBDIR)/cells.list; echo "}"; } > $(MERGED).tmp
	mv $(MERGED).tmp $(MERGED)
	@echo "make merge: $(MERGED) holds $$(wc -l < $(LIBDIR)/cells.list) cell(s)"

# The committed Liberty samples, regenerated from the built cells.
samples:
	@mkdir -p $(SAMPLES)
	cp $(LIBDIR)/cells/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib $(LIBDIR)/cells/sky130_fd_sc_hd__lpflow_clkbufkapwr_8.lib \
	  $(LIBDIR)/cells/sky130_fd_sc_hd__lpflow_inputisolatch_1.lib $(SAMPLES)/

signoff:
	signoff run signoff/obra-plain.toml

# OBRA's plan, run, fit and write against brute force on the kit's grid, one
# after the other on the same JOBS workers, each from an empty cache. A
# benchmark, not a test: nothing gates on its time. Its report is copied to
# reports/ for commit.
BENCH := build/bench
bench: bin/obra
	@mkdir -p $(BENCH)
	printf '%s\n' $(CELLS) > $(BENCH)/cells.txt
	./bin/obra bench --kit $(KIT) --corner $(CORNER) --cells $(BENCH)/cells.txt --budget $(BUDGET) -j $(JOBS) --work $(BENCH)
	@mkdir -p reports
	cp $(BENCH)/reports/bench_$(VIEW)_$(CORNER_NAME).md reports/

# The fit study's fixtures (tests/study/): verify's dense direct runs of each
# built cell (written points and centres, both edges, delay and transition),
# with the cache keys of its DC runs (a stage's sweep, or a branch table of an
# edge-triggered arc) and the command that made them. Run after make lib.
# A failed DC run stops the copy, as the study could not refit its arc.
DENSE := $(WORK)/verify/$(VIEW)/$(CORNER_NAME).tsv
RESULTS := $(WORK)/results/$(VIEW)/$(CORNER_NAME)
fixtures:
	@mkdir -p tests/study
	@test -f $(DENSE) || { echo "make fixtures: no $(DENSE): run make lib first"; exit 1; }
	@test -f $(RESULTS).iv.tsv && test -f $(RESULTS).branch.tsv && test -f $(RESULTS).cap.tsv || { echo "make fixtures: no $(RESULTS).iv.tsv, .branch.tsv or .cap.tsv: run make lib first"; exit 1; }
	keys='NR > 1 && index($$1, cell ":") == 1 { \
	  if ($$(key + 1) != "-") { print "make fixtures: " FILENAME ":" NR ": " head " " $$2 " of " $$1 " failed: " $$(key + 1) > "/dev/stderr"; exit 1 } \
	  print head ": " $$1 " " $$2 " key " $$key }'; \
	for c in $(CELLS); do \
	  f=tests/study/$$c.$(CORNER_NAME).$(VIEW); \
	  awk -F'\t' -v cell=sky130_fd_sc_hd__$$c 'NR == 1 || $$1 == cell' $(DENSE) > $$f.tsv; \
	  test "$$(wc -l < $$f.tsv)" -gt 1 || { echo "make fixtures: no dense rows for $$c"; exit 1; }; \
	  { echo "fixture: sky130_fd_sc_hd__$$c, corner $(CORNER_NAME), view $(VIEW)"; \
	    echo "generator: make lib CELLS=\"$(CELLS)\" CORNER=$(CORNER) BUDGET=$(BUDGET) && make fixtures (obra verify --dense, then this copy)"; \
	    echo "rows: $$f.tsv, one per written point or cell centre; sim values in ns"; \
	    awk -F'\t' -v cell=sky130_fd_sc_hd__$$c -v head="dc sweep" -v key=7 "$$keys" $(RESULTS).iv.tsv && \
	    awk -F'\t' -v cell=sky130_fd_sc_hd__$$c -v head="dc table" -v key=8 "$$keys" $(RESULTS).branch.tsv && \
	    awk -F'\t' -v cell=sky130_fd_sc_hd__$$c -v head="cap table" -v key=8 "$$keys" $(RESULTS).cap.tsv; \
	  } > $$f.meta || { rm -f $$f.meta; exit 1; }; \
	done

# The fit study (architecture section 7): refits the surrogate and the
# closed-form baseline on the committed dense fixtures under tests/study/ and
# prints, per fixture, the unseen checks failing, the worst and the median
# error of each; reports/fit_study.md holds its output and names its run.
STUDY_SRC := $(sort $(wildcard tests/study/*.cpp))
STUDY_OBJ := $(STUDY_SRC:%.cpp=$(BUILD)/%.o)
# Here, not with the others above: STUDY_OBJ is empty until this point, and
# without its dependencies the driver keeps objects built on older headers.
-include $(STUDY_OBJ:.o=.d)
build/study/study: $(LIB_OBJ) $(STUDY_OBJ)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LDLIBS)

# The study CI runs: the plan's design and budget on every fixture, the
# surrogate as built against the closed-form baseline (reports/fit_study.md).
# The DC sweeps come from the work folder's cache where make lib left them.
STUDY_FIXTURES := $(sort $(wildcard tests/study/*.tsv))
study: build/study/study
	./build/study/study --work $(WORK) --design spread --budget 10 --report reports/fit_study.md $(STUDY_FIXTURES)

# The alternatives the plan weighed: both point designs at budgets 10, 8 and
# 6, the absolute residual, and residual length scales either side of the
# chosen 0.4. With five arcs now node graphs these are eleven passes over the
# fixtures of about 5.7 minutes each (make study's one pass here), an hour of
# one core, so they are not in CI; run after make lib, four at once, and
# commit the reports.
STUDY_ALTERNATIVES := study-designs study-absolute study-length-0.3 study-length-0.5
.PHONY: study-alternatives $(STUDY_ALTERNATIVES)
study-alternatives: $(STUDY_ALTERNATIVES)
study-designs: build/study/study
	./build/study/study --work $(WORK) --design spread first --budget 10 8 6 --report reports/fit_study_designs.md $(STUDY_FIXTURES)
study-absolute: build/study/study
	./build/study/study --work $(WORK) --residual absolute --report reports/fit_study_absolute.md $(STUDY_FIXTURES)
study-length-0.3: build/study/study
	./build/study/study --work $(WORK) --length-scale 0.3 --budget 10 8 --report reports/fit_study_length_0.3.md $(STUDY_FIXTURES)
study-length-0.5: build/study/study
	./build/study/study --work $(WORK) --length-scale 0.5 --budget 10 8 --report reports/fit_study_length_0.5.md $(STUDY_FIXTURES)
