Sizing
======

The input pair and the bias of the charge amplifier are sized by a search on its schematic. ``build/venv/bin/python -m rapid_reset.sizing`` asks Optuna's TPE sampler for sizes, writes the amplifier netlist with those sizes into the folder of one worker, runs the amplifier testbenches in batch ngspice with one thread a run, and tells the sampler the larger ENC of tt and slow_hot together with the five constraints below. The same search with Optuna's random sampler is the baseline. The search writes ``sizing/trials.csv`` and ``sizing/result.toml``, ``python -m rapid_reset.sizing apply`` sets ``cells/csa.spice`` to the result, and ``tests/test_sizing.py`` holds the schematic's sized devices equal to ``sizing/result.toml``. The search runs outside CI.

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
     - 4 to 10 um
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

The currents move in whole mirror fingers, because the tail and the second-stage load repeat the reference diode's 10/2 um finger, and Cc moves in whole units of the array. The finger width stops at 10 um, because the kit's pmosHV PCell draws at most 10 um a finger (``pmosHV_maxW`` in the kit's technology parameters) and the layout library refuses wider fingers.

The first run of the search (2026-12-22, 21:22 UTC, eight workers) allowed fingers up to 15 um and chose fingers of 14.5 um, which the layout cannot draw, so the search was rerun with the range above. The first run chose 638/0.5 um a side in 44 fingers, a tail of 145 uA a side, 130 uA in the second stage, 6 Cc units and a 2/22 um nulling resistor, at a worst ENC of 247.7 e- (slow_hot). The rerun chose 840/0.5 um a side in 84 fingers of 10 um at 242.9 e-, and it is the result given below.

Corners, runs and constraints
-----------------------------

The corners tt, slow_hot and fast_cold, with their process, temperature, supply, passives and the parameters cdet, cload and tshape, are read from ``signoff/frontend.limits.toml``, so the search and the sign-off use the same corners. Two crossings are added with the parameters of tt: slow_cold (ss, -40 C, wcs passives, 3.3 V) for the rise time, and fast_hot (ff, 85 C, bcs passives, 3.3 V), where the amplifier's small-signal overshoot is largest (the design review, row A4). Every run uses the kit's model sections for the corner, as signoff does, and the testbench decks of ``benches/`` with the corner's header placed after the title line. Since the reset sink was added, those decks carry the comparator on OUT and the sink on IN, and the search includes their schematics after the amplifier's netlist (the cells that the loop command names after ``--with``). The committed result was found before that, with the amplifier alone, and the search has not been rerun.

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

The search asks for trials in batches of eight and tells their results in trial order. Within a batch, worker k takes every k-th trial in its own run folder. The trials therefore depend only on the seed, the trial count and the batch size, and not on the number of workers or on which run finishes first. Two runs with the first finger range, at 20:34 and 21:22 UTC on the same code but for the number format of ``sizing/result.toml``, wrote byte-identical copies of ``sizing/trials.csv``, figures included. The first trial of both samplers is the hand design that the schematic held before the search. TPE draws its first 16 trials at random and then samples all values jointly (``multivariate``), with the seed 7 and 200 trials.

A trial fails when ngspice exits with an error, prints an error, a step too small or an iteration limit, or leaves a figure missing, printed twice or not a number, and when a spectrum does not cover the shaper's band. ngspice's own limits are counts of iterations and of time-step cuts, and no run is stopped by a clock. A failed trial is told to Optuna as failed, never scored, and the search stops with an error once more than a tenth of its trials have failed. No trial failed in the run below.

Result
------

The run ``python -m rapid_reset.sizing search --trials 200 --seed 7 --workers 6`` of 2026-12-22 (23:17 UTC, Optuna 5.1.0, ngspice-45) chose trial 198 of the TPE search. It took 52.4 minutes on six workers while other work shared the eight cores.

.. list-table:: Sizes
   :header-rows: 1
   :widths: 40 30 30

   * - Value
     - Hand design
     - Result
   * - input pair, each side
     - 600/0.5 um, 60 fingers
     - 840/0.5 um, 84 fingers of 10 um
   * - tail, each side
     - 160 uA
     - 160 uA
   * - second stage
     - 110 uA
     - 80 uA
   * - Cc
     - 8 units (2 pF)
     - 7 units (1.75 pF)
   * - nulling resistor
     - 2/16 um
     - 2/24 um

.. list-table:: Figures of the result (run above, characterisation of trial 198)
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - slow_cold
     - fast_hot
   * - ENC (e- rms)
     - 217.8
     - 242.9
     - 195.5
     - 198.8
     - 238.8
   * - supply current (mA)
     - 0.4106
     - 0.4105
     - 0.4107
     - 0.4102
     - 0.4110
   * - rise time at 0.15 and 1.5 pC (ns)
     - 7.5, 12.7
     - 9.0, 14.7
     - 6.2, 11.0
     - 5.0, 12.1
     - 9.5, 13.5
   * - overshoot at 0.15 and 1.5 pC (%)
     - 0.11, 0.04
     - 0.09, 0.03
     - 0.12, 0.05
     - 0.09, 0.01
     - 4.61, 0.43
   * - phase margin (degrees)
     - 62.1
     - 63.9
     - 60.0
     - 65.9
     - 57.6
   * - crossover (MHz)
     - 27.2
     - 22.9
     - 32.5
     - 37.2
     - 20.0
   * - charge gain at 0.15 pC (mV/fC)
     - 0.998
     - 0.908
     - 1.109
     - 0.909
     - 1.106

The result lies 5.0 e- under the hand design at slow_hot and 3.5 e- under it at tt (247.9 and 221.4 e- in trial 0), and it meets every constraint, where the hand design missed two: it drew 0.4405 mA at tt and rose in 16.5 ns at slow_hot and 1.5 pC. The search kept the hand design's tail and length and widened the pair from 600 to 840 um. It took 30 uA from the second stage, which brought the supply current down to 0.4106 mA, and it cut Cc to 1.75 pF and lengthened the nulling resistor to 2/24 um. The worst rise time fell by 1.8 ns to 14.7 ns (slow_hot, 1.5 pC).

The result sits on three bounds of the space: the top of the finger width (10 um), the shortest length and the top of the tail current. The eight best feasible trials of TPE share the length and the tail, have fingers of 9.5 or 10 um, and lie within 1.0 e- of the result. Of the constraints, the overshoot at fast_hot is nearest its limit (4.61 % against 5 %, where the hand design overshot 4.02 %). The rise time keeps 1.3 ns and the supply current 29 uA of room. The phase margin is constrained at slow_hot alone, where it is 63.9 degrees against the hand design's 68.6 degrees. At fast_cold it is 60.0 degrees and at fast_hot 57.6 degrees, so at the fast corners the loop is held by the overshoot constraints and not by a margin limit.

Adjustment after extraction
---------------------------

The search holds the schematic alone, and after extraction the result kept 53.7 to 58.6 degrees of phase margin at the three corners and 54.5 degrees at ff, 85 C, 3.0 V with bcs passives (``signoff sim`` of the loop testbench on the extracted netlist, the datasheet's section Loop margins). The wiring adds 240 fF to the first-stage node and 204 fF to N1, which the search did not see. The compensation was therefore set again outside the search, from probes that edited the extracted netlist (Cc units added between N2 and Z, the nulling resistor's length changed, second-stage fingers added) and ran the loop and pulse testbenches at the corners and crossings. A longer nulling resistor helped at ff, 85 C and hurt at ss, -40 C, 3.0 V, where the crossover is highest, and two more Cc units alone slowed the 1.5 pC step at slow_hot to 19.1 ns. The choice keeps the pair, the tail and the length of the search.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Value
     - Search result
     - Adjusted
   * - second stage
     - 80 uA
     - 110 uA
   * - Cc
     - 7 units (1.75 pF)
     - 8 units (2 pF)
   * - nulling resistor
     - 2/24 um
     - 2/22 um

The second stage now takes the 110 uA of the plan's budget, and the supply current rises by 30 uA to 0.4623 mA at tt with the comparator and the sink. The change was written by ``python -m rapid_reset.sizing adjust --set second_stage_ua=110 --set cc_units=8 --set rz_length_um=22`` (2026-12-23, 21:01 UTC), which keeps the search's sections of ``sizing/result.toml``, takes the schematic figures again at every corner and crossing, and records the sizes that the search chose and the reason in ``[adjusted]``. ``python -m rapid_reset.sizing apply`` then set the schematic, and ``rapid_reset/csa.py`` draws the same sizes. An adjusted result refuses a second adjustment, so a later change goes through the search again.

On the schematic the adjusted sizes give 69.8 to 73.5 degrees at the three corners and 65.9 degrees at fast_hot, and the 1.5 pC step at slow_hot rises in 17.1 ns, over the search's own constraint of 16 ns, which was set to leave room for extraction. After extraction the same step rises in 15.9 ns (the datasheet, section Figures). The ENC moves by less than 0.5 e- at every corner. The extracted margins and overshoots at the corners and crossings are in the datasheet's section Loop margins.

ENC contributions
-----------------

The figures of this section belong to the first run's result (638/0.5 um in 44 fingers, 145 uA tail). The run ``signoff run signoff/frontend.toml`` of 2026-12-22 (20:50 UTC) on the schematic set to that result gave an ENC of 221.6, 247.9 and 197.6 e- at tt, slow_hot and fast_cold from the noise testbench, within 0.2 % of that search's figures, and the same supply current, rise times, charge gain and phase margin to at least four digits. ``python -m rapid_reset.contributions`` on that run's listings of ``.noise`` gives the shares below (the datasheet, section Noise contributions, describes the method). The groups add in quadrature to within 0.7 % of the testbench's ENC.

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

The input pair and its mirror load make up most of the noise the search can reach, and the Krummenacher's shot noise on IN (about 120 e-) and the bias group are outside the search space. In the first result the pair's share was about 1 e- under the hand design's and the mirror load's about 2 e- over it at tt, with the tail 10 % smaller.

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
     - none feasible
     - none feasible
   * - 100
     - 248.4
     - none feasible
   * - 150
     - 244.5
     - 359.2
   * - 200
     - 242.9
     - 359.2

TPE found its first feasible trial at trial 63 and 83 in all. The random sampler found one, trial 102, with a pair of 144 um and a tail of 90 uA. Of its 200 trials, 38 met the rise time, 120 the fast_hot overshoot and 144 the phase margin. Its infeasible trial nearest to feasibility in the sampler's ranking, trial 40, missed the rise time alone (16.3 ns at slow_hot and 1.5 pC). The feasible region is narrow, because the rise time at the slow corners and the overshoot at fast_hot pull Cc and the nulling resistor in opposite directions.

Worker scaling
--------------

The run ``python -m rapid_reset.sizing scaling --trials 16 --seed 7 --counts 1,2,4,8`` of 2026-12-22 (21:57 UTC, ``sizing/scaling.toml``) ran the first 16 TPE trials at each worker count on an otherwise idle machine with eight cores. Every count gave the same 16 trials. The run was made with the first run's finger range of 4 to 15 um and has not been repeated with the present range. Its rates are the throughput of the machine and do not depend on the result.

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

- The search sees the amplifier alone, with an ideal 10 uA IBIAS and ideal VREF and VBASE. The supply limit of 0.57 mA at ff, 85 C with bcs passives in the architecture depends on the bias law, so it is left to the crossings study with the bias block. With ideal IBIAS the result draws 0.4110 mA at fast_hot.
- The crossings at 3.0 and 3.6 V are not searched.
- The margins hold the schematic alone, and the adjustment above was needed for the extracted netlist. With 0.5 pF added on IN and 0.3 pF on the first-stage node, the first run's result kept 58.7 degrees of phase margin at fast_cold and 56.5 degrees at ff, 3.0 V, 85 C with bcs passives, 4 to 5 degrees less than the hand design there, because its Cc was smaller (the design review, section Loop margins). The present result has 60.0 degrees at fast_cold and 57.6 degrees at fast_hot before any capacitance is added.
- The figures are schematic figures. The extraction adds capacitance on IN, on the first-stage node and on OUT, and the comparator of the range booster loads OUT. At fast_hot the 0.15 pC overshoot of the first run's result rose from 4.58 % to 5.12 % with 0.3 pF added on OUT and to 6.35 % with 1 pF (the pulse testbench through ``rapid_reset.sizing.Bench`` with cload raised, a probe of 2026-12-22 at 21:00 UTC). The present result overshoots 4.61 % there on the schematic. The overshoot has no row in the specification, and the constraint holds only the schematic.
