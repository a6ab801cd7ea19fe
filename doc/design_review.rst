Design review
=============

The table below holds the findings of the reviews of the plan. Each finding is a concrete case that breaks or erodes a row of the specification, and it is listed with its severity, the change made to the plan (or the reason for none) and the test or run that covers it. Rows R1 to R9 come from "Design review of the first plan", and rows S1 and S2 from the second review in "Cases from a second review of the plan". Rows A1 to C4 come from the reviews of the amplifier as designed, described in the section below the table, and rows D1 to D3 from the design of the reset sink and a review of it (section Review of the reset sink).

The library contains the guard ring, the differential pair, the common-centroid mirror, the cap_cmim unit array, the rppd string and the guard-ring rule, signed off on their test cells with their testbenches. Of the front end the charge amplifier, the comparator and the reset sink are built. The amplifier is laid out from the library's primitives (the reference manual, section Charge amplifier layout) and judged on its netlist extracted with resistance and capacitance, and the comparator is laid out in the same way (section Comparator layout) and judged on its netlist extracted with capacitance. In the run signoff run signoff/frontend.toml of 2026-12-23 (00:00 UTC), called the extracted run below, DRC, LVS on device sizes and extraction pass, and every row of the specification that the amplifier can meet alone is met at tt, slow_hot and fast_cold. The stretch row enc_long_shaping stays missed (row A3), and the run stays open on the rows of the comparator and the range booster. In the run signoff run signoff/frontend.toml of 2026-12-23 (06:45 UTC) the comparator's cell passed DRC, LVS and extraction and met the two threshold-spread rows and the project's four comparator rows, and the run stayed open on the range booster's row alone. In the run signoff run signoff/frontend.toml of 2026-12-23 (09:47 UTC), called the sink run below, the sink's cell passed DRC, LVS and extraction, the reset testbench met reset_width_inl on the extracted amplifier, comparator and sink at the three corners, and the five fault entries were caught.

The covering tests that exist are tests/test_pending.py, tests/test_sizing.py, tests/test_csa_layout.py, tests/test_postlayout.py, the check that holds the drawn input pair to the sizing result (make sizecheck), the two pair_ring_removed fault entries of the primitives, the four fault entries of the front end (feedback_cap_doubled, input_pair_halved_layout, input_pair_halved and csa_ring_removed), the loop testbench, which now breaks the extracted netlist by instance patterns (model and nets) rather than by instance names, the IN sweep testbench with tests/test_insweep.py for its post script, the comparator's threshold, modes and delay testbenches with tests/test_comparator.py, tests/test_comparator_modes.py and tests/test_comparator_layout.py, the reset testbench with tests/test_reset.py, the sink testbench with tests/test_sink.py and tests/test_sink_layout.py, the reset_sink_shorted fault entry, the project's phase_margin row with tests/test_pulse.py for the pulse testbench's overshoot, and the runs named under R2, R3, R5, R6, R9, S1, A4 and C2.

The amplifier's input pair, tail, second-stage current, Cc and nulling resistor were set by the rerun of the sizing search of 2026-12-22 (23:17 UTC), with fingers held to the kit's 10 um (the study "Sizing", section Result). Its schematic figures come from signoff sim of the same testbenches on the schematic at 23:53 UTC, called the schematic run below. Figures marked as the first sizing result belong to the search of 21:22 UTC, which chose 638/0.5 um a side in 44 fingers that the layout cannot draw, and to the run signoff run signoff/frontend.toml of 20:50 UTC on that result. Figures marked as the hand design were made on the schematic before either search. Every other row names the testbench or run that will cover it and the pending row that holds it, and nothing else is covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The start threshold lay 100 mV beyond the 1.5 pC linear range, while Cf spans 0.9 to 1.1 pF over the cap corners. At fast_cold a 1.5 pC step reaches 1.67 V and starts a reset, and at slow_hot a 1.5 pC point of the reset sweep gives no pulse. charge_gain and inl fail at fast_cold, reset_width_inl fails at slow_hot, and loop overshoot decides tt.
     - Fails rows
     - VBASE is placed at 2.6 V and VSTART at VBASE - 2.0 V, which keeps a 1.5 pC step with 5 % overshoot 250 mV clear at fast_cold. The reset sweep runs from 2.5 pC, above the charge that fires at every corner (1.1 pF times 2.0 V, 2.2 pC), up to 15 pC. The comparator function must sense 0.6 V and 2.55 V. Note that the ladder scales with VDD, so at 3.6 V the gap is 2.18 V and Cf 1.1 pF fires at 2.4 pC, still under 2.5 pC. The 3.0 V side is case S2.
     - Pulse and linearity testbenches at 1.5 pC and the reset testbench from 2.5 pC, at tt, slow_hot and fast_cold, and the crossings study at 3.0 V. The pulse and linearity testbenches exist, and in the extracted run the 1.5 pC step gave 0.981, 0.894 and 1.087 mV/fC and the INL was at most 0.0034 %. The reset testbench exists and starts at 2.5 pC. In the sink run every charge from 2.5 to 15 pC gave one RST pulse at tt, slow_hot and fast_cold, with a width INL of 0.029, 0.032 and 0.030 % at tt, slow_hot and fast_cold. At ff, 85 C, 3.0 V, bcs every charge gave one pulse as well, and 1.5 pC with 0.5 nA of leakage left RST low (the datasheet, section Range booster, Cases). The rest of the crossings study stays open (pending as todo:study:crossings).
   * - R2
     - The 10 nA tail of the Krummenacher transconductor puts about 5 nA of shot noise on IN. At 1 us CR-RC this term alone is 180 to 280 e-, and the noise budget had no current term. enc fails at tt and slow_hot, and a hand check without the term would disagree with the testbench by a factor of 1.4.
     - Fails a row
     - The tail is cut to about 1 nA, worth about 70 e-. Detector leakage is allowed up to 0.5 nA and the small-signal decay is near 200 us. The hand formula and noise.py include the current term (e^2/8) Si tau.
     - Noise testbench at tt, slow_hot and fast_cold, and a unit test of noise.py against the hand formula with its current term. Both exist. In the run signoff run signoff/frontend.toml of 2026-12-22 (16:50 UTC, the hand design) the ENC on the schematic was 222, 248 and 198 e- at tt, slow_hot and fast_cold, and noise.py on the same runs' spectra differed by -0.15, -0.11 and -0.18 %. The unit test tests/test_noise.py agrees with the hand formula within 0.01 % for each source alone and together. The Krummenacher share is 123 e- at tt rather than 70 e-, because the mirror's output device adds its own shot noise to that of the output branch (the datasheet, section Noise contributions). The first sizing result gave 221.6, 247.9 and 197.6 e- in the run of 20:50 UTC, with a Krummenacher share of 123 e- at tt. The present sizing gives 218.2, 243.2 and 195.9 e- in the schematic run, where noise.py again differs by -0.15, -0.11 and -0.18 %, and 209.3, 233.1 and 187.9 e- in the extracted run. The extracted ENC is lower because the kit's model gives the pair's 84 one-finger instances a side less noise than one instance of 84 fingers. Written finger by finger, the schematic gave 207.2 against 217.8 e- at tt (a probe of 23:40 UTC through rapid_reset.sizing.Bench), so the wiring adds about 1 %. tests/test_postlayout.py holds the extracted ENC at tt to 0 to +6 % of that finger-by-finger schematic.
   * - R3
     - The budget took gm1 = 2.6 mS for a 600/1 um pmos at 120 uA. The kit gives 1.6 mS at tt and 1.4 mS at slow_hot, so the input pair alone contributes 215 to 250 e- and the GBW drops to 128 MHz.
     - Erodes margin
     - Budgets use the simulated transconductance. The search may raise the tail to 160 uA a side and shorten L to 0.5 um. The pair is placed in its own n-well tied to its sources, so body effect does not raise its threshold.
     - The sizing search python -m rapid_reset.sizing search, with its trials in sizing/trials.csv. It searches the tail up to 160 uA a side and L down to 0.5 um. The first sizing result (21:22 UTC) was 145 uA a side at L = 0.5 um with 638 um a side in 44 fingers of 14.5 um, wider than the kit's pmosHV can draw. The rerun of 23:17 UTC, with fingers held to 10 um, chose 160 uA a side at L = 0.5 um with 840 um a side in 84 fingers, at the bounds of the tail and the length (the study "Sizing", section Result). Its ENC of 217.8, 242.9 and 195.5 e- at tt, slow_hot and fast_cold lies within 0.22 % of the noise testbench in the schematic run, and tests/test_sizing.py holds the two within 2 % at tt and slow_hot. The layout draws the pair in its own n-well inside an ntap ring on TAIL, to which the sources are tied. LVS passes on it in the extracted run, and make ringcheck checks the ring (row R8). The extracted ENC is row R2.
   * - R4
     - An RC filter on VREF with a 1 kHz corner still lets its falling tail into the shaping band, about 70 to 110 e- for 20 to 45 pF. An rppd and cmim filter quiet enough would take 60 % of the block area.
     - Fails a row
     - VREF is filtered through an hv MOS pseudo-resistor of gigaohms into about 10 pF, with the corner near 1 Hz and a share below 10 e-. Note that a 1 Hz corner with 10 pF needs about 16 Gohm. At 3 Gohm the corner moves to about 5 Hz and the share to about 11 e-, which is still small in the ENC sum.
     - Noise testbench and the contribution listing from .noise in the datasheet. The noise testbench exists and runs on the extracted amplifier with an ideal VREF, and the datasheet lists the amplifier's own contributions (section Noise contributions). The VREF filter is not part of the amplifier cell and is not built. It belongs to the bias block and the ladder, and its share in the listing comes with that block (pending as todo:cell:bias).
   * - R5
     - The second pole was budgeted as gm2/CL. With about 0.9 pF on the first-stage node and Cc at 2 pF it lies near 34 MHz, which gives about 46 degrees of phase margin and 20 % overshoot at the crossover then planned. That overshoot is enough to start a reset on a full-scale step.
     - Erodes margin
     - The search requires at least 60 degrees of phase margin at slow_hot and at most 5 % overshoot of a 1.5 pC step at fast_cold, and rise time is taken from simulation rather than the single-pole rule. Note that a two-pole loop at exactly 60 degrees overshoots about 9 %, so the overshoot limit needs about 65 degrees where it applies.
     - The project's row phase_margin in signoff/frontend.toml holds the extracted loop to at least 60 degrees at tt, slow_hot and fast_cold, and the pulse testbench prints the overshoot of 0.015, 0.15 and 1.5 pC steps. The search's result kept 53.7 to 58.6 degrees after extraction, so the second stage, Cc and the nulling resistor were set again outside the search (the study "Sizing", section Adjustment after extraction). The sign-off run of 2026-12-25, 07:56 UTC gives 65.8, 68.0 and 63.2 degrees, and the 0.015 pC step overshoots 1.83, 0.60 and 3.36 % (section Loop margins).
   * - R6
     - A bias current that follows UT/R rises 1.31 times at ff, 85 C with bcs resistors and takes the supply to about 0.62 mA. No CI corner sees this, because slow_hot uses wcs resistors and fast_cold is cold.
     - Fails a row at a crossing
     - The budget is 520 uA at tt, and the search holds the supply current to 0.57 mA at ff, 85 C with bcs passives. The crossings study names that case, and ss, -40 C with wcs passives for rise time. Note that 520 uA times 1.31 is about 0.68 mA. The 0.57 mA bound allows a rise of under 10 % from tt, so the bias law must be chosen to meet it.
     - The sizing search holds the amplifier's supply current at tt to 0.44 mA and its rise time at slow_cold (ss, -40 C, wcs passives) to 16 ns. The rerun's result (23:17 UTC) draws 0.4106 mA at tt and 0.4110 mA at ff, 85 C with bcs passives, and rises in at most 12.1 ns at slow_cold, with the ideal 10 uA IBIAS of the testbenches. After extraction it draws 0.4083 mA at tt (extracted run). The first sizing result drew 0.4304 and 0.4308 mA and rose in at most 10.9 ns at slow_cold. The supply bound at fast_hot_high and fast_hot_low depends on the bias law, so it comes with the bias block and the crossings study (pending as todo:cell:bias and todo:study:crossings). The 3.6 V case is the one to watch, because the ladder current rises with supply. The compensation set after extraction added 30 uA to the second stage, so the front end's three cells draw 0.4647 mA at tt on the schematic and 0.4623 mA extracted (schematic run of 23:40 UTC, sign-off run of 2026-12-25, 07:56 UTC), and the amplifier takes 44 uA per uA of IBIAS.
   * - R7
     - The wildcard pending rows frontend:* and primitives:* would turn a crashed testbench or a lost figure into SIGNOFF OPEN, so CI would stay green after a row already met is missed.
     - Blocks the gate
     - The lock has no wildcard row. Each open item is a named row, removed in the landing that first meets it.
     - tests/test_pending.py, which fails when the pending list holds a wildcard row. This test exists now.
   * - R8
     - Halving the input pair at the same tail moves ENC by about 10 % and the 0.15 pC rise time by about 15 %, so no row fails. A shorted reset sink lowers the supply current, which a max-only supply row cannot catch.
     - Fault escapes
     - The halved pair gets two entries. Halved in the layout generator alone, it is caught by LVS on device sizes. Halved in both views, it is caught by the sizing-consistency check, which holds the drawn input pair to the committed sizing result. The ENC and rise-time shifts of both go in the datasheet. The shorted sink names charge_gain alone.
     - The [[fault]] entries, each added with its part. The ring entries of the differential pair are in signoff/primitives.toml. pair_ring_removed is caught by the ring rule (make ringcheck) and pair_ring_removed_lvs by LVS, and both were caught in the run signoff run signoff/primitives.toml of 2026-12-22. The amplifier's four entries are in signoff/frontend.toml. feedback_cap_doubled draws eight Cf units in both views, so LVS passes and charge_gain is to catch it (the schematic half alone was caught at 0.45 to 0.56 mV/fC in the run of 2026-12-22). input_pair_halved_layout draws 40 fingers of 10 um a side in the generator alone, for LVS to catch. input_pair_halved draws 40 fingers in both views with the tail unchanged, for make sizecheck to catch. csa_ring_removed leaves out the ring of the input pair, for make ringcheck on csa to catch. In the extracted run the faults step passed 4 of 4 entries, so each was caught as its entry names. reset_sink_shorted ties the drain of the sink's IN-side steering switch to its source in both views, so LVS passes and charge_gain is to catch it. In the sink run it was caught at 0.017 to 0.59 mV/fC, against 0.89 to 1.09 mV/fC without it. With the pair halved in both views, signoff sim of the extracted netlist (23:53 UTC, on the layout of the commit before the extracted run, which differs only in the Via1 cuts of a source tie) moved the ENC by +9.1 % at tt and +10.2 % at slow_hot and the 0.15 pC rise time by +33 % and +31 % against the extracted run. The layout-only entry draws the same layout, so its extracted figures are the same. At fast_cold ngspice's transient start stopped the halved amplifier with OUT at 3.299 V, IN at 0.54 V, 0.050 mA from the supply and a gain near zero, and the noise testbench's post script refused the run, so it gives no shift there, and its rise_time and charge_gain rows missed. That point lies on the slow recovery from power-up of row C2 and is not a DC solution. The IN sweep testbench on a copy with the fault applied found one zero at fast_cold, on the schematic and on the extracted netlist (signoff sim of 2026-12-23, 03:13 UTC). The rise-time shift at tt and slow_hot is about twice the 15 % of the failing case. The datasheet gives these shifts (section Layout).
   * - R9
     - The end threshold was read while OUT climbs at IRES/Cf, about 10 V/us. Each nanosecond of comparator delay then adds 10 mV, and the delay mismatch enters the spread.
     - Erodes margin
     - The threshold testbench moves OUT through both thresholds at 0.1 V/us or slower. After RST rises, the bench current is stepped to just under IRES.
     - The threshold testbench (benches/threshold.sp) drives OUT from a source through both taps at 0.001 V/us, so no bench current is stepped. It takes 40 mismatch samples at tt for the specification's two spread rows and at slow_hot and fast_cold for the project's rows start_threshold_spread_extremes and end_threshold_spread_extremes, all met on the extracted netlist in the run signoff run signoff/frontend.toml of 2026-12-23 (06:45 UTC), with bands of -3.40 to 6.88 mV (start) and -5.15 to 5.92 mV (end). At 0.1 V/us the edges passed the taps by 27 and 21 mV on the extracted netlist at tt (the datasheet, section Comparator, Methods and checks). The delay testbench prints the delays at the booster's slopes, 54 to 59 ns falling at 1 V/ns and 38 to 44 ns climbing at 10 V/us after extraction, which enter the reset-width budget with the reset testbench (pending as frontend:spec:reset_width_inl). The mismatch of the delays was not simulated.
   * - S1
     - No testbench powers the block up. With VDD ramped from 0 V at ss, -40 C, the self-biased reference can stay in its zero-current state if the start-up branch is too weak. If it starts, VREF charges through gigaohms into 10 pF with a time constant of 0.16 s at the 1 Hz corner, so settling to 1 mV of 1.2 V takes over 1 s, and a cold subthreshold pseudo-resistor can be far slower. RST and the sink are released once the reference starts, while VREF is still near 0 V. Every planned testbench starts from an operating point with VREF charged, so every row can pass on a part that never starts.
     - Fails every row on a part that does not start (not simulated)
     - Nothing was simulated, because the bias block and the VREF filter are not built. The bias block gets three rules. A supply-ramp transient testbench at tt, slow_hot, fast_cold and slow_cold checks the bias current, VREF, the OUT baseline and RST. The pseudo-resistor is bypassed during start-up. RST is held low until VREF has settled.
     - The comparator's EN input holds RST low. The modes testbench starts from a 1 us supply ramp and counts no rising RST edge with EN low while OUT follows the supply, falls to 0.2 V and climbs past VEND (the project's row rst_held_disabled, met at the three corners in the run of 06:45 UTC, and in signoff sim at ss, -40 C, wcs and ff, 85 C, bcs at 3.0 and 3.6 V at 06:42 UTC). The supply-ramp testbench and the bias block that drives EN come together (pending as todo:cell:bias).
   * - S2
     - At fast_hot_low (3.0 V, 85 C, Cf 0.9 pF) the ladder scales VBASE - VSTART from 2.0 V to 1.818 V. A 1.5 pC step is 1.667 V, or 1.750 V with 5 % overshoot, which leaves 68 mV rather than 250 mV. The Krummenacher transconductor takes up leakage only by lowering OUT, and at 5 nS (200 us at 1 pF) 0.4 nA of detector leakage lowers the baseline by 80 mV, more where the transconductor compresses. The overshoot peak then passes VSTART by 12 mV (32 mV at the allowed 0.5 nA), and the sink erases a charge inside the linear range. Without overshoot the step stays 72 mV clear (52 mV at 0.5 nA). The testbenches have no leakage source, so the crossings study would miss it. The figures of the case hold.
     - Fails rows at a crossing (charge_gain and inl at fast_hot_low, not simulated)
     - The charge amplifier and the crossings study get two rules. VSTART is placed near 0.5 V at 3.3 V, and a testbench case of a 1.5 pC pulse with 0.5 nA leakage at 3.0 V requires RST to stay low. With VSTART at 0.5 V the gap is 2.1 V at 3.3 V, and Cf 1.1 pF fires by 2.31 pC, under 2.5 pC. At 3.0 V the 1.5 pC case keeps 159 mV without leakage and 59 mV with 0.5 nA. At 3.6 V, however, the gap grows to 2.29 V and Cf 1.1 pF needs 2.52 pC, so the 2.5 pC point would not reset on a wcs part. A tap between about 0.52 and 0.56 V at 3.3 V meets both ends with about 20 mV or 1 % to spare. The tap must therefore be set by the crossings study, which needs a 2.5 pC case at 3.6 V with wcs passives as well.
     - The pulse testbench counts RST edges with the comparator and the sink beside the amplifier, and the project's row linear_pulse_no_reset holds the 0.15 and 1.5 pC pulses to no edge at the three corners. The leakage case is a recorded run of that testbench at ff, 85 C, 3.0 V, bcs on the extracted cells. 1.5 pC with 0.5 nA drawn from IN bottomed 236 mV above VSTART, and 141 mV above it with 0.5 nA flowing into IN, so RST stayed low in both (the datasheet, section Range booster, Cases). The comparator's thresholds follow the taps, with every +-3 sigma band within 10 mV of its tap at ss, -40 C, wcs and ff, 85 C, bcs, at 3.0 and at 3.6 V (signoff sim of 2026-12-23, 06:20 to 06:28 UTC, the datasheet, section Comparator, Crossings), so the placement of the taps decides these cases.
   * - A1
     - In a reset IN rises to about 3.3 V, above its tail node and above a 3.0 V supply. The Krummenacher's VBASE-side pmos, with its drain on IN, then conducts backwards into the tail and through the OUT-side device into the mirror gate, which rises from 0.24 to 0.89 V, so the mirror sinks microamperes from IN. About 0.7 pC leaves IN outside the sink, and at ff, 3.0 V, 85 C with an ideal comparator and sink the width INL from 2.5 to 15 pC was 3.2 % (3.4 % with 0.5 nA leakage). At 3.3 and 3.6 V it stayed under 0.11 %.
     - Fails a row at a crossing
     - An nmos (XMKE, 0.3/0.45 um, gate on VBASE) now sits between that drain and IN. It is in triode at rest and opens in a reset. The same probe then gave 0.03 % at ff, 3.0 V, 85 C and 0.02 to 0.05 % at tt, slow_hot, fast_cold and ff, 3.0 V, 27 C, with the ENC unchanged, and 0.01 to 0.05 % on the amplifier as it stands (with the tail gate filter of B1). Its gate capacitance couples VBASE into IN, and the VBASE to OUT transfer at 160 kHz rose from 0.0075 to 0.0076 on the schematic.
     - tests/test_csa.py, which fails when a pmos diffusion sits on IN. It exists, and it failed with XMKB's drain put back on IN. The reset testbench runs at the three corners with the real comparator and sink, and gave a width INL of 0.024 % at ff, 3.0 V, 85 C, bcs on the extracted cells (signoff sim of 2026-12-23, 09:28 UTC).
   * - A2
     - The amplifier's currents mirror IBIAS 32 and 11 times in the hand design. With a reference that follows UT/R, IBIAS rises 1.31 times at ff, 3.6 V, 85 C with bcs resistors, and the amplifier alone then draws 578 uA, which leaves 22 uA of the 0.6 mA for about 80 uA of comparators, sink and ladder. The present sizing mirrors 32 and 8 times. Projected from its 0.41 mA at tt in the schematic run, it would draw about 0.54 mA there (0.41 mA times 1.31), which still leaves less than the 80 uA that the rest needs.
     - Fails a row at a crossing (projected, the bias block is not built)
     - No change to the amplifier. The bias law must hold IBIAS within about 13 % of its tt value at that crossing, or the mirror ratios must come down. The supply row counts as met only with the real bias block in the testbenches.
     - The crossings study at fast_hot_high with the bias block (pending as todo:cell:bias and todo:study:crossings).
   * - A3
     - The Krummenacher puts the shot noise of its two output devices on IN, 2q times 1.1 nA, which gives 114 e- at 1 us from (e^2/8) Si tau and 123 e- from .noise at tt against the plan's 70 e-. The ENC is 268 e- at slow_hot with 0.5 pF added on IN and 0.3 pF on the first-stage node, 32 e- under the limit. At 6 us any tail of 0.5 nA or more gives at least 186 e- from the same formula against the stretch row's 150.
     - Erodes margin (enc); the stretch row is out of reach with this feedback
     - The budget in the datasheet carries the simulated share. The stretch row stays printed as unmet with its figure (369 to 373 e- with the tail gate filter of B1).
     - Noise testbench at the three corners, and the contribution listing (the datasheet, section Noise contributions). Both exist. The stretch row stands as todo:stretch:enc_long_shaping.
   * - A4
     - The worst small-signal overshoot is at ff, 85 C with bcs passives, 6.0 % at 0.15 pC on the schematic and 7.4 % with the added capacitance, while the plan's check (1.5 pC at fast_cold) shows 0.6 %. The review also gave a phase margin over 100 degrees and a loop gain that comes back to -3.5 to -4 dB at 50 to 80 MHz near -235 degrees, with a sensitivity peak of 3.2 to 3.6 dB. None of these loop figures holds. The loop testbench (double injection between OUT and the feedback, section Loop margins below) run on this design's schematic on 2026-12-22 gave 63.9, 65.1 and 62.4 degrees at tt, slow_hot and fast_cold, with crossovers of 23.2, 19.7 and 27.7 MHz and gain margins of 47.6, 55.4 and 42.6 dB. Its loop gain falls steadily from 1 to 300 MHz, to -7.0 to -11.3 dB at 50 MHz and -13.4 to -17.8 dB at 80 MHz, and its sensitivity peak is 1.9 to 2.2 dB.
     - Erodes margin
     - The nulling resistor was lengthened from 2/14 to 2/18 um, which cut the 0.15 pC overshoot at ff, 85 C, bcs to 3.3 % (4.4 % with the added capacitance). The tail gate filter of B1 then slowed the loop by about 0.5 ns, and the resistor went back to 2/16 um. The hand design overshot 4.0 % there (5.2 % with the added capacitance), and its worst rise time was 16.5 ns (slow_hot, 1.5 pC). The sizing search holds the 0.15 pC overshoot at ff, 85 C, bcs, 3.3 V to 5 % as a constraint of its own. The first sizing result overshot 4.58 % there on the schematic and 5.12 % with 0.3 pF added on OUT, with a worst rise time of 13.2 ns. The rerun's result overshoots 4.61 % there on the schematic, with a worst rise time of 14.7 ns (slow_hot, 1.5 pC).
     - Recorded runs of the loop and pulse testbenches on the extracted netlist at ff, 85 C, bcs, 3.0 and 3.6 V and ss, -40 C, wcs, 3.0 V (section Loop margins). With the compensation set against the extracted netlist the margin there is 62.7 and 64.4 degrees, and the 0.015 pC step overshoots 5.8 to 5.9 % at ff, 85 C, where it overshot 12.4 % on the search's sizes. The hand design's and the first sizing result's probes with added capacitance stay in the section Loop margins.
   * - A5
     - At 3.0 V the ladder places VSTART 1.818 V under VBASE. A 1.5 pC step with 0.5 nA leakage at ff, 85 C, bcs ends 86 mV above VSTART. With VSTART moved to 0.5 V as case S2 allows, a 2.5 pC charge at ss, 85 C, wcs, 3.6 V brings OUT only to 0.560 V and fires no reset, and 2.6 pC does.
     - Erodes margin; the second case is at a point inside the specification's ranges that the crossing list does not hold
     - No change to the amplifier. The comparator must keep VSTART near 0.6 V at 3.3 V, or the reset sweep must start at 2.7 pC, or ss at 3.6 V with wcs passives joins the crossings study.
     - The reset testbench at ss, 85 C, wcs, 3.6 V on the extracted cells gave one pulse for every charge from 2.5 pC, with the 2.5 pC reset starting 194 ns after the charge, and a width INL of 0.036 % (signoff sim of 2026-12-23, 08:49 UTC), so VSTART at 0.6/3.3 of VDD holds at both supply ends. The comparator's thresholds follow the taps, with every +-3 sigma band within 10 mV of its tap at ss, -40 C, wcs and ff, 85 C, bcs, at 3.0 and at 3.6 V (signoff sim of 2026-12-23, 06:20 to 06:28 UTC, the datasheet, section Comparator, Crossings), so the placement of the taps decides these cases.
   * - A6
     - In a reset the Krummenacher tail node follows OUT down and recovers at the tail current, so the DC feedback is off for 12 to 19 us after the reset ends, and OUT drifts above the baseline. Before A1 was fixed the drift was 92 mV after 15 pC at ff, 3.0 V, 85 C, from the pumped mirror gate.
     - Note (no single-event row is affected)
     - With XMKE the drift after 15 pC is 16 mV at tt and 48 mV at ff, 3.0 V, 85 C, decaying with the 70 us time constant. The datasheet states the residual for a second event.
     - The datasheet, sections Large signals and resets and Range booster. The reset testbench prints OUT after every reset, and benches/reset_pair.sp reads a second event 2 us after a 15 pC reset. With the real comparator OUT ends 215 to 275 mV above its baseline on the extracted cells, and the second event reads 8.6 to 8.9 % short (row D2).
   * - A7
     - The Krummenacher sinks at most its tail current. With 0.5 nA leakage at ff, 3.0 V, 85 C, a 1.5 pC event at 500 Hz turns every second event into a reset, and at tt with no leakage 1.5 pC at 1 kHz resets every third event.
     - Note (the specification sets no rate)
     - None. The datasheet states the rate limit.
     - The datasheet, section Large signals and resets.
   * - B1
     - The bias block will drive IBIAS from a mirror. With a plain 10/2 um nmos mirror in place of the ideal sink, the ENC at slow_hot rose from 254 to 289 e- on the schematic and to 302 e- with 0.3 pF added on the first-stage node and 0.5 pF on IN, and 304 e- at ff, 3.0 V, 85 C. The noise enters through the 1:32 tail mirror and the input pair's gate capacitance. 1 pA/rtHz of white current at IBIAS adds 69 e- at slow_hot, and the reference diode alone gave 71 e- there.
     - Fails a row once the bias block is connected
     - The tail mirror takes its gate through eight pmos of 0.3/10 um in triode and 2 pF to VDD. With the same 10/2 um mirror the ENC at slow_hot is 248 e- on the schematic, and the reference diode's share fell from 71 e- to the filter's own 43 e-.
     - tests/test_csa.py, which fails when the tail gate is not filtered. The noise testbench with the real bias block comes with that block (pending as todo:cell:bias).
   * - B2
     - The ladder widens VBASE - VSTART with VDD. At 3.6 V with wcs capacitors (Cf 1.1 pF) a 2.5 pC charge does not start a reset with VSTART at 0.5 V (scaled to 0.545 V), and 2.6 pC does, at ss, 85 C and at ff, 27 C. With VSTART at 0.6 V, 2.4 pC fires. Together with A5 this bounds VSTART to 15.7 to 21.4 % of VDD, 0.52 to 0.71 V at 3.3 V, and case S2's 0.5 V lies outside.
     - Fails a row at a point inside the specification's ranges if VSTART moves to 0.5 V; erodes margin at 0.6 V
     - No change to the amplifier. The comparator must keep VSTART inside that window, or take VBASE - VSTART as a fixed drop rather than a ratio, and the crossings study needs a high-supply case with wcs capacitors.
     - The reset testbench at ss, 85 C, wcs, 3.6 V on the extracted cells gave one pulse for every charge from 2.5 pC, with the 2.5 pC reset starting 194 ns after the charge, and a width INL of 0.036 % (signoff sim of 2026-12-23, 08:49 UTC), so VSTART at 0.6/3.3 of VDD holds at both supply ends. The comparator's thresholds follow the taps, with every +-3 sigma band within 10 mV of its tap at ss, -40 C, wcs and ff, 85 C, bcs, at 3.0 and at 3.6 V (signoff sim of 2026-12-23, 06:20 to 06:28 UTC, the datasheet, section Comparator, Crossings), so the placement of the taps decides these cases.
   * - B3
     - After a 15 pC reset OUT overshoots the baseline in a spike 11 to 19 ns after RST falls, and then drifts above it (row A6). The review first gave 110 mV at ff, 3.6 V, 85 C, 84 mV at fast_cold and 78 mV at slow_hot with 0.5 nA leakage and the added capacitance, and 57 mV under the baseline at tt with no leakage. Those figures came from a bare ideal switch as the comparator, whose results change with the run length alone, and they are withdrawn. With a smooth trigger and sink (the recovery testbench, method below) the same cases give 121, 70 and 73 mV, with OUT still 85, 46 and 54 mV above the baseline 1 us after the reset, and at tt with no leakage 17 mV of overshoot and 2.7 mV of undershoot. Without leakage or added capacitance the spike is 15 to 22 mV at the three corners, and at ss, 3.0 V, -40 C, wcs OUT stays under the baseline, leaving the reset 12 mV low and returning in about 300 us.
     - Note
     - None in the amplifier. The datasheet gives these figures, and the reset sink's switch-off is to be designed with them in view. The recovery testbench replaces the comparator by RST = 0.5 (1 + tanh((VTH - OUT)/10 mV)), where VTH moves from VSTART to VEND as RST, fed back through a 1 ns RC, rises, and draws 10 uA from IN times RST through a second 1 ns RC. A pulse source with no load limits the time step to 0.25 ns around the end of the reset, because a longer step can jump to the trigger's released state and end the reset early. The figures come from signoff sim on the hand design's schematic of 2026-12-22 (18:45 to 18:50 UTC). On the schematic of the first sizing result the same testbench gave 73.4, 27.6 and 48.8 mV for the three cases with leakage and added capacitance, with OUT 47.6, 12.8 and 36.2 mV above the baseline 1 us after the reset, and no overshoot without them (signoff sim of 21:00 to 21:07 UTC, in the datasheet, section Large signals and resets). At twice the run length and at twice the time points they moved by 0.15 mV or less, and a run with 0.05 ns steps agreed within 0.5 mV. A bare ideal switch in place of the trigger at ss, 3.0 V, -40 C gave -157 to +16 mV 1 us after the reset and 0 to 25 mV of overshoot, changing with the run length and with how the sink was driven. It did not reproduce the RST peak of 1.36 that the second simulation saw. The reset testbench that comes with the range booster must not use a bare ideal switch for RST.
     - The recovery testbench (benches/recovery.sp), which signoff sim runs and signoff run does not, because it has no row. The reset testbench with the real comparator and sink gives 261, 302 and 411 mV after 15 pC at slow_hot, fast_cold and ff, 3.6 V, 85 C, bcs with 0.5 nA of leakage on the extracted cells (signoff sim of 2026-12-23, 08:54 to 09:05 UTC), because RST falls when OUT is 0.2 to 0.3 V past VEND (row D2).
   * - B4
     - At 15 pC IN peaks at 3.19 V at ff, 3.0 V, 85 C, 3.30 V at ss, 27 C, bcs and 3.26 V at tt, because the input capacitance falls once the input pair turns off. A pmos or a transmission gate on IN would then conduct into its well.
     - Note
     - The amplifier has no p+ diffusion on IN (A1). The reset sink must not place one there either.
     - tests/test_csa.py for the amplifier, and tests/test_sink.py and tests/test_sink_layout.py for the sink, whose only device on IN is the nmos switch XSI.
   * - C1
     - The tail gate filter holds PT against VDD with 2 pF, while about 100 fF couples it elsewhere (the filter pmos gates to VSS and XMT's gate-drain capacitance to TAIL). With 1 V of AC on VDD and VREF and VBASE held, OUT moves 0.0186 V at 160 kHz at tt against 0.0047 V with the tail gate on IBIAS. With 1 uV/rtHz of white noise on VDD the ENC at tt is 245 e- against 229 e-, and a 1 mV ripple near 160 kHz reads as about 116 e- against 29 e-.
     - Erodes margin (the specification has no supply rejection row)
     - None. A filter on the tail gate trades supply rejection in the shaping band for rejection of the bias noise (B1), and 4 pF in place of 2 pF only brought 0.0186 to 0.0141 V/V on the schematic. The datasheet states the supply rejection, and it is to be checked again after extraction.
     - The datasheet, section Large signals and resets. A supply-noise testbench comes with the bias block and the whole front end (pending as todo:cell:bias and todo:cell:frontend).
   * - C2
     - At power-up the tail reaches 160 uA 26 to 49 us after a 1 us supply ramp, against 0.4 us with the gate on IBIAS. Until then OUT sits at 0.68 to 0.86 V for 7 to 16 us, 79 mV above VSTART at fast_cold. No reset fired in any run, and with 10 us to 1 ms ramps OUT never fell below VSTART once VDD was up.
     - Erodes margin
     - None in the amplifier. Case S1 already holds RST low until VREF has settled, which takes far longer than the tail.
     - The supply-ramp testbench of the bias block (pending as todo:cell:bias), which also brings the fix of the power-up. The amplifier has one DC state. The IN sweep testbench (benches/insweep.sp) holds IN with a source and sweeps it from 0 V to VDD in 5 mV steps. In signoff sim signoff/frontend.toml insweep at tt, slow_hot and fast_cold and at ss, -40 C (slow_hot with --at temp=-40), on the schematic and on the extracted netlist (2026-12-23, 03:13 UTC), the current driven into IN changed sign once, between 1.195 and 1.200 V, and was at least 1.09 nA at every other step, into IN below the zero and out of IN above it (the datasheet, section Methods and checks). What a supply ramp leaves is a slow recovery. OUT rises to VDD while IN is still below VREF, and Cf lifts IN with it. Only the Krummenacher tail of 1.1 nA then charges IN. With VDD ramped from 0 V in 10 us and VREF, VBASE and IBIAS following it, 20 us after the ramp OUT was at VDD and IN at 0.640 V at tt and at 0.632 V at ss, -40 C, 3.0 V. OUT first came within 10 mV of its final level 3.76 and 3.39 ms after the ramp (ngspice probes on the schematic of 03:11 UTC, described in the datasheet, section Supply and power-up). The state with OUT at VDD and IN near 0.57 V that ngspice's transient start reached on one extraction at fast_cold (the CI run of 2026-12-23, 00:13 UTC), and the one reached with the halved pair of row R8, were points on this recovery and not DC solutions. The sweep on a copy with the pair halved also finds one zero at fast_cold. A second simulation, which shares no deck with the project, found the same single zero at the same four cases, and after ramps of 1, 10 and 100 us to 3.0, 3.3 and 3.6 V found IN at 0.63 to 0.83 V and OUT at its baseline 3.4 to 3.8 ms after the ramp. The 1 fS shunt on every node stays in the front-end configuration. Newton's method still needs a start near the baseline, and where it fails, ngspice's transient start stops on the recovery and reports that point as the operating point.
   * - C3
     - The eight filter pmos add their own thermal noise, 40 e- at tt, 39 e- at slow_hot, 43 e- at fast_cold and 59 e- at ff, 3.6 V, 85 C, and they raise the 6 us ENC from 362 to 370 e- with an ideal IBIAS. With a 10/2 um nmos mirror on IBIAS and the added capacitance the ENC is 234 e- at tt, 262 e- at slow_hot and 256 e- at ff, 3.6 V, 85 C.
     - Note
     - The datasheet lists the filter in its noise table. More capacitance on PT would lower its share, at the cost of area and of C1 and C2.
     - Noise testbench and the contribution listing, which exist.
   * - C4
     - The mirror primitive ties every unit gate to its input branch, so XMB, XMT and XM6 can no longer be one common-centroid mirror with XMT's gate on PT. Drawn apart, the 320 uA tail loses gradient matching to the reference, and each 1 % of tail error is 3.2 uA of supply current.
     - Note
     - The amplifier layout must give the mirror a gate net per group, or place XMT as its own common-centroid array beside the reference.
     - The amplifier layout and its LVS. The layout draws XMB, XMT and XM6 in one device row (csa_bias), where every device has its own gate net, so XMT's gate stays on PT. XMT (32 fingers) and XM6 (8 fingers) are each split into two halves of 16 and 4 fingers that flank XMB, in the order XM6, XMT, XMB, XMT, XM6. A gradient along the row therefore cancels to first order. This is a centroid in one axis, not a two-dimensional common-centroid array, and the mirror primitive still ties every unit gate to its input. LVS merges the halves and passes in the extracted run, where the amplifier draws 0.4083 mA at tt against 0.4106 mA in the schematic run. On an earlier floorplan, where the bias row took its supply through its ring, an .op probe on the extracted netlist (23:35 UTC) found 9.78 uA in each XMT finger against XMB's 10 uA. The tail's mismatch to the reference has not been simulated. That run and a two-dimensional array for XMT are still open, and no pending row holds them.
   * - D1
     - With IRES at the plan's 10 uA the end of a reset is slew-limited. The amplifier's 80 uA pmos source pulls OUT up against about 7.9 pF at about 10 V/us, the same as IRES/Cf, so IN sags below VREF during the ramp, by 83 mV from 5 pC up and by 32 mV at 2.5 pC, whose amplifier rails less deeply. The 2.5 pC width then lies 34 ns off the line, and the width INL on the schematic at tt was 1.0 % (ngspice runs of a draft of the reset testbench with the sink at 10 uA, 2026-12-23, about 08:00 UTC). From 5 pC up about 0.72 pC more than the charge left IN in each reset, and OUT was at VDD at the end of those runs, 1 us after the reset. At its 1.1 nA the Krummenacher would take about 0.6 ms to return that charge, an estimate that was not simulated.
     - Fails a row
     - IRES is 5 uA at 3.3 V and tt, from VSET at 0.3/3.3 of VDD over 59 kOhm of rppd, and 15 pC takes 3 us. The sink's budget line falls from 25 to 15 uA. The change went to a reviewer with the statement of work and the plan (rows D2 and D3).
     - The reset testbench. In the sink run the width INL is 0.029, 0.032 and 0.030 % at tt, slow_hot and fast_cold on the extracted cells, and the review found at most 0.066 % over sixteen combinations of ss and ff, -40 and 85 C, 3.0 and 3.6 V and wcs and bcs on the schematic.
   * - D2
     - RST falls 13 to 20 ns after OUT passes VEND on the schematic and, on the extracted cells, when OUT is 0.2 to 0.3 V past VEND. OUT climbs at IRES/Cf meanwhile, so the sink removes 0.2 to 0.4 pC beyond the charge. OUT ends 66 to 144 mV (schematic) and 215 to 275 mV (extracted) above its baseline instead of 50 mV under it, stays more than 10 mV away for 160 to 195 us, and a 2.5 pC event 2 us after a 15 pC reset reads 4.0 to 4.6 % (schematic) and 8.6 to 8.9 % (extracted) short.
     - Erodes margin (no row; the width row takes single events)
     - None in the sink. The datasheet gives the overshoot and the second-event error. A VEND tap lower by IRES times the end delay over Cf, 0.2 to 0.3 V, or a faster end stage of the comparator would end the reset near the baseline. The tap belongs to the ladder of the bias block (pending as todo:cell:bias).
     - The reset testbench, which prints OUT after every reset at the three corners, and benches/reset_pair.sp (the datasheet, section Range booster, After a reset).
   * - D3
     - With the default tolerance the reset testbench counted a 0.2 ns runt on RST as a second pulse at 8.18 pC (ff, -40 C, 3.0 V, bcs) and stopped on a too-small step at 3.6 V with bcs and with wcs. A run that stops wrote a charge with no width rather than the refused word. Reruns of single charges at reltol=1e-4 and a 0.1 ns step gave one clean pulse.
     - Erodes margin (a crossing without a figure; a stopped run must not pass)
     - The testbench runs gear at reltol=1e-4, and a charge whose run did not reach its stop time, whose RST starts or ends high, or which gave other than one rising edge writes a word in place of its width, so the fit fails. At ff, -40 C, 3.6 V, wcs the review still saw a stop at 2.5 pC.
     - tests/test_reset.py, which runs the testbench's measurement on made RST waveforms (one pulse, a fall before the rise, no fall, two pulses, none). ff, -40 C, 3.6 V, wcs is not a corner of the configuration and was not run on the extracted cells.

Held in the first review
------------------------

The first review found the stage headroom sufficient at tt, slow_hot and fast_cold. At 15 pC no junction on IN is forward biased, because IN meets only n+ diffusion (row B4), and charge conservation keeps the width linear across the saturation boundary. A second event arriving during a reset is handled, and power-up leaves no stuck state (the start-up of the reference and the charging of VREF are case S1). The doubled Cf shows as a gain of 0.5 mV/fC and the removed guard ring is caught by the ring rule. A pair drawn without its ring fails the ring rule, and LVS too, because the ring is its only bulk tie. Full-scale slew is near 110 V/us at slow_hot, and neither the Miller zero nor the noise of the idle sink is a concern. The offset rows of the primitives have margin, with a 3-sigma offset near 6.6 mV for the nmos pair and 4.3 mV for the pmos pair at 10/2 um. The offset testbench of 2026-12-22 gave 7.27 mV and 3.92 mV (the reference manual, section Test cells). The CI time budget was not shown to fail.

Review of the amplifier as designed
-----------------------------------

Rows A1 to A7 come from a review of the charge amplifier as first designed, against the statement of work and the plan with the changes listed in the datasheet (the Krummenacher's wells on VDD, its filter capacitors and its 1.1 nA tail, the 10 uA bias interface, the compensation and the sizes). The review worked with hand calculation and ngspice probes on copies of the schematic on 2026-12-22, with an ideal 10 uA bias, an ideal Schmitt switch on OUT and an ideal 10 uA sink, and it modelled extraction as 0.3 pF added on the first-stage node and 0.5 pF on IN. No layout was extracted. A1 and A4 led to changes in the schematic, and the other rows are recorded for the parts they concern.

Rows B1 to B4 come from a second review of the same kind, on the amplifier with XMKE and the 2/18 um nulling resistor, on 2026-12-22. B1 led to the tail gate filter. It found these to hold as well: the operating point at twelve cases with and without 0.5 nA leakage (XMKE at least 0.31 V above threshold at ss, 3.0 V, -40 C), a rise time of at most 16.8 ns with it (ss, 3.0 V, 85 C), a reset-width INL of 0.03 to 0.10 % at tt, fast_cold, ss with bcs passives and slow_cold with and without leakage, start-up from a 10 us supply ramp at six corners, and the charge moved into IN by the Krummenacher's tail node in a 1.5 pC step (1.5 fC). Its phase and gain margins did not hold, and the section Loop margins gives them again.

The review found these to hold: the operating point at the three corners and ten crossings, with the Krummenacher tail between 1.05 and 1.16 nA and its source still in saturation at ss, -40 C; 0.5 nA of leakage at every corner, which moves the baseline by -27 to -47 mV and keeps the INL under 0.004 %; a 60-run mismatch sample, with the tail's 3-sigma low end at 0.75 to 0.80 nA and a baseline offset sigma of 2.9 mV; rise time and gain with the added capacitance; and power-up with VDD ramps of 10 us and 1 ms, after which the amplifier and the 1 nA chain start every time and OUT settles to VBASE in 3.9 to 4.9 ms.

Rows C1 to C4 come from a third review of the same kind, on the amplifier with the tail gate filter and the 2/16 um nulling resistor, on 2026-12-22. It changed nothing in the schematic. It found these to hold: PT sits on IBIAS at every corner with a filter corner of 5 to 10 kHz, and the tail is 320 to 321 uA; a 15 pC reset kicks PT by 51 to 68 mV and leaves at most 1.1 % of tail error, gone within 50 us; the reset-width INL with the added capacitance is 0.07 to 0.17 %; a brown-out to 0.3 VDD for 20 us leaves the tail back within about 1 us; OUT settles to the baseline 3.8 to 4.4 ms after the supply ramp, as before the filter; the 1.5 pC rise time is at most 16.9 ns with the added capacitance; and the 0.15 pC overshoot at ff, 3.0 V, 85 C is 5.2 % with it, against 7.4 % in the first design. Its gain margin did not hold, and the section Loop margins gives it again.

Loop margins
------------

The reviews above gave a phase margin over 100 degrees (A4) and of at least 106 degrees (B), and a gain margin of at least 14 dB (B) and 12.9 dB (C). No method was written beside these figures and no probe deck was kept, so what they measured can't be found. A voltage injection alone at the break of the loop testbench gives 70 to 74 degrees on the hand design, so that error alone does not explain them. A second simulation that shares no deck or script with the project, a Middlebrook double injection broken once in the wire from OUT to Cf and the Krummenacher gate and once at XM1's gate, gave 65.8 to 68.6 degrees at the three corners instead.

The loop testbench (``benches/loop.sp`` with ``rapid_reset.loopgain``) copies the netlist with the OUT terminals of the Cf units and XMKA moved to a new port, joins the two sides through a 0 V source and a 0 A current source, and takes T = (Tv Ti - 1)/(Tv + Ti + 2) from one voltage and one current injection from 100 Hz to 10 GHz. The phase margin is the least over the 0 dB crossings and the gain margin the least over the -180 degree crossings, down to where the loop gain falls below -80 dB. The command names these instances by pattern, every cap_cmim from IN to OUT and every sg13_hv_pmos with its gate on OUT, so the same break holds in the extracted netlist, whose devices are renumbered and whose nets are split into pieces. A unit test runs the same method in ngspice on a two-pole loop whose break is far from ideal and holds its margin within 0.5 degrees of the formula. At the three corners the testbench agrees with the second simulation within 0.05 degrees, 0.05 MHz and 0.4 dB.

The table below is the hand design's. Its first three rows come from the run signoff run signoff/frontend.toml of 2026-12-22 (18:26 UTC). The other rows are probes of the same day with signoff sim on a copy of the testbench that adds a capacitor on the first-stage node (xdut.n2) and raises cdet and cload by the added capacitance on IN and OUT. The 0.5 pF on IN and 0.3 pF on the first-stage node are the added capacitance of reviews A to C, and the 1 pF on OUT, 0.5 pF on IN and 0.2 pF on the first-stage node are those of the second simulation.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Case
     - Phase margin (degrees)
     - Crossover (MHz)
     - Gain margin (dB)
   * - tt
     - 67.3
     - 23.6
     - 45.2
   * - slow_hot
     - 68.6
     - 20.1
     - 53.4
   * - fast_cold
     - 65.8
     - 28.1
     - 40.4
   * - tt, +0.5 pF on IN, +0.3 pF on N2
     - 65.3
     - 22.0
     - 39.1
   * - slow_hot, same
     - 66.7
     - 18.7
     - 43.8
   * - fast_cold, same
     - 63.6
     - 26.1
     - 35.8
   * - ff, 3.0 V, 85 C, bcs, same
     - 60.7
     - 17.6
     - 49.7
   * - ff, 3.6 V, 85 C, bcs, same
     - 60.8
     - 17.7
     - 49.7
   * - ss, 3.0 V, 85 C, wcs, same
     - 66.9
     - 18.6
     - 44.1
   * - ss, 3.0 V, -40 C, wcs, same
     - 71.6
     - 27.2
     - 32.1
   * - tt, +1 pF on OUT, +0.5 pF on IN, +0.2 pF on N2
     - 62.0
     - 21.2
     - 39.9
   * - ff, 3.0 V, 85 C, bcs, same
     - 58.0
     - 17.0
     - 50.3

For the hand design the loop is slowest and least damped at ff and 85 C, where the 0.15 pC overshoot is also largest (row A4), and the margin falls below the plan's 60 degrees there only with the extra 1 pF on OUT. The sensitivity peak, the largest of 1/\|1 + T\|, is 1.65 to 1.91 dB at the three corners.

The first sizing result (21:22 UTC) cut Cc from 2 to 1.5 pF, took 30 uA from the tail and gave 20 uA to the second stage, which raised the crossover by 5.7 to 7.3 MHz at the three corners. The same cases on that result are below. Every probe with added capacitance in this section belongs to the hand design or to the first sizing result. The first three rows come from the run signoff run signoff/frontend.toml of 2026-12-22 (20:50 UTC), and the others from a probe at 20:57 UTC that ran the loop testbench through ``rapid_reset.sizing.Bench`` with the corner's supply set, cdet and cload raised, and a copy of the deck with a capacitor from xdut.n2 to ground. Its first three rows agree with the run within 0.05 degrees.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Case, first sizing result
     - Phase margin (degrees)
     - Crossover (MHz)
     - Gain margin (dB)
   * - tt
     - 66.5
     - 30.0
     - 37.0
   * - slow_hot
     - 68.2
     - 25.8
     - 50.7
   * - fast_cold
     - 64.4
     - 35.4
     - 33.4
   * - tt, +0.5 pF on IN, +0.3 pF on N2
     - 61.1
     - 27.6
     - 28.4
   * - slow_hot, same
     - 63.1
     - 23.8
     - 30.3
   * - fast_cold, same
     - 58.7
     - 32.4
     - 26.4
   * - ff, 3.0 V, 85 C, bcs, same
     - 56.5
     - 21.8
     - 35.3
   * - ff, 3.6 V, 85 C, bcs, same
     - 56.6
     - 21.9
     - 35.5
   * - ss, 3.0 V, 85 C, wcs, same
     - 63.1
     - 23.7
     - 30.4
   * - ss, 3.0 V, -40 C, wcs, same
     - 64.3
     - 36.1
     - 22.9
   * - tt, +1 pF on OUT, +0.5 pF on IN, +0.2 pF on N2
     - 59.7
     - 26.6
     - 31.5
   * - ff, 3.0 V, 85 C, bcs, same
     - 55.1
     - 21.1
     - 39.4

With Cc at 1.5 pF the added capacitance on the first-stage node moves the second pole further than before. At tt, slow_hot and fast_cold the first sizing result loses 5.1 to 6.8 degrees to the added capacitance, against 1.9 to 5.3 degrees for the hand design, and it falls below 60 degrees at fast_cold and at ff, 85 C. The sizing constraints hold the schematic alone, so the amplifier layout had to keep the first-stage node and IN small.

The search's result (23:17 UTC) has seven Cc units (1.75 pF), 160 uA a side in the tail and 80 uA in the second stage. It was not probed with added capacitance. Its margins in the schematic run (23:53 UTC) and in the extracted run (2026-12-23, 00:00 UTC) are below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Case, search's result
     - Phase margin (degrees)
     - Crossover (MHz)
     - Gain margin (dB)
   * - tt, schematic
     - 62.1
     - 27.2
     - 38.1
   * - tt, extracted
     - 56.2
     - 27.6
     - 24.1
   * - slow_hot, schematic
     - 63.9
     - 22.9
     - 50.3
   * - slow_hot, extracted
     - 58.6
     - 23.3
     - 26.0
   * - fast_cold, schematic
     - 60.0
     - 32.5
     - 32.9
   * - fast_cold, extracted
     - 53.7
     - 33.1
     - 22.3

Extraction costs 5.3 to 6.4 degrees of phase margin and 10.7 to 24.3 dB of gain margin, and it moves the crossover by 0.6 MHz or less. The cause is the wiring on the first-stage node. A probe of 23:50 UTC summed the C lines of the extracted netlist to 240 fF on N2, 81 fF of it to TAIL inside the pair, where the drain stripes run beside the tail stripe, and 204 fF on N1. The loss is in line with the probes of the first sizing result above, where 0.3 pF on N2 and 0.5 pF on IN cost 5.1 to 5.7 degrees. The extracted margin lay under the search's 60 degrees at every corner, and a 0.015 pC step overshot 8.4 to 12.5 % at the corners and crossings (the datasheet, section Loop margins).

The compensation was then set against the extracted netlist: eight Cc units (2 pF), 110 uA in the second stage and a 2/22 um nulling resistor, with the pair and the tail unchanged (the study "Sizing", section Adjustment after extraction). Probes that edited the extracted netlist of the search's result chose it: two more Cc units alone gave 63.4 degrees at least but a 1.5 pC rise of 19.1 ns at slow_hot, a longer resistor (2/28 um) lost 5 degrees at ss, -40 C, 3.0 V, and 110 uA with one more unit and 2/22 um kept 63.0 degrees or more at the corners and crossings with a 1.5 pC rise of at most 16.0 ns (``rapid_reset.sizing.Bench`` on the edited netlists, 19:20 to 21:20 UTC). On the drawn layout the extracted margins are below. The corners come from the sign-off run of 2026-12-25, 07:56 UTC, and the crossings from the runs that the datasheet's section Loop margins names.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Case, adjusted compensation
     - Phase margin (degrees)
     - Crossover (MHz)
     - Gain margin (dB)
   * - tt, schematic
     - 71.9
     - 27.1
     - 40.6
   * - tt, extracted
     - 65.8
     - 28.0
     - 25.0
   * - slow_hot, schematic
     - 73.5
     - 23.1
     - 52.5
   * - slow_hot, extracted
     - 68.0
     - 23.8
     - 26.6
   * - fast_cold, schematic
     - 69.8
     - 32.2
     - 34.3
   * - fast_cold, extracted
     - 63.2
     - 33.2
     - 23.2
   * - ff, 85 C, bcs, 3.0 V, extracted
     - 62.7
     - 20.3
     - 31.0
   * - ff, 85 C, bcs, 3.6 V, extracted
     - 62.7
     - 20.4
     - 31.2
   * - ss, -40 C, wcs, 3.0 V, extracted
     - 64.4
     - 39.3
     - 20.2

Extraction still costs about 6 degrees, and the least margin is 62.7 degrees at ff, 85 C.

An extracted run on an earlier floorplan (22:57 UTC), with the mirror load at the far left and the channel tracks in name order, gave 52.7 to 57.5 degrees and a 0.15 pC overshoot of 3.9 % at tt. There the long N1 and N2 tracks ran side by side with 25 fF between them. The mirror load and the driver were then placed under the pair, and N1, N2, OUT and Z were each placed between quiet tracks.

Review of the reset sink
------------------------

The sink was designed to the plan with IRES at 10 uA, and the reset testbench then found row D1, so IRES was set to 5 uA. The changed plan went to one reviewer with the statement of work, the plan and the schematics of the amplifier, the comparator and the sink, on 2026-12-23. The reviewer ran ngspice on copies of the schematics and the reset testbench, with gear integration and the DUMP nodeset, and reported rows D2 and D3.

It found these to hold on the schematic: a width INL of at most 0.066 % over twelve charges at all sixteen combinations of ss and ff, -40 and 85 C, 3.0 and 3.6 V and wcs and bcs, with one pulse for every charge apart from the numerical cases of D3; 0.064, 0.027 and 0.085 % at tt, slow_hot and fast_cold; one pulse for every charge at ss, 85 C, wcs, 3.6 V, where 2.5 pC brings OUT to 0.565 V against a VSTART of 0.655 V; no RST edge for 1.5 pC with 0.5 nA of leakage at ff, 85 C, 3.0 V, bcs in either direction, OUT bottoming 104 mV above VSTART with the leakage flowing into IN; IRES of 4.216 to 6.171 uA, which changes by at most 0.088 nA between VREF and 3.3 V; IRES within 0.1 % of its value at VREF down to IN = 0.30 V at 3.0 V, with D at 1.083 to 1.087 V and X at 0.667 to 0.852 V; 0.01 pA of leakage into IN at ff, 85 C, 3.6 V; a rising-edge charge of -5.9 to +21.2 fC depending on IN's level and 1.2 to 1.3 fC at the falling edge, under 0.1 % of the 15 pC width; IN 2.0 to 3.2 mV under its rest level when RST falls, against 83 mV at 10 uA; DUMP back within 1 mV of VREF 0.1 to 0.5 us after each edge, S moving by at most 3 mV; 0.2 fC taken from VREF per edge by the buffer's gate, 0.02 mV on a 10 pF filter; and the sink's supply current of 11.2 to 13.2 uA at rest, inside the new 15 uA line.

