* leakage of the combinational instances at the DC operating point
op
@prints@
