"""Power balance of extracted cells: energy per cycle E, NED, NSD and per-sample CV(t).

    stimulus  DDPL and CMOS input waveforms (shared with cellsynth.postsim), from the spec; the
              balance bench's data words (every input transition repeated) and cycle windows
    run       ngspice decks (every input through the kit's balance.input_driver, the cell's own
              VDD source, .meas avg of its current per window, wrdata traces), the sweep
    metrics   numpy: every figure again from the raw traces, independently of .meas
    gate      the project's NED / NSD limits and E_avg nominals (limits.yaml), the checks
    report    reports/balance_<cell>.md

    python3 -m cellsynth.balance [--extended] [--report]      (see cellsynth/balance/__main__.py)

Definitions (references 000 section V, 001 section IV):
    E   = VDD * integral over one clock cycle of the current drawn from the cell's VDD; the
          cycle's window runs from the quiet middle of its precharge to the same point one
          period later (it ends on no CK or input edge)
    NED = (max E - min E) / max E          NSD = sigma_E / E_avg
over every measured cycle (each input transition 0->0, 0->1, 1->1, 1->0 repeated in steady
state) and both output-load cases (C_L1 / MF x C_L1 and swapped), per temperature and MF;
CV(t) = std / |mean| across those cycles of the supply current at each sample, summarised over
the whole cycle and over the evaluation phase.
"""
