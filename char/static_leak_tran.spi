* leakage of the sequential instances: their inputs write the state by @t_set@ ns, then hold
* it; the steps grow to @t_max@ ns, so the run reaches @t_stop@ ns, where every internal node
* has settled (at 1 us a flop's inner stack nodes still carried several times the leakage),
* and the supply current is averaged over the last tenth; Q is read to prove the state
tran @t_step@n @t_stop@n 0 @t_max@n
@meas@
