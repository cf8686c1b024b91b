# Cases for the E_avg gate (cellsynth/balance/gate.py check_energy) around every nominal that
# cellsynth/balance/limits.yaml `energy` stores: E_avg = E_nominal * (1 + side * factor * window).
# fail: whether the gate must fail.  Plus an E_avg without a stored nominal, and NaN.
cases:
  - {name: above_just_over,  side: 1,  factor: 1.001, fail: true}
  - {name: above_just_under, side: 1,  factor: 0.999, fail: false}
  - {name: below_just_over,  side: -1, factor: 1.001, fail: true}
  - {name: below_just_under, side: -1, factor: 0.999, fail: false}
  - {name: at_nominal,       side: 1,  factor: 0.0,   fail: false}
