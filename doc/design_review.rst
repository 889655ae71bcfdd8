Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each fault that held is listed with its fix and the run that covers it. Runs named ``signoff`` are rows of ``signoff run signoff/cotbias.toml`` at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Decoupled gate lines start at their power-down rail. A2 and ITRIM alone would take 10 to 500 µs to slew VGC and the output gate, so READY rises with IC near zero.
     - serious
     - From startup_en until core_ok the start-up cell ties VGC, the output gate and VBP to VGP. The kick ends once the IP copy passes half its value.
     - wakeup and rampup (ready_enable_settle, ready_ramp_settle), which print the settle times of VGP, VGC and the output gate. Met at every corner (see row 15).
   * - 2
     - PMOS cascode lines parked at VDDA keep the core off after the kick, a second zero-current state.
     - serious
     - In power-down, source gates are parked on their own rail and cascode gates on the far rail. The kick also pulls VCP to VSS, because on a slow ramp with the enables high nothing else parks it.
     - startup (startup_slow_ramp) and wakeup, every corner
   * - 3
     - pfet_01v8 leaves VGP too low at gm/ID 6, and the loop factors were taken from weak inversion.
     - serious
     - VGP, VGC and output devices are pfet_01v8_lvt at gm/ID 6. Compensation is sized on βP ≈ 0.3 and βC ≈ 4.4.
     - stability (pm_ptat, pm_ctat), ripple (supply_ripple), powerdown (powerdown_current), every corner they are locked at
   * - 4
     - The trim DAC's drains load the output gate line.
     - moderate
     - One lvt cascode between the DAC and the output diode.
     - ripple and wakeup
   * - 5
     - Each output's own drain capacitance adds ripple.
     - moderate
     - Output cascode at 0.35 µm. It is 3 µm wide rather than 1 µm, because the narrow one left the output source in triode at ss_cold. Ripple at 1.1 V fell from 0.47% to 0.43% with the change.
     - ripple, outputs at 1.1 V
   * - 6
     - Half a trim step is 1.67% at the low-code end.
     - moderate
     - The error budget books 1.67%.
     - accuracy (accuracy_trimmed), 12 samples a corner, with the chosen code printed
   * - 7
     - READY can rise before VDDA gives the outputs headroom under a slow ramp.
     - serious
     - avdd_ok and core_ok enter VDDD through Schmitt inputs. No circuit fix. The datasheet and the README state the ramp condition.
     - ``make slowramp`` (outside CI, schematic) records the VDDA at which READY rises: 1.32 V at tt, 1.31 V at ss, 1.36 V at ff (run at commit 0b6fca1)
   * - 8
     - The level shifters can pass a random sequencer state while VDDD ramps.
     - moderate
     - VDDD comes up before VDDA. The shifters resolve to power-down with VDDD at 0 V.
     - powerdown, second instance with VDDD at 0 V (idd_vddd_off_na, iout_vddd_off_na)
   * - 9
     - A raised diode load can't hold an output at 0.3 V.
     - moderate
     - The low pair's diode sources sit on bench sources below VSS, set for each corner, with each diode's body on its source.
     - wakeup, rampup and ripple print the settled output voltages (0.301 and 1.101 V at tt in the sign-off run at commit 8d255af)
   * - 10
     - EN and READY high, VDDA switched off and on again after falling only to 1.05 V. avdd_ok never falls, the sequencer is not reset, and READY stays high over outputs without headroom.
     - serious
     - core_ok needs the ITRIM sense copy to carry half its current into 1.2 MΩ, so READY falls during the dip (see row 18).
     - vdda_dip (dip_ready_falls, dip_return_settle)

Review of the first cut
-----------------------

The whole macro was read as netlists, logs and waveforms from a clean CI run, and each suspected cause was checked by short runs on a copy.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The trim DAC's mismatch was simulated about nine times too large. Groups of nfet_01v8 with m=78 and m=30 drew one sample each at a single unit's sigma. ss_cold sample 4 ran out of trim span and accuracy_trimmed read 9.95%.
     - serious
     - Every kit device drawn as N units carries m=N mult=N. The rule is stated in the README.
     - accuracy (accuracy_trimmed), 12 samples a corner, printing the chosen code
   * - 12
     - The trim span was nearly used up at ss_cold. Code 8 gave 0.890 µA there and 1.181 µA at ff_hot, and ss_cold samples chose code 15.
     - moderate
     - The ISUM diode has 77 units instead of 78, which raises every code by 1.3%.
     - accuracy (trim_code, iout_code8_ua) and wakeup (function_corners)
   * - 13
     - Mismatch in weak-inversion mirrors changes with temperature and survives the trim. One tt sample drifted 2.8% from −40 to 85 °C.
     - serious
     - Output mirror units of 54 µm². Core mirror cascodes 8 µm wide, so that the source devices stay saturated at ss_cold. The DAC units keep their size, because larger ones slow the output gate line.
     - accuracy at five temperatures (accuracy_trimmed, drift_ppm)
   * - 14
     - Output-to-output spread can't be trimmed. One tt sample spread 4% at 27 °C.
     - moderate
     - Output mirror units of 54 µm² instead of 24 µm².
     - accuracy (output_spread_pct)
   * - 15
     - Gate lines slewed after the pre-charge at ss_cold. VGC moved from 0.823 to 0.620 V between 14 and 25 µs, and the settle error at READY was 34.7%.
     - serious
     - The pre-charge ties are lvt devices, which conduct near 0.7 V at ss_cold, and the VGP kick is three times stronger. The settle error is 0.10% (ready_enable_settle) and 0.45% (ready_ramp_settle) at worst.
     - wakeup and rampup (ready_enable_settle, ready_ramp_settle) at every corner
   * - 16
     - Ripple and settling had little margin at 1.62 V over process, at corners that CI does not hold.
     - serious
     - The crossings are run outside CI, and each case that missed is kept as a row of signoff/crossings.toml. Settling from EN with ff devices at 1.62 V is met since a copy of IC boosts the amplifiers' bias during wake-up (0.18% with high resistors). Ripple at 1.62 V with tt and ff devices still misses and is listed in signoff/pending.
     - ``make crossings``, and signoff/crossings.toml in CI
   * - 17
     - The accuracy bench read three temperatures, and the nominal curve peaks near 40 °C.
     - moderate
     - Five temperatures, −40, −10, 27, 55 and 85 °C.
     - accuracy (drift_ppm)
   * - 18
     - READY can stand over outputs without headroom after a short VDDA dip, because avdd_ok does not fall.
     - serious
     - core_ok needs the ITRIM sense copy to carry half its current with its drain near 1.2 V. READY falls 2.4 to 4.5 µs into a dip to 1.05 V and returns with every output within 1%. A shallow dip that stays above about 1.3 V still leaves READY high, and the datasheet says so.
     - vdda_dip (dip_ready_falls, dip_return_settle)
   * - 19
     - A1's DC loop gain was 57 dB at tt and 48 dB at ff_hot, and its input offset sigma near 1 mV, against the plan's 70 dB and 0.4 mV.
     - moderate
     - A larger nfet_01v8_lvt pair (48/16), folding sources and mirror as two long devices in series, longer cascodes and 7.2 pF of compensation.
     - core (ota_gain, ota_offset_sigma) and stability (pm_ptat)

Review of the wake-up bias boost
--------------------------------

A copy of IC feeds VBN from the kick until a timer charged by ISUM/4 trips, so that A1's bias is not starved while VGP settles. The change was reviewed by working cases through it at the worst corner for each, by hand and with short runs of the wakeup, rampup, vdda_dip, powerdown and ripple benches. The timer trips 7.8 to 9.4 µs after EN (2.1 µs or more before the clamp release), the new devices keep 0.77 V or more across them, EN toggled just after the trip restarts it cleanly, a VDDA dip with EN high leaves it tripped, and power-down current at ff_hot is 7.55 nA. The stability bench, mismatch of the trip (estimated by hand at 0.4 µs for 3σ) and the 1 ms ramp were not run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - ss devices at −40 °C and 1.98 V with high resistors: while the boost runs, VGP swings between 0.91 and 1.11 V with a 2 µs period. The IP copy falls below the kick detector twice, so the kick and the pre-charge ties fire again until the timer trips. VGC settles 13.1 µs after EN against 7.8 µs before the change, and the settle error at READY is 0.14% against 0.021%.
     - moderate
     - The case is kept as a corner of crossing_enable_settle. The repeated kick is not cured. A latch that holds the kick off from the first detection until startup_en falls, or a weaker boost at high supply, are the fixes to try.
     - signoff/crossings.toml (crossing_enable_settle at ss_cold_high)
   * - 21
     - Two comments on the boost were wrong. The boost copy's source switch drops 18 to 23 mV at 1 µA, not a few millivolts, and the timer's inverter trips at 0.61 V at 1.62 V but 0.75 V at 1.98 V, so the boost lasts about 23% longer at high supply.
     - minor
     - Comments corrected in spice/pwr.spice.
     - none needed

Review of the signed-off macro
------------------------------

The macro signed off at commit ccf1087 was read as netlists, logs and waveforms from a clean CI run, with a 100-sample run of the accuracy bench at each locked corner and runs at process, temperature and supply points that CI does not hold. Rows 22 to 27 are the output stage and its neighbours, rebuilt since. Rows 28 and 29 were found while doing so, and rows 36 to 38 when the whole macro was run again on the new stage. Rows 30 to 35 concern the start-up, the wake-up and the VDDA-good mode. Rows 32 and 34 are still open, and the others are closed by the rows of the next section.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The output stage had no headroom at VDDA 1.62 V with OUT at 1.1 V. At the 1.57 V ripple trough a gm/ID 6 source device (VDSsat near 0.28 V) and a cascode biased from a diode that did not track it shared 0.47 V. Ripple at 1.1 V read 1.22% (ff, 85 °C, low resistors), 0.82% (ff, high resistors) and 0.56% (tt, 1.62 V).
     - serious
     - Source devices of 960 µm² at gm/ID 9. The cascode gate line is the trim DAC's node, one ITRIM·R below the output gate line, so every source device keeps at least 50 mV above its VDSsat at every process corner, temperature and supply (headroom bench over the 60 range corners). pfet_01v8 source devices were rejected, because they leave the output gate line at 0.24 V at ss_cold, below what the trim DAC needs (doc/failures.rst).
     - ripple (supply_ripple) at the locked corners; signoff/crossings.toml (crossing_ripple, crossing_ripple_margin) at tt, ff and both skewed corners at 1.62 V; ``make range`` with the ripple and headroom benches at 60 corners (worst ripple 0.393%)
   * - 23
     - Trimmed accuracy missed at three sigma. Over 100 samples a corner (seed 7, commit ccf1087) the worst error was 5.18% at ff_hot, and each output's deviation from the mean of four had σ 0.57 to 0.66%, against the budget's 0.8% at 3σ.
     - serious
     - The output source devices above, whose mismatch the trim can't remove, with the ITRIM input as two quarter-area copies, whose mismatch it can. The error budget is rebooked in the datasheet from the runs.
     - ``make montecarlo`` (100 samples a corner, seed 7, outside CI: worst 3.63%, per-output σ at most 0.227%); CI holds only the locked 12-sample row, because 100 more samples would take it past 30 minutes
   * - 24
     - A2's DC loop gain fell to 46 dB at ff_hot and 36 dB with fs devices at 85 °C, 1.98 V and low resistors. Its cascode ran in triode and its tail kept 47 mV.
     - moderate
     - A weak-inversion input pair that leaves the tail saturated, stacked folding sources at half the current, 8/4 cascodes and a wider folding mirror.
     - stability (dc_ctat_db, pm_ctat) at the locked and crossing corners and with ``make range``
   * - 25
     - The code-8 error reached 20.16% with fs devices, 85 °C, 1.98 V and low resistors, over function_corners' 20%.
     - moderate
     - The ISUM diode's unit count is chosen over every process and resistor corner. The resistors alone move code 8 by +20% and −12%, and the trim span is ±20%, so the count trades the code-8 error at low resistors against the code margin at high resistors. Not closed at every range corner (see the datasheet's Known limits).
     - accuracy (iout_code8_ua, untrimmed_pct, trim_code) with ``make range``; wakeup (function_corners) with ``make crossings``
   * - 26
     - A2's offset was not in the error budget.
     - minor
     - Booked in the datasheet's error budget. The new A2 has an offset σ near 3.2 mV (30 samples of a block bench at tt, whose seed and deck were not kept), which IC = (VBE + VOS)/R2 turns into about 0.2% of IC at 3σ over temperature after the 27 °C trim, about 0.1% of the output, since IC is about half of ISUM (an estimate by hand).
     - the budget line; accuracy with mismatch
   * - 27
     - Every trim switch was 0.42/0.5, so bit 3 dropped 1.1 mV at tt (0.96 mV at ss_cold by the first count) and fell 2 to 4% short of its weight.
     - minor
     - One 1/0.5 switch for each unit of its bit.
     - model (drift_ppm, the DAC's fitted bit weights)
   * - 28
     - The larger output gate line (about 20 pF) settled after READY with ff devices at 85 °C and 1.62 V (1.21% at READY), because only ITRIM's excess charges it once the pre-charge tie opens.
     - serious
     - ITRIM is 2 µA into two input copies, which doubles the input's gm while each output stays at 1 µA.
     - signoff/crossings.toml (crossing_enable_settle at ff_hot_low and ff_res_high); wakeup and rampup at the locked corners
   * - 29
     - With ss devices at −40 °C, 1.98 V and high resistors, READY never rose. The IP and IC copies sat near their sinks, and once the wake-up boost ended the kick and the pre-charge ties fired again and held the lines.
     - serious
     - The ties close once a wake-up, until the three currents are first present, and the sinks halve from then on. The detectors' margin over every corner is not yet a factor of two.
     - signoff/crossings.toml (crossing_enable_settle at ss_cold_high)
   * - 30
     - A1's folding sources carry less than its tail, which the wake-up bias boost patches.
     - serious
     - Closed by row 39.
     - see row 39
   * - 31
     - The output gate line settles after READY with ss devices, high resistors, 85 °C and 1.62 V (1.20% from EN, 0.90% from the ramp, on the old output stage).
     - serious
     - The wake-up of row 39 settles well inside the count there.
     - ``make range-wake`` (wakeup and rampup at ss_high_85_162 among the 60 range corners)
   * - 32
     - core_ok's sense copy does not stand for an output at 1.1 V.
     - moderate
     - Open.
     - not covered yet
   * - 33
     - The ramp bench's start mark rests on a microvolt overshoot.
     - moderate
     - benches/rampup.sp has a marker source that steps at the instant the ramp source passes 1.62 V, computed from the deck's own ramp parameters, and scripts/post.py times READY from it.
     - rampup (ready_ramp_time), tests/test_post.py (known answer, missing mark, mark that never steps)
   * - 34
     - READY can rise before VDDA gives the outputs headroom, and a VDDA-good flag now fits.
     - moderate
     - Open. A VDDA-good detector (spice/vdda_good.spice) has thresholds from IP/8 and IC/6 in R1's resistor unit, which hold at every corner without mismatch. Its mismatch rows are open in signoff/pending (row 53), and it is not instanced in the macro yet (rows 57 and 58).
     - vdda_good_rise, vdda_good_fall, vdda_good_ripple and vdda_good_current at the locked corners; ``make vdda-good``; ``make slowramp`` (slowramp_ready_vdda, min 1.465 V)
   * - 35
     - The start-up detectors sit near their thresholds with fast NMOS devices, cold, at 1.98 V, and READY chattered. The latch of row 29 stops the chatter in the ripple bench at those corners (0.07% with ff and 0.10% with sf devices), but the factor-of-two margin is not there.
     - serious
     - Closed by row 40.
     - see row 40
   * - 36
     - After a VDDA dip with EN high, READY returned while the outputs still overshot: dip_return_settle read 1.36% at ff_hot and 2.66% with ss devices, −40 °C, 1.98 V and high resistors. The 1.1 V outputs leave saturation in the dip, and on the return the 20 pF output gate line lags VDDA by 18 mV and settles in about 1.1 µs, while the latched ties stay open.
     - serious
     - READY returns only once core_ok has also held for the two edges before, 4.5 µs after VDDA is back. The wake-up's READY edge does not move.
     - vdda_dip (dip_return_settle) at the locked corners; ``make crossings`` (vdda_dip at every crossing corner); logic_bench (READY against a reference that needs core_ok at three edges)
   * - 37
     - The start-up latch made the accuracy bench's operating point bistable: 4 of 300 Monte Carlo samples settled with the ties closed and read 20 to 48%.
     - serious
     - The latch is also set by the output release (CLAMP low), which holds in the operating point.
     - ``make montecarlo``; accuracy (accuracy_trimmed)
   * - 38
     - With fs devices at 85 °C and 1.62 V the 1.1 V outputs rippled 0.402%, over the design's 0.4%, with the output cascodes 17 mV above their VDSsat.
     - moderate
     - The resistor from the output gate line to the cascode gate line is 60 kΩ instead of 65 kΩ.
     - crossing_ripple_margin in signoff/crossings.toml; ``make range`` with the ripple and headroom benches

Review of the start-up and wake-up over the whole range
-------------------------------------------------------

The macro at commit 8e7fc20 was read as netlists, CI waveforms and logs, with runs on copies at the whole range's corners. Each row below names the run or row that covers its fix. ``make range-wake`` and ``make range-bias`` run signoff/parts/range_wake.toml and signoff/parts/range_bias.toml, whose rows list the 60 corners of the whole range (tt, ss, ff, sf and fs, each with resistors and capacitors low, nominal and high, −40 and 85 °C, 1.62 and 1.98 V).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - A 5 µs VDDA ramp with fs devices, −40 °C, 1.62 V and high resistors left the outputs 6.29% below their final current at READY (3.07% with tt devices). With the boost on, A1's tail exceeded its folding sources (1.03 µA each against a 1.605 µA tail at ss_cold, set by the model bin of 13.3 µm devices against an 8 µm diode), both fold nodes collapsed, and VGP crept to its final value with a 4 µs time constant after the boost ended at 13.5 µs.
     - serious
     - A1's folding sources are seven stacks of two pfet_01v8 4/20 a side, the same unit as the VBP diode, and A1's tail is set through a copy of five such stacks into the VBN units, so each folding source carries 1.4 times the whole tail by unit count. VBP is held at VSS until IP, IC and ITRIM are present. The boost is removed.
     - ota (ota_fold_ratio, min 1.3) in signoff/core.toml; crossing_cold_ramp_settle and crossing_ramp_settle_margin in signoff/crossings.toml at tt_high_m40_162 and fs_high_m40_162; ``make range-bias`` (range_fold_ratio); ``make range-wake``
   * - 40
     - Every start-up detector weighed its copy against a series stack of 28 nfet_01v8 whose current moved 3.7 : 1 over the range. With ff devices at −40 °C and 1.98 V the sink drew 502 nA against a 712 nA IP copy (ratio 1.42), ISTP fell after DONE and the kick fired again.
     - serious
     - Each IP and IC detector compares its copy with an eighth of the current on its own gate line, a half unit into a 4 : 1 nfet_01v8 mirror, plus a floor of 24 to 55 nA from a pfet_01v8 stack that holds the zero-current state low. The old start level is kept only until the currents are first present.
     - detectors (detector_margin, min 2, 12 samples at each locked corner); ``make range-bias`` (range_detector_margin); ready_enable_falls and ready_ripple_falls (0) at the locked corners and crossing_cold_enable_falls and crossing_cold_ripple_falls at ff_high_m40_198 and sf_high_m40_198
   * - 41
     - The ITRIM headroom check weighs the ITRIM sense copy (ITRIM/2) against ISUM/4, so its copy-to-reference ratio is 2(30 + code)/39 at best, 1.5 to 1.7 at the locked corners in the detectors bench.
     - moderate
     - Open, listed in signoff/pending. A reference of ISUM/8 gave 3.2 to 3.4, and with the VDDA-good detector READY still fell in the 1.05 V dip. On a 1 ms VDDA ramp, though, READY then rose at 0.93 to 1.31 V with tt devices, because the detector's reference is not valid there and reads as a high VDDA (row 57). The check at ISUM/4 is the only guard below that, so it stays.
     - detectors (itrim_detector_margin, min 2, 12 samples at each locked corner, in signoff/pending); ``make slowramp``
   * - 42
     - core_ok rises when each copy passes about half its current, so the 1% at READY rests on the fixed clock count.
     - moderate
     - core_ok keeps its meaning, and the datasheet states it. The analog settles well inside the count: the gate and bias lines settle within 2 mV by about 12 µs after EN at the locked corners, and READY rises at 15.5 µs.
     - wakeup and rampup (vgp, vgc, vgo, vbn, vbp, vcp and vcn settle times, settle_err_pct) and the settle margin rows at 0.8% in signoff/cotbias.toml and signoff/crossings.toml
   * - 43
     - With fs devices, −40 °C, 1.62 V and low resistors the core mirror's IC source device kept \|VDS\| 0.296 V against a VDSsat of 0.313 V, because VCP came from a PTAT branch while IC is largest when cold.
     - serious
     - VCP comes from a copy of IP + IC into the VCP diode, and the diode is 0.6/8, which lowers VCP and gives the source devices room from the cascodes. A narrower diode (0.6 instead of 0.75 µm) was needed after ``make range-bias`` found 41 mV with ff devices at −40 °C and 1.62 V.
     - core (core_mirror_headroom, min 50 mV) at the locked corners; ``make range-bias`` (range_core_mirror_headroom)
   * - 44
     - A2's tail was 0.42/8 against the 2/8 VBN diode, and read 0.142 µA with fs devices at −40 °C and 0.192 µA with sf devices (0.2 µA meant).
     - moderate
     - A2's tail is one 2/8 unit of the VBN diode, which has ten.
     - bias (a2_tail, 0.17 to 0.23 µA) at the locked corners; ``make range-bias`` (range_a2_tail)
   * - 45
     - The power-down row is judged at ff_hot, but fs is this kit's leakiest corner for the lvt PMOS devices (28.7 nA at fs, 85 °C, 1.98 V, low resistors).
     - moderate
     - The point is a crossing row.
     - crossing_powerdown_fs (max 50 nA) in signoff/crossings.toml
   * - 46
     - scripts/gmid.py gave the ss tables at −40 °C, ff at 85 °C and the skewed ones at 27 °C without saying so, and ota_ctat.spice put VGC's low at fs, 85 °C, where this kit's sf gives the highest VGC.
     - minor
     - Every table row names its temperature, and sf and fs are also swept at −40 and 85 °C. The ota_ctat comment is corrected.
     - ``make gmid``
   * - 47
     - ota_offset_sigma read 0.398 mV against 0.4 mV on 30 samples, whose σ is uncertain by about ±13%. On 100 samples the old A1 read 0.421 mV.
     - serious
     - The row is judged on 100 samples. The re-drawn A1 has 1024 µm² input devices and pfet_01v8 folding sources of 1120 µm² a side.
     - ota_offset_sigma (samples = 100, statistic sigma) in signoff/core.toml
   * - 48
     - After a VDDA dip to 1.05 V for 10 µs with ss devices, −40 °C, 1.98 V and high resistors, READY returned with an output 1.18% off its current before the dip (0.12% before the bias changes of rows 39 and 43).
     - serious
     - Once READY has risen, the sequencer waits on four held edges of core_ok instead of two before READY returns, which gives A1's loop (crossover 77.5 kHz at ss_cold_high) 6.5 µs after VDDA is back instead of 4.5 µs: 0.380% at ss_cold_high. A smaller compensation capacitor (4.2 pF) gave 0.714% but slowed the wake-up with fs devices at 85 °C and 1.62 V to 1.11% (doc/failures.rst).
     - crossing_dip_return and crossing_dip_return_margin in signoff/crossings.toml (ss_cold_high, fs_hot_low); logic_bench (per-edge reference with the four held edges after a loss); ``make range-wake``

Review of the self-trim and VDDA-good modes
-------------------------------------------

The self-trim search, its comparison block and the VDDA-good detector were reviewed by working cases through the logic bench, the block benches and short runs of the macro benches. Each row names the run or row that covers it. ``make trim-span`` runs signoff/parts/trim_span.toml and signoff/parts/selftrim_span.toml, ``make vdda-good`` runs signoff/parts/vdda_good.toml, and ``make slowramp`` runs signoff/parts/slowramp.toml, all outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - A successive approximation that keeps the last code below IREF can end a whole step (2.7%) from the nearest code.
     - serious
     - Each comparison adds half a DAC unit (HALF), so code c is weighed at c + ½, and a fifth comparison decides between the approximation's result and the next code up.
     - logic_bench (self-trim cases at references 7.3, 7.5, 7.7, 0.2, 0.6, 14.4 and 14.6 and beyond both ends); selftrim_code (at most 1, six samples at each locked corner), whose bench finds the nearest code by a DC search on the same mismatch draw (selftrim_same_draw)
   * - 50
     - The comparison's copy sat on the output gate line at all times and added some 5 pF to it, and the wake-up settle error at tt went from 0.008% to 0.075%.
     - moderate
     - The copy's gate leaves VGO and is held at VDDA while the block is off.
     - wakeup (ready_enable_settle and its margin row)
   * - 51
     - The comparison's offset and its single copy's mismatch against the four outputs add to the trimmed error of a self-trimmed part: 3σ 1.19% at tt.
     - moderate
     - The term is in the datasheet's error budget, 4.5% in total for a self-trimmed part.
     - benches/blocks/compare_tb.sp (30 samples at tt); selftrim_accuracy (at most 5%, six samples at each locked corner); ``make trim-span`` (20 samples at the span's ends)
   * - 52
     - A part at ff devices and high resistors can need more than code 15 (mean − 3σ of code 15's margin −1.81% over 20 samples), and one at ss devices and low resistors nearly less than code 0.
     - serious
     - SPAN_END is raised when the search ends on code 0 or 15. The span's margin is in the datasheet. The top end stays open in signoff/pending, because a wider span needs a coarser step or a fifth trim bit.
     - selftrim_span_end; logic_bench (references beyond both ends); ``make trim-span`` (trim_span_low and trim_span_high, 20 samples at every process and resistor corner and 100 at the ends' worst)
   * - 53
     - The VDDA-good thresholds spread by σ 16.5 to 22.6 mV with mismatch, so they leave the window from 1.465 to 1.60 V at 3σ. The reference copies the untrimmed IP and IC.
     - serious
     - Open, in signoff/pending. Both thresholds hold at every corner without mismatch.
     - ``make vdda-good`` (vdda_good_rise_mismatch, vdda_good_fall_mismatch, 30 samples, 3σ)
   * - 54
     - With the detector in core_ok, READY rises up to three edges later at 1.62 V with high resistors, where the comparator's overdrive is small.
     - moderate
     - None needed while the detector was wired: READY still rose within 20 µs (run at commit 86df1a6).
     - ``make range-wake`` (range_enable_time, range_ramp_time)
   * - 55
     - A slip in the comparison block or in the search's last step must be caught.
     - moderate
     - tests/faults/compare_decision_inverted.patch and tests/faults/search_final_comparison_ignored.patch.
     - selftrim_code and logic_bench, each with its [[fault]] in the configurations
   * - 56
     - The macro benches run the sequencer's gate netlist as logic in Icarus, so its cells' drive into the level shifters and its VDDD current are not simulated there.
     - minor
     - The level shifters' inputs are gates, and no row is on VDDD. ``make seq-cost`` simulates the netlist on transistor cells, and on the self-trim case both views gave the same code and READY within 5 ns.
     - ``make seq-cost``; logic_bench on the gate netlist; the flow's timing rows
   * - 57
     - Below about 1.1 V on a slow ramp the core has not reached its operating point, the start-up's ratio detectors pass, and the VDDA-good reference, made from the same low currents, is near VSS, so the comparator reads a high VDDA and READY rises near 0.94 V at 85 °C.
     - serious
     - Open, listed in signoff/pending. The ITRIM check at ISUM/4 keeps READY low up to about 1.3 V when cold, but only up to 0.94 V at 85 °C. A qualifier must hold GOOD low until the reference has been seen valid.
     - ``make slowramp`` (slowramp_ready_vdda, min 1.465 V)
   * - 58
     - Wired into the macro, the detector's res_xhigh_po divider broke the DC operating point in 8 of 12 mismatch samples of the accuracy bench (``out of range for ^`` in the resistor model) and in some of the selftrim bench's.
     - serious
     - Open. The detector is taken out of cotbias_analog until its divider converges in every DC bench, for example in res_high_po units.
     - accuracy, model and selftrim benches (``signoff sim`` at tt with 12 samples, commit 3d8f935)
   * - 59
     - At tt the first comparison's CMP can settle after its six-period sample, so that decision reads CMP's earlier state.
     - moderate
     - Open; the datasheet's Known limits.
     - selftrim_code at tt; no row times CMP.
