RUN ?= build/signoff/raiband
PUSHING ?= build/pushing
RUN_COMMIT = $(shell git -C $(RUN) describe --always --dirty 2>/dev/null)
RUN_DATE = $(shell date -u -r $(RUN)/report.json +%Y-%m-%d 2>/dev/null)
LABEL ?= run of commit $(RUN_COMMIT) on $(RUN_DATE)
PUSHING_LABEL ?= make pushing-compare run of commit $(shell git -C $(PUSHING) describe --always --dirty 2>/dev/null) \
  on $(shell date -u -r $(PUSHING)/with_m13.log +%Y-%m-%d 2>/dev/null)

.PHONY: datasheet plots

datasheet:
	tclsh doc/datasheet.tcl $(RUN) "$(LABEL)"

# the comparison with and without M13 is plotted when make pushing-compare has run
plots:
	tclsh doc/plots.tcl $(RUN) "$(LABEL)" $(if $(wildcard $(PUSHING)/with_m13),$(PUSHING) "$(PUSHING_LABEL)")
