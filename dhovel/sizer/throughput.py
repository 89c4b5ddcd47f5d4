# Throughput of batched evaluation

import argparse
import dataclasses
import os
import sys
import time

import numpy

from dhovel import kit
from dhovel.sizer import engine, problem


def rate(function, count):
    start = time.perf_counter()
    function()
    seconds = time.perf_counter() - start
    return count / seconds, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dhovel.sizer.throughput",
                                     description="Points per second, batched against one ngspice process per point.")
    parser.add_argument("problem")
    parser.add_argument("--points", type=int, default=160, help="points of each batched run")
    parser.add_argument("--single", type=int, default=16, help="points run one ngspice process each")
    parser.add_argument("--library", type=int, default=4, help="points run one process each, loading the models by .lib")
    parser.add_argument("--workers", default="1,2,4,8", help="worker counts of the scaling runs")
    parser.add_argument("--repeat", type=int, default=3, help="runs of each worker count, of which the median counts")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--run-dir", default="build/sizer/throughput")
    options = parser.parse_args(argv)
    sizing = problem.load(options.problem)
    corner = sizing.corners[0]
    sizing.corners = [corner]
    if (corner.res, corner.cap) != ("typical", "typical"):
        parser.error(f"corner {corner.name} has its own passives, which a .lib section does not load")
    generator = numpy.random.default_rng(options.seed)
    points = [sizing.values(point) for point in generator.random((options.points, sizing.size))]
    print(f"throughput: {sizing.name} at {corner.name}, {options.points} points, seed {options.seed}, "
          f"{os.cpu_count()} cores", flush=True)

    # One process per point, one at a time
    single = engine.tasks(sizing, corner, points[:options.single], list(range(options.single)), options.single)
    folder = os.path.join(options.run_dir, "single")
    single_rate, seconds = rate(lambda: [engine.run_task(task, folder) for task in single], options.single)
    print(f"one process per point: {options.single} points in {seconds:.2f} s, {single_rate:.2f} points/s", flush=True)

    # The same with the models loaded by .lib, the form that takes seconds, for reference
    library = kit.kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    loaded = [dataclasses.replace(task, circuit=task.circuit.replace(engine.header(corner).split("\n.temp")[0],
                                                                     f".lib {library} {corner.process}"))
              for task in single[:options.library]]
    folder = os.path.join(options.run_dir, "library")
    library_rate, seconds = rate(lambda: [engine.run_task(task, folder) for task in loaded], options.library)
    print(f"one process per point, models loaded by .lib: {options.library} points in {seconds:.2f} s, "
          f"{library_rate:.3f} points/s", flush=True)

    # The same points batched on one worker
    evaluator = engine.Evaluator(sizing, engine.LocalBackend(1, os.path.join(options.run_dir, "same")))
    batched_rate, seconds = rate(lambda: evaluator.evaluate_values(points[:options.single]), options.single)
    print(f"batched, the same {options.single} points on one worker: {seconds:.2f} s, {batched_rate:.2f} points/s",
          flush=True)

    # Batches over 1, 2, 4 and 8 workers, each repeated, taking the median rate
    rates = {}
    for workers in (int(word) for word in options.workers.split(",")):
        measured = []
        for attempt in range(options.repeat):
            folder = os.path.join(options.run_dir, f"w{workers}")
            evaluator = engine.Evaluator(sizing, engine.LocalBackend(workers, folder))
            results = []
            value, seconds = rate(lambda: results.extend(evaluator.evaluate_values(points)), options.points)
            measured.append(value)
            failed = sum(result is None for result in results)
            print(f"batched, {workers} workers, run {attempt + 1}: {options.points} points in {seconds:.2f} s, "
                  f"{value:.2f} points/s, {failed} without a result", flush=True)
        rates[workers] = float(numpy.median(measured))

    # Ratio and scaling
    print(f"ratio, batched against one process per point: {batched_rate / single_rate:.1f}")
    print(f"ratio, batched against one process per point loading the models by .lib: {batched_rate / library_rate:.1f}")
    first = min(rates)
    for workers, value in rates.items():
        print(f"scaling at {workers} workers: median {value:.2f} points/s, "
              f"{value / (rates[first] * workers / first) * 100:.0f}% of linear")
    return 0


if __name__ == "__main__":
    sys.exit(main())
