# Cases for the power-balance gate (cellsynth/balance/gate.py) around the committed limits
# (cellsynth/balance/limits.yaml).  tests/test_11_balance.py builds each energy set from the
# limits, recomputes NED/NSD from it (numpy path and .meas path) and checks the verdict.
#   shape one_low:      8 energies, one of them lower: NED = target, NSD ~ 0.33 x NED
#   shape two_clusters: 4 + 4 energies at E0(1 +- s): NSD = target, NED ~ 2 x NSD
#   shape measured:     the measured ddpl_buf_x1 energies (27 C, limits.yaml), deviations from
#                       their mean scaled so that `figure` reaches `factor` x its limit
# figure/factor: which figure is set, as a multiple of its limit.  fail: the figures that
# must fail (empty = must pass).
e0_fj: 34.2
cases:
  - {name: ned_just_over,        shape: one_low,      figure: NED, factor: 1.001, fail: [NED]}
  - {name: ned_just_under,       shape: one_low,      figure: NED, factor: 0.999, fail: []}
  - {name: nsd_just_over,        shape: two_clusters, figure: NSD, factor: 1.001, fail: [NSD]}
  - {name: nsd_just_under,       shape: two_clusters, figure: NSD, factor: 0.999, fail: []}
  - {name: measured_nsd_over,    shape: measured,     figure: NSD, factor: 1.001, fail: [NSD]}
  - {name: measured_ned_over,    shape: measured,     figure: NED, factor: 1.001, fail: [NED, NSD]}
  - {name: measured_as_is,       shape: measured,     figure: NED, factor: null,  fail: []}
