Cotbias datasheet
=================

Cotbias is a power-gated bias macro for a SKY130 microcontroller. It sources four cascoded 1 µA currents into diode loads held between 0.3 and 1.1 V. After a trim at 27 °C each output stays within ±5% of 1 µA from −40 to 85 °C, over a 1.62 to 1.98 V analog supply and over the output voltage range. The outputs stay quiet beside a switching CPU, and READY rises within 20 µs of enable.

Design
------

Two identical pnp_05v5 transistors run at a 7:1 current ratio with Kelvin-sensed emitters. A folded-cascode amplifier (A1) forces their ΔVBE, about 50 mV at 27 °C, across R1 to make a PTAT current IP. A second folded-cascode amplifier (A2) forces the VBE of the larger-current transistor across R2 to make a CTAT current IC. Both amplifiers have nfet_01v8_lvt input pairs, because their common mode is one VBE, between 0.61 and 0.83 V over temperature. R1 and R2 are one interleaved res_high_po array with R2 = 14·R1, where the sum IP + IC is flattest with the kit's devices.

A cascoded pfet_01v8_lvt mirror sums IP and IC into ISUM (about 2 µA). The trim DAC mirrors ISUM from a 39-unit NMOS diode into 30 + code units, which gives ITRIM, about 2 µA at code 8. The output mirror takes ITRIM into two input copies and copies half of it into each of the four outputs. Each output is a 960 µm² pfet_01v8_lvt source device (two 30/16 in series) at gm/ID 9 under an 8/1 cascode. The trim DAC sinks ITRIM from the cascode gate line, and a 60 kΩ res_high_po from the source gate line down to it drops 0.12 V at 2 µA. Each source device keeps that drop plus its own VSG less its cascode's. The source devices run at gm/ID 9 and the cascodes at gm/ID 15, so at the 1.57 V ripple trough the source devices stay at least 50 mV above their VDSsat at every process and resistor corner, −40 and 85 °C (headroom bench of ``make range-bias`` at commit a9e42e7). A self-biased start-up cell, the power-down switches, level shifters and Schmitt inputs complete the analog blocks. A SystemVerilog sequencer on the digital supply, clocked at 1 MHz, wakes the analog blocks, keeps the outputs clamped while they settle and raises READY.

::

    VDDD domain                         VDDA domain
    EN, CLK --> seq -- bias_en -------> pwr (level shifters, parking switches)
                seq -- startup_en ----> pwr --> startup -- kick --> VGP
                seq -- clamp_n -------> pwr --> out_mirror clamps
    READY <---- seq <-- avdd_ok ------- pwr (VDDA present)
                seq <-- core_ok ------- startup (IP, IC and ITRIM present)

    pnp_pair  Q1 <- 7 IP -+           +- IP -> R1 -> Q2
      E1 (Kelvin) -> ota_ptat (A1) -- VGP --> core_mirror
      E1 (Kelvin) -> ota_ctat (A2) -- VGC --> core_mirror -- IC --> R2
    core_mirror -- IP + IC = ISUM --> sum_trim (TRIM[3:0]) -- ITRIM --> out_mirror --> OUT[3:0]

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 64

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDDA
     - supply
     -
     - Analog supply, 1.62 to 1.98 V
   * - VDDD
     - supply
     -
     - Digital supply, 1.62 to 1.98 V
   * - VSS
     - ground
     -
     - Common ground and substrate
   * - EN
     - input
     - VDDD
     - Enable. Low holds the macro in power-down.
   * - CLK
     - input
     - VDDD
     - 1 MHz clock
   * - TRIM[3:0]
     - input
     - VDDD
     - Static trim code. Code 8 is the untrimmed reference.
   * - READY
     - output
     - VDDD
     - High once every output is within 1% of its final current
   * - OUT[3:0]
     - output
     - VDDA
     - 1 µA sourced into a diode load at 0.3 to 1.1 V
   * - CAL
     - input
     - VDDD
     - Self-trim request, sampled at the first clock edge of a wake-up. Low for normal use.
   * - IREF
     - input
     - VDDA
     - Reference current of 1 µA that the tester drives into the pin during a self-trim. Open otherwise.
   * - TRIMQ[3:0]
     - output
     - VDDD
     - Trim code in use: TRIM, or the code found by the last self-trim until EN falls
   * - SPAN_END
     - output
     - VDDD
     - High after a self-trim that ended on code 0 or 15

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA
     - 1.62
     - 1.8
     - 1.98
     - V
   * - VDDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - −40
     - 27
     - 85
     - °C
   * - Output voltage, each output into its diode load
     - 0.3
     -
     - 1.1
     - V
   * - CLK frequency
     -
     - 1
     -
     - MHz
   * - VDDA ramp rate with EN high, from 0 V
     - 0.36
     -
     -
     - V/µs

VDDD must be up before VDDA is switched on. With VDDD at 0 V the level shifters resolve to power-down, but while VDDD ramps the sequencer state is undefined.

READY is guaranteed for a VDDA ramp of 0.36 V/µs or faster with EN high, or for EN raised after VDDA has reached 1.62 V. On a slower ramp with EN high, READY can rise before VDDA gives outputs at 1.1 V their headroom (see Supply events).

TRIM is a static input. The READY timing above holds for a code set before EN rises.

Operation
---------

Wake-up
~~~~~~~

EN low, or avdd_ok low, holds the sequencer in reset, which parks every analog block in power-down at once. Source gates are parked at their own rail and cascode gates at the far rail, so the core has no second zero-current state to leave. The reset is released through a two-flop synchroniser, and the edges below are counted from the first CLK edge at which EN is sampled high.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Edge
     - Action
   * - 2
     - bias_en high. Amplifiers, bias and mirrors leave power-down, with the outputs clamped.
   * - 3
     - startup_en high. The start-up cell kicks VGP, ties VGC and the output gate to VGP and holds VBP at VSS, until IP, IC and the ITRIM sense copy are first all present.
   * - 12
     - clamp_n high. The outputs are released into their loads. The release also opens the ties, if the currents have not yet done so.
   * - 16
     - READY high, provided the synchronised core_ok is high and was high at the two edges before. Otherwise READY waits for core_ok.

The kick ends once the IP copy passes the detector's start level, a series stack that draws 0.26 to 0.97 µA over the range, so that the tied lines start close to their final values. VBP, the gate of A1's folding sources, is held at VSS while IP, IC or the ITRIM sense copy is absent, at wake-up and after a supply dip. The folding sources then carry more than the tails, and the VBP diode brings VBP up from below. A1's folding sources, the VBP diode and the copy that sets A1's tail are stacks of one pfet_01v8 unit, so each folding source carries 1.4 times A1's whole tail at every corner.

Once IP, IC and the ITRIM sense copy are first all present, or at the latest at the clamp release, a latch (DONE) opens the pre-charge ties and keeps them open until startup_en falls, so that a supply dip does not tie the lines again. The same latch turns the start level off. From then on each IP or IC detector weighs its copy against an eighth of the current on the copy's own gate line, set by device ratios, plus a floor of 24 to 55 nA that holds the zero-current state low. The copy is 5.01 to 6.92 times its reference over the whole range without mismatch (detectors bench of ``make range-bias`` at commit a9e42e7), and at least 5.44 times over 12 mismatch samples at each locked corner (CI run of commit 5421290).

core_ok is asserted when the IP and IC sense copies each carry more than their detectors' references and the ITRIM sense copy carries at least ISUM/4 into 1.2 MΩ over a diode, that is with its drain near 1.2 V, as an output near the top of its range. core_ok therefore says that the core is running with output headroom, not that it has settled. The 1% at READY rests on the clock count, because the gate and bias lines settle well before the 16th edge (wakeup and rampup print each line's settle time). avdd_ok and core_ok enter the VDDD domain through Schmitt inputs. READY falls at once when EN falls, and at the third CLK edge after core_ok falls. It returns six edges after the first edge that samples core_ok high again (two for the synchroniser, four held), which leaves A1's loop and the 20 pF output gate line four more clock periods to settle after a VDDA dip. At the wake-up READY needs only two held edges, and its edge does not move.

Trim
~~~~

Each output current is half of (30 + code)/39 of ISUM. A step is 2.2 to 3.2% of the current at the code below, 2.7% on average, and codes 0 and 15 sit at −20.7% and +18.1% of the code 8 current (model sweep at tt, see Typical curves). The trim is chosen at 27 °C and 1.8 V for each part, as the code whose output current lies nearest 1 µA, by the tester or by the self-trim search below. The unit count of 39 centres code 8 over the process and resistor corners, which move the code 8 current by about −12% and +20%, mostly through the resistors. In the Monte Carlo run of commit 3797563 the chosen codes were 6 to 9 at tt, 11 to 14 at ss_cold and 1 to 4 at ff_hot, so no part there reached the end of the span. Over every process and resistor corner the span is short at the top (Self-trim).

Self-trim
~~~~~~~~~

With CAL high at a wake-up, the sequencer searches the code whose output lies nearest the tester's reference current IREF before it releases the outputs. The comparison block weighs an output-unit copy against a mirror of IREF, and its bit CMP is high when the copy carries more. During each comparison HALF adds half a DAC unit, so code c is weighed at c + ½. The search ends on the smallest code whose output at c + ½ exceeds IREF, so IREF lies between c − ½ and c + ½. A 4-bit successive approximation finds the highest code that stays below IREF, and a fifth comparison at that code decides between it and the next code up. If even code 15 + ½ stays below IREF the result is 15, and if code 0 + ½ is already above it the result is 0.

The search is run at wafer or final test under the conditions below. The microcontroller then stores the code from TRIMQ and applies it on TRIM with CAL low at every later wake-up.

.. list-table::
   :header-rows: 1
   :widths: 52 48

   * - Condition
     - Value
   * - Temperature
     - 27 °C
   * - VDDA
     - 1.8 V
   * - IREF
     - 1 µA from a source of at least 1 GΩ, with up to 12 pF on the pin and its probe
   * - CAL
     - High before the first clock edge after EN rises, and held until READY
   * - EN, CLK
     - EN high and CLK running at 1 MHz until TRIMQ has been read
   * - Outputs
     - Connected as in use, each between 0.3 and 1.1 V

The edges below are counted as in the wake-up table, with core_ok held in time.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Edge
     - Action
   * - 1
     - CAL is sampled. The mode is fixed at edge 3 from this sample.
   * - 3
     - CMP_EN high and CODE at 8, the first trial, while the core starts. clamp_n stays low.
   * - 16
     - The edge at which READY would rise. HALF high, and the first comparison starts.
   * - 24 to 48
     - Every eighth edge takes one successive-approximation decision and applies the next trial code.
   * - 56
     - Fifth decision. CODE and TRIMQ take the found code and SPAN_END is set if it is 0 or 15. HALF and CMP_EN fall, and clamp_n rises.
   * - 60
     - READY high, four edges after the clamp release as in a normal wake-up.

Each comparison lasts eight clock periods (COMPARE_CYCLES in rtl/trim_search.sv). CMP enters through a two-flop synchroniser and is sampled by its first stage six periods after the code changes, so the DAC, the 20 pF output gate line and the comparison node have 6 µs to settle. At tt the first comparison's CMP can settle later than that (Known limits). The largest code step during the search is four units. The search takes 40 clock periods, and READY rises 44 periods later than in a normal wake-up, 60 µs after EN at 1 MHz.

At tt the selftrim bench found code 8, the nearest code by a DC search on the same part, with an output error of 0.073% at 27 °C and at most 1.08% over −40 to 85 °C, 1.62 to 1.98 V and outputs at 0.3 to 1.1 V (``signoff sim signoff/cotbias.toml selftrim --corner tt`` at commit e1cc5f5). CMP_EN was high for 53 µs and READY rose 59.5 µs after EN.

The trim span's margin, as mean less 3σ of mismatch, is 1.09% at the bottom (code 0, ss devices, low resistors) and −1.81% at the top (code 15, ff devices, high resistors, 20 samples), from ``make trim-span`` at commit bad720b. A part at ff devices and high resistors can therefore need more than code 15, and SPAN_END marks it.

TRIMQ holds the code in use. It follows TRIM except after a finished search, when it holds the found code until EN or avdd_ok falls, so the microcontroller must read it while EN is high. SPAN_END high means that IREF may lie at or beyond the end of the trim span.

A loss of core_ok during the search sets CODE back to 8 with HALF low, and the search starts again from its first comparison once core_ok has held for two edges, as READY would. EN or avdd_ok low resets the search with the rest of the sequencer. CAL is meant to stay high through the search. If it is seen low before the search has finished, the sequencer finishes as if CAL had been low: CODE and TRIMQ return to TRIM, HALF and CMP_EN fall, the clamp opens at that edge and READY follows four edges later. A drop seen before edge 12 therefore gives exactly the normal wake-up timing. CAL raised after edge 1 has no effect until the next wake-up.

With CAL low at edge 1, CODE and TRIMQ equal TRIM from edge 3 on, HALF, CMP_EN and SPAN_END stay low, and the wake-up timing does not change. CODE and TRIMQ read 0 while the sequencer is held in reset. TRIM has no synchroniser, because it is static while EN is high, so CODE and TRIMQ follow a change on TRIM through gates only.

Supply events
~~~~~~~~~~~~~

core_ok needs the ITRIM sense copy to carry its share of current into 1.2 MΩ, as an output near the top of its range does. On a VDDA dip to 1.05 V for 10 µs with EN high, READY is low for 16 to 18 µs and rises again with every output within 0.14% of its current before the dip (vdda_dip bench in the CI run of commit a9e42e7, locked corners), and within 0.38% with ss devices at −40 °C, 1.98 V and high resistors (crossing_dip_return). While a current is absent the start-up holds VBP at VSS again, and the detectors' references follow their own gate lines down, so a real loss of the core restarts it. READY is no supply monitor: a shallower dip can leave READY high over outputs at 1.1 V without headroom.

On a 1 ms VDDA ramp with EN high, READY rises at VDDA 0.92 to 1.34 V (eight corners of signoff/parts/slowramp.toml at commit 2cd8708, 0.92 V with ff devices, low resistors, 85 °C and 1.98 V), below the 1.465 V that outputs at 1.1 V need. Below about 1.1 V the core has not reached its operating point, its start-up detectors pass, and the VDDA-good detector, whose reference comes from the core's currents and which was wired in for that run, read a high VDDA there. This is why the ramp condition above applies.

VDDA-good detector
~~~~~~~~~~~~~~~~~~

The VDDA-good detector (spice/vdda_good.spice) compares a fixed fraction of VDDA with a reference made from the core's own currents. An eighth of IP and a sixth of IC, copied from the core's gate lines under its cascode line, flow into 70 segments of R1's res_high_po unit, about 0.5 V. IP and IC are set by R1 and R2, so the reference rests on resistor ratios, VBE and ΔVBE rather than on the sheet resistance, and the larger share of IC cancels the resistor's own temperature coefficient. A res_xhigh_po divider of 0.69/400 units brings VDDA down by about 3.1 onto a pfet_01v8_lvt pair with an nfet_01v8_lvt mirror, followed by one gain stage and a NOR with ENABLE_B. While GOOD is high a short piece at the foot of the divider is no longer shorted, which lowers the falling threshold.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - VDDA, VSS
     - supply
     - Analog supply and ground.
   * - VGP, VGC, VCP
     - input
     - The core's IP and IC gate lines and its pmos cascode line.
   * - ENABLE, ENABLE_B
     - input
     - VDDA-domain enable and its complement.
   * - GOOD
     - output
     - High while VDDA is above the threshold, low while ENABLE is low.

With ENABLE low the divider is cut off at VDDA, the comparator's nodes are parked and GOOD is held low. The reference copies, the tail and the second stage's load hang on VGP and VGC, so the detector draws nothing once the core's gate lines are parked in power-down.

The thresholds are measured on the running core with VDDA ramped at 1.25 mV/µs (benches/blocks/vdda_good_tb.sp). The rising threshold must stay below 1.60 V, so that GOOD is up at 1.62 V, and GOOD must stay high through 100 mV peak-to-peak 1 MHz ripple about 1.62 V. The falling threshold must stay above 1.465 V, the highest VDDA at which an output at 1.1 V has lost 1% of its current (benches/blocks/headroom_sweep.sp, fs devices, low resistors, 85 °C). Part of the 45 to 50 mV between the two thresholds is the comparator's lag on the ramp. ``make vdda-good`` (``signoff run signoff/parts/vdda_good.toml``) judges every process corner with low, nominal and high resistors at −40 and 85 °C. Its run at commit de40e11 gave the results without mismatch below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Figure
     - Limit
     - Range over the 30 corners
   * - Rising threshold
     - ≤ 1.60 V
     - 1.544 V (fs, low resistors, 85 °C) to 1.567 V (sf, low resistors, −40 °C)
   * - Falling threshold
     - ≥ 1.465 V
     - 1.498 V (fs, high resistors, 85 °C) to 1.523 V (sf, low resistors, −40 °C)
   * - GOOD low during the ripple
     - 0
     - 0 at every corner
   * - Own current at VDDA 1.8 V
     - ≤ 0.6 µA
     - 0.383 µA (high resistors) to 0.532 µA (ff, low resistors, 85 °C)

With mismatch the thresholds are not yet met at 3σ. Over 30 samples the rise with sf devices, low resistors and −40 °C had mean 1.569 V and σ 22.6 mV (mean + 3σ 1.637 V), and the fall with fs devices, high resistors and 85 °C had mean 1.499 V and σ 16.5 mV (mean − 3σ 1.449 V). Most of the spread comes from the reference, which copies the untrimmed IP and IC. Both rows stand in signoff/pending.

The block also passes the start-up's core_ok on only while GOOD is high (CORE_RUN in, CORE_OK out). It is not instanced in cotbias_analog. Wired in at commit 86df1a6, its res_xhigh_po divider broke the DC operating point in 8 of 12 mismatch samples of the accuracy bench, and on a slow ramp it let READY rise below 1.0 V (see Supply events), so READY does not wait for it yet.

Error budget
~~~~~~~~~~~~

Each line names the run that gives it. The lines add linearly to 3.3%, against 3.63%, the worst trimmed error of the Monte Carlo run; the rest is the supply and output-voltage terms, which the accuracy bench does not separate.

.. list-table::
   :header-rows: 1
   :widths: 60 12 28

   * - Error after trim, each output
     - ±%
     - Run
   * - Half a trim step, at the low-code end of the span (step 3.23% at code 1)
     - 1.62
     - ``make modelsweep`` at tt
   * - Temperature after trim: box drift of 56 to 73 ppm/°C over 125 °C
     - 0.91
     - model bench at the locked corners, commit 3797563
   * - Output-to-output mismatch, 3σ (largest pooled σ 0.227%, ss_cold)
     - 0.68
     - ``make montecarlo``, commit 3797563
   * - A2 offset, 3σ, after trim (σ near 3.2 mV over 30 samples of a block bench at tt whose seed and deck were not kept, through IC = (VBE + VOS)/R2)
     - 0.1
     - estimate by hand from a block bench that was not kept
   * - Total of the lines above (limit 5; measured worst 3.63%)
     - 3.3
     -
   * - Self-trim only: offset of the comparison block and its copy's mismatch against the outputs, 3σ
     - 1.19
     - benches/blocks/compare_tb.sp, 30 samples at tt (seeds 1 to 30)
   * - Total for a self-trimmed part, besides the error of the tester's IREF, which adds directly
     - 4.5
     -

Electrical characteristics
--------------------------

Every row of this table except the trim step is from the CI run of commit a9e42e7 (``signoff run signoff/cotbias.toml``). The trim step is from the model sweep of the tt fit at commit 3797563 (scripts/model_sweep.py), because the trim DAC has not changed since. Typ is the tt corner (1.8 V, 27 °C). Min and Max are the worst over tt, ss_cold (1.62 V, −40 °C, resistors and capacitors high) and ff_hot (1.98 V, 85 °C, resistors and capacitors low), and over the mismatch samples where a row has them. Conditions not stated are the corner's supply and temperature, trim code 8 and outputs at 0.3 and 1.1 V. "Extracted core" means pnp_pair, res_r1r2 and ota_ptat from their C-only extraction, with the other blocks and the sequencer from their netlists, estimated wire loads included. The specification's limits are in signoff/cotbias.limits.toml.

.. list-table::
   :header-rows: 1
   :widths: 30 26 8 8 8 8 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output current error at code 8, untrimmed
     - tt
     -
     - 0.073
     -
     - %
     - extracted core
   * - Output current error at code 8, untrimmed
     - every corner
     -
     -
     - 15.1
     - %
     - extracted core
   * - Output current error after a 27 °C trim
     - −40 to 85 °C, 1.62 to 1.98 V, outputs at 0.3 and 1.1 V, 12 mismatch samples a corner
     -
     -
     - 2.62
     - %
     - extracted core
   * - Untrimmed spread, same conditions
     - 12 mismatch samples a corner
     - 1.28
     -
     - 19.0
     - %
     - extracted core
   * - Output current ripple, peak-to-peak
     - 100 mV peak-to-peak, 1 MHz on VDDA
     -
     - 0.11
     - 0.20
     - %
     - extracted core
   * - EN rising to READY rising
     -
     -
     - 15.5
     - 15.5
     - µs
     - extracted core
   * - Output error at READY, from EN
     -
     -
     - 0.008
     - 0.027
     - %
     - extracted core
   * - VDDA at 1.62 V to READY rising
     - 0 to 1.8 V in 5 µs, EN high
     -
     - 14.0
     - 14.0
     - µs
     - extracted core
   * - Output error at READY, from the VDDA ramp
     -
     -
     - 0.001
     - 0.046
     - %
     - extracted core
   * - Least output current after a 1 ms VDDA ramp
     - EN high
     - 0.88
     - 1.00
     -
     - µA
     - extracted core
   * - VDDA current, power-down
     - ff, 85 °C, 1.98 V
     -
     -
     - 9.7
     - nA
     - extracted core
   * - VDDA current, enabled
     - tt
     -
     - 39.0
     -
     - µA
     - extracted core
   * - Phase margin, PTAT loop (A1)
     -
     - 79.3
     - 79.8
     -
     - °
     - extracted core
   * - Phase margin, CTAT loop (A2)
     -
     - 70.1
     - 73.3
     -
     - °
     - extracted core
   * - READY low time, VDDA dip to 1.05 V for 10 µs
     - EN high
     - 16
     - 17
     -
     - µs
     - extracted core
   * - Output error when READY rises after the dip
     - against the current before the dip
     -
     - 0.070
     - 0.135
     - %
     - extracted core
   * - Model against the transistors, −40 to 85 °C
     - tt, code 8
     -
     - 0.18
     -
     - %
     - model and extracted core
   * - Drift after trim, box method, −40 to 85 °C
     -
     -
     - 56
     - 68
     - ppm/°C
     - model
   * - Trim step, against the code below
     - tt, 27 °C, 1.8 V, Typ is the mean of 15 steps
     - 2.2
     - 2.6
     - 3.2
     - %
     - model

Typical curves
--------------

The temperature, wake-up and ripple plots are drawn by scripts/plots.py from the run folders of the CI run of commit a9e42e7 (``signoff run signoff/cotbias.toml``, extracted core). The trim plot is from the model sweep of the tt fit at commit 3797563 (scripts/model_sweep.py) and was not redrawn, because the trim DAC did not change.

.. figure:: temperature.png

   Output current at code 8 against temperature, mean of the four outputs, at the three corners. Circles are the transistors with the extracted core, lines the model fitted at the same corner (model bench).

.. figure:: wakeup.png

   Wake-up from EN at tt (wakeup bench). The outputs are released at edge 12 and READY rises at edge 16.

.. figure:: ripple.png

   Output current under 100 mV peak-to-peak at 1 MHz on VDDA at ss_cold, the worst corner for ripple (ripple bench). The last 6 µs of the run are shown.

.. figure:: trim.png

   Trim transfer at 27 °C and 1.8 V, and the step to each code from the one below, on the model fitted at tt (``make modelsweep``).

Model
-----

model/cotbias.va is a Verilog-A model of the four output currents against temperature, VDDA, the output voltage and TRIM, for OpenVAF. It is continuous-time and has the ports of cotbias_analog that carry current (VDDA, VSS, TRIM[3:0], OUT[3:0]). With T the temperature, ΔT = T − 300.15 K and VT = kT/q, it computes

.. math::

   R_{1,2}(T) &= R_{1,2}(T_0)\,(1 + tc_1\,\Delta T + tc_2\,\Delta T^2) \\
   V_{BE}(T, I_E) &= V_{G0} - (V_{G0} - V_{BE0})\,\frac{T}{T_0} - \eta V_T \ln\frac{T}{T_0} + n V_T \ln\frac{I_E}{I_{E0}} + I_E\,r_s(T) \\
   I_P &= \frac{n V_T \ln(7 r_P) + V_{OS1}}{R_1(T) - (7 r_P - 1)\,r_s(T)} \\
   I_C &= \frac{V_{BE}(T, 7 r_P I_P) + V_{OS2}}{R_2(T)} \\
   I_{SUM} &= k_P I_P + k_C I_C \\
   I_{OUT} &= \frac{d_0 + \sum_i w_i b_i}{d_u}\,I_{SUM}\,k_O\,(1 + k_s (V_{DDA} - 1.8\,\mathrm{V}))\,(1 + k_o (V_{OUT} - 0.7\,\mathrm{V}))

where r_P is the 7:1 mirror's ratio error, V_OS1 and V_OS2 the amplifier offsets, k_P and k_C the copies into ISUM, d_0, d_u and w_i the DAC's base, unit count and bit weights, and k_O, k_s and k_o the output mirror's ratio, supply slope and output-voltage slope. The mirror ratios, offsets and DAC terms carry a linear temperature coefficient each.

The model bench (scripts/model.py) takes every parameter from block simulations at the corner being judged, through the same netlists as the other benches. Each block is held at its operating point by ideal sources: the PNP pair at three currents, R1 and R2 across the pair's voltages, the core mirror with ideal loops in place of A1 and A2, each amplifier in a unity loop, the trim DAC at code 0, at each bit alone and at code 15, and the output mirror. They run at 14 temperatures from −40 to 85 °C and, at 27 °C, at three supplies. Each group of parameters is a linear least-squares fit. The bench then compiles the model, checks that it gives what its equations give, and compares it with cotbias_analog on transistors at code 8 over the same 14 temperatures. At tt the worst difference is 0.16% (model_agreement, limit 1%; model bench at commit 3797563). Its fitted R2/R1 is 14.00 and V_G0 1.110 V. The parameter defaults in model/cotbias.va are placeholders; an instance takes the fitted set of its corner from the model bench's model_params.json (``make modelsweep`` reads the tt one).

The model's trimmed drift is the box drift at the code nearest 1 µA at 27 °C and 1.8 V, at 1.8 V over −40 to 85 °C. It reads 60 ppm/°C at tt, 73 at ss_cold and 56 at ff_hot (model bench at commit 3797563), within the specification's stretch goal of 100 ppm/°C. Trim switches sized by bit weight removed most of the DAC's drift at low codes, which ff_hot parts select. The model sweep records every code over temperature and supply on the model fitted at tt (build/modelsweep/trim.csv and grid.csv). Drift there rises from 53 ppm/°C at code 0 to 66 ppm/°C at code 15.

Sequencer
---------

The sequencer (rtl/seq.sv, with the self-trim search in rtl/trim_search.sv) is synthesised by Yosys to 127 sky130_fd_sc_hd cells, 30 of them flip-flops with asynchronous reset. The search's 12 flip-flops, its CMP synchroniser included, are clocked through the kit's latch-based clock gate (sky130_fd_sc_hd__dlclkp_1). The gate passes CLK only at the edge that loads CAL high and while a search is pending, running or releasing, so with CAL low at the wake-up these flip-flops see no clock edge. The other 18 run on CLK. Yosys writes the SPICE netlist, which every macro bench simulates with the kit's cell models on VDDD.

The netlist's cost in ngspice is measured by ``make models seq-cost``, which runs benches/blocks/seq_cost.sp: the netlist alone at tt with reltol 1e-4 as in the benches, CLK at 1 MHz, EN raised at 2 µs, CAL low, for 50 µs. Every version below raised READY at 17.5 µs. The CPU times are from one run each on a shared machine.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Sequencer
     - Cells
     - Flip-flops
     - CPU time
   * - Wake-up only, before the self-trim (commit 0310793)
     - 33
     - 16
     - 39.5 s
   * - Self-trim with every flip-flop on CLK (commit 50bdb93)
     - 173
     - 50
     - 368 s
   * - Self-trim with the gated search clock
     - 127
     - 30
     - 157 and 197 s (two runs)

ngspice evaluates every device at every time step, and the steps are set by CLK, so the cost follows the device count more than the clock activity. The gated search still costs four to five times the wake-up logic alone. The netlist's bus bits are named without brackets (TRIM0 to TRIM3). Its ports beside the wake-up signals are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - CAL
     - input
     - Self-trim request, asynchronous
   * - CMP
     - input
     - Comparison bit, high when the output copy carries more than IREF, asynchronous
   * - TRIM[3:0]
     - input
     - Trim pins, static
   * - CODE[3:0]
     - output
     - Code on the trim DAC
   * - HALF
     - output
     - Adds half a DAC unit during a comparison
   * - CMP_EN
     - output
     - Enables the comparison block
   * - TRIMQ[3:0]
     - output
     - Code in use, for the microcontroller to store
   * - SPAN_END
     - output
     - The finished search ended on code 0 or 15

A self-checking SystemVerilog testbench runs the sequencer against behavioural models of avdd_ok, core_ok and the comparator in Icarus, on the RTL and on the gate netlist. The comparator follows a reference code (high when code + ½·HALF exceeds it) and answers 4 µs after its inputs change, or reads always high, always low, or alternating from one comparison to the next. The 36 scenarios cover the wake-up edge by edge, EN falling and rising again mid-sequence, avdd_ok dropping, core_ok late (after edges 11, 12, 14 and 25) or lost before and after READY, and self-trim with the reference between codes, on a half code, below code 0 and above code 15, with each faulty comparator, with CAL dropped or raised, EN or avdd_ok low mid-search, core_ok late, lost mid-search or lost after READY. A per-edge reference model predicts every output, each self-trim scenario checks its found code, and a monitor checks that READY is never high while CLAMP_N is low. Each view made 3989 checks with no failure (logic_bench). A reset test starts every flip-flop unknown and holds four combinations of EN, AVDD_OK and CLK in reset, with CAL, CMP and TRIM high, low or unknown. None of the 60 outputs was unknown (logic_reset).

The stock OpenROAD flow takes the RTL through placement and routing on sky130hd in an 80 µm × 80 µm die, with the ss 100 °C 1.60 V and ff −40 °C 1.95 V libraries repaired together and a 5% derate on every delay (flow/seq, scripts/seqflow.py). EN, AVDD_OK, CORE_OK, CAL and CMP are asynchronous and enter through synchronisers, and TRIM is static, so no path from them is timed. Clock tree synthesis builds the gated search clock as a net of its own behind the clock gate. After routing, the cells fill 43% of the core, the worst setup slack is 794.7 ns at the slow corner and the worst hold slack 0.15 ns at the fast corner, with no routing, DRC or antenna violation.

.. figure:: seqflow.png

   The routed sequencer (``make seqflow``).

Layout
------

The PNP pair, R1 and R2 and A1 are drawn by layout/core.py (gdstk). Q1 and Q2 sit side by side with dummies. R1 and R2 are interleaved unit segments of one res_high_po array with dummies at both ends, and A1's input pair is common-centroid. A1's folding sources are seven stacks of two 4/20 units a side, in rows where the two sides alternate and swap between the rows of a stack, so both share a centroid. Each cell is clean in Magic's DRC and the kit's KLayout deck and matches its schematic in netgen (``signoff run signoff/core.toml``). The cells measure 41.4 × 26.3 µm (pnp_pair, 1,089 µm²), 81.7 × 120.8 µm (res_r1r2, 9,869 µm²) and 224.7 × 158.1 µm (ota_ptat, 35,525 µm², from 25,245 µm² before the folding sources grew). The other analog blocks are not drawn.

.. figure:: layout.png

   The drawn core: pnp_pair, res_r1r2 and ota_ptat.

Known limits
------------

Over the whole range the wake-up rows were met at every one of the 60 corners at commit 627f98c (``make range-wake``), and the output and core headroom, A1's folding ratio, A2's tail, the detectors, both phase margins and the ripple at commit a9e42e7 (``make range-bias``, see the README). The margins that are thinnest or not yet shown:

- The settle error at READY is 0.510% from EN at trim code 8 with fs devices, low resistors, 85 °C and 1.62 V, against the limit of 1% and the design's own 0.8%.
- The output source devices keep 50.06 mV above their VDSsat at the ripple trough with ss devices, low resistors, 85 °C and 1.62 V, against the design's 50 mV, and the output cascodes sit 6.6 mV below theirs with fs devices, high resistors, 85 °C and 1.62 V.
- Ripple reaches 0.388% with fs devices, low resistors, 85 °C and 1.62 V, against the limit of 0.5% and the design's own 0.4%.
- The ITRIM headroom check's copy is only 1.5 to 1.7 times its reference (itrim_detector_margin, listed as unmet in signoff/pending, design review row 41), against the factor of two that the IP and IC detectors keep.
- The supply current at tt is 39.0 µA against the limit of 40 µA.
- The code 8 error is up to 17.8% with ss devices, low resistors, −40 °C and 1.62 V (function_corners, limit 20%), because the resistors alone move code 8 by about −12% and +20%.
- A 100-sample accuracy row is run by ``make montecarlo`` outside CI, not by CI, and was last run before the bias changes (see the README).
- READY can rise before VDDA gives outputs at 1.1 V their headroom on a slow VDDA ramp (design review rows 32 and 34).
- At tt the first comparison's CMP can settle later than the six clock periods that the search allows, so that decision is taken on CMP's earlier state.
