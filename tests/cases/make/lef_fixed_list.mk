# LEF rule with a fixed list of module prerequisites, kept in the Makefile itself
PY := .venv/bin/python

build/lef/%.lef: build/gds/%.gds build/cdl/%.cdl ilex/__init__.py ilex/cdl.py ilex/layers.py ilex/lef.py .venv/.done
	$(PY) -m ilex.lef $< --cdl build/cdl/$*.cdl --out $@
