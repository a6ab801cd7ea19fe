Sizing
======

The input pair and the bias of the charge amplifier are sized by a search on its schematic. ``build/venv/bin/python -m rapid_reset.sizing`` asks Optuna's TPE sampler for sizes, writes the amplifier netlist with those sizes into the folder of one worker, runs the amplifier testbenches in batch ngspice with one thread a run, and tells the sampler the larger ENC of tt and slow_hot together with the five constraints below. The same search with Optuna's random sampler is the baseline. The search writes ``sizing/trials.csv`` and ``sizing/result.toml``, ``python -m rapid_reset.sizing apply`` sets ``cells/csa.spice`` to the result, and ``tests/test_sizing.py`` holds the schematic's sized devices equal to ``sizing/result.toml``. The search takes 16 to 18 minutes on eight cores and runs outside CI.

Search space
------------

The search sets seven values. Every other device of the amplifier keeps its hand-designed size (the datasheet, section Charge amplifier).

.. list-table::
   :header-rows: 1
   :widths: 26 22 12 40

   * - Value
     - Range
     - Step
     - Devices
   * - ``pair_fingers``
     - 16 to 96
     - 4
     - ng of XM1 and XM2
   * - ``pair_finger_um``
     - 4 to 15 um
     - 0.5 um
     - width of one finger of XM1 and XM2, so the width a side is the product of the two
   * - ``pair_length_um``
     - 0.5 to 1 um
     - 0.05 um
     - l of XM1 and XM2
   * - ``tail_ua``
     - 60 to 160 uA a side
     - 5 uA
     - XMT, one 10/2 um finger for each 10 uA of the whole tail
   * - ``second_stage_ua``
     - 40 to 160 uA
     - 10 uA
     - XM6, one 10/2 um finger for each 10 uA
   * - ``cc_units``
     - 4 to 12
     - 1
     - XCC1 and up, 250 fF cap_cmim units
   * - ``rz_length_um``
     - 4 to 30 um
     - 1 um
     - l of the rppd nulling resistor XRZ (w = 2 um)

The currents move in whole mirror fingers, because the tail and the second-stage load repeat the reference diode's 10/2 um finger, and Cc moves in whole units of the array.

Corners, runs and constraints
-----------------------------

The corners tt, slow_hot and fast_cold, with their process, temperature, supply, passives and the parameters cdet, cload and tshape, are read from ``signoff/frontend.limits.toml``, so the search and the sign-off use the same corners. Two crossings are added with the parameters of tt: slow_cold (ss, -40 C, wcs passives, 3.3 V) for the rise time, and fast_hot (ff, 85 C, bcs passives, 3.3 V), where the amplifier's small-signal overshoot is largest (the design review, row A4). Every run uses the kit's model sections for the corner, as signoff does, and the testbench decks of ``benches/`` with the corner's header placed after the title line.

.. list-table:: Runs of one trial
   :header-rows: 1
   :widths: 16 30 54

   * - Corner
     - Testbench
     - Figures
   * - tt
     - op, pulse at 0.15 pC, spectrum
     - supply current, charge gain, ENC
   * - slow_hot
     - pulse at 0.15 and 1.5 pC, spectrum, loop
     - rise times, charge gain, ENC, phase margin
   * - slow_cold
     - pulse at 0.15 and 1.5 pC
     - rise times
   * - fast_cold
     - pulse at 1.5 pC
     - overshoot
   * - fast_hot
     - pulse at 0.15 pC
     - overshoot

The ENC is the unshaped output spectrum of ``.noise`` (``benches/spectrum.sp``) integrated by ``rapid_reset.noise`` with an ideal CR-RC weight of tshape, over the charge gain of the 0.15 pC pulse at the same corner. The phase margin comes from the loop testbench, with the break that ``signoff/frontend.toml`` gives its command.

.. list-table:: Objective and constraints
   :header-rows: 1
   :widths: 40 14 46

   * - Figure
     - Limit
     - Reason
   * - larger ENC of tt and slow_hot
     - least
     - the objective
   * - supply current at tt
     - 0.44 mA
     - the amplifier's share of the 0.52 mA budget
   * - rise time at 0.15 and 1.5 pC, slow_hot and slow_cold
     - 16 ns
     - room for extraction under the 20 ns row
   * - phase margin at slow_hot
     - 60 degrees
     - the design review, row R5
   * - overshoot of 1.5 pC at fast_cold
     - 5 %
     - the design review, row R5
   * - overshoot of 0.15 pC at fast_hot
     - 5 %
     - the design review, row A4

A constraint is met at its limit and missed just past it. The sampler ranks infeasible trials by the sum of their excesses, each taken as a fraction of its limit, so that nanoseconds, degrees and percent weigh alike.

Search
------

The search asks for trials in batches of eight and tells their results in trial order. Within a batch, worker k takes every k-th trial in its own run folder. The trials therefore depend only on the seed, the trial count and the batch size, and not on the number of workers or on which run finishes first. The first trial of both samplers is the hand design that the schematic held before the search. TPE draws its first 16 trials at random and then samples all values jointly (``multivariate``), with the seed 7 and 200 trials.

A trial fails when ngspice exits with an error, prints an error, a step too small or an iteration limit, or leaves a figure missing, printed twice or not a number, and when a spectrum does not cover the shaper's band. ngspice's own limits are counts of iterations and of time-step cuts, and no run is stopped by a clock. A failed trial is told to Optuna as failed, never scored, and the search stops with an error once more than a tenth of its trials have failed. No trial failed in the run below.

Result
------

The run ``python -m rapid_reset.sizing search --trials 200 --seed 7 --workers 8`` of 2026-12-22 (21:22 UTC, Optuna 5.1.0, ngspice-45) chose trial 181 of the TPE search. It took 18 minutes on eight workers while two other simulations shared the machine. A first run of the same command at 20:34 UTC, on the same code but for the number format of ``sizing/result.toml``, had written a byte-identical ``sizing/trials.csv``, figures included.

.. list-table:: Sizes
   :header-rows: 1
   :widths: 40 30 30

   * - Value
     - Hand design
     - Result
   * - input pair, each side
     - 600/0.5 um, 60 fingers
     - 638/0.5 um, 44 fingers of 14.5 um
   * - tail, each side
     - 160 uA
     - 145 uA
   * - second stage
     - 110 uA
     - 130 uA
   * - Cc
     - 8 units (2 pF)
     - 6 units (1.5 pF)
   * - nulling resistor
     - 2/16 um
     - 2/22 um

.. list-table:: Figures of the result (run above, characterisation of trial 181)
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - slow_cold
     - fast_hot
   * - ENC (e- rms)
     - 221.3
     - 247.7
     - 197.2
     - 202.1
     - 240.3
   * - supply current (mA)
     - 0.4304
     - 0.4303
     - 0.4305
     - 0.4301
     - 0.4308
   * - rise time at 0.15 and 1.5 pC (ns)
     - 7.6, 11.7
     - 8.9, 13.2
     - 6.3, 10.3
     - 6.3, 10.9
     - 8.8, 12.4
   * - overshoot at 0.15 and 1.5 pC (%)
     - 0.34, 0.06
     - 0.12, 0.05
     - 0.75, 0.08
     - 0.11, 0.02
     - 4.58, 0.92
   * - phase margin (degrees)
     - 66.5
     - 68.2
     - 64.4
     - 71.3
     - 60.6
   * - crossover (MHz)
     - 30.0
     - 25.8
     - 35.4
     - 39.7
     - 23.7
   * - charge gain at 0.15 pC (mV/fC)
     - 0.999
     - 0.908
     - 1.109
     - 0.909
     - 1.107

The run ``signoff run signoff/frontend.toml`` of 2026-12-22 (20:50 UTC) on the schematic set to the result gave the same supply current, rise times, charge gain and phase margin at tt, slow_hot and fast_cold to at least four digits, and its ENC is in the next section.

The result has the hand design's ENC (247.9 e- at slow_hot for the hand design in trial 0) and meets every constraint, where the hand design missed two: it drew 0.4405 mA at tt and rose in 16.5 ns at slow_hot and 1.5 pC. The search took 30 uA from the tail and gave 20 uA to the second stage, which raised the second pole and let Cc fall to 1.5 pF. The smaller Cc slews faster and the longer nulling resistor holds the overshoot at fast_hot, so the worst rise time fell by 3.3 ns. The wider pair makes up the transconductance lost with the tail. The pair sits near the top of its finger-width range (14.5 of 15 um) and at the shortest length. The binding constraint is the overshoot at fast_hot (4.58 % against 5 %), where the phase margin is 60.6 degrees.

ENC contributions
-----------------

The run ``signoff run signoff/frontend.toml`` of 2026-12-22 (20:50 UTC) on the schematic set to the result gave an ENC of 221.6, 247.9 and 197.6 e- at tt, slow_hot and fast_cold from the noise testbench, within 0.2 % of the search's figures. ``python -m rapid_reset.contributions`` on that run's listings of ``.noise`` gives the shares below (the datasheet, section Noise contributions, describes the method). The groups add in quadrature to within 0.7 % of the testbench's ENC.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group (instances)
     - tt
     - slow_hot
     - fast_cold
   * - input pair (XM1, XM2)
     - 165.1
     - 195.7
     - 133.7
   * - mirror load (XM3, XM4)
     - 70.8
     - 84.5
     - 55.9
   * - second stage (XM5, XM6, XCC, XRZ)
     - 19.0
     - 21.1
     - 16.5
   * - Krummenacher (XMK, XCK, XCP)
     - 123.4
     - 120.5
     - 127.2
   * - reference diode, tail and tail filter (XMB, XMT, XMR, XCT)
     - 44.1
     - 43.0
     - 46.5
   * - feedback capacitor series resistance
     - 0.1
     - 0.1
     - 0.1

The input pair and its mirror load make up most of the noise the search can reach, and the Krummenacher's shot noise on IN (about 120 e-) and the bias group are outside the search space. Against the hand design the pair's share fell by about 1 e- and the mirror load's rose by about 2 e- at tt, with the tail 10 % smaller.

TPE against random sampling
---------------------------

Both samplers ran 200 trials with the seed 7 in the run above, and both started from the hand design. The table gives the least ENC among the trials that met every constraint after each number of trials.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Trials
     - TPE (e- rms)
     - random (e- rms)
   * - 25
     - none feasible
     - none feasible
   * - 50
     - 269.4
     - none feasible
   * - 100
     - 258.2
     - none feasible
   * - 150
     - 253.7
     - none feasible
   * - 200
     - 247.7
     - none feasible

TPE found its first feasible trial at trial 45 and 73 in all. The random sampler found none. Of its 200 trials, 42 met the rise time, 110 the fast_hot overshoot and 137 the phase margin, and the trial nearest to feasibility was the hand design. The feasible region is narrow, because the rise time at the slow corners and the overshoot at fast_hot pull Cc and the nulling resistor in opposite directions, and the supply constraint ties the tail to the second stage.

Worker scaling
--------------

The run ``python -m rapid_reset.sizing scaling --trials 16 --seed 7 --counts 1,2,4,8`` of 2026-12-22 (21:57 UTC, ``sizing/scaling.toml``) ran the first 16 TPE trials at each worker count on an otherwise idle machine with eight cores. Every count gave the same 16 trials.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Workers
     - Time for 16 trials (s)
     - Trials per minute
   * - 1
     - 264.8
     - 3.63
   * - 2
     - 154.4
     - 6.22
   * - 4
     - 84.5
     - 11.4
   * - 8
     - 42.1
     - 22.8

A batch waits for its slowest trial, so eight workers on batches of eight reach 6.3 times the rate of one. An earlier run of the same command at 20:43 UTC gave 3.83, 7.42, 13.4 and 24.0 trials per minute, so the rates move by 5 to 16 % from run to run.

Limits of the study
-------------------

- The search sees the amplifier alone, with an ideal 10 uA IBIAS and ideal VREF and VBASE. The supply limit of 0.57 mA at ff, 85 C with bcs passives in the architecture depends on the bias law, so it is left to the crossings study with the bias block. With ideal IBIAS the result draws 0.4308 mA at fast_hot.
- The crossings at 3.0 and 3.6 V are not searched.
- The margins hold the schematic alone. With 0.5 pF added on IN and 0.3 pF on the first-stage node, the result keeps 58.7 degrees of phase margin at fast_cold and 56.5 degrees at ff, 3.0 V, 85 C with bcs passives, 4 to 5 degrees less than the hand design there, because Cc is smaller (the design review, section Loop margins).
- The figures are schematic figures. The extraction adds capacitance on IN, on the first-stage node and on OUT, and the comparator of the range booster loads OUT. At fast_hot the 0.15 pC overshoot of the result rises from 4.58 % to 5.12 % with 0.3 pF added on OUT and to 6.35 % with 1 pF (the pulse testbench through ``rapid_reset.sizing.Bench`` with cload raised, a probe of 2026-12-22 at 21:00 UTC). The overshoot has no row in the specification, and the constraint holds only the schematic.
