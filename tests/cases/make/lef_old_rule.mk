# LEF rule as the Makefile had it before the prerequisites followed the imports
PY := .venv/bin/python

build/lef/%.lef: build/gds/%.gds build/cdl/%.cdl ilex/lef.py
	$(PY) -m ilex.lef $< --cdl build/cdl/$*.cdl --out $@
