# Closed loop against differential evolution

`make bench-loop` sizes the driver from `configs/cml_driver.toml`, then reaches the same swing, supply current and bandwidth at the typical corner twice. The first time the closed loop of `make resize` runs. The second time `scipy.optimize.differential_evolution` searches three scales of the sized design for them: the tail ratio (I_MOD), the output followers' sink fingers and the predriver pair's sink fingers, with the pair's loads scaled against its current so that the switch drive holds. Both are judged by the same dc and ac benches in ngspice, and both stop when every figure lies within the configuration's 2 % of the figures that the loop reached. Evolution runs with seed 20261220, a population of 5 x 3 members, no polishing, and at most 30 generations as its limit. Every member of a generation is simulated at once, so it costs two ngspice runs.

`make bench-loop` at commit ebf9049, under `taskset -c 4-7` on the 8-core development machine, printed the figures below. It took 66 s in all, most of it in the two sizings.

| method | ngspice runs | passes or generations | figures reached at typical |
| --- | --- | --- | --- |
| closed loop | 2 | 1 pass | 0.8911 Vppd, 23.54 mA, 16.64 GHz |
| differential evolution | 60 | 1 generation after the first population | 0.8780 Vppd, 23.14 mA, 16.68 GHz (1.5 %, 1.7 % and 0.2 % from the loop's) |

Evolution took 30 times as many ngspice runs as the loop. Its best member of the first generation already lay within 2 % of every figure, so this is the least that it can take with this population. The loop needed one pass because the sizer's model agreed with ngspice on swing and supply current within 0.05 %, and its bandwidth estimate, 5 % high, was corrected without changing the design.
