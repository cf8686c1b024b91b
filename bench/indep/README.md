# bench/indep: independent re-simulation of the Liberty views

Used by tests/test_09_independent.py (and its reader and gates by tests/test_08_liberty.py).
Shares no code with `cellsynth.char`:

- `arc.sp.tmpl`, `chain.sp.tmpl`, `cycle.sp.tmpl`, `leak.sp.tmpl`: its own ngspice decks
  (string.Template);
- `indep.py`: runs them (own `.spiceinit` with the kit's OSDI files, own CDL-to-SPICE for a
  schematic) and measures with ngspice `meas` commands: 50 % delays, slews between the
  Liberty's thresholds, internal energy ½·VDD·(Q_VDD+Q_VSS) − ½·C·VDD·ΔV with the quiescent
  currents before and after the output's 50 % crossing removed, pin charge / VDD, and the
  leakage of a static state by an operating point;
  - `chain`: its own chain condition, three cells on one CK, the middle one's outputs falling
    after CK (delay and transition for a CK transition);
  - `arc`: three DDPL cycles at a table point of the Liberty's 7x7 axes (rail 0 first and rail 1
    first with the rails falling after CK as `chain` measured; rail 0 first with the rails low
    before CK): evaluation arcs (max of the two orders), the falling_edge precharge arcs in the
    chain condition and with the rails low, CK's charge on every edge (CK falling with both
    rails precharging), the rails' charges, CK's rise energy (hidden power);
  - `cycle`: one full DDPL cycle (the rails delta apart, chain-condition precharge):
    VDD·∫I(VDD) − the loads' C·VDD², for the energy closure;
- `libread.py`: a Liberty reader of its own; `compare.py`: the gates (tolerances passed in,
  from the spec); `libedit.py`: damaged copies for the just-past tests.

    python3 bench/indep/indep.py arc --netlist build/extract/ddpl_buf_x1/ddpl_buf_x1.pex.spice \
        --cell ddpl_buf_x1 --pins CK=CK,R0=A,O0=Y,R1=A_N,O1=Y_N,VDD=VDD,VSS=VSS \
        --section mos_tt --vdd 1.2 --temp 25 --tr 0.174 --load 0.039 --chain-load 0.001 \
        --thresholds lo=0.2,mid=0.5,hi=0.8,derate=1 --work build/runs/indep/manual
