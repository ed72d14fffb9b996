parameter: a deck parameter that --at can override
.param ref_resistance = 100
vs src 0 1
rs src out {ref_resistance}
rl out 0 1k
.control
op
.endc
.end
