# Datasheet plots

.PHONY: datasheet-plots datasheet-temperature-plot search-transient

# Write the search transient at the typical corner for its plot
search-transient: all
	signoff sim sweeps/quick.toml calib --corner tt --at write_search=1 --out build/datasheet/search

# Draw the plots from the folder that the last `make test` or `signoff run signoff/emelna.toml` left,
# the search transient and the model's temperature record. No simulation runs here, so rerun
# those first when the design changes.
datasheet-plots: python-packages
	python3 doc/datasheet_plots.py build/signoff/emelna build/model/temperature.csv --search build/datasheet/search
	python3 doc/datasheet_table.py build/signoff/emelna --flow build/flow/flow_report.txt

# Draw the temperature plot alone from the last make model-temperature
datasheet-temperature-plot: python-packages
	python3 doc/datasheet_plots.py build/signoff/emelna build/model/temperature.csv --only temperature
