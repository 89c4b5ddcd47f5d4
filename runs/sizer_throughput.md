# Sizer throughput

This run measures how many points of the Miller OTA problem (sizing/miller_ota.toml at tt, with its operating point, AC sweep of 50 points a decade and follower transient with a 1 ns step) the evaluation engine simulates per second. It sets batches of points against one ngspice process per point, in the same run on the same machine, and times the batched engine with 1, 2, 4 and 8 workers, three times each. The points are drawn uniformly in the normalized parameter space with seed 1, so they cover the whole range of each parameter and include points far from a working bias.

Command, from the project's root, with nothing else of this project running on the machine's 8 cores (a virtual machine, one thread per core):

    .venv/bin/python -m dhovel.sizer.throughput sizing/miller_ota.toml --points 320 --single 32 --library 4 --workers 1,2,4,8 --repeat 3 --run-dir build/sizer/throughput

Output:

    throughput: miller_ota at tt, 320 points, seed 1, 8 cores
    one process per point: 32 points in 17.91 s, 1.79 points/s
    one process per point, models loaded by .lib: 4 points in 17.97 s, 0.223 points/s
    batched, the same 32 points on one worker: 6.83 s, 4.69 points/s
    batched, 1 workers, run 1: 320 points in 67.22 s, 4.76 points/s, 0 without a result
    batched, 1 workers, run 2: 320 points in 59.43 s, 5.38 points/s, 0 without a result
    batched, 1 workers, run 3: 320 points in 61.37 s, 5.21 points/s, 0 without a result
    batched, 2 workers, run 1: 320 points in 30.55 s, 10.48 points/s, 0 without a result
    batched, 2 workers, run 2: 320 points in 28.09 s, 11.39 points/s, 0 without a result
    batched, 2 workers, run 3: 320 points in 27.91 s, 11.46 points/s, 0 without a result
    batched, 4 workers, run 1: 320 points in 15.04 s, 21.27 points/s, 0 without a result
    batched, 4 workers, run 2: 320 points in 16.24 s, 19.70 points/s, 0 without a result
    batched, 4 workers, run 3: 320 points in 16.76 s, 19.09 points/s, 0 without a result
    batched, 8 workers, run 1: 320 points in 8.33 s, 38.41 points/s, 0 without a result
    batched, 8 workers, run 2: 320 points in 8.91 s, 35.90 points/s, 0 without a result
    batched, 8 workers, run 3: 320 points in 9.32 s, 34.35 points/s, 0 without a result
    ratio, batched against one process per point: 2.6
    ratio, batched against one process per point loading the models by .lib: 21.1
    scaling at 1 workers: median 5.21 points/s, 100% of linear
    scaling at 2 workers: median 11.39 points/s, 109% of linear
    scaling at 4 workers: median 19.70 points/s, 94% of linear
    scaling at 8 workers: median 35.90 points/s, 86% of linear

| Figure | Result | Aim |
|---|---|---|
| batched against one process per point, the same 32 points | 2.6 | at least 20, not met |
| batched against one process per point loading the models by .lib | 21.1 | for reference |
| scaling at 8 workers, median of three runs | 86% of linear | at least 70%, met |

## Why the ratio stays near 3

The aim of 20 assumed that loading the kit's models costs about 5 s per process, which is what a deck pays when it loads the models with `.lib sky130.lib.spice tt`, because ngspice then reads the whole library file. The engine writes the corner's section out as plain .include lines, as signoff does, and the models then load in about 0.3 s. One process per point costs about 0.5 s, and a point in a batch about 0.2 s. Of the batched point, alterparam and reset take about 70 to 85 ms, because reset parses the whole model deck again, and the analyses take the rest. That split comes from a separate timing of 20 copies of the template's default point in one process on one core, made while the template was written, whose command is not kept; this run measures only the totals. Batching therefore saves the process start and the model load, but not the parse that every new size needs, and the ratio cannot pass about 3 with this deck. Against a process per point that loads the models by .lib, the same batches are 21.1 times faster.

A higher ratio needs fewer parses per point, for example several copies of the testbenches with their own sizes in one deck, so that one reset serves many points. This has not been built.

## Spread

The machine's speed varies from run to run. Single runs of the 8-worker batch gave 68% and 104% of linear within a few minutes of each other, before each worker count was repeated, which is why the figure above is the median of three. Those single runs, and an earlier run with a 5 ns step and 10 points a decade, gave ratios of 2.1 to 3.1 against one process per point.
