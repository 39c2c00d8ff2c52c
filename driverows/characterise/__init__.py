"""Characterisation: our own ngspice 45 runs on Magic-extracted netlists, and the Liberty
written from them. Imports run one way, top to bottom:

  models         the kit's model library cut to the g5v0d10v5 devices, at run time
  runner         corners, axes, specs, netlists, the content-hash cache, the one simulator pool
  combinational  arcs of logic functions, 7 x 7 arc tables, the static deck (pin cap + leakage)
  sequential     edge arcs, constraint/pulse-width bisection, leakage per written state
  batch          every (corner, cell) of a run
  liberty        writer (one file per corner) and reader of our Liberty
  __main__       `python -m driverows.characterise` (make liberty / make corners)

Testbenches and measure files stay in char/, apart from the code, as in the tutorial's
cicsim flow."""
