Datasheet
=========

The front end is a charge-sensitive preamplifier for a 5 pF silicon pad with the fast-reset range booster of "Design and Experimental Validation of an Integrated Multi-Channel Charge Amplifier for Solid-State Detectors with Innovative Spectroscopic Range Booster" (Section III). This edition contains the charge amplifier at transistor level, judged by ``signoff/frontend.toml`` on its schematic. The comparator, the reset sink, the bias block and every layout of the front end are not built yet, and they stand in ``signoff/pending``. Every figure below is a schematic figure at 3.3 V with 5 pF at IN and 5 pF at OUT, because no extracted netlist exists yet. Figures said to be made on the hand design come from the schematic before the sizing search (commit c7035fb) and have not been repeated on the sized schematic.

Charge amplifier
----------------

The amplifier (cell ``csa``, ``cells/csa.spice``) has two stages on sg13_hv devices. The first stage is a pmos differential pair in its own n-well, which is tied to the common source so body effect does not raise its threshold. IN drives the gate on the diode side of the nmos mirror load and VREF the other gate, so the path from IN to OUT inverts and a positive charge on IN makes OUT fall by Q/Cf. The second stage is an nmos common-source driver with a pmos current-source load. It is compensated by a 1.5 pF Miller capacitor of six 250 fF cap_cmim units in series with an rppd nulling resistor, and it drives the 5 pF load directly. The feedback capacitor Cf is four 250 fF cap_cmim units (12.855 um square) with their top plates on IN.

The DC path is a Krummenacher transconductor. A pmos pair with a 1.1 nA tail compares OUT with VBASE. The drain on the VBASE side sources into IN, and an nmos mirror with its diode on the OUT side sinks from IN, so OUT rests at VBASE and IN at VREF. After a small charge the output returns with the time constant Cf/gm, about 70 us at a transconductance of 14 nS. A large step switches the pair fully, and the output then returns at the tail current over Cf, about 1.1 mV/us. The pair's wells are on VDD. A well on the common source follows OUT and couples a full-scale step into IN through the drain junction. In an ngspice probe of 2026-12-22 on the hand design with the wells moved to the common source, the gain at 1.5 pC was 2 % below the gain at 0.15 pC. The VBASE-side drain reaches IN through a small nmos (XMKE) with its gate on VBASE. It is in triode at rest, and it opens when IN rises past VBASE less a threshold, as it does in a reset, so no p+ diffusion sits on IN. A 250 fF capacitor on the mirror's gate and one on the gate of the Krummenacher's tail source low-pass the noise of the mirror diode, of the pair's OUT-side device and of the tail's reference, with poles near 9 kHz and 19 kHz (gm over 2 pi C of the diode at each node).

The reference diode sinks 10 uA through the IBIAS pin. The tail of the input pair (29 units) and the second-stage load (13 units) are its mirrors, and two weak-inversion mirror steps divide it to about 108 nA and then to the Krummenacher tail. The tail mirror takes its gate through a filter of eight long pmos in triode (0.3/10 um, gates on VSS) and 2 pF to VDD. The mirror multiplies the noise at IBIAS 29 times, and the common source node couples it into IN through the input pair's gate capacitance, because VREF and not IN is held by a source. The filter keeps both the reference diode's noise and the noise of whatever drives IBIAS out of the shaping band. The bias block is not built, so the testbenches sink an ideal 10 uA from IBIAS and drive VREF and VBASE with ideal sources at 1.2/3.3 and 2.6/3.3 of VDD, the ratios of the planned rppd ladder.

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
     - 638/0.5 um (44)
     - 145 uA each
     - input pair, gm 2.3 mS at tt
   * - XM3, XM4
     - sg13_hv_nmos
     - 40/6 um (4)
     - 145 uA each
     - mirror load
   * - XM5
     - sg13_hv_nmos
     - 100/0.5 um (10)
     - 130 uA
     - second stage
   * - XM6, XMT, XMB
     - sg13_hv_pmos
     - 130, 290 and 10 um, L 2 um
     - 130, 290, 10 uA
     - second-stage load, tail, reference diode
   * - XMR1 to XMR8, XCT1 to XCT8
     - sg13_hv_pmos, cap_cmim
     - 0.3/10 um, 8 x 250 fF
     -
     - tail gate filter
   * - XCC1 to XCC6, XRZ
     - cap_cmim, rppd
     - 6 x 250 fF, 2/22 um
     -
     - Miller capacitor, nulling resistor
   * - XCF1 to XCF4
     - cap_cmim
     - 4 x 250 fF
     -
     - feedback capacitor Cf
   * - XMK1 to XMK5
     - both
     - see the schematic
     - 108 nA, 1.1 nA
     - Krummenacher tail
   * - XMKA to XMKD, XCK, XCP
     - both, cap_cmim
     - 10/1 um pair, 4/10 um mirror
     - 0.55 nA each
     - Krummenacher pair, mirror and filter capacitors
   * - XMKE
     - sg13_hv_nmos
     - 0.3/0.45 um
     - 0.55 nA
     - blocks the VBASE-side drain when IN rises in a reset

The input pair's gm is the operating-point gm of XM1 from ngspice ``.op`` on the op testbench deck of the run of 20:50 UTC named below (probe of 2026-12-22, 21:09 UTC). The same probe gives 2.43 mS on the hand design.

Figures
~~~~~~~

The run ``signoff run signoff/frontend.toml`` of 2026-12-22 at 20:50 UTC on the sized schematic gave the figures below, the loop margins included. tt is 27 C, slow_hot is ss at 85 C with wcs passives and fast_cold is ff at -40 C with bcs passives. The gain follows Cf over the cap corners (0.9 and 1.1 pF).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - supply current (mA)
     - 0.4304
     - 0.4303
     - 0.4305
     - 0.6 for the whole front end
   * - OUT baseline (V)
     - 2.6009
     - 2.6011
     - 2.6008
     -
   * - rise time at 0.15 and 1.5 pC (ns)
     - 7.6, 11.7
     - 8.9, 13.2
     - 6.3, 10.3
     - 20
   * - charge gain at 0.15 and 1.5 pC (mV/fC)
     - 0.9986, 0.9995
     - 0.9083, 0.9090
     - 1.1087, 1.1098
     - 0.85 to 1.15
   * - overshoot at 0.15 and 1.5 pC (%)
     - 0.34, 0.06
     - 0.12, 0.05
     - 0.75, 0.08
     -
   * - INL, 0.1 to 1.5 pC in six steps (%)
     - 0.0014
     - 0.0021
     - 0.0002
     - 0.5
   * - ENC at 1 us CR-RC (e- rms)
     - 222
     - 248
     - 198
     - 300
   * - ENC at 6 us CR-RC (e- rms)
     - 372
     - 368
     - 373
     - 150 (stretch, missed)
   * - phase margin (degrees)
     - 66.5
     - 68.2
     - 64.4
     - none (printed only)
   * - crossover (MHz)
     - 30.0
     - 25.8
     - 35.4
     - none (printed only)
   * - gain margin (dB)
     - 37.0
     - 50.7
     - 33.4
     - none (printed only)

Noise contributions
~~~~~~~~~~~~~~~~~~~

The noise testbench writes the integrated share of every noise source at the 1 us shaper's output, and ``python3 -m rapid_reset.contributions LISTING FIGURES`` groups them by instance and scales them to electrons. The table comes from the run folders of the run of 20:50 UTC. The groups add in quadrature to within 0.7 % of the bench's ENC. The blocking device XMKE is counted with the Krummenacher.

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

The Krummenacher share is mostly shot noise on IN. Its output pmos and the mirror's output device each carry 0.55 nA, and 2q times 1.1 nA gives 112 e- at 1 us from (e^2/8) Si tau. The halves of the tail's own noise and of the OUT-side device's noise that reach IN through the pair add the rest. The plan's figure of about 70 e- counted one branch only. Without the tail gate filter the reference diode alone gave 58 e- at tt and 71 e- at slow_hot, and a plain 10/2 um nmos mirror driving IBIAS raised the ENC at slow_hot from 254 to 289 e- (ngspice probes of 2026-12-22). On the hand design, with the filter, the same mirror left it at 248 e- (a probe of the same day). What remains of the bias group is mostly the thermal noise of the filter's own pmos, about 15 e- each at tt in the run of 20:50 UTC. An ideal 200 kOhm resistor with 2 pF, tried first in place of the filter, added more noise than it removed (240 e- at tt in a probe of the same day).

Methods and checks
~~~~~~~~~~~~~~~~~~

The pulse testbench injects the charge as a 1 ns current pulse into IN at 50 ns, takes the step from OUT at 45 ns and at 351 ns, and takes the rise time between the first falling crossings of 10 % and 90 % of that step. The linearity testbench repeats the pulse for six charges and its post script ``rapid_reset.linearity`` fits the line. Its full form takes sixteen charges, and the run ``signoff sim signoff/frontend.toml linearity --schematic --corner tt,slow_hot,fast_cold --at points=16`` of 2026-12-22 at 20:57 UTC gave 0.0023, 0.0033 and 0.0003 % at tt, slow_hot and fast_cold. The noise testbench runs ``.noise`` from 1 Hz to 1 GHz at the outputs of two ideal CR-RC shapers (tshape and 6 us, noiseless resistors and unity buffers) and divides the rms by the shaper's peak for one electron, scaled from a 0.1 pC pulse in ``.tran``.

``rapid_reset.noise`` is the second ENC method. It weights the unshaped OUT spectrum of the same run by the CR-RC response and divides by the charge gain of the same run, and it fails the run when the two methods differ by more than 5 %. In the run of 20:50 UTC they differed by -0.11 to -0.18 % at 1 us and by -1.7 to -2.4 % at 6 us. The bench's figure is the larger because the Krummenacher decay lowers the shaped peak a little, which the ideal step of the second method does not have. Against the hand formula the module agrees within 0.01 % on an ideal amplifier in its unit tests, each noise source alone and together.

The loop testbench breaks the wire from OUT to Cf and to the Krummenacher's gate in a copy of the netlist and takes the loop gain T from one voltage and one current injection at the break (Middlebrook's double injection), from 100 Hz to 10 GHz. The specification has no margin row, so its phase margin, crossover and gain margin are the project's own stretch rows without limits, printed in every run and gating nothing. In the run of 20:50 UTC the loop gain falls steadily through the crossover with one 0 dB crossing at every corner, and 1/\|1 + T\|, calculated from the loop gain that the run writes to ``loop_gain.txt``, peaks at 1.87 to 2.19 dB. Of the corners of the sizing search, the margin is least at ff and 85 C with bcs passives, 60.6 degrees at 3.3 V on the sized schematic with no added capacitance (the search's run of 21:22 UTC, in Sizing, section Result). On the hand design, extra capacitance lowered the margin there to 60.7 degrees at 3.0 V with 0.5 pF on IN and 0.3 pF on the first-stage node and to 58.0 degrees with 1 pF on OUT, 0.5 pF on IN and 0.2 pF on the first-stage node (signoff sim probes of 2026-12-22 on a copy of the loop testbench with those capacitors, listed in the design review, section Loop margins). The same cases on the sized schematic keep 56.5 and 55.1 degrees there, and 58.7 degrees at fast_cold with 0.5 pF on IN and 0.3 pF on the first-stage node (a probe of 21:00 UTC through ``rapid_reset.sizing.Bench`` with the same capacitors, in the design review, section Loop margins), because the smaller Cc leaves the second pole more exposed to capacitance on the first-stage node. A unit test holds the method to the formula of a two-pole loop within 0.5 degrees.

The recovery testbench injects 15 pC and stands in for the range booster with RST = 0.5 (1 + tanh((VTH - OUT)/10 mV)), where VTH moves from VSTART (0.6/3.3 of VDD) to VEND (2.55/3.3 of VDD) as RST, fed back through a 1 ns RC, rises. RST drives a 10 uA sink on IN through a second 1 ns RC. It prints the reset width, the overshoot of OUT after the reset and the delay to its peak, OUT 1 us after the reset, the drift peak after that, and the dip of IN, and it takes the detector leakage and added capacitance on IN and on the first-stage node as parameters. It has no row, so it runs with ``signoff sim signoff/frontend.toml recovery --schematic`` and not in ``signoff run``.

The bandwidth testbench is a second simulation of gain and rise time. It has no row, so ``signoff run`` does not run it. In the run ``signoff sim signoff/frontend.toml bandwidth --schematic --corner tt,slow_hot,fast_cold`` of 2026-12-22 at 20:59 UTC its ``.ac`` response to a unit charge gave 1.0008, 0.9100 and 1.1116 mV/fC and a -3 dB bandwidth of 48.0, 40.9 and 57.2 MHz at tt, slow_hot and fast_cold. The single-pole estimate 0.35/f3dB gives 7.3, 8.6 and 6.1 ns, 3.4 to 3.7 % under the pulse testbench at 0.15 pC in the run of 20:50 UTC, and the response peaks by 0.26 to 0.46 dB. The nulling zero leaves a small doublet whose slow tail the single-pole estimate leaves out. The gain calculated as 1/Cf with the kit's 249.93 fF unit at tt is 1.0003 mV/fC. The pulse figure is 0.2 % lower, which is the Krummenacher decay over the 300 ns to the sample. The supply current adds up to the tail, the second stage and the reference (290, 130 and 10 uA).

Large signals and resets
~~~~~~~~~~~~~~~~~~~~~~~~

A charge beyond the linear range drives OUT to its floor, and the rest of the charge stays on IN while the reset sink runs. On the hand design the capacitance on IN with the input pair off was about 6.3 pF, so 15 pC lifted IN to about 3.3 V at every corner, above the supply at 3.0 V and higher than the plan's 2.85 V (ngspice probes of 2026-12-22). The only diffusion on IN is n+ in the substrate (XMKD's drain and XMKE's source), so no junction on IN is forward biased. Before XMKE was added, the VBASE-side pmos conducted backwards from IN in this state and about 0.7 pC left IN outside the sink. Probes of 2026-12-22 with an ideal Schmitt switch on OUT and an ideal 10 uA sink then gave a reset-width INL of 3.2 % over twelve charges from 2.5 to 15 pC at ff, 3.0 V, 85 C. On the hand design the same probes gave 0.04 % there (0.01 % with 0.5 nA leakage), 0.01 % at ff, 3.0 V, 27 C, 0.05 % at tt, 0.03 % at slow_hot and 0.04 % at fast_cold. The reset testbench with the real comparator and sink comes with the range booster.

During a reset the Krummenacher tail node follows OUT down and recovers only at the tail current, so the DC feedback stays off for a time after the reset ends. That time was 12 to 19 us, and OUT then drifted above the baseline by up to 16 mV (after 15 pC) and 27 mV (after 2.5 pC) at tt and up to 50 mV at ff, 3.0 V, 85 C, decaying with the 70 us time constant (same probes on the amplifier before the tail gate filter, 300 us after the pulse). A second event in that time saw a residual charge of up to about 0.1 pC.

The recovery testbench (section Methods and checks) was run on the sized schematic on 2026-12-22 at 21:00 UTC, with its defaults as ``signoff sim signoff/frontend.toml recovery --schematic --corner tt,slow_hot,fast_cold`` and with 0.5 nA leakage, 0.5 pF added on IN and 0.3 pF on the first-stage node as ``signoff sim signoff/frontend.toml recovery --schematic --corner slow_hot,fast_cold --at leak=0.5n --at cadd_in=0.5p --at cadd_n2=0.3p``. The reset was 1.50 us wide in every case. The overshoot is the highest OUT after the reset, and the drift peak is the highest OUT from 1 us after the reset to the end of the 400 us run, both taken from the baseline before the pulse.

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

Without leakage OUT comes back from under the baseline and reaches it without overshoot or drift above it. With leakage and added capacitance it overshoots in a spike just after RST falls and is still above the baseline 1 us later. On the hand design the same testbench gave an overshoot of 15 to 22 mV at the three corners and, with leakage and added capacitance, 73 mV at slow_hot, 70 mV at fast_cold and 121 mV at ff, 3.6 V, 85 C, bcs, where OUT was still 85 mV above the baseline 1 us after the reset (signoff sim of 2026-12-22, 18:45 to 18:50 UTC). The ff, 3.6 V, 85 C row was run as ``signoff sim signoff/frontend.toml recovery --schematic --corner fast_cold --at vdd=3.6 --at temp=85`` with the same leakage and capacitance (21:07 UTC). An earlier review's figures of up to 110 mV and of 57 mV under the baseline at tt were made with an ideal switch, whose figures change with the run length, and are withdrawn (the design review, row B3).

The Krummenacher can sink at most its tail current, so the mean signal current must stay under about 1 nA less the detector leakage. Probes of 2026-12-22 on the amplifier before XMKE and the longer nulling resistor found every second 1.5 pC event turned into a reset at 500 Hz with 0.5 nA leakage at ff, 3.0 V, 85 C, and every third one at 1 kHz with no leakage at tt. The specification sets no rate.

Supply and power-up
~~~~~~~~~~~~~~~~~~~

On the hand design, with 1 V of AC on VDD and VREF and VBASE held, OUT moved by 0.019 V at 160 kHz at tt and 0.017 V at slow_hot (ngspice probe of 2026-12-22), about four times more than with the tail gate on IBIAS. The tail gate filter holds PT against VDD with 2 pF, and on the hand design about 100 fF coupled it to VSS through the filter's gates and to TAIL through the tail's gate-drain capacitance. A review probe on the hand design with 1 uV/rtHz of white noise on VDD gave 245 e- at tt. Doubling the filter capacitance only brought the transfer to 0.014 V/V in a probe on the hand design, so the filter stays at 2 pF. The supply rejection is to be checked again on the sized schematic and after extraction.

At power-up on the hand design the tail current was up 26 to 49 us after a 1 us supply ramp, and OUT sat between 0.68 and 0.86 V for 7 to 16 us before it rose (ngspice probes of 2026-12-22). OUT reached the baseline 3.8 to 4.4 ms after the ramp, a time set by the Krummenacher tail charging IN. The reset must therefore be held off until the front end has settled, as the bias block's rules already require.

Known limits
~~~~~~~~~~~~

- The sizes of the input pair, the tail, the second-stage load, the Miller capacitor and the nulling resistor come from the Optuna search on the schematic that the sizing study, Sizing, describes.
- The 6 us ENC misses its stretch row by a factor of 2.5, because the Krummenacher shot noise grows with the shaping time. A smaller tail would lower it and the detector leakage the amplifier can take.
- The small-signal decay is near 70 us, against about 200 us in the plan, because the tail is 1.1 nA and its pair runs in weak inversion.
- VREF, VBASE and IBIAS are ideal in every testbench, so the noise of the planned ladder, the VREF filter and the bias reference is not in the figures.
- The supply current scales with IBIAS. With a reference that follows UT/R, IBIAS rises by 1.31 times at ff, 3.6 V, 85 C with bcs resistors, and the amplifier alone then draws 578 uA (a probe of 2026-12-22 with IBIAS at 13.1 uA, before XMKE and the longer nulling resistor), which leaves too little of the 0.6 mA for the rest of the front end. The bias law must hold IBIAS within about 13 % there, or the mirror ratios must come down.
- At 3.0 V the ladder places VSTART 1.818 V under VBASE. A 1.5 pC step with 0.5 nA leakage at ff, 85 C, bcs then ends 86 mV above VSTART, against the plan's 250 mV at 3.3 V (a probe of 2026-12-22 before XMKE and the longer nulling resistor).
- The small-signal overshoot is largest at ff, 85 C with bcs passives. On the sized schematic it is 4.58 % at 0.15 pC and 3.3 V, against the search's 5 % limit (the search's run of 21:22 UTC, in Sizing, section Result). On the hand design it was 5.2 % with 0.3 pF added on the first-stage node and 0.5 pF on IN (ngspice probes of 2026-12-22), and that case has not been repeated on the sized schematic.
- The figures are schematic figures. The rows of the specification stay pending until the amplifier is laid out and its extracted netlist meets them.
