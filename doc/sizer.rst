Sizer
=====

The sizer chooses the device dimensions of a circuit so that its simulated figures meet a specification. It follows the hybrid method of the paper Acceleration for Efficient Automated Generation of Operational Amplifiers (sections 2 and 3.1). A group of units starts from points drawn from a seed. Each unit descends on its own by the deterministic parameter update of the paper's Algorithm 1, and a unit that stops improving is replaced by a new unit made by differential-evolution mutation and crossover from the others (Algorithm 2). Every figure comes from ngspice with the kit's own models, run in batch by a pool of workers.

A point is a vector of parameters in normalized logarithmic units, each in [0, 1] between the parameter's minimum and maximum. The distance of a point to the specification is the sum of the normalized shortfalls of its figures, a shortfall being how far a figure misses its bound divided by the bound. The distance is zero exactly when every figure meets its bound, and the sizer stops as soon as any point it simulates reaches zero, whether a unit's own point or one of its finite-difference points.

Writing a problem
-----------------

A problem is a TOML file, sizing/NAME.toml, beside a template deck. sizing/miller_ota.toml sizes the two-stage Miller OTA of the paper against the paper's specification and is the example used here.

.. code-block:: toml

   name = "miller_ota"
   template = "miller_ota.sp"
   limits = "../signoff/lif_neuron.limits.toml"
   corners = ["tt"]

   [[parameter]]
   name = "ibias"
   type = "current"
   min = 0.5e-6
   max = 20e-6
   bias = true
   unit = "A"

   [[figure]]
   name = "power_mw"
   sense = "max"
   bound = 0.1
   unit = "mW"

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Key
     - Required
     - Meaning
   * - name
     - yes
     - the problem's name, which also names its run folder, build/sizer/NAME
   * - template
     - yes
     - the template deck, relative to the problem file
   * - limits
     - no
     - a locked limits file in signoff/ whose corners the problem uses
   * - corners
     - no
     - corner names from the limits file (default tt; without a limits file only tt, at 3.3 V and 27 C, is allowed)
   * - parameter
     - yes
     - one table for each parameter, with name, type, min, max and bias, and optionally unit and about
   * - figure
     - yes
     - one table for each figure, with name, sense and bound (or neither, for a reported figure), and optionally unit and about

A parameter's type is one of current, voltage, width, length, resistor and capacitor, and bias = true marks a bias-type parameter (the bias current and the sizes of the bias circuit, which in miller_ota include the tail and second-stage load that mirror the bias diode). The type and the bias flag together decide how the update groups the parameters, and the bias flag alone decides how it weights them. Widths and lengths are in um, as the kit's thick-oxide models read them. Because every Dhovel cell uses only the two thick-oxide transistors and the MIM capacitor, a resistor is the length in um of a triode transistor and a capacitor is the side in um of a square cap_mim_m3_1. The ranges must lie inside the kit's model bins.

.. list-table::
   :header-rows: 1

   * - Type
     - Allowed range
   * - width
     - 0.42 um to 100 um
   * - length, resistor
     - 0.5 um to 20 um
   * - capacitor
     - 2 um to 30 um (side of the MIM square)
   * - current, voltage
     - any positive range

A figure's sense is min (the figure must be at least its bound) or max (at most its bound). The bound must not be zero, because shortfalls are divided by it. Parameter and figure names are lower case, and a parameter must not take the name of an ngspice function (ln is the natural logarithm, for example) or vdd, which the sizer sets from the corner.

A figure with neither sense nor bound is a reported figure, which is printed but not sized for. Like any other figure, it is read from the template and checked when the problem is read, and a point that lacks it is voided, but it never enters the distance, the ratio r of the bias-aware weights or the gradient. sizing/neuron_ota.toml reports the unity-gain frequency (ubw_mhz) and the slew rate (slew_vus) of the OTA in this way, after its scored figures. A figure with only one of sense and bound is refused, and a problem must have at least one scored figure. A reported figure has no worse side, so a point's figures hold its value at the first of the problem's corners. The final report marks it "(reported, at tt)", naming that corner.

A problem file that cannot be run is refused before anything is simulated, with a message that names the parameter, figure or key at fault. This covers a missing or unknown key, a range outside the model bins, a sense without a bound or a bound without a sense, a corner that the limits file does not define, and a template that lacks a parameter's .param or a figure's print line or holds a line that the sizer cannot run (see Writing a template). A parameter, figure or corner is named by its name (parameter lg: unknown key 'step'), and by its position in the file only when it has no usable name (parameter 4 when the fourth parameter's name is missing or not lower case).

Note that a figure that depends only on device areas, such as an offset sigma from the Pelgrom coefficients, should be held by the parameter ranges rather than written as a figure. Below r = a (see Bias-aware weights) the update moves only bias-type parameters, so a figure that no bias-type parameter can move would hold a unit still until it is replaced. The input pair of miller_ota is held to 8 um2 or more in this way, by w1 from 8 um and l1 from 1 um.

Writing a template
------------------

The template is a plain ngspice deck. Its first line is a title, and it holds a .param line for every parameter with a default value, the circuit with those parameters in braces, the testbenches fed from {vdd}, and one .control block. A default is a number, optionally with a SPICE scale factor (4u, 0.5p, 2meg), and it is the value that --point takes for a parameter it is not given (see Running). An expression in braces is simulated as usual, but --point then needs the parameter's value on its command line.

The engine supplies the kit's models for each corner, in the lines that it places between the title and the rest of the template.

.. list-table::
   :header-rows: 1

   * - Lines
     - Source
   * - model cards
     - the section of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice named by the corner's process (ss at ss_hot), with every section that it calls by .lib written out in place, every file that it includes written as a plain .include line with its full path, and its .param cards kept
   * - resistor and capacitor files
     - at a corner whose res and cap are not typical (ss_hot and ff_cold), parameters_res_nom.spice, parameters_cap_nom.spice and rescap/res_typical__cap_typical.spice (and its __lin file) are replaced by the corner's own, parameters_res_high.spice, parameters_cap_high.spice and rescap/res_high__cap_high.spice at ss_hot for example
   * - .temp
     - the corner's temp
   * - .param vdd
     - the corner's vdd
   * - .param NAME
     - the corner's own params from the limits file

PDK_ROOT defaults to /opt/pdk. These are the model lines that signoff writes for the same corner. Your template must therefore load no models of its own. A .lib line anywhere in the template, or a .include or .inc line whose path contains libs.tech, libs.ref or sky130_fd_pr, is refused when the problem is read, with the template's name and line number. A .lib line placed under the title of miller_ota.sp gives this message:

.. code-block:: text

   sizer: template miller_ota.sp, line 2: .lib loads models, which the engine supplies from the kit for each corner, so the template must not load any

A .include of a file of your own, such as a subcircuit, is kept.

The .control block runs the analyses and computes every figure as a vector of one value, printed by a line of the form ``print NAME`` right after it is computed. The block must not contain quit, set, write, plot, destroy, alterparam or reset, because the sizer repeats it once for every point in one ngspice process. A line of the block whose first word is one of these commands, in any case, is refused when the problem is read, with the template's name, the line number and the command. A reset placed after the op line of miller_ota.sp gives this message:

.. code-block:: text

   sizer: template miller_ota.sp, line 65: the .control block must not contain reset, because the sizer runs the block again for every point in one ngspice process

Only the first word is read, so a vector named reset_count in a let or meas line is accepted. A figure must have a value at every point the sizer can reach. A measurement that finds nothing voids the point, so a figure that does not exist at a point should read as a value that fails its bound, as the Miller OTA's template does when the gain never reaches 0 dB (no bandwidth and no phase margin) or when the output never reaches 90% of its step (no slew).

The same deck serves `signoff sim`, which drops the template's own subcircuit for a cell netlist of fixed sizes. tests/cases/sizer_signoff.toml does this for the Miller OTA at its default point, and the sizer's figures at ss_hot and ff_cold agree with those of `signoff sim` to the last digit that signoff prints.

Running
-------

Run the sizer from the root of the repository:

.. code-block:: sh

   python -m dhovel.sizer sizing/miller_ota.toml --seed 1 --starts 20 --iterations 40 --workers 8

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - --seed
     - 1
     - seed of the starting points and of every mutation and crossover
   * - --starts
     - 20
     - units in the group (G)
   * - --iterations
     - 40
     - iterations at most (N)
   * - --workers
     - one per core
     - ngspice processes at once
   * - --corners
     - the problem's
     - a comma-separated subset of the problem's corners
   * - --sizer
     - hybrid
     - hybrid for the hybrid method, or de for DE/rand/1/bin from the same starting points
   * - --budget
     - iterations x starts x (parameters + 1) x corners
     - simulations at most for --sizer de, whose default is the most the hybrid can take with the same options
   * - --method
     - type
     - the correction of equations (8) and (9), or unified (5, 6) or individual (7, 4)
   * - --no-prune
     -
     - keep every gradient
   * - --no-refill
     -
     - leave stopped units stopped (the paper's GroupDeter)
   * - --scheduler
     -
     - address of a Dask scheduler, to run the simulations on a cluster
   * - --run-dir
     - build/sizer/NAME
     - folder of the workers' run folders
   * - --a
     - 0.5
     - ratio to the bounds at or below which only bias-type parameters move
   * - --b
     - 3
     - exponent of the bias-aware weights
   * - --delta
     - 0.01
     - growth of the distance that still allows a gradient step
   * - --gamma
     - 0.5
     - step-back fraction
   * - --step
     - 0.02
     - finite-difference step in normalized units
   * - --alpha
     - 1.0
     - scaling of the linearized error in equation (2)
   * - --max-step
     - 0.3
     - largest length of one update's move in normalized units
   * - --prune-members
     - 3
     - smallest part whose gradients are pruned
   * - --knee
     - curvature
     - knee of the boundary curve at the smallest curvature radius, or slope for a slope of 1
   * - --share
     - distance
     - one distance shared by every part, or part for the whole distance in each part
   * - --shortfall
     - log
     - the shortfall that the gradient sees, log(1 + s), or linear for s itself
   * - --point
     -
     - simulate one point and print its figures (see Simulating one point)

With --sizer de the sizer runs the DE baseline (see Baselines and independent starts) on the same starting points as the hybrid, so that the two can be compared on a problem of your own at the same simulation budget. DE stops before an iteration that would pass --budget and as soon as a point meets the specification, and it prints the same progress lines and final report. --budget is refused without --sizer de, because the hybrid stops after --iterations. runs/neuron_ota_sizing.md compares the two on the neuron's OTA.

The options from --a on are the settings of the update, described with their limits and the first reading of each under Reading of the update equations. The defaults of a and b are the paper's (section 4.1), and the paper gives no values for step, alpha, max_step, gamma and delta, so their defaults are the project's.

A run with the same seed, problem and options repeats exactly. The sizer exits with status 2 when the problem or an option is refused, in which case nothing is simulated and the message names the option or the problem's key. It exits with 1 when a worker crashes or prints output that cannot be trusted, or when no point of the first batch (of more than one point) has figures at some corner, which points at the template rather than at the points. It exits with 3 when no point of the whole run had figures, giving the last reason a point was voided. The reason of every point without a result is written to failures.txt in the run folder. A run that ends without meeting the specification exits 0 and reports its best point.

Ctrl-C (SIGINT) stops a run within a second or so. The local backend kills its running ngspice processes and starts no further task, and the sizer prints one line with the iterations and simulations so far and the best point's distance and parameter values, then exits with status 130. No failures.txt is written then.

.. code-block:: text

   sizer: interrupted after 1 iterations and 56 simulations, best distance 1.849 from a finite-difference point at ibias=9.164e-06 wb=4.04 lb=2.065 w1=11.22 w3=6.401 w5=2.552 w6=3.347 w7=31.68 l1=1.907 l3=2.139 l5=9.439 cc=28.01 rz=7.246

Before any point has figures, the line ends with "no point had figures yet" instead. With --scheduler the sizer stops waiting at once, but the tasks already running on the cluster's workers finish on their own.

CI runs a short form at tt with 4 units and 5 iterations (`make sizer-short`).

Simulating one point
~~~~~~~~~~~~~~~~~~~~

With --point the sizer simulates a single point at every corner of the problem and does not size anything. The option takes any number of NAME=VALUE pairs, each value a number in the parameter's own unit, optionally with a SPICE scale factor (ibias=2u). A parameter that is not given takes the template's .param default, so --point alone simulates the template's default point. --corners, --workers, --scheduler and --run-dir apply as for a run, and the other options are ignored.

.. code-block:: sh

   python -m dhovel.sizer sizing/miller_ota.toml --point ibias=2u cc=10

.. code-block:: text

   sizer: miller_ota, one point, corners tt
     ibias = 2e-06 A
     wb = 3.8 um (default)
     lb = 5 um (default)
     w1 = 10 um (default)
     w3 = 2 um (default)
     w5 = 16 um (default)
     w6 = 24 um (default)
     w7 = 96 um (default)
     l1 = 2.2 um (default)
     l3 = 0.9 um (default)
     l5 = 5 um (default)
     cc = 10 um
     rz = 5.25 um (default)
   figure    bound       tt      worst
   power_mw  <= 0.1 mW   0.1927  0.1927
   gain_db   >= 60 dB    77.55   77.55
   ubw_mhz   >= 10 MHz   40.85   40.85
   pm_deg    >= 60 deg   89.04   89.04
   gm_db     >= 10 dB    14.12   14.12
   slew_vus  >= 15 V/us  30.67   30.67
   sizer: distance 0.9267

The table has one column for each of the problem's corners, in its order, and the worst over them, from which the distance is taken. A reported figure reads reported in the bound column, and its worst column gives the range over the corners (4.616 to 5.561), or the one value when the corners agree. A point is refused with status 2, before anything is simulated, when a name is not a parameter, a value is not a number, a value (or the default of a parameter not given) lies outside the parameter's min to max range, or a default that is needed is not a number. The message names the parameter (sizer: --point: parameter ibias: 3e-05 A lies outside its range, 5e-07 to 2e-05 A). The sizer exits 0 when the point has figures at every corner. When some corner has none, that column and the worst read none, the reason for each such corner is printed, and the sizer exits with 3. Ctrl-C during --point exits with 130, as for a run.

Progress lines
--------------

The sizer prints one line before it starts and one line after every iteration. These are the first two lines of the short form of CI run with two workers on two cores (`python -m dhovel.sizer sizing/miller_ota.toml --seed 1 --starts 4 --iterations 5 --workers 2`):

.. code-block:: text

   sizer: miller_ota, 13 parameters, 6 figures, corners tt, hybrid, 4 units, seed 1, 2 workers
   iteration 1: best 1.849 from a finite-difference point (power_mw=0.07865 gain_db=79.25 ubw_mhz=1.016 pm_deg=101.9 gm_db=36.67 slew_vus=0.7401), finished 0, stopped 0, continuing 4, simulations 56, 6.5 s

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
   * - best
     - the group's best distance so far over every simulated point, followed by "from a finite-difference point" when that point is one, and by the point's figures, each the worst over the corners
   * - finished
     - units whose best point meets the specification
   * - stopped
     - units that went theta (5) iterations without improving or failed before their first gradient step, counted before they are replaced
   * - continuing
     - units still descending
   * - simulations
     - ngspice runs so far, counting every point at every corner, finite differences included
   * - last field
     - seconds since the start

Because a unit finishes only when its own point meets the specification, a run that ends on a finite-difference point prints "best 0 from a finite-difference point" beside "finished 0". That point is the result of the run all the same.

An iteration of the hybrid sizer costs one simulation per parameter per unit for the finite differences and one for the unit's own point, at every corner, so 14 simulations per unit and corner for the Miller OTA. At the end the sizer prints the best distance (with "from a finite-difference point" when the best point is one), the number of points that had no result, and the best point's parameter values and figures against their bounds.

Evaluation engine
-----------------

Each corner runs in its own ngspice processes, because the kit's process corners are separate sections of its model library and alterparam cannot move a circuit from one to another. The sizer writes the corner's section out as plain .include lines and replaces its typical resistor and capacitor files with the corner's own (high at ss_hot, low at ff_cold), as the kit pairs its passive corners with typical transistors only. Every corner run of a point counts as one simulation.

A batch of points is cut, for each corner, into twice as many tasks as there are workers, so that the pool stays full and a slow point holds up only a small task. Each worker owns a run folder (build/sizer/NAME/workerK) with a .spiceinit that holds ngspice to one thread. For each task, one ngspice process loads the models once and then runs every point of the task from its control section. For each point the control section prints a start line with the point's index, destroys every plot, sets each parameter with alterparam and its full value, resets the circuit, runs the template's block, and prints each figure under a name that carries the index (dhv12_gain_db for point 12), then an end line. The engine reads the output in order and rejects it as stale when a point starts out of turn, when a figure appears under another point's index or twice, or when a figure is printed outside its point. An ngspice error or a failed measurement inside a point's lines voids that point. After an error that loses the circuit (a size outside the model bins, for example), the points that follow are run again in a new process.

A point without a fresh result at any corner scores an infinite distance, which is the worst shortfall. It never becomes a unit's best point or the group's, and a finite-difference point without a result leaves its parameter out of that step's gradient.

The pool is one of two backends with the same interface. The local backend runs a thread per worker on this machine. The Dask backend sends the same tasks to a dask.distributed cluster, each task running in a temporary folder on its worker, and gives the same figures as the local pool for the same points. To use it, start a scheduler and workers with one thread each (``dask scheduler`` and ``dask worker ADDRESS --nthreads 1``) on machines that have ngspice and the kit at the same PDK_ROOT, and pass the scheduler's address with --scheduler.

Throughput
----------

Each ngspice process of the engine loads the corner's models and the circuit once, and then runs every point of its task with alterparam, reset and the template's analyses. The throughput run (runs/sizer_throughput.md) times each of these parts on the Miller OTA problem at tt, one process at a time on one core, with batches of 20 points. Each time is the median of three runs.

.. list-table::
   :header-rows: 1

   * - Part
     - Seconds
   * - ngspice start-up
     - 0.006 a process
   * - load of the tt models (.include lines) and the circuit
     - 0.247 a process
   * - one process per point
     - 0.400 a point
   * - batched point, alterparam, reset and analyses
     - 0.169 a point
   * - alterparam and reset
     - 0.075 a point
   * - reset alone
     - 0.066 a point
   * - analyses alone
     - 0.102 a point

Batching saves the load, and a batch of 20 points runs 2.2 times the points per second of one process per point (2.3 on points drawn from seed 1). A batched point still runs its analyses, so no batching of this deck can be more than 3.9 times faster than one process per point (0.400 s over 0.102 s), and a ratio of 20 is out of reach. That aim assumed a load of about 5 s, which is what a deck pays when it loads the models with ``.lib``, while the engine writes the corner's section as .include lines. For the sizer's users the comparison that counts is the number of simulations needed to reach the specification (runs/sizer_proof.md). To measure the parts again, run the command below pinned to one idle core (core 2 in this example), since the times are single-core times:

.. code-block:: sh

   taskset -c 2 python -m dhovel.sizer.throughput sizing/miller_ota.toml --split --count 20 --repeat 3

The command keeps every deck it runs, with its log, in build/sizer/throughput/split. Without --split it measures points per second over 1, 2, 4 and 8 workers, and its earlier run, recorded in runs/sizer_throughput.md, found 8 workers at 86% of eight times the rate of one.

Baselines and independent starts
--------------------------------

The module dhovel.sizer.baselines holds three sizers that compare the hybrid sizer with the paper's section 4 from the same starting points. They take the same problem, evaluator and settings as the hybrid sizer, and each is given its starting points as a list of normalized points, whose length sets the size of the group in place of the group setting. They are called from Python and have no command-line options.

.. code-block:: python

   from dhovel.sizer import baselines

   outcomes = baselines.independent(problem, evaluator, settings, starts)
   result = baselines.de(problem, evaluator, settings, seed, starts, budget=2800)
   result = baselines.pso(problem, evaluator, settings, seed, starts, budget=2800)

independent() runs Algorithm 1 from each start as its own unit, with the units, states and update of the hybrid sizer, and every unit's points and finite-difference points of an iteration go to the evaluator in one batch each. There is no refill, and one unit that meets the specification does not end the run. A unit finishes and drops out when its own point or one of its finite-difference points meets the specification, and it stops when theta iterations pass without a strict improvement of its own best. The run ends when no unit continues or after the iterations setting. It prints one line per iteration with the units finished, stopped and continuing, the simulations so far and the seconds since the start, and it returns one Start for each starting point, in order.

.. list-table::
   :header-rows: 1

   * - Field of Start
     - Meaning
   * - index
     - position of the start in the list
   * - reached
     - true when the unit's best distance is 0
   * - iterations
     - iterations the unit ran until it finished, stopped or the run ended
   * - simulations
     - simulations of the unit's own points and finite-difference points, each point counted at every corner
   * - distance
     - the unit's best distance over its own points and its finite-difference points
   * - figures, point
     - the figures and normalized point of that best, or None when no point of the unit had a result
   * - seconds
     - time from the start of the run until the unit finished or stopped, or until the run ended

The evaluator counts simulations by batch, so each batch's count is split evenly over its points and given to the units that own them. The sum over the units is then exactly the evaluator's count.

de() is the classic DE/rand/1/bin. For each target :math:`x_i`, three distinct individuals :math:`r_1, r_2, r_3`, none of them :math:`i`, give the donor :math:`x_{r1} + F (x_{r2} - x_{r3})` with :math:`F` = mr. Binomial crossover takes each coordinate from the donor with probability cr and always coordinate :math:`j_{rand}`, and the trial is clipped to [0, 1]. A trial replaces its target when its distance is no greater than the target's, so a trial wins a tie. A population of fewer than four is refused.

pso() is the global-best particle swarm, whose defaults are the paper's settings (Table 3), with

.. math::

   v \leftarrow w v + c_1 r_1 (p_{best} - x) + c_2 r_2 (g_{best} - x), \qquad x \leftarrow x + v

where :math:`r_1` and :math:`r_2` are drawn uniformly for every particle and coordinate. The velocity is clamped to :math:`\pm` vmax, and a coordinate that leaves [0, 1] is clipped and its velocity set to 0. A particle's best and the swarm's best change only on a strict improvement, and a best is only ever a point with a result.

.. list-table::
   :header-rows: 1

   * - Argument or setting
     - Used by
     - Meaning
   * - iterations
     - all three
     - iterations at most (40 in the paper)
   * - theta and the update settings
     - independent()
     - as for the hybrid sizer
   * - mr, cr
     - de()
     - :math:`F` and crossover rate (0.6 and 0.7 in the paper)
   * - w, c1, c2, vmax
     - pso()
     - inertia, acceleration coefficients and velocity limit (defaults 0.9, 2, 2 and 1.0)
   * - seed
     - de(), pso()
     - seed of the one generator that makes every draw
   * - budget
     - de(), pso()
     - simulations at most, counted on the evaluator, or None

In de() and pso() the first iteration simulates the starts, and every later iteration simulates one new point per individual in one batch. The run ends when the best point meets the specification, after the iterations setting, or before an iteration whose simulations would take the evaluator's count past the budget, so the budget is never exceeded. An iteration costs one simulation per individual and corner (a problem without corners counts one per individual). Both return the hybrid sizer's Result, whose best is taken over every simulated point, and both print the hybrid sizer's progress line after each iteration. There, finished is 1 once the best meets the specification, stopped is always 0 and continuing is the size of the group.

The paper names DE and PSO without fixing their details, so these choices are the project's. DE is the rand/1/bin variant with :math:`F` = mr, rather than the best-based mutation of equation (15) that the hybrid sizer uses to refill. PSO clamps the velocity to :math:`\pm` vmax (1.0, the whole range), starts every velocity at 0, and zeroes the velocity of a clipped coordinate. Until a particle's own point has a result it feels no pull towards its own best, and until some point has a result none towards the swarm's best, so a swarm none of whose points has a result does not move. The budget rule stops before an iteration rather than cutting one short, so every iteration simulates the whole group.

Sizing proof
------------

The proof runs the sizer and the paper's experiments on sizing/miller_ota.toml from one set of starting points, drawn once from the seed (numpy ``default_rng(seed).random((starts, 13))``) and shared by every part. Each run has its own evaluator, so its simulations are counted from zero. Run it from the root of the repository:

.. code-block:: sh

   python -m dhovel.sizer.proof sizing/miller_ota.toml --seed 1 --starts 20 --iterations 40

.. list-table::
   :header-rows: 1

   * - Part
     - Runs
   * - spec
     - the deterministic update alone (Algorithm 1) from each start against the full specification, again with the other knee rule, then the hybrid sizer from the same starts
   * - table1
     - the update alone on 50 dB of gain, correcting by equation (6), (4), and (9) without and with pruning, each part removing the whole distance (share = part), because with a shared distance the methods give the same move
   * - table2
     - the update alone on 150 dB of gain without bias-aware weights and with a = 0.5 and b = 1 to 4, each part's correction scaled by its weight (share = part), giving the mean and population variance of each start's best gain
   * - figure4
     - the hybrid, the group without refill, DE and PSO (w = 0.9, c1 = c2 = 2) on 100 dB of gain, with the best gain against iteration and against simulations plotted
   * - budget
     - DE and PSO on the full specification with as many simulations as the hybrid run of part spec took

The options are those of the sizer's seed, starts, iterations, workers and run folder (default build/sizer/proof), --parts, a comma-separated subset of the parts, the gain targets below, and --reading, which runs the mended update (mended, the default) or the update as first read (first, the settings of ``update.FIRST_READING``). Every other setting is the sizer's default. The report goes to --out (default runs/sizer_proof/READING_seedSEED.md) and the plot beside it as a PNG unless --plot names another file. The report gives the command, the seed, the cores and the wall time of each part, and sets each table beside the paper's figures for its two-stage op-amp. It is not written when a part that was asked for has no table, no rows or no wall time.

DE needs a population of at least 4. DE and PSO therefore take max(4, starts) points drawn from the same seed, the first of which are the shared starts. The gain targets are 50 dB for table1 and 100 dB for figure4, as in the paper, and 150 dB for table2, whose target the paper gives only as one that cannot be reached. The options --table1-gain, --table2-gain and --figure4-gain set others. The weights of equation (10) depend on b only where the ratio of gain to target exceeds a = 0.5, so the table2 target must be out of reach yet below twice the gains the OTA can reach. A first run at 100 dB saw 11 of 20 starts reach it without bias-aware weights, and at 200 dB every b would give the same run unless a gain passed 100 dB. The sizer takes b from 1 up, so the paper's column for b = 0 is left empty. Part budget reuses the hybrid run of part spec when both run together, since its starts, seed and settings are the same.

The summary in runs/sizer_proof.md sets the runs of several seeds side by side, before and after the mends of design review Q1 to Q5, with the median simulations to the full specification of each sizer over the seeds and the aims of the mended update, each reported as met or missed. It is written from the per-run reports by

.. code-block:: sh

   python -m dhovel.sizer.proof_summary --before runs/sizer_proof/before_seed1.md ... --after runs/sizer_proof/mended_seed1.md ... --out runs/sizer_proof.md

A run counts the simulations at which its best point first met the specification, and a run that never met it counts as more than any that did, so the median is still defined. A section headed Discussion below the generated part of runs/sizer_proof.md is kept when the summary is written again. A report that lacks one of the tables the summary reads, or has a garbled cell, stops it with a message that names the report.

The proof is a study, and it does not fail on a count. It exits with status 2 when the problem is refused and with 1 when a worker crashes. CI runs the short form, 2 starts and 3 iterations into build/sizer/proof-short.md (`make proof-short`), which takes about 3 minutes on two cores. The proof needs matplotlib, which the proof and test extras of pyproject.toml install.

Reading of the update equations
-------------------------------

The paper (Acceleration for Efficient Automated Generation of Operational Amplifiers, sections 2 and 3.1) writes its update for a performance :math:`f` and its specification :math:`f_{spec}`. The sizer reads :math:`f(p) - f_{spec}` as a distance to the specification, a sum over the figures of a function of each figure's normalized shortfall :math:`s`, at the point :math:`p`. Every coordinate of :math:`p` lies in [0, 1] on the parameter's logarithmic scale, and the specification is met exactly when the distance is 0. The equations below are therefore written for one scalar that the update drives to zero.

The first proof (runs/sizer_proof/before_seed1.md) showed five faults in the sizer's first reading of these equations, listed as Q1 to Q5 in doc/design_review.rst. The mended reading is the default. Each step where it departs from the first reading has a setting that selects the first reading again, so that the paper's tables can be repeated as they were first run. In Python, ``update.Settings(**update.FIRST_READING)`` gives the whole first reading.

.. list-table::
   :header-rows: 1

   * - Setting
     - Default
     - Accepted
     - First reading
     - Meaning
   * - step, :math:`h`
     - 0.02
     - (0, 0.5]
     -
     - finite-difference step in normalized units
   * - alpha, :math:`\alpha`
     - 1.0
     - positive and finite
     -
     - scaling of the linearized error in equation (2)
   * - max_step
     - 0.3
     - positive
     -
     - largest length of one update's move in normalized units (with share = part, of one part's correction)
   * - a
     - 0.5
     - [0, 1)
     -
     - threshold of the bias-aware weights
   * - b
     - 3
     - 1, 2, 3 and so on
     -
     - exponent of the bias-aware weights
   * - gamma, :math:`\gamma`
     - 0.5
     - (0, 1]
     -
     - step-back fraction
   * - delta, :math:`\delta`
     - 0.01
     - 0 or more
     -
     - growth of the distance that still allows a gradient step
   * - method
     - type
     - type, unified, individual
     -
     - type (equations 8 and 9), unified (5 and 6) or individual (7 and 4), which differ only with share = part
   * - knee
     - curvature
     - curvature, slope
     - slope
     - the knee of the boundary curve at its smallest curvature radius (the paper's) or where its slope is 1 (Q4)
   * - share
     - distance
     - distance, part
     - part
     - one distance shared by every part, or the whole distance for each part (Q1, Q2)
   * - shortfall
     - log
     - log, linear
     - linear
     - the shortfall that the gradient and the correction see, :math:`\ln(1 + s)` or :math:`s` (Q5)
   * - prune_members
     - 3
     - 1, 2, 3 and so on
     - 2
     - the smallest part in which gradients are pruned (Q3)

Each setting is set by the command-line option of the same name (--max-step for max_step, --prune-members for prune_members), and a value outside its range is refused before anything is simulated. The paper gives values for a and b only (section 4.1), so the defaults of step, alpha, max_step, gamma and delta are the project's.

Distance
~~~~~~~~

The distance that the sizer reports, and that decides the step back and the end of a run, is the sum of the normalized shortfalls,

.. math::

   D = \sum_k s_k, \qquad s_k = \frac{\max(0,\ b_k - f_k)}{|b_k|} \text{ (at least) or } \frac{\max(0,\ f_k - b_k)}{|b_k|} \text{ (at most)}

The gradient and the correction see the working distance

.. math::

   D_w = \sum_k \ln(1 + s_k)

which equals :math:`D` near the specification and grows only logarithmically far from it. The shortfall of an upper bound is unbounded, so with :math:`D` itself a start with 1.29 mW of power against a bound of 0.1 mW has a distance of 15.55, the knee's fraction falls to 0.013, and the unit crawls (Q5). With :math:`D_w` the power term of that start falls from 11.9 to 2.56 and its distance from 15.55 to 5.10, and a figure that varies exponentially with a parameter's logarithmic coordinate, as a current does, gives a working shortfall that is linear in that coordinate. The setting shortfall = linear makes :math:`D_w = D`, the first reading.

Gradient
~~~~~~~~

Equation (1) is a one-sided finite difference of the working distance, one simulation per parameter:

.. math::

   g_j = \frac{D_w(p + h e_j) - D_w(p)}{h}

Where :math:`p_j + h > 1` the difference is taken inward, :math:`g_j = (D_w(p) - D_w(p - h e_j))/h`, so that no point leaves [0, 1]. A finite-difference point without a fresh result leaves parameter :math:`j` out of the gradient, and :math:`j` does not move in that step. A base point without a fresh result has an infinite distance and gives no gradient at all.

Correction
~~~~~~~~~~

A correction :math:`x` is the length of a move along a descent direction. The linearized error of equations (3), (5) and (8) is

.. math::

   \epsilon(x) = D_w - G x

where :math:`G` is the norm of the gradient that the correction moves along. The linear model meets the specification at :math:`x_f = D_w/G`. Equation (2) trades the error against the size of the move:

.. math::

   \text{minimize} \quad e^{\alpha \epsilon(x)^2} + \lambda x^2

For a given :math:`\lambda`, the minimizer lies in :math:`(0, x_f)` and solves

.. math::

   \alpha G \epsilon \, e^{\alpha \epsilon^2} = \lambda x

Sweeping :math:`\lambda` traces the boundary curve, normalized as :math:`A = x/x_f` and

.. math::

   B = 1 - \frac{e^{\alpha \epsilon^2} - 1}{e^{\alpha D_w^2} - 1}

With :math:`u = \alpha D_w^2` and :math:`\epsilon = D_w(1 - A)`, its slope is

.. math::

   \frac{dB}{dA} = \frac{2u(1 - A)\, e^{u(1 - A)^2}}{e^u - 1}

which falls monotonically from above 2 at :math:`A = 0` to 0 at :math:`A = 1`. The correction is taken at the knee of this curve, at a fraction :math:`A^*` that depends on :math:`u` alone, so :math:`x = A^*(u)\, D_w/G`.

The paper (section 2.1) takes the knee at the point of the curve with the smallest curvature radius, in the normalized axes of its Figure 1, and this is the default (knee = curvature). The sizer finds it by maximizing the curvature :math:`|B''|/(1 + B'^2)^{3/2}` in logarithms on a grid of :math:`A` that is logarithmic towards 0, refined by golden section. The first reading (knee = slope) took the point where :math:`dB/dA = 1`, found by bisection on :math:`\log \lambda`, which near the specification takes about half of the linearized step. The table gives both for :math:`\alpha = 1`. The second column was computed by the sizer's own function, and ``python doc/knee_criteria.py`` repeats the third from central differences of :math:`B(A)` on a grid of a million points. tests/test_sizer_update.py compares the two calculations of the third column at :math:`D_w` = 1, 2 and 4.

.. list-table::
   :header-rows: 1

   * - :math:`D_w`
     - :math:`A^*` at :math:`dB/dA = 1`
     - :math:`A^*` at the smallest radius
   * - 0.25
     - 0.4923
     - 1.0000
   * - 0.5
     - 0.4704
     - 1.0000
   * - 1
     - 0.4003
     - 0.6617
   * - 2
     - 0.2582
     - 0.2943
   * - 4
     - 0.1108
     - 0.1216

The curvature has its largest value at :math:`A = 1`, the top of the curve, for as long as :math:`(e^u - 1)^2 < 2u`, which is :math:`u < 0.83` or :math:`D_w < 0.91` at :math:`\alpha = 1`. There the paper's knee takes the whole linearized step. Note that the slope rule approaches a bound geometrically and, on a problem that the linear model describes exactly, never crosses it, so a unit that uses it can stop just short of the specification.

Shared distance
~~~~~~~~~~~~~~~

The parameters fall into parts, each type (current, voltage, width, length, resistor, capacitor) split into its bias-type parameters and its others, and each part has its weight :math:`w_P` from equation (10). The sizer reads equations (9) and (11) with one :math:`\lambda` over every part and with the weights inside the linearized error:

.. math::

   \epsilon = D_w - \sum_P w_P G_P x_P, \qquad \text{minimize} \quad e^{\alpha \epsilon^2} + \lambda \sum_P x_P^2

At the minimum every :math:`x_P` is proportional to :math:`w_P G_P`. With :math:`S^2 = \sum_j w_j^2 g_j^2` over the kept parameters, the problem becomes the one above with the norm :math:`S`, so :math:`y = A^*(u)\, D_w / S` and the move of parameter :math:`j` is

.. math::

   \Delta p_j = -\, y\, \frac{w_j^2\, g_j}{S}

The linear model then removes :math:`y S = A^* D_w`, never more than the distance, however many parts there are. A part with a small gradient gets a small move, and a part whose partners have no gradient takes the whole correction whatever its weight, so a bias current that alone can still reduce the power is not frozen by a small :math:`w_B` (Q1). The whole move is shortened to max_step (0.3) when it is longer. Because one :math:`\lambda` serves every part, the move does not depend on how the parameters are grouped, so the methods type, unified and individual give the same move with a shared distance, and they differ only in which gradients pruning compares.

With share = part, the first reading, each part has its own correction from its own norm and knee, which removes the whole distance along its own gradient, and the moves are added and then scaled by the weights, :math:`\Delta p_j = w_j x_P (-g_j/G_P)` with :math:`x_P` at most max_step. With seven parts at the slope rule's half step, the linear model then predicts about 3.5 times the distance removed, and a part whose gradient is a thousandth of another's makes the largest move (Q2). Near the specification the bias weight :math:`1 - r^3` tends to 0, so a bias parameter that alone can still meet a bound barely moves (Q1).

.. list-table::
   :header-rows: 1

   * - Method
     - Equations
     - Parts with share = part
   * - unified
     - (5), (6)
     - one correction for the bias parameters and one for the others
   * - individual
     - (7), (4)
     - one correction per parameter
   * - type (default)
     - (8), (9)
     - one correction per part of each type

The paper forms one norm per type, and the split of each type into its bias and other parameters is the project's reading. Note that in equations (6) and (9) the paper adds one scalar to every parameter. The sizer instead moves each parameter along its own descent direction, so that a parameter whose gradient is positive is not pushed the wrong way.

Gradient pruning
~~~~~~~~~~~~~~~~

Before the correction, the gradients are split into the same parts (section 2.3 of the paper). Within a part of at least prune_members (3) parameters that have a gradient, parameter :math:`j` is dropped when

.. math::

   |g_j| > 10 \cdot \operatorname{mean}_{i \ne j} |g_i|

over the other parameters of the part that have a gradient. Every parameter is tested against the same unpruned gradient, and a dropped parameter does not move. In a part of two, the mean of the others is the other gradient alone, so the rule drops the strong gradient of (-0.02, -0.5) and leaves the weak one, and with (-0.5, 0) drops the only gradient there is (Q3). A part of fewer than three therefore keeps every gradient. With prune_members = 2, the first reading, the rule is applied literally in a part of two as well. Pruning can be turned off, and it applies in every method.

Bias-aware weights
~~~~~~~~~~~~~~~~~~

Equation (10) sets the weights from :math:`r`, the worst ratio of a figure to its bound (inverted for an upper bound), taken no larger than 1:

.. math::

   w_B = 1,\ w_O = 0 \quad \text{if } r \le a; \qquad
   w_B = 1 - r^b,\ w_O = r^b \quad \text{otherwise}

Here :math:`w_B` applies to bias-type parameters (bias = true in the problem file) and :math:`w_O` to every other parameter. A point without a result has :math:`r = -\infty`. A part whose weight is 0 does not move and its gradients enter no norm, so at or below :math:`r = a` only the bias parameters move, by the whole correction. Note that at or below :math:`r = a` a figure that only non-bias parameters affect cannot change. With the shared distance the weights set how the correction divides between the parts, and with share = part they scale each part's move.

With bias_aware = False in the settings every weight is 1, whatever :math:`r`, which is the paper's Without Bias-Aware column of Table 2. This setting has no command-line option.

Step back
~~~~~~~~~

Line 1 of Algorithm 1 takes a gradient step when :math:`d_t - d_{t-1} < \delta`, which includes every improvement and a growth smaller than :math:`\delta`, and always in a unit's first iteration. The current point is then locked as :math:`p_{lock}`. Otherwise line 12 moves the unit back towards the locked point without simulating:

.. math::

   p_{t+1} = (1 - \gamma)\, p_t + \gamma\, p_{lock}

A point without a result counts as grown. A unit whose own point has no result before it has a locked point has nowhere to step back to, so it is stopped at once and replaced (see Group and refill) rather than simulated again at the same point.

Group and refill
~~~~~~~~~~~~~~~~

Each iteration of Algorithm 2 simulates the own point of every unit that continues and sets its state by equation (14). A unit finishes when its best point meets the specification and stops when theta iterations pass without a strict improvement of its best distance, or at once when its point has no result and it has no locked point yet.

The group's best point is the point with the smallest distance among every point with figures that the sizer has simulated, the units' own points and their finite-difference points alike. On a tie the point simulated first is kept. Taking the finite-difference points in is the project's addition to Algorithm 2, whose line 6 looks at the units' scores only, because a finite-difference point that meets the specification would otherwise be thrown away. The run ends as soon as the best point meets the specification, after the units' own points or after the finite-difference batch, and the iteration's progress line is printed first.

Each stopped unit is then replaced by a new unit whose starting point comes from equations (15) and (16). The sizer reads :math:`x_i`, the sizes of the stopped unit, as the stopped unit's current point (not its best point), and :math:`x_{best}` as the group's best point. The partners :math:`x_{r1}` and :math:`x_{r2}` are two distinct other units that continue, or any two other units when fewer than two continue. A group of fewer than three units, or one without a best point yet, draws the new point at random from the seed. With --no-refill a stopped unit stays stopped, and the run ends when no unit continues.

Worked example
~~~~~~~~~~~~~~

The point has five parameters of two types. Its figures are a gain of 800 against a lower bound of 1000 and a power of 1.6 against an upper bound of 1.0, so the shortfalls are 0.2 and 0.6, :math:`D = 0.8`, :math:`D_w = \ln 1.2 + \ln 1.6 = 0.6523` and :math:`r = \min(0.8, 1/1.6) = 0.625`. The gradients below are taken as given.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Type
     - Bias
     - :math:`p`
     - :math:`g`
   * - ibias
     - current
     - yes
     - 0.4000
     - -1.6
   * - wb
     - width
     - yes
     - 0.6000
     - -1.2
   * - w1
     - width
     - no
     - 0.5000
     - 0.4
   * - w2
     - width
     - no
     - 0.3000
     - -0.3
   * - w3
     - width
     - no
     - 0.7000
     - 8.0

The parameters fall into three parts, the bias current (ibias), the bias width (wb) and the other widths (w1, w2 and w3). Pruning keeps ibias and wb, each alone in its part. Among the other widths, a part of three, w3 is dropped because 8.0 exceeds 10 times the mean of 0.4 and 0.3 (3.5), while w1 (0.4 against 41.5) and w2 (0.3 against 42.0) are kept. Because :math:`r = 0.625 > a`, the weights are :math:`w_B = 1 - 0.625^3 = 0.7559` for ibias and wb and :math:`w_O = 0.625^3 = 0.2441` for the other widths.

With the shared distance, :math:`S^2 = 0.7559^2 (1.6^2 + 1.2^2) + 0.2441^2 (0.4^2 + 0.3^2) = 2.3002`, so :math:`S = 1.5166`. :math:`D_w = 0.6523` is under 0.91, so the paper's knee takes the whole step, :math:`y = 0.6523 / 1.5166 = 0.4301`. The moves :math:`-y w_j^2 g_j / S` are +0.2592 for ibias, +0.1944 for wb, -0.0068 for w1, +0.0051 for w2 and none for w3. Their length is 0.3240, over max_step, so they are scaled by 0.3/0.3240 to +0.2399, +0.1799, -0.0063 and +0.0047. The point moves from (0.4000, 0.6000, 0.5000, 0.3000, 0.7000) to (0.6399, 0.7799, 0.4937, 0.3047, 0.7000), and the linear model removes 0.6037 of the working distance of 0.6523.

In the first reading each part takes its own correction on :math:`D = 0.8`, with the knee at the slope of 1. Every part sees :math:`u = \alpha D^2 = 0.64`, and the knee solves :math:`1.28(1 - A)\, e^{0.64(1 - A)^2} = e^{0.64} - 1 = 0.8965`, so :math:`A^* = 0.4308`.

.. list-table::
   :header-rows: 1

   * - Part
     - :math:`G_P`
     - :math:`x_f`
     - Knee :math:`x`
     - :math:`x_P`
   * - current, bias
     - 1.6
     - 0.5000
     - 0.2154
     - 0.2154
   * - width, bias
     - 1.2
     - 0.6667
     - 0.2872
     - 0.2872
   * - width, other
     - 0.5
     - 1.6000
     - 0.6893
     - 0.3000 (max_step)

The moves are :math:`0.7559 \times 0.2154 \times 1 = +0.1628` for ibias, :math:`0.7559 \times 0.2872 \times 1 = +0.2171` for wb, :math:`0.2441 \times 0.3 \times (-0.8) = -0.0586` for w1, :math:`0.2441 \times 0.3 \times 0.6 = +0.0439` for w2, and none for w3. The point moves to (0.5628, 0.8171, 0.4414, 0.3439, 0.7000). The linear model predicts :math:`0.1628 \times 1.6 + 0.2171 \times 1.2 + 0.0586 \times 0.4 + 0.0439 \times 0.3 = 0.5567` removed, and the other widths, with the smallest gradient, take the longest correction, held only by max_step.
