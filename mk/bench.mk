# Benchmark of the layout engine (bench/engine/bench.py): the synthetic static-CMOS chains of
# bench/engine/synth.py (N = 8, 16, 32, 64) and every CDL in tests/cases/gen/ and cells/, each
# laid out by a fresh `python3 -m cellsynth.layout --cdl FILE CELL` (build folder under
# build/bench/): wall time, peak memory, width, area and area per transistor beside the kit's
# counterpart (sg13g2_*_1 or _2).  A cell the engine refuses is recorded with its message.
#   make bench-engine   reports/engine_benchmark.md and build/bench/engine_benchmark.json
# Not part of `all` (the times depend on the machine); it rewrites the committed report.
.PHONY: bench-engine
bench-engine: | venv
	$(PY) bench/engine/bench.py
