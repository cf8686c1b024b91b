# bench/indep: independent re-simulation of the Liberty views

Used by tests/test_09_independent.py and tests/test_09b_indep_controls.py (helpers in
tests/indep_sims.py; its reader and gates by tests/test_08_liberty.py too).  Shares no code with
`cellsynth.char`:

- `arc.sp.tmpl`, `chain.sp.tmpl`, `cycle.sp.tmpl`, `leak.sp.tmpl`: its own ngspice decks
  (string.Template);
- `indep.py`: runs them (own `.spiceinit` with the kit's OSDI files, own CDL-to-SPICE for a
  schematic), the legal DDPL rail orders of a cell from its roles (every word with every order
  of the input pairs), and measures with ngspice `meas` commands: 50 % delays, slews between the
  Liberty's thresholds, internal energy ½·VDD·(Q_VDD+Q_VSS) − ½·C·VDD·|ΔV| of each output with
  the quiescent currents before and after the switching time removed, pin charge / VDD, and the
  leakage of a static state by an operating point;
  - `chain`: its own chain condition, three cells on one CK (every input pair of a cell is the
    output pair of the one before it), the middle one's outputs falling after CK;
  - `cycle`: one full DDPL cycle per legal order (the rails at the DDPL instants: a pair's second
    rail delta after its first, the pairs delta/pairs apart; chain-condition precharge):
    VDD·∫I(VDD) − the loads' C·VDD², for the energy closure;
- `arcs.py`: `probe` finds by simulation which rail closes which output in every legal order
  (the rails at the DDPL instants); `arc` simulates one DDPL cycle per legal order at a table
  point of the Liberty's 7x7 axes, the rails one per window as the Liberty header states (the
  DDPL gap after a rail that leaves an output open with one of its rails up), the precharge in
  the chain condition (rails falling after CK as `chain` measured) and in one more cycle with
  the rails low: every evaluation arc in every order that exercises it, the precharge arcs,
  CK's and the rails' hidden energies, every pin's charge;
- `cons.py` (`cons.sp.tmpl`): the setup / hold constraint of one input rail at one point of the
  constraint axes, by the definition the Liberty header states (CONSTRAINT ARCS, CONSTRAINT
  CRITERION): one copy per run, its own time plan and span, its own search (a bisection of 13
  runs), the dynamic nodes read from the netlist by itself, levels and crossings by `meas`
  (tests/test_09c_indep_constraints.py);
- `libread.py`: a Liberty reader of its own (`ddpl_roles`: clock, pairs P / P_N by name,
  outputs, each output's arcs); `compare.py`: the gates (tolerances passed in, from the spec);
  `libedit.py`: damaged copies for the just-past tests.

    python3 bench/indep/indep.py arc --netlist build/extract/ddpl_and2_x1/ddpl_and2_x1.pex.spice \
        --cell ddpl_and2_x1 --clock CK --pairs A:A_N,B:B_N --outputs Y:Y_N \
        --arcs "Y=A+B+B_N;Y_N=A_N+B+B_N" --section mos_tt --vdd 1.2 --temp 25 --tr 0.174 \
        --load 0.039 --chain-load 0.001 --probe-tr 0.0966 --delta 0.5 \
        --thresholds lo=0.2,mid=0.5,hi=0.8,derate=1 --work build/runs/indep/manual
