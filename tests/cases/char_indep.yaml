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

# Damaged copies of the committed Liberty: one delay halved per cell.  Both the regeneration
# gate and the independent re-simulation must catch it (index is a re-simulated point below).
damage:
  - {corner: typ, cell: ddpl_buf_x1, pin: Y, related_pin: A, table: cell_rise, index: [2, 2], factor: 0.5}
  - {corner: typ, cell: ddpl_and2_x1, pin: Y, related_pin: B, table: cell_rise, index: [2, 2], factor: 0.5}
  - {corner: typ, cell: ddpl_xor2_x1, pin: Y_N, related_pin: A, table: cell_rise, index: [2, 2], factor: 0.5}

# Table points (index_1, index_2) of the kit's 7x7 axes re-simulated by bench/indep for every
# cell: [2, 2] is 0.174 ns / 0.039 pF; [1, 3] and [3, 5] are points of the 7x7 grid that the
# former 4x4 tables did not hold.
resim:
  - {corner: typ,  index: [2, 2]}
  - {corner: typ,  index: [3, 5]}
  - {corner: slow, index: [2, 2]}
  - {corner: fast, index: [1, 3]}

# The arc of gate (a): one per cell, at the first typ point above.
arc_gate:
  - {cell: ddpl_buf_x1, pin: Y, related_pin: A, table: cell_rise}
  - {cell: ddpl_buf_x2, pin: Y, related_pin: A, table: cell_rise}
  - {cell: ddpl_and2_x1, pin: Y, related_pin: B, table: cell_rise}
  - {cell: ddpl_xor2_x1, pin: Y_N, related_pin: A, table: cell_rise}

# Damaged copies of one evaluation arc of each two-input gate (a delay doubled, the edge
# swapped, the sense swapped, and -- min_for_max: true -- the delay replaced by the fastest
# order's): each must fail.  The AND's B_N -> Y_N is an arc whose orders the bench tells apart
# (slowest and fastest more than the gate apart); the XOR's orders all lie within the gate of
# each other (min_for_max: false: the test checks that they do, so that such a swap is harmless).
gate_controls:
  - {corner: typ, cell: ddpl_and2_x1, pin: Y_N, related_pin: B_N, index: [2, 2], min_for_max: true}
  - {corner: typ, cell: ddpl_xor2_x1, pin: Y, related_pin: B_N, index: [2, 2], min_for_max: false}

# Energy closure (tests/test_09b_indep_controls.py): one DDPL cycle summed from the Liberty at
# this table point against bench/indep's simulation of one full cycle per legal rail order
# (mean), at these corners (gate: spec gates.energy_closure_rel).  A damaged copy (the
# precharge energy CK -> Y scaled by `factor`) must fail the gate.
closure:
  corners: [typ, slow]
  index: [2, 2]
  damage: {table: fall_power, factor: 0.5}

# tests/test_08_liberty.py: the gates' table points regenerated in CI (the whole gates:
# `make liberty-check`).  At typ both ends of both axes (the smallest step and the longest
# windows) and the datasheet's point; at slow and fast the datasheet's point.
char_regen:
  - {corners: [typ], points: [[0, 0], [2, 2], [6, 6]]}
  - {corners: [slow, fast], points: [[2, 2]]}
