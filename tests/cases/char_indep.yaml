# Inputs of tests/test_08_liberty.py and tests/test_09_independent.py (written by hand).
# The gates themselves (liberty_regen_rel/abs_ps, arc_resim_rel/abs_ps) come from the spec;
# the made-up cases below sit a fraction of a gate's own allowance past it or inside it.
just_past: 1.01          # 1.01 x the allowance: must fail (1 % gate -> 1.01 %, 5 % -> 5.05 %)
just_inside: 0.99        # 0.99 x the allowance: must pass

# Reference figures perturbed by the just-past cases: one where the relative part of a gate
# is the larger, one where the absolute (ps) part is, one that is not a time (rel only).
figures:
  - {name: rel_time, value: 0.2566, time: true}      # ns
  - {name: abs_time, value: 0.0200, time: true}      # ns
  - {name: energy,   value: 0.00602, time: false}    # pJ

# A damaged copy of the committed Liberty: one delay halved.  Both the regeneration gate and
# the independent re-simulation must catch it (index is a re-simulated point below).
damage:
  corner: typ
  cell: ddpl_buf_x1
  pin: Y
  related_pin: A
  table: cell_rise
  index: [2, 2]
  factor: 0.5

# Table points (index_1, index_2) of the kit's 7x7 axes re-simulated by bench/indep for every
# cell: [2, 2] is 0.174 ns / 0.039 pF; [1, 3] and [3, 5] are points of the 7x7 grid that the
# former 4x4 tables did not hold.
resim:
  - {corner: typ,  index: [2, 2]}
  - {corner: typ,  index: [3, 5]}
  - {corner: slow, index: [2, 2]}
  - {corner: fast, index: [1, 3]}

# The arc of gate (a): one per cell, at the first typ point above.
arc_gate: {cell: ddpl_buf_x1, pin: Y, related_pin: A, table: cell_rise}

# Energy closure (tests/test_09b_energy.py): one DDPL cycle summed from the Liberty at this table
# point against bench/indep's simulation of one full cycle, at these corners (gate:
# spec gates.energy_closure_rel).  A damaged copy (the precharge energy CK -> Y scaled by
# `factor`) must fail the gate.
closure:
  corners: [typ, slow]
  index: [2, 2]
  damage: {pin: Y, related_pin: CK, table: fall_power, factor: 0.5}
