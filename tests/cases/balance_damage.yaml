# Damaged copies of the extracted ddpl_buf_x1 (tests/damage.py makes them from the current
# extraction; tests/test_11_balance.py runs each on the balance bench at `point` and requires
# the E gate -- E_avg within the stored nominal's window, cellsynth/balance/limits.yaml
# `energy` -- to fail).  NED / NSD cannot see either: both rails still switch every cycle.
point: {temp_c: 27, mf: 3}
damages:
  # the PMOS that precharges half A's dynamic node (gate CK) removed: half A never precharges
  - {name: no_precharge_A, kind: remove_precharge, rail: A}
  # 1 fF more on half A's dynamic node (about two minimum inverter inputs): +C*VDD^2 per cycle
  - {name: extra_cap_A_1ff, kind: extra_cap, rail: A, c_ff: 1.0}
