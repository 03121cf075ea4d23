PYTHON ?= /usr/bin/python3
CONFIG ?= signoff/vilbiofront.toml
PLOT_RUNS := build/plots
MC_RUN ?= build/signoff/vilbiofront

.PHONY: plots plot-runs

plots: plot-runs
	$(PYTHON) benches/plots.py gain $(PLOT_RUNS)/ac_tt doc/gain.png
	$(PYTHON) benches/plots.py zin $(PLOT_RUNS)/ac_tt $(PLOT_RUNS)/ac_tt_booster_off doc/zin.png
	$(PYTHON) benches/plots.py noise $(PLOT_RUNS)/noise_tt doc/noise_density.png
	$(PYTHON) benches/plots.py mc $(MC_RUN) doc/mc_spread.png

# RUNS AT TYPICAL
# signoff sim exits 1 when a row is missed, as noise and the booster-off run are at
# tt, so exit 1 is let through. plots.py refuses a run that left no post log with
# figures or no curve file. The ac runs name the corner's own supply and temperature,
# because the crossing rows would add four runs of their own.
plot-runs: netlists
	signoff sim $(CONFIG) ac --corner tt --at vdd=1.2 --at temp=27 --out $(PLOT_RUNS)/ac_tt || [ $$? -eq 1 ]
	signoff sim $(CONFIG) ac --corner tt --at vdd=1.2 --at temp=27 --at bst_on=0 --out $(PLOT_RUNS)/ac_tt_booster_off || [ $$? -eq 1 ]
	signoff sim $(CONFIG) noise --corner tt --out $(PLOT_RUNS)/noise_tt || [ $$? -eq 1 ]
