"""Power balance of extracted cells: energy per cycle E, NED, NSD and per-sample CV(t).

    stimulus  DDPL and CMOS input waveforms (shared with cellsynth.postsim), from the spec
    run       ngspice decks (.meas integ of the supply current, wrdata traces), the sweep
    metrics   numpy: every figure again from the raw traces, independently of .meas
    gate      the project's NED / NSD limits (limits.yaml) and the check against them
    report    reports/balance_<cell>.md

    python3 -m cellsynth.balance [--extended] [--report]      (see cellsynth/balance/__main__.py)

Definitions (references 000 section V, 001 section IV):
    E   = VDD * integral over one clock cycle of the current drawn from the cell's VDD
    NED = (max E - min E) / max E          NSD = sigma_E / E_avg
over every input transition (0->0, 0->1, 1->0, 1->1) and both output-load cases, per
temperature; CV(t) = std / |mean| across those cases of the supply current at each sample.
"""
