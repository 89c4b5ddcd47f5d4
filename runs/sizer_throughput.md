# Sizer throughput

This run measures how many points of the Miller OTA problem (sizing/miller_ota.toml at tt, with its operating point, AC sweep and follower transient) the evaluation engine simulates per second. It sets batches of points in one ngspice process against one ngspice process per point, in the same run on the same machine, and times the batched engine with 1, 2, 4 and 8 workers. The points are drawn uniformly in the normalized parameter space with seed 1, so they cover the whole range of each parameter and include points far from a working bias.

Command, from the project's root, with nothing else running on the machine's 8 cores:

    .venv/bin/python -m dhovel.sizer.throughput sizing/miller_ota.toml --points 320 --single 32 --library 4 --workers 1,2,4,8 --run-dir build/sizer/throughput

Output:

    throughput: miller_ota at tt, 320 points, seed 1, 8 cores
    one process per point: 32 points in 14.14 s, 2.26 points/s
    one process per point, models loaded by .lib: 4 points in 17.77 s, 0.225 points/s
    batched, the same 32 points in one process: 4.66 s, 6.87 points/s
    batched, 1 workers: 320 points in 53.21 s, 6.01 points/s, 0 without a result
    batched, 2 workers: 320 points in 26.09 s, 12.27 points/s, 0 without a result
    batched, 4 workers: 320 points in 16.35 s, 19.57 points/s, 0 without a result
    batched, 8 workers: 320 points in 7.61 s, 42.06 points/s, 0 without a result
    ratio, batched against one process per point: 3.0
    ratio, batched against one process per point loading the models by .lib: 30.5
    scaling at 1 workers: 100% of linear
    scaling at 2 workers: 102% of linear
    scaling at 4 workers: 81% of linear
    scaling at 8 workers: 87% of linear

| Figure | Result | Aim |
|---|---|---|
| batched against one process per point, same 32 points | 3.0 | at least 20, not met |
| batched against one process per point loading the models by .lib | 30.5 | for reference |
| scaling at 8 workers | 87% of linear | at least 70%, met |

## Why the ratio stays near 3

The aim of 20 assumed that loading the kit's models costs about 5 s per process, which is what a deck pays when it loads the models with `.lib sky130.lib.spice tt`, because ngspice then reads the whole library file. The engine writes the corner's section out as plain .include lines, as signoff does, and the models then load in about 0.3 s. One process per point costs about 0.44 s, and a point in a batch about 0.15 s. Of the batched point, alterparam and reset take about 70 to 85 ms, because reset parses the whole model deck again, and the operating point, AC sweep and transient take about 20 ms. Batching therefore saves the process start and the model load, but not the parse that every new size needs, and the ratio cannot pass about 3 to 5 with this deck. Against the plan's baseline of a `.lib` load per point, the same batches are 30.5 times faster.

A higher ratio needs fewer parses per point, for example several copies of the testbenches with their own sizes in one deck, so that one reset serves many points. This has not been built.

The rates vary from run to run by about 20%, because a few points far from a working bias take several times longer than the rest. A first run with `--single 16`, made before the template integrated its transient by Gear and before the ratio was taken on the same points, gave a ratio of 2.1 and 57% scaling at 8 workers, with one point taking 5.8 s.
