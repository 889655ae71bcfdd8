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

Each output current is half of (30 + code)/39 of ISUM. A step is 2.2 to 3.2% of the current at the code below, 2.7% on average, and codes 0 and 15 sit at −20.7% and +18.1% of the code 8 current (model sweep at tt, see Typical curves). The trim is chosen at 27 °C and 1.8 V for each part, as the code whose output current lies nearest 1 µA. The unit count of 39 centres code 8 over the process and resistor corners, which move the code 8 current by about −12% and +20%, mostly through the resistors. In the Monte Carlo run below the chosen code ranged over CODES, so no part reached the end of the span.

Supply events
~~~~~~~~~~~~~

core_ok needs the ITRIM sense copy to carry its share of current into 1.2 MΩ, as an output near the top of its range does. On a VDDA dip to 1.05 V for 10 µs with EN high, READY is low for 16 to 18 µs and rises again with every output within 0.14% of its current before the dip (vdda_dip bench in the CI run of commit a9e42e7, locked corners), and within 0.38% with ss devices at −40 °C, 1.98 V and high resistors (crossing_dip_return). While a current is absent the start-up holds VBP at VSS again, and the detectors' references follow their own gate lines down, so a real loss of the core restarts it. READY is no supply monitor: a shallower dip can leave READY high over outputs at 1.1 V without headroom.

On a 1 ms VDDA ramp with EN high, READY rose at VDDA = 1.32 V at tt, 1.31 V at ss and 1.36 V at ff on the old output stage (``make slowramp`` at commit 0b6fca1, not run again since), below the 1.5 V that outputs at 1.1 V need. This is why the ramp condition above applies.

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

The model bench (scripts/model.py) takes every parameter from block simulations at the corner being judged, through the same netlists as the other benches. Each block is held at its operating point by ideal sources: the PNP pair at three currents, R1 and R2 across the pair's voltages, the core mirror with ideal loops in place of A1 and A2, each amplifier in a unity loop, the trim DAC at code 0, at each bit alone and at code 15, and the output mirror. They run at 14 temperatures from −40 to 85 °C and, at 27 °C, at three supplies. Each group of parameters is a linear least-squares fit. The bench then compiles the model, checks that it gives what its equations give, and compares it with cotbias_analog on transistors at code 8 over the same 14 temperatures. At tt the worst difference is 0.16% (model_agreement, limit 1%; model bench at commit 3797563). Its fitted R2/R1 is 14.00 and V_G0 1.110 V.

The model's trimmed drift is the box drift at the code nearest 1 µA at 27 °C and 1.8 V, at 1.8 V over −40 to 85 °C. It reads 60 ppm/°C at tt, 73 at ss_cold and 56 at ff_hot (model bench at commit 3797563), within the specification's stretch goal of 100 ppm/°C. Trim switches sized by bit weight removed most of the DAC's drift at low codes, which ff_hot parts select. The model sweep records every code over temperature and supply on the model fitted at tt (build/modelsweep/trim.csv and grid.csv). Drift there rises from 53 ppm/°C at code 0 to 66 ppm/°C at code 15.

Sequencer
---------

The sequencer (rtl/seq.sv) is synthesised by Yosys to 33 sky130_fd_sc_hd cells, 16 of them flip-flops with asynchronous reset. Yosys writes its SPICE netlist, which every macro bench simulates with the kit's cell models on VDDD.

A self-checking SystemVerilog testbench runs the sequencer against a behavioural model of avdd_ok and core_ok in Icarus, on the RTL and on the gate netlist. Its 16 scenarios cover the wake-up edge by edge, EN falling and rising again mid-sequence, avdd_ok dropping, core_ok late (after edges 11, 12, 14 and 25) or lost before and after READY, and a monitor that READY is never high while CLAMP_N is low. Each view made 596 checks with no failure (logic_bench in the CI run of commit a9e42e7). A reset test starts every flip-flop unknown and holds four combinations of EN, AVDD_OK and CLK in reset. No output was unknown (logic_reset).

The stock OpenROAD flow takes the RTL through placement and routing on sky130hd in a 46 µm × 46 µm die, with the ss 100 °C 1.60 V and ff −40 °C 1.95 V libraries repaired together and a 5% derate on every delay (flow/seq, scripts/seqflow.py). EN, AVDD_OK and CORE_OK are asynchronous and enter through synchronisers, so no path from them is timed. After routing, the worst setup slack is 797.6 ns at the slow corner and the worst hold slack 0.17 ns at the fast corner (CI run of commit a9e42e7), with no routing, DRC or antenna violation.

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

- The settle error at READY is 0.510% from EN with fs devices, low resistors, 85 °C and 1.62 V, against the limit of 1% and the design's own 0.8%.
- The output source devices keep 50.06 mV above their VDSsat at the ripple trough with ss devices, low resistors, 85 °C and 1.62 V, against the design's 50 mV, and the output cascodes sit 6.6 mV below theirs with fs devices, high resistors, 85 °C and 1.62 V.
- Ripple reaches 0.388% with fs devices, low resistors, 85 °C and 1.62 V, against the limit of 0.5% and the design's own 0.4%.
- The ITRIM headroom check's copy is only 1.5 to 1.7 times its reference (itrim_detector_margin, listed as unmet in signoff/pending, design review row 41), against the factor of two that the IP and IC detectors keep.
- The supply current at tt is 39.0 µA against the limit of 40 µA.
- The code 8 error is up to 17.8% with ss devices, low resistors, −40 °C and 1.62 V (function_corners, limit 20%), because the resistors alone move code 8 by about −12% and +20%.
- A 100-sample accuracy row is run by ``make montecarlo`` outside CI, not by CI, and was last run before the bias changes (see the README).
- READY can rise before VDDA gives outputs at 1.1 V their headroom on a slow VDDA ramp (design review rows 32 and 34).
