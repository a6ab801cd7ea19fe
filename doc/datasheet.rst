Datasheet
=========

The front end is a charge-sensitive preamplifier for a 5 pF silicon pad with the fast-reset range booster of "Design and Experimental Validation of an Integrated Multi-Channel Charge Amplifier for Solid-State Detectors with Innovative Spectroscopic Range Booster" (Section III). This edition contains the charge amplifier and the comparator and the reset sink of the range booster, laid out from the library's primitives and judged by ``signoff/frontend.toml`` on their extracted netlists, the amplifier's with resistance and capacitance and the others' with capacitance. The bias block is not built yet, and its items stay open on the pending list. From the sink on, the op, pulse, noise, linearity and loop testbenches carry the comparator on OUT and the sink on IN with its steering at rest. Every figure is taken at 3.3 V with 5 pF at IN and 5 pF at OUT unless it says otherwise. The sections Figures and Layout set the extracted figures beside the schematic ones, and elsewhere an extracted figure is called so where it stands. Every other figure is a schematic figure and names its run. Figures said to be made on the hand design come from the schematic before the sizing search (commit c7035fb). Figures said to be made on the first sizing result come from the schematic set to the first run of that search (638/0.5 um a side in 44 fingers, a 145 uA tail a side, 130 uA in the second stage and six Cc units). Neither has been repeated on the present amplifier.

Charge amplifier
----------------

The amplifier (cell ``csa``, ``cells/csa.spice``) has two stages on sg13_hv devices. The first stage is a pmos differential pair in its own n-well, which is tied to the common source so body effect does not raise its threshold. IN drives the gate on the diode side of the nmos mirror load and VREF the other gate, so the path from IN to OUT inverts and a positive charge on IN makes OUT fall by Q/Cf. The second stage is an nmos common-source driver with a pmos current-source load. It is compensated by a 2 pF Miller capacitor of eight 250 fF cap_cmim units in series with a 2/22 um rppd nulling resistor, and it drives the 5 pF load directly. The feedback capacitor Cf is four 250 fF cap_cmim units (12.855 um square) with their top plates on IN.

The DC path is a Krummenacher transconductor. A pmos pair with a 1.1 nA tail compares OUT with VBASE. The drain on the VBASE side sources into IN, and an nmos mirror with its diode on the OUT side sinks from IN, so OUT rests at VBASE and IN at VREF. After a small charge the output returns with the time constant Cf/gm, about 70 us at a transconductance of 14 nS. A large step switches the pair fully, and the output then returns at the tail current over Cf, about 1.1 mV/us. The pair's wells are on VDD. A well on the common source follows OUT and couples a full-scale step into IN through the drain junction. In an ngspice probe of 2026-12-22 on the hand design with the wells moved to the common source, the gain at 1.5 pC was 2 % below the gain at 0.15 pC. The VBASE-side drain reaches IN through a small nmos (XMKE) with its gate on VBASE. It is in triode at rest, and it opens when IN rises past VBASE less a threshold, as it does in a reset, so no p+ diffusion sits on IN. A 250 fF capacitor on the mirror's gate and one on the gate of the Krummenacher's tail source low-pass the noise of the mirror diode, of the pair's OUT-side device and of the tail's reference, with poles near 9 kHz and 19 kHz (gm over 2 pi C of the diode at each node).

The reference diode sinks 10 uA through the IBIAS pin. The tail of the input pair (32 fingers, 320 uA or 160 uA a side) and the second-stage load (11 fingers, 110 uA) are its mirrors, and two weak-inversion mirror steps divide it to about 108 nA and then to the Krummenacher tail. The tail mirror takes its gate through a filter of eight long pmos in triode (0.3/10 um, gates on VSS) and 2 pF to VDD. The mirror multiplies the noise at IBIAS 32 times, and the common source node couples it into IN through the input pair's gate capacitance, because VREF and not IN is held by a source. The filter keeps both the reference diode's noise and the noise of whatever drives IBIAS out of the shaping band. The bias block is not built, so the testbenches sink an ideal 10 uA from IBIAS and drive VREF and VBASE with ideal sources at 1.2/3.3 and 2.6/3.3 of VDD, the ratios of the planned rppd ladder.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.3 V and ground
   * - IN
     - input
     - detector pad, rests at VREF
   * - OUT
     - output
     - rests at VBASE and falls by Q/Cf
   * - VREF
     - input
     - 1.2 V, the non-inverting input of the first stage
   * - VBASE
     - input
     - 2.6 V, the baseline that the Krummenacher transconductor holds OUT to
   * - IBIAS
     - input
     - sinks the 10 uA reference current

.. list-table:: Devices
   :header-rows: 1
   :widths: 18 18 24 14 26

   * - Instance
     - Device
     - W/L (fingers)
     - Current
     - Function
   * - XM1, XM2
     - sg13_hv_pmos
     - 840/0.5 um (84 of 10 um)
     - 160 uA each
     - input pair, gm 2.67 mS at tt
   * - XM3, XM4
     - sg13_hv_nmos
     - 40/6 um (4)
     - 160 uA each
     - mirror load
   * - XM5
     - sg13_hv_nmos
     - 100/0.5 um (10)
     - 110 uA
     - second stage
   * - XM6, XMT, XMB
     - sg13_hv_pmos
     - 110, 320 and 10 um, L 2 um (11, 32 and 1)
     - 110, 320, 10 uA
     - second-stage load, tail, reference diode
   * - XMR1 to XMR8, XCT1 to XCT8
     - sg13_hv_pmos, cap_cmim
     - 0.3/10 um, 8 x 250 fF
     -
     - tail gate filter
   * - XCC1 to XCC8, XRZ
     - cap_cmim, rppd
     - 8 x 250 fF, 2/22 um
     -
     - Miller capacitor, nulling resistor
   * - XCF1 to XCF4
     - cap_cmim
     - 4 x 250 fF
     -
     - feedback capacitor Cf
   * - XMK1 to XMK5, XCP
     - both, cap_cmim
     - see the schematic
     - 108 nA, 1.1 nA
     - Krummenacher tail and its filter capacitor
   * - XMKA to XMKD, XCK
     - both, cap_cmim
     - 10/1 um pair, 4/10 um mirror
     - 0.55 nA each
     - Krummenacher pair, mirror and filter capacitor
   * - XMKE
     - sg13_hv_nmos
     - 0.3/0.45 um
     - 0.55 nA
     - blocks the VBASE-side drain when IN rises in a reset

The input pair's gm is the operating-point gm of XM1 (``@n.xdut.xm1.nsg13_hv_pmos[gm]``) from ngspice ``.op`` on the op testbench deck that ``signoff sim signoff/frontend.toml op --schematic --corner tt`` writes, run with one thread (probe of 2026-12-23, 00:07 UTC). A probe of the same kind gave 2.43 mS on the hand design (2026-12-22, 21:09 UTC).

Figures
~~~~~~~

The schematic figures come from ``signoff sim signoff/frontend.toml op pulse noise linearity loop bandwidth --schematic -j 8`` of 2026-12-23 at 23:40 UTC. At fast_cold the operating point of that run fell back to ngspice's transient start with OUT at VDD, so the fast_cold column of op, pulse, noise and linearity comes from the same testbenches in a scratch copy of the configuration with the shunt at 1 fS (23:42 UTC), which found the DC solution (section Methods and checks). The extracted figures come from ``signoff run signoff/frontend.toml``, started on 2026-12-25 at 07:56 UTC, which ended in SIGNOFF PASS on the three cells with VREF, VBASE, the taps and the bias currents from ideal sources. tt is 27 C, slow_hot is ss at 85 C with wcs passives and fast_cold is ff at -40 C with bcs passives. The gain follows Cf over the cap corners (0.9 and 1.1 pF). The op testbench carries the comparator and the sink, so the supply current is that of the three cells. The bandwidth testbench has no row and was run on the schematic only.

Every required row of the specification was met on the extracted netlists at the three corners, and so was the project's phase-margin row. The stretch row of the 6 us ENC was missed. The bias block and the layout of the whole front end stay on the pending list, so no release is cut.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11 12

   * - Figure
     - tt, schematic
     - tt, extracted
     - slow_hot, schematic
     - slow_hot, extracted
     - fast_cold, schematic
     - fast_cold, extracted
     - Limit
   * - supply current with comparator and sink (mA)
     - 0.4647
     - 0.4623
     - 0.4641
     - 0.4620
     - 0.4654
     - 0.4627
     - 0.6 for the whole front end
   * - OUT baseline (V)
     - 2.6009
     - 2.6024
     - 2.6011
     - 2.6026
     - 2.6008
     - 2.6023
     -
   * - rise time at 0.15 and 1.5 pC (ns)
     - 9.9, 14.8
     - 7.4, 13.7
     - 11.7, 17.1
     - 8.9, 15.9
     - 8.2, 12.8
     - 6.1, 11.8
     - 20
   * - charge gain at 0.15 and 1.5 pC (mV/fC)
     - 0.9986, 0.9995
     - 0.9805, 0.9812
     - 0.9082, 0.9089
     - 0.8933, 0.8938
     - 1.1088, 1.1098
     - 1.0865, 1.0874
     - 0.85 to 1.15
   * - overshoot at 0.015 pC (%)
     - 0.09
     - 1.83
     - 0.06
     - 0.60
     - 0.16
     - 3.36
     -
   * - overshoot at 0.15 and 1.5 pC (%)
     - 0.16, 0.02
     - 0.10, 0.02
     - 0.14, 0.02
     - 0.08, 0.02
     - 0.18, 0.03
     - 0.13, 0.03
     -
   * - INL, 0.1 to 1.5 pC in six steps (%)
     - 0.0010
     - 0.0018
     - 0.0023
     - 0.0034
     - 0.0004
     - 0.0019
     - 0.5
   * - ENC at 1 us CR-RC (e- rms)
     - 218
     - 209
     - 243
     - 233
     - 196
     - 187
     - 300
   * - ENC at 6 us CR-RC (e- rms)
     - 374
     - 361
     - 370
     - 357
     - 376
     - 364
     - 150 (stretch, missed)
   * - phase margin (degrees)
     - 71.9
     - 65.8
     - 73.5
     - 68.0
     - 69.8
     - 63.2
     - at least 60 (the project's row)
   * - crossover (MHz)
     - 27.1
     - 28.0
     - 23.1
     - 23.8
     - 32.2
     - 33.2
     - none (printed only)
   * - gain margin (dB)
     - 40.6
     - 25.0
     - 52.5
     - 26.6
     - 34.3
     - 23.2
     - none (printed only)
   * - gain from ``.ac`` (mV/fC)
     - 1.0007
     - not run
     - 0.9098
     - not run
     - 1.1116
     - not run
     -
   * - -3 dB bandwidth (MHz)
     - 42.4
     - not run
     - 35.5
     - not run
     - 51.4
     - not run
     -
   * - peaking of the ``.ac`` response (dB)
     - 0.38
     - not run
     - 0.26
     - not run
     - 0.46
     - not run
     -

Before the compensation was set again (the study "Sizing", section Adjustment after extraction), the amplifier had seven Cc units, 80 uA in its second stage and a 2/24 um nulling resistor. Its extracted figures in the sign-off run of 09:47 UTC, with the comparator and the sink beside it, were 55.96, 58.34 and 53.39 degrees of phase margin, rise times of 6.2 and 11.8, 7.5 and 13.6, and 5.1 and 10.2 ns, ENC of 209.1, 233.1 and 187.9 e- and 0.4325, 0.4322 and 0.4329 mA at tt, slow_hot and fast_cold. The section Loop margins gives its overshoots.

Loop margins
~~~~~~~~~~~~

The table holds the extracted amplifier at the corners and at the crossings of the architecture where the loop is least damped or fastest. The corners come from the sign-off run of 2026-12-25, 07:56 UTC. ff, 85 C, bcs comes from ``signoff sim signoff/frontend.toml op pulse loop --corner fast_cold --at temp=85 --at vdd=3.0,3.6`` (2026-12-25, 08:24 UTC). ss, -40 C, wcs, 3.0 V comes from one run of ``signoff sim signoff/frontend.toml op pulse loop --corner slow_hot --at temp=-40 --at vdd=3.0``, three of ``pulse loop`` and three of ``pulse`` alone with the same options (08:25 to 08:33 UTC), each on a fresh extraction of the layout. There the op testbench found its operating point, the pulse testbench in three of seven runs and the loop testbench in one of four. In the others ngspice left the amplifier with OUT near 1.08 V (the design review, row C2), or the loop testbench found no operating point and stopped, and the figures come from the runs that converged, which agree to the digits given. The loop testbench carries the comparator's schematic on OUT, which stands for the 0.1 pF of its input (115.7 fF extracted). The figures before the change come from the extracted run of 09:47 UTC at the corners, from ``signoff sim`` of the loop testbench at ff, 85 C (18:55 UTC), and from the same kind of probe at the other crossings and for the 0.015 pC step, with the extracted comparator and sink (19:39 to 19:56 UTC).

.. list-table::
   :header-rows: 1
   :widths: 25 12 12 12 13 13 13

   * - Case, extracted
     - Phase margin (degrees)
     - Crossover (MHz)
     - Gain margin (dB)
     - Overshoot at 0.015 pC (%)
     - Overshoot at 0.15 pC (%)
     - Rise at 0.15 and 1.5 pC (ns)
   * - tt
     - 65.8 (56.0)
     - 28.0 (27.5)
     - 25.0 (24.2)
     - 1.83 (9.81)
     - 0.10 (0.94)
     - 7.4, 13.7
   * - slow_hot
     - 68.0 (58.3)
     - 23.8 (23.1)
     - 26.6 (26.1)
     - 0.60 (8.37)
     - 0.08 (0.81)
     - 8.9, 15.9
   * - fast_cold
     - 63.2 (53.4)
     - 33.2 (32.8)
     - 23.2 (22.3)
     - 3.36 (11.39)
     - 0.13 (1.18)
     - 6.1, 11.8
   * - ff, 85 C, bcs, 3.0 V
     - 62.7 (54.6)
     - 20.3 (19.8)
     - 31.0 (30.5)
     - 5.83 (12.46)
     - 1.77 (5.79)
     - 9.9, 14.5
   * - ff, 85 C, bcs, 3.6 V
     - 62.7 (54.7)
     - 20.4 (19.8)
     - 31.2 (30.8)
     - 5.87 (12.36)
     - 1.81 (5.79)
     - 9.9, 14.4
   * - ss, -40 C, wcs, 3.0 V
     - 64.4 (55.6)
     - 39.3 (37.4)
     - 20.2 (19.6)
     - 1.13 (8.52)
     - 0.11 (1.09)
     - 4.7, 13.1

The figures in parentheses are those before the change. The margin is least at ff, 85 C, where the loop is slowest, and the 0.015 pC step overshoots most there. The supply does not move the loop at ff, 85 C. The gain margin is least at ss, -40 C, 3.0 V, where the crossover is highest.

The overshoot falls with the size of the step, because the loop is not linear at the level of a few millivolts on IN. At tt on the extracted netlist of the sign-off run of 2026-12-23, 21:35 UTC, whose layout had no tie row in the mirror load, the pulse testbench gives 2.71 % at 0.0015 pC, 2.51 % at 0.005 pC, 1.85 % at 0.015 pC and 0.11 % at 0.045 pC (copies of that run's deck with reltol at 1e-5, 22:15 to 22:42 UTC). The step response computed from the ``.ac`` response of OUT to a current into IN on the same netlist, with the comparator and the sink, overshoots 2.88 % and settles at 0.9805 mV/fC (a probe of 22:09 UTC that integrates the imaginary part of the response from 100 Hz to 10 GHz). It is the small-signal limit, and the two smallest steps approach it. The 0.015 pC figure of the testbench did not move when reltol went from 1e-3 to 1e-6 or the time step from 0.1 to 0.02 ns. What damps the larger steps has not been traced.

Layout
~~~~~~

The cell is drawn by ``rapid_reset.csa`` from the library's primitives (the reference manual, section Charge amplifier layout). Its blocks stand in two rows about a horizontal routing channel, inside a ptap ring on VSS. The upper row holds, from the left, the tail gate filter, the bias row, the Cf array, the two devices on IN (XMKD and XMKE) and the input pair, drawn in two rows in its own ntap ring on TAIL. The lower row holds XCK, the tail filter capacitors with XCP, the Cc array, the nulling resistor, the driver row (XM5, XMK2, XMK3, XMKC) and the mirror load, a common centroid of two 20/6 um units a device with a substrate tie row across its middle (the kit's latch-up rule LU.b). The mirror load and the driver sit under the pair, so N1 and N2 stay short. In the bias row XMT and XM6 are each drawn as two halves that flank the reference diode XMB (16 and 16 fingers, 4 and 4), so a gradient along the row cancels to first order. This answers the design review, row C4, in part, as it is a centroid in one direction and not a common-centroid array, and LVS merges the halves.

The channel holds one Metal4 track a net, 0.5 um wide and 2 um for VDD and VSS. From the bottom they run VSS, N1, VDD, N2, VREF, OUT, VBASE, Z, IBIAS, TAIL, PT, KP, KN, KT, KA, KB and PR1 to PR7, so N1, N2, OUT and Z each lie between quiet tracks. IN never enters the channel. One Metal4 line above the upper row joins the top-plate bar of Cf, the IN exits of the XMKD/XMKE row and the pair's gate trunk, and the layout test checks that no metal of another net lies over or under it, the rings excepted.

.. image:: csa_layout.png
   :width: 100%
   :alt: Layout of the cell csa. The upper row holds the tail gate filter, the bias row, Cf, the devices on IN and the input pair, the lower row the capacitor arrays, the nulling resistor, the driver and the mirror load, with the Metal4 channel between them and the IN line along the top.

The picture is made by ``make picture`` from ``build/gds/csa.gds``. The cell measures 493.4 by 187.3 um over every drawn layer, the outer ring's Metal1 included (read from the GDS with KLayout), which is the area of 92402 um2 that the sign-off run of 2026-12-25, 07:56 UTC gives. The eighth Cc unit widened the Cc array by one column and the bias row by three second-stage fingers. DRC, LVS on device sizes and the extraction with resistance and capacitance passed in that run, and the same run caught its four planted faults (``feedback_cap_doubled``, ``input_pair_halved_layout``, ``input_pair_halved`` and ``csa_ring_removed``).

An earlier floorplan had the mirror load at the far left and the channel tracks ordered by name. Its long N1 and N2 tracks ran side by side with 25 fF between them, and its bias row took the supply through its own ring. Extracted, it gave phase margins of 52.7 to 57.5 degrees and a 0.15 pC overshoot of 3.9 % at tt (``signoff run signoff/frontend.toml`` of 22:57 UTC), and the present floorplan replaced it.

The extraction moves the figures at tt as follows, from the schematic run of 23:40 UTC to the sign-off run of 2026-12-25, 07:56 UTC. The supply current is that of the amplifier, the comparator and the sink.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Figure at tt
     - Schematic
     - Extracted
     - Shift
   * - ENC at 1 us (e- rms)
     - 218.0
     - 209.1
     - -4.1 %
   * - rise time at 0.15 pC (ns)
     - 9.90
     - 7.42
     - -25.1 %
   * - rise time at 1.5 pC (ns)
     - 14.81
     - 13.71
     - -7.4 %
   * - charge gain at 0.15 and 1.5 pC (mV/fC)
     - 0.9986, 0.9995
     - 0.9805, 0.9812
     - -1.8 %
   * - phase margin (degrees)
     - 71.9
     - 65.8
     - -6.1 degrees
   * - supply current (mA)
     - 0.4647
     - 0.4623
     - -0.5 %

The ENC falls because of the kit's model and not the layout. The extracted netlist holds each side of the pair as 84 one-finger instances, where the schematic holds one instance with ng=84, and the model gives the one-finger instances less noise. On the search's sizes, the schematic with the pair written finger by finger gave 207.2 e- at tt against 217.8 e- as written (pulse and spectrum at tt through ``rapid_reset.sizing.Bench``, a probe of 2026-12-22, 23:40 UTC). Against that schematic the extracted ENC is about 1 % higher, which is what the wiring adds.

The phase margin falls by 6.1 degrees because of the wiring on the first stage. The C lines of the extracted netlist, summed by net (a probe of 23:44 UTC), put 247 fF on N2 and 207 fF on N1. On the search's sizes N2 carried 240 fF, of which 81 fF is to TAIL inside the pair, where the drain stripes run beside the tail stripe, and N1 carried 204 fF, and extraction took 5.3 to 6.4 degrees. The compensation was therefore set against the extracted netlist, and the schematic now keeps about 70 degrees. With less margin the small step rises faster, which puts the 0.15 pC rise 25.1 % under the schematic's. The gain margin falls from 40.6 to 25.0 dB, and the -180 degree crossing moves from 451 to 163 MHz. No probe has looked for the cause of that yet.

The charge gain falls by 1.8 % because of parasitic capacitance beside Cf and on IN, which carries 154 fF of wiring. The supply current is 0.5 % lower. On the earlier floorplan the supply drop of 33 mV at the bias row left the tail mirror 2.2 % low (``.op`` on its extracted netlist, 23:35 UTC), and it drew 0.403 mA. The sources of the bias row are now fed straight from 2 um tracks, and the remaining 0.6 % has not been traced by a probe.

``tests/test_postlayout.py`` extracts the layout and holds these shifts at tt: the ENC within 0 to +6 % of the schematic written finger by finger, and the rise times within -25 to +10 % and the gains within -3 to +0.2 % of the schematic. In the test's own runs (``rapid_reset.sizing.Bench``, two extractions, 2026-12-25, 08:18 to 08:30 UTC) the 0.15 pC rise is 9.897 ns on the schematic and 7.429 ns extracted, 24.93 % faster and 0.07 % inside the bound, while the sign-off figures above give 25.1 %. The two extractions moved the extracted rise by 0.0003 ns.

The design review, row R8, asks for the shifts of a halved input pair. The fault ``input_pair_halved`` draws the pair with 40 fingers of 10/0.5 um a side in the schematic and the layout, the nearest count to half that two rows can hold, with the tail unchanged. It was run extracted as ``signoff sim signoff/frontend.toml pulse noise loop op -j 3`` on a copy with the fault applied (2026-12-22, 23:53 UTC), on the search's sizes before the compensation was set again, and the full pair's figures below are those of the same sizes. It has not been repeated on the present compensation.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure, extracted
     - tt, full
     - tt, halved
     - tt, shift
     - slow_hot, full
     - slow_hot, halved
     - slow_hot, shift
   * - ENC at 1 us (e- rms)
     - 209.3
     - 228.4
     - +9.1 %
     - 233.1
     - 256.8
     - +10.2 %
   * - rise time at 0.15 pC (ns)
     - 6.20
     - 8.26
     - +33.1 %
     - 7.45
     - 9.76
     - +30.9 %
   * - rise time at 1.5 pC (ns)
     - 11.79
     - 13.91
     - +18.0 %
     - 13.64
     - 16.19
     - +18.7 %

The ENC moves by about the 10 % that row R8 expected, and the small-step rise time by about twice its 15 %. None of the rows that were run fails at tt or slow_hot. The fault ``input_pair_halved_layout`` halves the pair in the layout alone and draws the same layout, so its extracted circuit and figures are the same, and LVS refuses it in sign-off. At fast_cold ngspice's transient start stopped the halved variant with OUT at 3.299 V and IN at 0.54 V (0.050 mA, gain near zero), and its noise post script refused the run, so no shift is given there. That point lies on the slow recovery from power-up (section Supply and power-up) and is not a DC solution. The IN sweep testbench (section Methods and checks) found one zero on a copy with the fault applied at fast_cold, at 1.1975 V, with at least 1.133 nA at every step away from it on the schematic and 1.135 nA extracted (``signoff sim signoff/frontend.toml insweep --corner fast_cold``, with and without ``--schematic``, 2026-12-23, 03:13 UTC).

Noise contributions
~~~~~~~~~~~~~~~~~~~

The noise testbench writes the integrated share of every noise source at the 1 us shaper's output, and ``python3 -m rapid_reset.contributions LISTING FIGURES`` groups them by instance and scales them to electrons. The table comes from the run folders of the schematic run of 2026-12-22, 23:53 UTC, on the search's sizes before the compensation was set again. The present schematic's ENC differs from that run's by less than 0.5 e- at every corner, and the listing has not been regenerated. The groups add in quadrature to 219.2, 244.2 and 196.8 e-, within 0.5 % of the testbench's ENC. The blocking device XMKE is counted with the Krummenacher.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group (instances)
     - tt
     - slow_hot
     - fast_cold
   * - input pair (XM1, XM2)
     - 159.8
     - 189.7
     - 129.2
   * - mirror load (XM3, XM4)
     - 64.7
     - 77.4
     - 50.9
   * - second stage (XM5, XM6, XCC, XRZ)
     - 16.3
     - 18.3
     - 14.2
   * - Krummenacher (XMK, XCK, XCP)
     - 123.4
     - 120.5
     - 127.2
   * - reference diode, tail and tail filter (XMB, XMT, XMR, XCT)
     - 52.9
     - 52.5
     - 55.3
   * - feedback capacitor series resistance
     - 0.1
     - 0.1
     - 0.1

The Krummenacher share is mostly shot noise on IN. Its output pmos and the mirror's output device each carry 0.55 nA, and 2q times 1.1 nA gives 112 e- at 1 us from (e^2/8) Si tau. The halves of the tail's own noise and of the OUT-side device's noise that reach IN through the pair add the rest. The plan's figure of about 70 e- counted one branch only. On the amplifier before the tail gate filter, the reference diode alone gave 58 e- at tt and 71 e- at slow_hot, and a plain 10/2 um nmos mirror driving IBIAS raised the ENC at slow_hot from 254 to 289 e- (ngspice probes of 2026-12-22). On the hand design, with the filter, the same mirror left it at 248 e- (a probe of the same day). What remains of the bias group is mostly the thermal noise of the filter's own pmos, about 18 e- each at tt in the run of 23:53 UTC (the same listing, device by device), with 15 e- from XMT. An ideal 200 kOhm resistor with 2 pF, tried first in place of the filter, added more noise than it removed (240 e- at tt in a probe of the same day on the amplifier before the filter).

Methods and checks
~~~~~~~~~~~~~~~~~~

The pulse testbench injects the charge as a 1 ns current pulse into IN at 50 ns, takes the step from OUT at 45 ns and at 351 ns, and takes the rise time between the first falling crossings of 10 % and 90 % of that step. In its run with 0.15 pC it then injects 0.015 pC in a second transient and prints that step's gain and overshoot, taking the settled level at 251 ns. ``tests/test_pulse.py`` runs the testbench's measurement on a made OUT whose step carries a ring of known depth. The linearity testbench repeats the pulse for six charges and its post script ``rapid_reset.linearity`` fits the line. Its full form takes sixteen charges. On the first sizing result, the run ``signoff sim signoff/frontend.toml linearity --schematic --corner tt,slow_hot,fast_cold --at points=16`` of 2026-12-22 at 20:57 UTC gave 0.0023, 0.0033 and 0.0003 % at tt, slow_hot and fast_cold. The noise testbench runs ``.noise`` from 1 Hz to 1 GHz at the outputs of two ideal CR-RC shapers (tshape and 6 us, noiseless resistors and unity buffers) and divides the rms by the shaper's peak for one electron, scaled from a 0.1 pC pulse in ``.tran``.

``rapid_reset.noise`` is the second ENC method. It weights the unshaped OUT spectrum of the same run by the CR-RC response and divides by the charge gain of the same run, and it fails the run when the two methods differ by more than 5 %. In the schematic run of 23:53 UTC and the extracted run of 00:00 UTC they differed by -0.09 to -0.18 % at 1 us and by -1.6 to -2.4 % at 6 us. The testbench's figure is the larger because the Krummenacher decay lowers the shaped peak a little, which the ideal step of the second method does not have. Against the hand formula the module agrees within 0.01 % on an ideal amplifier in its unit tests, each noise source alone and together.

The loop testbench breaks the wire from OUT to Cf and to the Krummenacher's gate in a copy of the netlist and takes the loop gain T from one voltage and one current injection at the break (Middlebrook's double injection), from 100 Hz to 10 GHz. The specification has no margin row, so the project holds the phase margin to at least 60 degrees at every corner in a row of its own, and prints the crossover and the gain margin without limits. A loop testbench that crashes or prints no margin fails the run. In the sign-off run of 2026-12-25, 07:56 UTC the loop gain has one 0 dB crossing at every corner. The margins at the corners and crossings are in the section Loop margins, and the design review, section Loop margins, keeps the earlier designs' probes with added capacitance. A unit test holds the method to the formula of a two-pole loop within 0.5 degrees.

The recovery testbench injects 15 pC and stands in for the range booster with RST = 0.5 (1 + tanh((VTH - OUT)/10 mV)), where VTH moves from VSTART (0.6/3.3 of VDD) to VEND (2.55/3.3 of VDD) as RST, fed back through a 1 ns RC, rises. RST drives a 10 uA sink on IN through a second 1 ns RC. It prints the reset width, the overshoot of OUT after the reset and the delay to its peak, OUT 1 us after the reset, the drift peak after that, and the dip of IN, and it takes the detector leakage and added capacitance on IN and on the first-stage node as parameters. It has no row, so it runs with ``signoff sim signoff/frontend.toml recovery --schematic`` and not in ``signoff run``.

The IN sweep testbench shows that the amplifier has one DC state. It drives IN from a voltage source in place of the detector capacitor, sweeps it with ``.dc`` from 0 V to VDD in 5 mV steps and writes the current that the amplifier drives into IN against the IN voltage. Its post script ``rapid_reset.insweep`` finds every sign change of the current by linear interpolation and prints the number of zeros, the zero's voltage, the least current over the steps that do not bracket the zero, and whether the current flows into IN at every step below the zero and out of IN at every step above it. A second zero is a second DC state, and the post script then fails the run and lists the zeros. The testbench has no row, so ``signoff run`` does not run it. The figures below come from ``signoff sim signoff/frontend.toml insweep --corner tt,slow_hot,fast_cold`` and ``signoff sim signoff/frontend.toml insweep --corner slow_hot --at temp=-40``, each with and without ``--schematic``, between 03:13 and 03:14 UTC on 2026-12-23, the extracted ones on the netlist of the present layout. The case ss, -40 C is the slow_hot corner (ss, wcs passives) at -40 C.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 22 22

   * - Case
     - Zeros
     - Zero (V)
     - Least current, schematic (nA)
     - Least current, extracted (nA)
   * - tt
     - 1
     - 1.1975
     - 1.115
     - 1.115
   * - slow_hot
     - 1
     - 1.1975
     - 1.091
     - 1.090
   * - fast_cold
     - 1
     - 1.1975
     - 1.133
     - 1.135
   * - ss, -40 C
     - 1
     - 1.1975
     - 1.158
     - 1.151

In every case the current flowed into IN below the zero and out of IN above it, on both views. The current switches fully within one 5 mV step, so the zero is given only to that step, between 1.195 and 1.200 V. The operating point puts IN at 1.1969 V at tt, 1.1961 V at slow_hot, 1.1974 V at fast_cold and 1.1975 V at ss, -40 C (``.op`` on the schematic through a copy of the op testbench that prints the inner nodes and device currents, run the same way as the power-up probe in the section Supply and power-up, at 03:11 UTC). IN rests 3.1 mV under VREF at tt because of the first stage's systematic offset. The mirror diode sits at 1.287 V for 160 uA while the driver needed 0.650 V on N2 for the 80 uA of the search's sizes with OUT at the baseline, and 0.638 V over the first-stage gain gm/(gds2 + gds4) of 165 gives 3.9 mV. Away from the zero the Krummenacher pair is switched fully, so the current is its tail. XMK5 carries 1.117 nA at tt in the same probe, against the least current of 1.115 nA. A second simulation, which shares no deck with the project, found the same single zero at these four cases, on the schematic and the extracted netlist.

Every simulation of the front-end configuration runs with ngspice's ``rshunt`` option at 1e14 ohm, 10 fS from every node to ground. The DC feedback reaches IN through a nanoampere, so the node is all but floating at DC, and Newton's method can fail. ngspice then falls back to its transient start, which stops on the slow recovery from power-up (section Supply and power-up) with OUT at VDD, and reports that point as the operating point although it is not a DC solution, as the IN sweep above shows. With the shunt at 1 fS this happened on one extraction at fast_cold in the CI run of 2026-12-23, 00:13 UTC, and with the present compensation it happened at fast_cold on each of six fresh extractions of the layout, because the extraction numbers nets and devices anew each time (``.op`` of the op testbench through ``rapid_reset.sizing.Bench``, 23:19 to 23:29 UTC). At 10 fS all six converged at tt, slow_hot and fast_cold. At ss, -40 C, wcs, 3.0 V two of six converged with 10 fS and one with 1 fS, and a second ``.op`` after the first brought five of six there, so that crossing is run as the section Loop margins describes. At 1 pS the baseline moved by 9 mV, and at 0.1 pS five of six landed in yet another state at ss, -40 C, 3.0 V. The schematic at fast_cold, in turn, fell back with 10 fS and converged with 1 fS (section Figures). The shunt draws 33 fA at most from a node, against the 1.1 nA of the Krummenacher tail, and moved the extracted baseline at fast_cold by 0.08 mV against a run at 1 fS that converged.

The bandwidth testbench is a second simulation of gain and rise time from the ``.ac`` response to a unit charge. It has no row, so ``signoff run`` does not run it. In the schematic run of 23:53 UTC the single-pole estimate 0.35/f3dB gives 7.8, 9.3 and 6.5 ns at tt, slow_hot and fast_cold, 4.1 to 4.5 % over the pulse testbench at 0.15 pC. The gain calculated as 1/Cf with the kit's 249.93 fF unit at tt is 1.0003 mV/fC. The pulse figure is 0.2 % lower, which is the Krummenacher decay over the 300 ns to the sample. The supply current adds up to the tail, the second stage and the reference (320, 80 and 10 uA).

Large signals and resets
~~~~~~~~~~~~~~~~~~~~~~~~

A charge beyond the linear range drives OUT to its floor, and the rest of the charge stays on IN while the reset sink runs. On the hand design the capacitance on IN with the input pair off was about 6.3 pF, so 15 pC lifted IN to about 3.3 V at every corner, above the supply at 3.0 V and higher than the plan's 2.85 V (ngspice probes of 2026-12-22). The only diffusion on IN is n+ in the substrate (XMKD's drain and XMKE's source), so no junction on IN is forward biased. Before XMKE was added, the VBASE-side pmos conducted backwards from IN in this state and about 0.7 pC left IN outside the sink. Probes of 2026-12-22 with an ideal Schmitt switch on OUT and an ideal 10 uA sink then gave a reset-width INL of 3.2 % over twelve charges from 2.5 to 15 pC at ff, 3.0 V, 85 C. On the hand design the same probes gave 0.04 % there (0.01 % with 0.5 nA leakage), 0.01 % at ff, 3.0 V, 27 C, 0.05 % at tt, 0.03 % at slow_hot and 0.04 % at fast_cold. The reset testbench with the real comparator and sink comes with the range booster.

During a reset the Krummenacher tail node follows OUT down and recovers only at the tail current, so the DC feedback stays off for a time after the reset ends. That time was 12 to 19 us, and OUT then drifted above the baseline by up to 16 mV (after 15 pC) and 27 mV (after 2.5 pC) at tt and up to 50 mV at ff, 3.0 V, 85 C, decaying with the 70 us time constant (same probes on the amplifier before the tail gate filter, 300 us after the pulse). A second event in that time saw a residual charge of up to about 0.1 pC.

The recovery testbench (section Methods and checks) was run on the first sizing result on 2026-12-22 at 21:00 UTC, with its defaults as ``signoff sim signoff/frontend.toml recovery --schematic --corner tt,slow_hot,fast_cold`` and with 0.5 nA leakage, 0.5 pF added on IN and 0.3 pF on the first-stage node as ``signoff sim signoff/frontend.toml recovery --schematic --corner slow_hot,fast_cold --at leak=0.5n --at cadd_in=0.5p --at cadd_n2=0.3p``. The reset was 1.50 us wide in every case. The overshoot is the highest OUT after the reset, and the drift peak is the highest OUT from 1 us after the reset to the end of the 400 us run, both taken from the baseline before the pulse. These runs have not been repeated on the present sizes or on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 18 16

   * - Case
     - Overshoot (mV)
     - Delay to its peak (ns)
     - OUT 1 us after the reset (mV)
     - Drift peak (mV)
   * - tt
     - none
     -
     - -16.1
     - none
   * - slow_hot
     - none
     -
     - -13.9
     - none
   * - fast_cold
     - none
     -
     - -18.1
     - none
   * - slow_hot, leakage and added capacitance
     - 48.8
     - 13.8
     - 36.2
     - 42.4
   * - fast_cold, leakage and added capacitance
     - 27.6
     - 10.3
     - 12.8
     - 20.2
   * - ff, 3.6 V, 85 C, bcs, leakage and added capacitance
     - 73.4
     - 15.2
     - 47.6
     - 55.7

Without leakage OUT comes back from under the baseline and reaches it without overshoot or drift above it. With leakage and added capacitance it overshoots in a spike just after RST falls and is still above the baseline 1 us later. On the hand design the same testbench gave an overshoot of 15 to 22 mV at the three corners and, with leakage and added capacitance, 73 mV at slow_hot, 70 mV at fast_cold and 121 mV at ff, 3.6 V, 85 C, bcs, where OUT was still 85 mV above the baseline 1 us after the reset (signoff sim of 2026-12-22, 18:45 to 18:50 UTC). The ff, 3.6 V, 85 C row was run on the same schematic as ``signoff sim signoff/frontend.toml recovery --schematic --corner fast_cold --at vdd=3.6 --at temp=85`` with the same leakage and capacitance (21:07 UTC). An earlier review's figures of up to 110 mV and of 57 mV under the baseline at tt were made with an ideal switch, whose figures change with the run length, and are withdrawn (the design review, row B3).

The Krummenacher can sink at most its tail current, so the mean signal current must stay under about 1 nA less the detector leakage. Probes of 2026-12-22 on the amplifier before XMKE and the longer nulling resistor found every second 1.5 pC event turned into a reset at 500 Hz with 0.5 nA leakage at ff, 3.0 V, 85 C, and every third one at 1 kHz with no leakage at tt. The specification sets no rate.

Supply and power-up
~~~~~~~~~~~~~~~~~~~

On the hand design, with 1 V of AC on VDD and VREF and VBASE held, OUT moved by 0.019 V at 160 kHz at tt and 0.017 V at slow_hot (ngspice probe of 2026-12-22), about four times more than with the tail gate on IBIAS. The tail gate filter holds PT against VDD with 2 pF, and on the hand design about 100 fF coupled it to VSS through the filter's gates and to TAIL through the tail's gate-drain capacitance. A review probe on the hand design with 1 uV/rtHz of white noise on VDD gave 245 e- at tt. Doubling the filter capacitance only brought the transfer to 0.014 V/V in a probe on the hand design, so the filter stays at 2 pF. The supply rejection is to be checked again on the present schematic and on the extracted netlist.

At power-up on the hand design the tail current was up 26 to 49 us after a 1 us supply ramp, and OUT sat between 0.68 and 0.86 V for 7 to 16 us before it rose (ngspice probes of 2026-12-22). OUT reached the baseline 3.8 to 4.4 ms after the ramp, a time set by the Krummenacher tail charging IN. The reset must therefore be held off until the front end has settled, as the bias block's rules already require.

On the present schematic the slow recovery was probed with a transient copy of the op testbench. VDD rises from 0 V in 10 us, VREF and VBASE follow it by their ratios (1.2/3.3 and 2.6/3.3), IBIAS sinks 10 uA times VDD over its final value, and IN carries the 5 pF detector capacitor. The run lasts 5 ms. It was made with ``signoff sim RAMP.toml ramp --schematic --corner tt`` and ``signoff sim RAMP.toml ramp --schematic --corner slow_hot --at temp=-40 --at vdd=3.0`` (2026-12-23, 03:11 UTC), where RAMP.toml is a scratch configuration that holds the front end's library, ``[spice]`` options and cell with this deck as its only testbench. As VDD comes up OUT rises to the supply while IN is still below VREF, and Cf lifts IN with it. Only the Krummenacher tail then charges IN towards VREF, and OUT leaves the supply once IN reaches VREF. OUT falls below its final level by 35 mV at tt and 48 mV at ss, -40 C before it settles.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Case
     - IN 20 us after the ramp (V)
     - OUT 20 us after the ramp (V)
     - OUT first within 10 mV of its level at 5 ms (ms after the ramp)
     - OUT within 10 mV from then on (ms after the ramp)
   * - tt, 3.3 V
     - 0.640
     - 3.300
     - 3.76
     - 3.99
   * - ss, -40 C, 3.0 V, wcs passives
     - 0.632
     - 3.000
     - 3.39
     - 3.69

This is a slow recovery and not a second DC state (section Methods and checks, the IN sweep). A second simulation, which shares no deck with the project, found IN at 0.63 to 0.83 V and OUT at its baseline 3.4 to 3.8 ms after ramps of 1, 10 and 100 us to 3.0, 3.3 and 3.6 V. The fix of the power-up belongs to the bias block, which brings the supply-ramp testbench.

Known limits
~~~~~~~~~~~~

- The sizes of the input pair and the tail come from the Optuna search on the schematic that the study "Sizing" describes. The second-stage current, the Miller capacitor and the nulling resistor were then set against the extracted netlist outside the search (the same study, section Adjustment after extraction).
- The 6 us ENC misses its stretch row by a factor of about 2.4 after extraction, because the Krummenacher shot noise grows with the shaping time. A smaller tail would lower it and the detector leakage the amplifier can take.
- The small-signal decay is near 70 us, against about 200 us in the plan, because the tail is 1.1 nA and its pair runs in weak inversion.
- VREF, VBASE and IBIAS are ideal in every testbench, so the noise of the planned ladder, the VREF filter and the bias reference is not in the figures.
- The op, noise and loop testbenches hold the comparator's enable low. With it high, ngspice's operating point finds no solution through the reset loop (RST, the sink, IN, OUT and the comparator) and falls back to a transient start that stops off the DC solution. The pulse and linearity testbenches raise the enable after the operating point, so the latch starts cleared.
- The supply current scales with IBIAS. With a reference that follows UT/R, IBIAS rises by 1.31 times at ff, 3.6 V, 85 C with bcs resistors. On the hand design the amplifier alone then drew 578 uA (a probe of 2026-12-22 with IBIAS at 13.1 uA, before XMKE and the longer nulling resistor), which left too little of the 0.6 mA for the rest of the front end, and the bias law had to hold IBIAS within about 13 % there. The present amplifier draws 44 uA per uA of IBIAS (0.4647 mA on the schematic at tt with the comparator and the sink, of which about 24 uA are theirs), and its limit on the bias law has not been worked out again.
- At 3.0 V the ladder places VSTART 1.818 V under VBASE. A 1.5 pC step with 0.5 nA leakage at ff, 85 C, bcs then ended 86 mV above VSTART, against the plan's 250 mV at 3.3 V (a probe of 2026-12-22 on the hand design before XMKE and the longer nulling resistor).
- The small-signal overshoot is largest at ff, 85 C with bcs passives, 5.8 % at 0.015 pC and 1.8 % at 0.15 pC after extraction at 3.0 and 3.6 V, where the phase margin is 62.7 degrees (section Loop margins). It falls with the size of the step, and the step response from ``.ac`` gives 2.9 % at tt where the 0.015 pC step gives 1.9 %.
- Newton's method finds the operating point at ss, -40 C, wcs, 3.0 V on some extractions of the layout only, and on the others ngspice's transient start stops with OUT near a rail (section Methods and checks). The loop margin there was therefore taken on the extractions that converged.
- The amplifier's rows are met on the extracted netlist at tt, slow_hot and fast_cold. The range booster's row stays open, and the amplifier's mismatch was not simulated.
- The nulling resistor's rppd body lies on VSS while its heads sit near OUT, and at some operating points ngspice prints that V(i1,c) or V(i2,c) of XRZ exceeds vmax. The kit's rppd card (res_rppd in the kit's resistors_mod.lib) leaves the r3_cmc model's vmax at its default of 9.9e9 V, and the model (r3_cmc.va in the kit's Verilog-A sources) only warns above it and changes no current, so the message comes from Newton iterates that run away while an operating point is sought, not from the 0.2 to 3.6 V that the body sees in operation. The kit rates no terminal-to-body voltage for rppd. An ngspice probe of 19:06 UTC on an rppd of 2/24 um with 10 uA at 3.6 V, tt, gave no warning, and the body on VSS moved its resistance by 11 ppm against the body on a head. The same holds for the sink's rppd string, whose heads stay under 0.4 V, so every rppd body stays on VSS.
- The op testbench carries the comparator on OUT and the sink on IN, and its supply figure is theirs and the amplifier's together. On the search's sizes the sink and the comparator moved the amplifier's extracted figures by less than 0.5 e- of ENC, 0.0002 mV/fC of gain and 0.05 ns of rise time, while the 0.15 pC overshoot rose from 0.67, 0.53 and 0.91 % to 0.94, 0.81 and 1.18 % and the phase margin fell by 0.2 to 0.3 degrees (``signoff run signoff/frontend.toml`` of 09:47 UTC).

Comparator
----------

The comparator (cell ``comparator``, ``cells/comparator.spice``) is the Schmitt trigger of the range booster of "Design and Experimental Validation of an Integrated Multi-Channel Charge Amplifier for Solid-State Detectors with Innovative Spectroscopic Range Booster" (Section III). Its input SENSE is tied to OUT. RST rises when SENSE falls below VSTART and falls when SENSE climbs past VEND, so the hysteresis is the gap between the two ladder taps and the width of RST measures the charge beyond saturation. Each tap has an input stage of its own, and the two stages set and clear a latch drawn from sg13_hv devices. The kit's standard cells are 1.2 V devices and are not used.

The start stage senses VSTART (0.6 V at 3.3 V) with a pmos pair on a 4 uA tail. XA1 takes SENSE and XA2 takes VSTART, and XA2 drives the diode of the nmos mirror load, so A1 rises when SENSE falls below VSTART. XAS then pulls SA low against the pmos source XPSA. The end stage senses VEND (2.55 V at 3.3 V) with an nmos pair on a 4 uA tail. XB1 takes SENSE and drives the diode of the pmos mirror load, so B1 rises when SENSE climbs past VEND, XBS turns off and the nmos source XNRB pulls RBN low. The second-stage devices are short, so SA and RBN carry little capacitance.

The latch is made of two cross-coupled NAND gates. S, the inverse of SA, sets it through SNX = NAND(S, EN). RBN clears it through the three-input gate QB = NAND(RBN, Q, EN), and RST is the inverse of QB. While SENSE lies between the taps neither stage acts and the latch holds its state. With EN low, SNX and QB are forced high, so RST stays low whatever SENSE does, and the latch leaves the disabled state cleared. The enable is for the bias block, which must hold RST low until VREF has settled (the design review, row S1).

IBIAS sinks 2 uA from the pmos diode XPB. The pmos mirror feeds the start tail and 2 uA into the nmos diode XNB, whose mirror feeds the end tail. The mirrors are made of 4.4/10 um units of 1 uA each. XPSA and XNRB take the gates of the two diodes and set about 4 uA in the second stages.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.3 V and ground
   * - SENSE
     - input
     - tied to OUT of the amplifier
   * - VSTART
     - input
     - start tap, 0.6/3.3 of VDD
   * - VEND
     - input
     - end tap, 2.55/3.3 of VDD
   * - IBIAS
     - input
     - sinks the 2 uA reference current
   * - EN
     - input
     - high to enable, low holds RST low
   * - RST
     - output
     - high from the start crossing to the end crossing

.. list-table:: Devices
   :header-rows: 1
   :widths: 24 30 46

   * - Device
     - W/L (fingers)
     - Role
   * - XA1, XA2
     - 12/2 um pmos (4), wells on VDD
     - start pair, SENSE and VSTART
   * - XAL1, XAL2
     - 6/10 um nmos (4)
     - start load mirror, diode XAL1 on XA2
   * - XB1, XB2
     - 12/2.5 um nmos (4)
     - end pair, SENSE and VEND
   * - XBL1, XBL2
     - 6/10 um pmos (4)
     - end load mirror, diode XBL1 on XB1
   * - XAS, XBS
     - 2/2 um nmos and pmos
     - second stages
   * - XPSA, XNRB
     - 3.5/2 um pmos and nmos
     - second-stage sources, about 4 uA
   * - XPB, XPTA, XPNB
     - 8.8, 17.6 and 8.8/10 um pmos (4, 8, 4)
     - bias diode, start tail, feed of XNB
   * - XNB, XNTB
     - 8.8 and 17.6/10 um nmos (4, 8)
     - nmos diode and end tail
   * - logic
     - 2/0.4 um pmos, 2/0.45 um nmos (3/0.45 um in the three-input stack)
     - inverter S, gates SNX, Q and QB
   * - XIP, XIN
     - 4/0.4 and 2/0.45 um
     - output inverter RST

Threshold spread
~~~~~~~~~~~~~~~~

The input devices were sized for the two spread rows, whose +-3 sigma band must stay within 20 mV, so each stage's input-referred offset sigma must stay well under 3.3 mV. The kit's mismatch model gives each sg13_hv device a threshold sigma of A/sqrt(WL) with A = 7 mV um for the nmos and 4.5 mV um for the pmos (``sg13g2_moshv_mismatch.lib``), and the load's share is referred to the input by the ratio of its gm to the pair's. The gm values are those of ngspice ``.op`` on the schematic at tt with SENSE at each tap (probe of 2026-12-23, 06:29 UTC). The current-factor terms of the model are left out of the estimate.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Stage
     - Pair, per side
     - Load, referred to the input
     - Estimate
   * - start
     - 4.5/sqrt(24) mV, 1.30 mV for the pair
     - 7/sqrt(60) mV, 1.28 mV for the mirror, times 13.2/21.8 uS, 0.78 mV
     - 1.51 mV
   * - end
     - 7/sqrt(30) mV, 1.81 mV for the pair
     - 4.5/sqrt(60) mV, 0.82 mV for the mirror, times 8.04/31.2 uS, 0.21 mV
     - 1.82 mV

The Monte Carlo figures are the sigmas of the threshold testbench's ``start_mv`` and ``end_mv`` over mismatch samples with the fixed seeds of ``signoff sim``. At tt, 200 samples gave 1.60 and 1.85 mV on the schematic and 1.59 and 1.84 mV on the extracted netlist (``signoff sim signoff/frontend.toml threshold --corner tt --samples 200``, with and without ``--schematic``, 06:17 to 06:20 UTC). These lie within 6 % of the estimate. With 40 samples the statistical error of a sigma is about 11 %.

Figures
~~~~~~~

The extracted figures of the supply current, the thresholds and the two modes come from ``signoff run signoff/frontend.toml`` of 2026-12-23 (06:45 UTC), which met every row of the comparator at tt, slow_hot and fast_cold. The extracted delays and input capacitance come from ``signoff sim signoff/frontend.toml comparator_delay`` at each corner (06:06 to 06:13 UTC), because that testbench has no row and the sign-off run leaves it out. The schematic figures come from ``signoff sim`` of the same testbenches with ``--schematic``: the delays at 06:06 to 06:13, the op testbench at 06:13, the thresholds with 40 samples at about 06:15 and the modes at 06:43 UTC. A threshold is given as how far OUT passes the tap before RST switches, so a positive figure is a late edge on both taps. The band is the mean +-3 sigma of 40 samples, and each of its ends is held to 10 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11 12

   * - Figure
     - tt, schematic
     - tt, extracted
     - slow_hot, schematic
     - slow_hot, extracted
     - fast_cold, schematic
     - fast_cold, extracted
     - Limit
   * - supply current at rest (uA)
     - 12.04
     - 12.04
     - 12.04
     - 12.04
     - 12.05
     - 12.05
     - 25 at tt
   * - SENSE capacitance at rest (fF)
     - 92.9
     - 115.7
     - 91.6
     - 114.5
     - 94.7
     - 117.3
     - near 100
   * - start threshold, mean and sigma (mV)
     - 0.55, 1.84
     - 1.73, 1.67
     - 0.61, 1.84
     - 1.88, 1.67
     - 0.49, 1.83
     - 1.56, 1.65
     -
   * - start threshold band (mV)
     - -4.96 to 6.07
     - -3.27 to 6.73
     - -4.91 to 6.13
     - -3.13 to 6.88
     - -5.00 to 5.99
     - -3.40 to 6.52
     - -10 to 10
   * - end threshold, mean and sigma (mV)
     - 0.58, 1.59
     - 0.40, 1.81
     - 0.61, 1.59
     - 0.48, 1.81
     - 0.52, 1.60
     - 0.28, 1.81
     -
   * - end threshold band (mV)
     - -4.21 to 5.36
     - -5.03 to 5.83
     - -4.17 to 5.40
     - -4.95 to 5.92
     - -4.27 to 5.31
     - -5.15 to 5.71
     - -10 to 10
   * - start delay, OUT falling at 1 V/ns (ns)
     - 27.6
     - 56.9
     - 29.4
     - 59.1
     - 26.1
     - 54.2
     -
   * - end delay, OUT climbing at 10 V/us (ns)
     - 21.5
     - 39.1
     - 21.8
     - 39.9
     - 21.1
     - 38.1
     -
   * - RST rises with EN low, from the supply ramp
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - RST rises, 0.2 mV under VSTART with 1 mV rms noise
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - exactly 1

The supply current at rest is the two 4 uA tails and the two 2 uA diode currents. With OUT at VBASE the end stage holds RBN low, so neither second stage conducts. A DC sweep of SENSE from 0 V to VDD on the schematic drew at most 17.3 uA at tt, with SENSE just under VSTART and both second stages on. Of the six points swept (tt at 27 C and 3.3 V, ss at -40 C and 3.0 and 3.3 V, ss at 85 C and 3.3 V, ff at -40 C and 3.3 V, ff at 85 C and 3.6 V) the most was 19.2 uA at ff, 85 C, 3.6 V (ngspice probe of 06:30 UTC with the kit's corner libraries). The op testbench now includes the comparator on OUT, so its supply figure of the whole front end does as well.

The SENSE capacitance is the AC current into SENSE at 1 MHz with OUT at VBASE, from the delay testbench. At rest XB1 is on near balance and XA1 is off, so most of it is the gate capacitance of XB1 and of the depleted XA1. The extraction adds 30 fF of wiring, most of it to VSS, VSTART, VEND and VDD (the reference manual, section Comparator layout). ``tests/test_comparator.py`` compares the schematic's figure at tt with the charge that a 10 mV step on SENSE draws in a transient run, and the two agree within 0.4 %.

The mean of the start threshold grows from about 0.5 mV on the schematic to 1.6 to 1.9 mV after extraction. Near its tap a stage has little overdrive, and after extraction it must drive about 65 fF of wiring on A1 and B1, so the edge comes later on the slow ramp. The same effect sets the delays, which roughly double after extraction.

Crossings
~~~~~~~~~

The ladder scales the taps with VDD, and the thresholds follow them. The comparator's testbenches were run on the extracted netlist at ss, -40 C with wcs passives and at ff, 85 C with bcs passives, at 3.0 and 3.6 V (``signoff sim signoff/frontend.toml BENCH --corner slow_hot --at temp=-40 --at vdd=3.0,3.6`` and the same with ``fast_cold`` and ``temp=85``, 06:20 to 06:28 UTC, and for the modes testbench with its supply ramp 06:42 UTC). The threshold runs took 40 samples each.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, -40 C, 3.0 V
     - ss, -40 C, 3.6 V
     - ff, 85 C, 3.0 V
     - ff, 85 C, 3.6 V
   * - start threshold band (mV)
     - -3.26 to 6.60
     - -3.27 to 6.64
     - -3.29 to 6.74
     - -3.29 to 6.77
   * - end threshold band (mV)
     - -5.26 to 5.60
     - -5.16 to 5.71
     - -4.95 to 5.91
     - -4.85 to 6.02
   * - start and end delay (ns)
     - 55.7, 33.7
     - 58.0, 40.9
     - 55.0, 36.7
     - 57.6, 44.3
   * - SENSE capacitance (fF)
     - 116.8
     - 113.6
     - 118.1
     - 115.0
   * - RST rises with EN low, and under noise
     - 0, 1
     - 0, 1
     - 0, 1
     - 0, 1

Every band stays within its 10 mV ends, so the comparator keeps VSTART and VEND at their fractions of VDD to within a few millivolts at both supplies, as rows S2, A5 and B2 of the design review require. Where VSTART has to lie is a question for the reset testbench and the crossings study.

The op testbench at ss, -40 C, 3.0 V found the amplifier with OUT at 0.87 V, IN at 0.20 V and 0.122 mA from the supply, and the comparator drew 28.9 uA there (``signoff sim signoff/frontend.toml op --corner slow_hot --at temp=-40 --at vdd=3.0,3.6``, 06:28 UTC). This is the amplifier's start-up problem of the design review, row C2, and not the comparator's. The DC sweep of the comparator alone at ss, -40 C, 3.0 V drew at most 16.7 uA, so the 28.9 uA comes from the state that the operating point found, which was not examined further.

Methods and checks
~~~~~~~~~~~~~~~~~~

The threshold testbench moves OUT from VBASE at 2 V/us and slows to 0.001 V/us within 12 mV of each tap. At tt on the extracted netlist without mismatch the edges passed VSTART and VEND by 1.6 and 0.6 mV at 0.001 V/us, 3.3 and 1.7 mV at 0.003 V/us, 6.9 and 4.3 mV at 0.01 V/us, 13.2 and 9.4 mV at 0.03 V/us and 26.6 and 20.6 mV at 0.1 V/us. The schematic gave half of each or less (12.7 and 10.2 mV at 0.1 V/us). These come from ngspice runs of the decks that ``signoff sim`` writes, with the slope edited and the slow window widened to 60 mV (06:35 UTC). The specification allows any slope of 0.1 V/us or less, and the slowest of these keeps the band's ends furthest from their limits.

The taps come from ideal sources at the ladder's ratios, so the spread covers the comparator alone. The ladder's own tap mismatch joins it only when the comparator takes its taps from the ladder in the assembled front end, and that is left for the bias block. The 50 fF on RST stands in for the gates of the reset sink.

The latch's nodes rest for microseconds in the threshold testbench. With a long time step, ngspice's Newton iteration can land on the latch's unstable middle state for a few nanoseconds, which no device could drive, and the RST edge is then read in the wrong place. Trapezoidal integration did this, or stopped on a time step too small, in single mismatch samples, and so did gear integration at the default reltol on the schematic. The testbench therefore runs gear at trtol=1 and reltol=1e-4, which ran all 40 samples at each corner on the schematic and on the extracted netlist, and the values moved by at most 0.023 mV against the trapezoidal runs that finished. A sample that jumps gives a figure far outside the band, so the rows fail and do not hide it.

The delay testbench drops OUT from VBASE to 0.2 V at 1 V/ns, about the fastest edge of the amplifier at 15 pC (10 to 90 % of 2.59 V in 1.98 ns in ``signoff sim signoff/frontend.toml pulse --corner fast_cold --at qin=15e-12`` on the extracted netlist, 06:44 UTC), and then lets it climb to VBASE + 0.3 V at 10 V/us, which is IRES/Cf. It prints the time from each tap crossing to the RST edge at VDD/2. ``tests/test_comparator.py`` compares one part of the end delay with a hand formula. With the climb made a step, the end stage switches at once and B1 must move the gate of XBS by its swing at the 4 uA tail current. The first-node time of the simulation (9.96 ns) agrees with Cox W L of XBS times the swing over the tail current (11.05 ns) within the test's 30 %.

The modes testbench starts from a supply ramp. VDD, the two taps and OUT rise from 0 V in 1 us, as OUT follows the supply at the amplifier's power-up, and IBIAS is drawn by an nmos mirror of two 4.4/10 um units whose reference is fed from VDD through 1.25 MOhm (2 uA at 3.3 V and tt), as the bias block will drive it. EN is held low for the first 10 us, while OUT falls to 0.2 V and climbs past VEND, and the testbench counts the rising RST edges (the project's row rst_held_disabled, at most 0). On the schematic at tt RST rose to no more than 27 mV in that time (a probe of the test's deck with a max measure added). EN then rises, and OUT is held 0.2 mV under VSTART with 1 mV rms of random noise (trrandom, 10 ns steps) for 20 us, is lifted 0.5 V over VSTART for 1 us and brought 0.2 V under it again, and then climbs past VEND. The project's row rst_single_pulse requires exactly one rising edge there. The lift was added with the reset sink. Under noise alone a latch without memory gave one edge with signoff's seed 1 (and with seed 3), so the row did not catch it there, while with the lift it gives two to ten edges at every seed tried (ngspice runs of the testbench at tt, seeds 1 to 5 and three clock seeds, 2026-12-23, about 11:40 UTC). The test's decks now fix the seed at 1 as signoff does, since ngspice otherwise seeds trrandom from the clock. ``tests/test_comparator_modes.py`` runs the testbench on the schematic at tt, on the cell as drawn (no edge while disabled, one under noise) and on copies with a deliberate test bug applied. With the latch's memory removed it counts two edges, and with EN taken off the latch's gates one edge while disabled, so both rows catch the fault they are written for. The same test checks the edge count on a stand-in whose RST is drawn by a source.

Known limits
~~~~~~~~~~~~

- After extraction the start delay is 54 to 59 ns at 1 V/ns and the end delay 38 to 44 ns at 10 V/us. With IRES at 5 uA OUT climbs at about 5 V/us, and it is 0.2 to 0.3 V past VEND when the sink stops (section Range booster, After a reset). The delays do not change with the charge, and the width INL on the extracted cells is 0.03 % (section Range booster).
- The threshold and delay testbenches drive VSTART, VEND and IBIAS from ideal sources, and the modes testbench draws IBIAS through a mirror fed by a resistor. The comparator is on OUT in the op, pulse, noise, linearity and loop testbenches since the sink was added, as a schematic in the loop testbench.
- The spread rows of the specification take their samples at tt only. The project's rows start_threshold_spread_extremes and end_threshold_spread_extremes hold the same bands at slow_hot and fast_cold.
- The mismatch of the delays was not simulated.

Reset sink
----------

The sink (cell ``sink``, ``cells/sink.spice``) is the constant-current half of the range booster. While RST is high it draws IRES from IN, so the charge held on the input after saturation is removed at a known rate and the width of RST measures it. IRES is set by an rppd resistor held at a ladder voltage. XMR's source S carries eight rppd units of 1/28 um in series (about 59 kOhm) to VSS, and a regulator drives XMR's gate so that S sits at VSET, 0.3/3.3 of VDD. The regulator is a pmos pair on a 1 uA tail (XRA1 on VSET, XRA2 on S) with an nmos mirror load and 250 fF on its output GR. XMR's drain current passes the nmos cascode XMC, whose gate VC comes from the long diode XMCB fed with 1 uA, to node D. Two nmos switches steer it from there: XSI into IN while RST is high, and XSD into DUMP otherwise. The regulator, XMR and the cascode therefore carry IRES at all times, every reset starts at full current, and only D's own capacitance is charged when the current changes path. RST drives two inverters inside the cell, and their outputs RSTB and RSTI drive XSD and XSI.

DUMP is held at VREF by a buffer inside the cell: an nmos pair on a 1 uA tail (XDA1 on VREF, XDA2 on DUMP) with a pmos mirror load, 250 fF on its output GD, and the follower XMF from VDD with a 1 uA bleed XNBL. The steered current flows from VDD through XMF at rest, and D stays near IN's resting level. The buffer takes VREF on a gate only, so it can sit on the filtered VREF of the bias block, whose gigaohm source could not take the current. Nothing on IN is p+. IN meets only the drain of XSI, n+ in the substrate, because IN rises to 3.2 to 3.3 V in a reset of 15 pC (the design review, row B4).

IRES is 5 uA at 3.3 V and tt, not the 10 uA of the plan. The amplifier's pmos source XM6 (80 uA on the search's sizes, 110 uA now) pulls OUT up against the 5 pF load, Cc and Cf at about 10 V/us, and IRES/Cf at 10 uA is the same rate. At 10 uA the end of every reset was slew-limited, IN sagged below VREF by up to 83 mV, and the width INL on the schematic at tt was 1.0 % (the design review, row D1). IRES follows VDD and the rppd corner through VSET and RS, from 4.2 uA (ss, 85 C, wcs, 3.0 V) to 6.2 uA (ff, 85 C, bcs, 3.6 V). Only its constancy during a reset enters the width's linearity.

IBIAS sinks 2 uA from the pmos diode XPB. Its 4.4/10 um units feed the regulator's tail, the cascode diode and the nmos diode XNB, which feeds the buffer's tail and the bleed. The sink draws 12.2 uA from VDD at rest and 7.0 uA during a reset at tt.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.3 V and ground
   * - IN
     - output
     - the amplifier's input, IRES drawn while RST is high
   * - VREF
     - input
     - the level of DUMP, on a gate only
   * - VSET
     - input
     - sets IRES as VSET over RS, 0.3/3.3 of VDD
   * - IBIAS
     - input
     - sinks the 2 uA reference current
   * - RST
     - input
     - high to steer IRES into IN
   * - DUMP
     - output
     - the buffer's output, which takes IRES at rest

.. list-table:: Devices
   :header-rows: 1
   :widths: 24 30 46

   * - Device
     - W/L (fingers)
     - Role
   * - XRS1 to XRS8
     - 1/28 um rppd, in series
     - RS, S to VSS
   * - XMR
     - 20/2 um nmos (2)
     - current source, source on S
   * - XMC, XMCB
     - 40/1 um nmos (4), 0.5/20 um nmos
     - cascode and its gate diode
   * - XSI, XSD
     - 2/0.45 um nmos
     - steering switches into IN and DUMP
   * - XI1P, XI1N, XI2P, XI2N
     - 2/0.4 um pmos, 1/0.45 um nmos
     - inverters RSTB and RSTI
   * - XRA1, XRA2
     - 8/2 um pmos (4), wells on VDD
     - regulator pair, VSET and S
   * - XRL1, XRL2
     - 6/10 um nmos (4)
     - regulator load mirror
   * - XDA1, XDA2
     - 8/2 um nmos (4)
     - buffer pair, VREF and DUMP
   * - XDL1, XDL2
     - 6/10 um pmos (4)
     - buffer load mirror
   * - XMF, XNBL
     - 10/1 um nmos, 4.4/10 um nmos (2)
     - DUMP follower and its bleed
   * - XPB, XPTR, XPCB, XPNB
     - 8.8 and 4.4/10 um pmos (4, 2, 2, 2)
     - bias diode, regulator tail, cascode diode feed, XNB feed
   * - XNB, XNTD
     - 4.4/10 um nmos (2)
     - nmos diode and buffer tail
   * - XCR, XCD
     - 12.855 um cap_cmim, 250 fF
     - compensation of the regulator and the buffer

Figures
~~~~~~~

The sink testbench (``benches/sink.sp``) holds IN with a source. With RST low it reads the leakage into IN at IN = VREF and the supply current at rest. With RST high it sweeps IN from 0.99 to 3.41 V in 10 mV steps and reads IRES at VREF, at 1.0 V and at 3.4 V, the spread of IRES over 1.0 to 3.4 V as a share of IRES at VREF, and the output resistance from the end points. A transient then raises RST with IN held at 3.2 V and drops it with IN at VREF, and each edge's charge is the charge drawn from IN within 0.5 us of the edge less IRES times the time since the edge. The figures below come from ``signoff sim signoff/frontend.toml sink`` on the extracted sink (2026-12-23, 09:14 UTC) and, for the crossings, from the same command with ``--corner fast_cold --at temp=85 --at vdd=3.6``, ``--corner fast_cold --at temp=85 --at vdd=3.0`` and ``--corner slow_hot --at temp=-40`` (09:15 to 09:16 UTC). The schematic gives the same DC figures and edge charges 1.7 to 2.8 fC smaller.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - ff, 85 C, 3.6 V
     - ff, 85 C, 3.0 V
     - ss, -40 C
   * - IRES at IN = VREF (uA)
     - 5.152
     - 4.638
     - 5.769
     - 6.171
     - 5.143
     - 4.731
   * - IRES spread over IN 1.0 to 3.4 V (ppm)
     - 1.6
     - 0.5
     - 6.8
     - 14.8
     - 0.5
     - 1.5
   * - output resistance (Gohm)
     - 300
     - 1200
     - 62
     - 26
     - 800
     - 343
   * - charge drawn at the rising edge, IN at 3.2 V (fC)
     - 17.7
     - 17.1
     - 20.7
     - 21.8
     - 15.8
     - 16.8
   * - charge drawn at the falling edge, IN at VREF (fC)
     - 9.1
     - 7.9
     - 9.9
     - 10.6
     - 8.4
     - 8.1
   * - leakage into the sink at rest (pA)
     - 0.002
     - 0.010
     - 0.001
     - 0.010
     - 0.009
     - 0.001
   * - supply at rest, during a reset (uA)
     - 12.2, 7.0
     - 11.6, 7.0
     - 12.8, 7.0
     - 13.2, 7.0
     - 12.2, 7.0
     - 11.7, 7.0

The output resistance is read from a change of IRES of a few picoamperes over 2.4 V, so it is a lower bound of the order given rather than a measurement. The regulator holds S at VSET while XMR has any drain voltage left, and a probe of the schematic (ngspice DC sweep of IN from 0 V, 2026-12-23, 08:04 UTC) kept IRES within 0.1 % of its value at 2 V down to IN = 0.29 to 0.36 V over ss, tt and ff, -40 to 85 C and 3.0 to 3.6 V, far under the 1.09 V that VREF reaches at 3.0 V. At rest XSI sees IN on one side and D at DUMP, near VREF, on the other, so it leaks almost nothing.

``tests/test_sink.py`` compares the rising-edge charge with a second simulation. IN sits on 10 pF, held at 3.2 V for the operating point and then left floating while RST rises, and the charge is the droop of IN over 0.3 us less IRES times that time. At tt on the schematic the two give 16 and 21 fC, and the test holds them within 35 % of each other, so a factor of 2 or a charge put on IN fails. The difference is the state of D, which the source-held IN keeps higher. The same test holds the schematic to kit devices and every terminal on IN to an nmos drain or source with its body on VSS.

Known limits
~~~~~~~~~~~~

- VSET, VREF and IBIAS come from ideal sources at the ladder's ratios in every testbench. The ladder and the reference come with the bias block.
- The bias units stand in device rows, not in common-centroid mirrors (the reference manual, section Reset sink layout). Their mismatch moves IRES through the regulator's offset and leaves the width's linearity alone.
- The loop testbench carries the sink and the comparator as schematics, because signoff hands a command the extracted netlist of its own cell alone.

Range booster
-------------

The range booster is the comparator on OUT and the sink on IN, with RST from the comparator driving the sink. A charge beyond about 2.2 pC drives OUT under VSTART, RST rises and the sink draws IRES from IN. IN falls back to VREF, the amplifier leaves saturation and OUT climbs at IRES/Cf, and RST falls when OUT passes VEND. The width of RST is (Q + Q0 - Q1)/IRES with the delays of the comparator added, where Q0 is the charge left from earlier events and Q1 is constant.

The figures of this section and of the sink's were taken on the search's sizes, before the compensation was set again (section Loop margins). The sign-off run of 2026-12-25, 07:56 UTC on the present amplifier gave a reset-width INL of 0.021, 0.029 and 0.041 % at tt, slow_hot and fast_cold. The reset's end, OUT after a reset and the second event have not been run again on the present amplifier.

The reset testbench (``benches/reset.sp``) instantiates the amplifier, the comparator and the sink as cells, so signoff runs it on their extracted netlists, with VREF, VBASE, VSTART, VEND, VSET and the three bias currents from sources at the ladder's ratios. EN rises 20 ns after the operating point, so the latch starts cleared. For each charge from 2.5 to 15 pC (six in CI, twelve in the full form, ``--at points=12``) a 1 ns current pulse enters IN, the testbench counts RST's rising edges at VDD/2, and it writes the width of a single whole pulse, or a word in its place, which the fit refuses. ``rapid_reset.linearity`` fits a least-squares line and prints the largest residual over the 15 pC width as ``width_inl_pct``. The testbench runs gear integration at reltol=1e-4, because trapezoidal steps leave decaying false currents of nanoamperes in the switch models after an edge and the default tolerance let ff, -40 C crossings stop on a too-small step or count a 0.2 ns runt as a pulse (the design review, row D3).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Charge (pC)
     - 2.5
     - 5
     - 7.5
     - 10
     - 12.5
     - 15
   * - tt, width (us)
     - 0.5319
     - 1.0169
     - 1.5022
     - 1.9871
     - 2.4727
     - 2.9595
   * - slow_hot, width (us)
     - 0.5897
     - 1.1286
     - 1.6675
     - 2.2064
     - 2.7452
     - 3.2863
   * - fast_cold, width (us)
     - 0.4758
     - 0.9089
     - 1.3422
     - 1.7751
     - 2.2092
     - 2.6435

These widths come from ``signoff sim signoff/frontend.toml reset`` on the extracted cells (2026-12-23, 08:42 UTC). In the run ``signoff run signoff/frontend.toml`` of 09:47 UTC the row reset_width_inl was met at 0.029, 0.032 and 0.030 %. The width INL is 0.028 % at tt, 0.031 % at slow_hot and 0.030 % at fast_cold, and with twelve charges 0.032, 0.032 and 0.028 % (``--at points=12``, 09:16 UTC). The fitted slopes give 5.150, 4.637 and 5.767 uA, against 5.152, 4.638 and 5.769 uA of IRES in the sink testbench, and the intercepts are 46, 50 and 42 ns. Every charge gave exactly one pulse. On the schematic (``signoff sim signoff/frontend.toml reset --schematic``, 09:44 UTC) the widths run from 0.5084 to 2.9376 us at tt, 0.5637 to 3.2613 us at slow_hot and 0.4549 to 2.6237 us at fast_cold, and the width INL is 0.035, 0.016 and 0.026 %. Extraction lengthens every width by 20 to 26 ns, the comparator's longer delays, and leaves the slope alone.

On the schematic at 10 uA the 2.5 pC point fell 34 ns short of the line through the others, because the amplifier had not railed as deeply and IN sagged less during the slew-limited ramp. At 5 uA the widths lie on the line at every corner and crossing run, and the largest residual falls at 10 to 15 pC.

After a reset
~~~~~~~~~~~~~

RST falls only after the comparator's end delay, when OUT is 0.2 to 0.3 V past VEND on the extracted cells, and the sink removes IRES times that delay beyond the charge. OUT therefore ends above its baseline, not 50 mV under it as the plan expected, and returns with the Krummenacher's decay of about 70 us. The testbench prints OUT's highest point after RST falls and OUT 1 us later, both from the baseline, for every charge. They hardly change with the charge (within 1 mV from 2.5 to 15 pC), and the table gives the 15 pC figures. The cases with leakage are those of the design review, row B3, with 0.5 nA flowing into IN as the detector's leakage does.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Case (extracted cells)
     - Highest OUT after RST falls (mV)
     - OUT 1 us later (mV)
     - Run
   * - tt
     - 241.7
     - 233.7
     - 08:42 UTC
   * - slow_hot
     - 215.2
     - 208.9
     - 08:42 UTC
   * - fast_cold
     - 274.5
     - 264.4
     - 08:42 UTC
   * - slow_hot, 0.5 nA
     - 261.3
     - 255.0
     - 08:54 UTC
   * - fast_cold, 0.5 nA
     - 301.9
     - 291.5
     - 08:59 UTC
   * - ff, 85 C, 3.6 V, bcs, 0.5 nA
     - 411.0
     - 392.5
     - 09:05 UTC

The recovery testbench's smooth trigger, which ends the reset within about 1 ns, gave 73, 70 and 121 mV for the three leakage cases on the hand design (section Large signals and resets). With the real comparator the charge removed after the crossing is about 0.2 to 0.4 pC, and OUT stays that far above its baseline for tens of microseconds. A second event in that time reads low by the same charge. ``benches/reset_pair.sp`` places a 2.5 pC event 2 us after a 15 pC reset ends and compares its width with a lone 2.5 pC event.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner (extracted cells)
     - Width after the reset (us)
     - Width alone (us)
     - Change (%)
     - OUT above its baseline before the event (mV)
   * - tt
     - 0.4853
     - 0.5319
     - -8.75
     - 235.3
   * - slow_hot
     - 0.5389
     - 0.5898
     - -8.62
     - 210.1
   * - fast_cold
     - 0.4334
     - 0.4758
     - -8.91
     - 266.4

These come from ``signoff sim signoff/frontend.toml reset_pair`` (09:10 UTC). On the schematic the second event reads 4.6, 4.4 and 4.8 % short, with OUT 121, 105 and 141 mV above its baseline (09:45 UTC). This is the Q0 term of the width, which the reference paper names as the limit of the method at high counting rates ("Design and Experimental Validation of an Integrated Multi-Channel Charge Amplifier for Solid-State Detectors with Innovative Spectroscopic Range Booster", Section III). The end delay is the comparator's, so a VEND tap lower by IRES times that delay over Cf (0.2 to 0.3 V) would end the reset near the baseline. The tap belongs to the ladder of the bias block.

Cases
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 42 18

   * - Case
     - Result (extracted cells)
     - Run
   * - 1.5 pC with 0.5 nA drawn from IN, ff, 85 C, 3.0 V, bcs (the design review, row S2)
     - no RST edge; OUT rests at 2.414 V and bottoms at 0.781 V, 236 mV above VSTART (0.545 V)
     - 08:48 UTC
   * - 1.5 pC with 0.5 nA flowing into IN, same crossing
     - no RST edge; OUT rests at 2.319 V and bottoms at 0.686 V, 141 mV above VSTART
     - 09:42 UTC
   * - reset sweep from 2.5 pC at ss, 85 C, wcs, 3.6 V (rows A5 and B2)
     - one pulse for every charge; 2.5 pC starts its reset 194 ns after the charge, against 60 ns at 3.3 V; width INL 0.036 %
     - 08:49 UTC
   * - reset sweep at ff, 85 C, 3.0 V, bcs (fast_hot_low)
     - one pulse for every charge; width INL 0.024 %; OUT 271 mV above its baseline after 15 pC
     - 09:28 UTC
   * - reset sweep at ss, -40 C, 3.3 V, wcs (slow_cold)
     - one pulse for every charge; width INL 0.031 %; OUT 189 mV above its baseline after 15 pC
     - 09:33 UTC
   * - reset sweep with 0.5 nA into IN at slow_hot, fast_cold and ff, 85 C, 3.6 V, bcs
     - one pulse for every charge; width INL 0.034, 0.030 and 0.037 %
     - 08:54 to 09:05 UTC

The runs are ``signoff sim signoff/frontend.toml pulse --corner fast_cold --at temp=85 --at vdd=3.0 --at leak=-0.5e-9 --at qin=1.5e-12`` and, with ``--at leak=0.5e-9``, the case into IN, where a negative ``leak`` draws the current out of IN. The reset cases are ``signoff sim signoff/frontend.toml reset`` with ``--corner slow_hot --at vdd=3.6``, ``--corner fast_cold --at temp=85 --at vdd=3.0``, ``--corner slow_hot --at temp=-40`` and ``--at leak=0.5e-9`` at the leakage corners. The first case ran before the testbench's ``leak`` took the detector's direction, when a positive value drew the current out of IN, so it is given here with the present sign.

Known limits
~~~~~~~~~~~~

- The crossings with passives against transistors (ss with bcs, ff with wcs) cannot be named with the configuration's corners and were not run on the extracted cells. The review of the sink ran all sixteen combinations of ss and ff, -40 and 85 C, 3.0 and 3.6 V and wcs and bcs on the schematic (the design review, section Review of the reset sink).
- The bias, the ladder and VREF are ideal, so the ladder's tap mismatch and the reference's noise are not in these figures.
- The range booster is specified from 2.5 to 15 pC, ten times the 0.1 to 1.5 pC linear range. A larger charge lifts IN above the supply and past the 3.3 V maximum drain-source voltage of the sg13_hv devices, since nothing clamps IN.
- OUT ends 0.2 to 0.4 V above its baseline after every reset, and a second event within tens of microseconds reads low (section After a reset).
