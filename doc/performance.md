# Performance

## Sizing time

`make bench-size` unpacks commit 4c51a48 into `build/bench-size/`, where it reads this tree's characterisation tables, and runs `python -m tupcml size` on both committed configurations, in that tree and in this one, one after the other on one core. It prints both times and their ratio. The table below is its output at commit fe5d707, on core 7 of the 8-core development machine, while a CI run occupied cores 0 and 1.

| configuration | 4c51a48 | fe5d707 | ratio |
| --- | --- | --- | --- |
| `cml_driver` | 46.5 s | 12.3 s | 3.8 |
| `driver_ac_0p6` | 44.0 s | 10.9 s | 4.0 |

An earlier run of the same sizer code, at commit 9e5fc00 with the machine otherwise idle but for the test suite on two other cores, gave 50.0 s against 10.9 s (4.6) and 45.0 s against 11.6 s (3.9).

A sizing evaluates the driver's DC levels at 11 cases in two states many times over, and most of those evaluations come from the divider-tap search. The time went down through these changes, none of which changes the record that `make resize` writes.

- The tables are read once a process with numpy instead of field by field, which took about 10 s of each sizing's 50 s at commit 4c51a48.
- The lookups of VBE, beta and sink current work on plain lists. A current that is held near or below its threshold is found by inverting the VBE that the lookup gives, and not by 50 bisection steps.
- The divider, the predriver loads and the output network are solved in closed form, not by general nodal analysis.
- While the sizing steps run, and in the tap search, each case's passes start from the levels last found for that case. In two instrumented runs of the `cml_driver` sizing, one without and one with these starts, the passes of the biased state went from 19,455 to 12,700. The finished design is evaluated from a cold start.

Eight times was the aim, and it was not reached. In an instrumented run of the sizer code of commit fe5d707 on one core, the sizing of `cml_driver` took 11.4 s. Of that, 6.1 s went to the tap search, 1.9 s to reading the four MOS tables and three fT tables, and 1.2 s to 55 bandwidth estimates. The tap search evaluates the whole driver at all 22 cases and states for each of its 220 probes, and each evaluation repeats about 3.5 passes of pure Python work per case.

The cases of one design were also evaluated together in lockstep, with one numpy array element a case. That version gave the same record to the last digit, but in two runs of the `cml_driver` sizing on one core it took 10.8 s where the version now committed took 10.2 s, because numpy's cost per call on 11-element arrays is as large as the interpreter's work that it saves. It was not kept. A search that needs fewer probes per tap edge would move the window ends within their 0.5 mV resolution, and with them the divider lengths, so it was not tried.

## Closed loop against differential evolution

`make bench-loop` sizes the driver from `configs/cml_driver.toml`, then reaches the same swing, supply current and bandwidth at the typical corner twice. The first time the closed loop of `make resize` runs. The second time `scipy.optimize.differential_evolution` searches three scales of the sized design for them: the tail ratio (I_MOD), the output followers' sink fingers and the predriver pair's sink fingers, with the pair's loads scaled against its current so that the switch drive holds. Both are judged by the same dc and ac benches in ngspice, and both stop when every figure lies within the configuration's 2 % of the figures that the loop reached. Evolution runs with seed 20261220, a population of 5 x 3 members, no polishing, and at most 30 generations as its limit. Every member of a generation is simulated at once, so it costs two ngspice runs.

`make bench-loop` at commit ebf9049, under `taskset -c 4-7` on the 8-core development machine, printed the figures below. It took 66 s in all, most of it in the two sizings.

| method | ngspice runs | passes or generations | figures reached at typical |
| --- | --- | --- | --- |
| closed loop | 2 | 1 pass | 0.8911 Vppd, 23.54 mA, 16.64 GHz |
| differential evolution | 60 | 1 generation after the first population | 0.8780 Vppd, 23.14 mA, 16.68 GHz (1.5 %, 1.7 % and 0.2 % from the loop's) |

Evolution took 30 times as many ngspice runs as the loop. Its best member of the first generation already lay within 2 % of every figure, so this is the least that it can take with this population. The loop needed one pass because the sizer's model agreed with ngspice on swing and supply current within 0.05 %, and its bandwidth estimate, 5 % high, was corrected without changing the design.
