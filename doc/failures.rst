Design failures
===============

Bias block cut off from its reference
-------------------------------------

Symptom
   The first whole-macro wakeup at tt gave outputs 57% low, and READY never rose. VBN stayed at VSS.
Cause
   The IP copy arrived on a port of bias that no device used, so the tail reference diode carried no current.
Fix
   The IP copy feeds the VBN diode directly, and the port was removed.

Core stuck at zero current on a slow ramp
-----------------------------------------

Symptom
   startup_slow_ramp read 0.004 µA at tt. VGP was kicked to VSS, yet no core current flowed.
Cause
   With the enables already high, nothing parked VCP. Its decoupling to VDDA carried it up with the ramp, so every PMOS cascode stayed off.
Fix
   The kick also pulls VCP to VSS.

Gate lines settling after READY
-------------------------------

Symptom
   With more decoupling on VGP and the output gate (ripple had been 0.58% at tt), ready_enable_settle read 2.1% at tt.
Cause
   The kick ends at half the IP value, and A1's loop, slowed by the larger capacitor, then took about 10 µs to bring VGP the last 0.1 V. VBP also came down slowly from VDDA through its own 1 µA sink.
Fix
   A1's tail went from 1 to 2 µA, which doubles its crossover to 150 kHz, and VBP is tied to VGP during the pre-charge. At tt the settle error is 0.3% and ripple 0.29%. ss_cold still misses, and stays listed.

Output voltages off their target
--------------------------------

Symptom
   The outputs meant to sit at 0.3 and 1.1 V settled at 0.21 and 1.19 V.
Cause
   The load diodes' bodies were on VSS, so the low pair's forward-biased body lowered its threshold.
Fix
   Each bench diode's body sits on its own source.

PNP base ring turned into a substrate tap
-----------------------------------------

Symptom
   Magic's DRC on pnp_pair gave 576 diff/tap.11 errors and 2,652 licon.7 errors, all inside the kit's pnp_05v5 cells.
Cause
   One psdm rectangle covered the whole array to fill the gaps between the collector rings, and it also covered each device's n-tap base ring.
Fix
   psdm is drawn only in the gaps between devices, where it meets each cell's own collector implant.

A1 gain lost to half-width folding sources
------------------------------------------

Symptom
   The extracted ota_ptat gave 64.0 dB of DC gain at tt against 67.3 dB from its schematic.
Cause
   The folding sources were drawn as two 3 µm units each. The kit's models are binned by width, and the narrower units have a higher output conductance.
Fix
   The folding sources are drawn whole (6 µm) between dummies. The extracted gain is then 67.2 dB at tt, within 0.1 dB of the schematic, with the input pair and the folding mirror still split. The folding sources have since become seven stacks of pfet_01v8 4/20 units a side (see "Ramp wake-up with A1's tail above its folding sources"), each unit drawn whole in rows that alternate the two sides.

A1 block bench with its cascodes in triode
------------------------------------------

Symptom
   The first ota_ptat block bench read 45 dB of DC gain at tt and 49 dB at ff_hot.
Cause
   VCN came from two stacked diodes, which left NL only 0.06 V below MIR at ff_hot, so the NMOS cascodes ran in triode. The output was also held at VDDA − 0.65 V, above the reach of the PMOS cascode.
Fix
   The bench biases VBP, VCP and VCN with the same kit-device arrangement as the bias block, from a 1 µA reference, and holds the output at VBP, the level of VGP in the macro.

Trim DAC mismatch nine times too large
--------------------------------------

Symptom
   accuracy_trimmed read 9.95% at ss_cold (sample 4), and the untrimmed spread was 13%.
Cause
   The sum_trim groups had m=78, m=30 and so on without mult, so each group drew a single unit's threshold offset.
Fix
   Every grouped kit device carries mult equal to m. The worst trimmed error fell to 3.65% (tt), with codes 11 to 15 at ss_cold.

Trim span used up at ss_cold
----------------------------

Symptom
   With the mismatch corrected, an ss_cold sample still chose code 15, and the ff_hot samples sat at codes 1 to 3.
Cause
   Code 8 gave 0.89 µA at ss_cold and 1.18 µA at ff_hot, so each end kept about two codes, and a 2σ part used them up.
Fix
   The ISUM diode went from 78 to 77 units, which raises every code by 1.3% and leaves both ends about 1.5% from a code change. The output mirror units grew from 24 to 54 µm², which halves the output-to-output spread. The codes now run from 11 to 14 at ss_cold and from 1 to 3 at ff_hot.

Wake-up slowed by larger mirror units
-------------------------------------

Symptom
   With output mirror units of 96 µm², core mirror units of 54 µm² and trim units of L = 16 µm, ready_enable_settle read 3.7% at tt (0.33% before).
Cause
   The output gate line is pulled only by ITRIM, and its 5 pF decoupling plus 3 pF of gate settled after READY. Each of the three changes alone cost between 0.4% and 1% of settle error.
Fix
   Only the output mirror grew, and to 54 µm² (settle error 0.64% at tt). The core mirror and the trim units keep their sizes.

Core mirror sources in triode at ss_cold
----------------------------------------

Symptom
   Some samples drifted 2.5% over temperature after trim (drift_ppm up to 194 at ss_cold), far more than the nominal curve. In one sample the ratio of the IC copy to its reference moved by +3.8% at −40 °C and −1.4% at 85 °C.
Cause
   VCP follows VDDA, so each source device keeps VDDA − VCP − VSG of its cascode. With a 1.5 µm cascode that was 0.20 V at ss_cold, below the source's VDSsat, and the cascode's own threshold offset (8.9 mV sigma) then set the copy current.
Fix
   The core cascodes are 8 µm wide, which lowers their VSG and leaves the sources 0.25 V. The same sample's copy error fell to +0.8% and −0.2%, and the worst drift_ppm at ss_cold to 110. The output cascodes went from 1 to 3 µm for the same reason, which gives the output sources 0.36 V at ss_cold and lowered ripple at 1.1 V from 0.47% to 0.43%.

A1 gain lost at ff_hot to squeezed folding sources
--------------------------------------------------

Symptom
   The extracted ota_ptat gave 58.9 dB of DC gain at ff_hot against 67 dB at tt and ss_cold.
Cause
   OUT sits at the VBP level, which leaves the folding source and the PMOS cascode 0.67 V together at ff_hot. The 3/1 cascode needed so much of it that the 6/8 folding source had 0.38 V against a VDSsat of 0.33 V, and both devices had a low output resistance.
Fix
   The PMOS cascode is 20/2, so its lower VSG leaves the folding sources 0.45 V at ff_hot, and each folding source is two long devices in series. The extracted gain is 77.2 dB at ff_hot, 83.4 dB at tt and 83.0 dB at ss_cold.

A1 offset against the PTAT loop's phase margin
----------------------------------------------

Symptom
   With an nfet_01v8_lvt input pair of 72/20 (1,440 µm² a side) the schematic offset sigma was 0.31 mV, but pm_ptat fell from 80° to 23° at tt, and to 39° with the folding mirror back at 4/4.
Cause
   The pair's gate capacitance loads the top of R1, where about 76 kΩ sets a pole. The loop's feedback is the difference of the R1 path and the E1 path, so a phase lag on the R1 path costs more margin than the pole alone. A large folding mirror adds a pole-zero pair near the crossover at its gate.
Fix
   The pair is nfet_01v8, which matches 1.6 times better than nfet_01v8_lvt for the same gate area, at 64/8 (512 µm² a side). The folding mirror is two narrow 4/12 devices in series. pm_ptat is 56.7° at tt, 54.1° at ss_cold and 65.5° at ff_hot with the extracted cell.

A1 offset row passed on a lucky draw
------------------------------------

Symptom
   An nfet_01v8_lvt pair of 48/16 gave 0.345 mV of offset sigma over the row's 30 samples on the extracted cell, and 0.449 mV after a layout change that only reordered the extracted devices.
Cause
   The sigma of 30 samples spreads by about 13%, and the reorder gave each device other draws. Over 300 samples the schematic read 0.403 mV, at the limit.
Fix
   The nfet_01v8 pair of 64/8 reads 0.341 mV over 300 samples and 0.298 mV over the row's 30 on the extracted cell. Its higher threshold leaves the tail 0.14 V at ff_hot with the common mode at 0.61 V, so the tail carries 1.8 µA there instead of 2.0 µA.

Latch-up distance in tall A1 rows
---------------------------------

Symptom
   Magic's DRC on ota_ptat gave LU.2 and LU.3 errors once the input pair units were 24 µm and the folding source units 26 µm wide.
Cause
   Each row has one tap strip below its gate tracks, and the top of a tall unit's source and drain diffusion was more than 15 µm from it.
Fix
   The input pair is drawn in eighths and the folding sources in halves, each over two common-centroid rows, and each PMOS row has a second well tap above its tracks.

Wake-up slowed by the folding sources' gate area
------------------------------------------------

Symptom
   With each folding source two 26/16 devices in series, the extracted wakeup bench at tt gave settle_err_pct = 1.05% against the limit of 1% and 0.37% before the change.
Cause
   VBP starts a wake-up at VDDA and the bias block pulls it down with 1 µA. The folding sources put 1,664 µm² of gate on it, about ten times its decoupling capacitor.
Fix
   The folding current is cut to 1.4 µA, with 0.4 µA in the cascode branch, so the same offset share needs only 412 µm² a side. settle_err_pct is 0.61% at tt on the extracted cell. A cut to 1.2 µA left 0.2 µA in the cascodes and took pm_ptat at ss_cold down to 44°.

Pre-charge ties open at ss_cold
-------------------------------

Symptom
   ready_enable_settle read 34.7% and ready_ramp_settle 44.3% at ss_cold. core_ok rose 14.5 µs after EN, and VGP, VGC and the output gate were still moving when READY rose.
Cause
   The ties from VGC, the output gate and VBP to VGP were nfet_01v8 and pfet_01v8 pairs. With the lines near 0.7 V at VDDA 1.62 V and −40 °C, neither device had enough gate drive, so VGC and the output gate sat 0.1 to 0.2 V above VGP through the pre-charge. Their charge held VGP up against A1, and IC, and with it core_ok, came late.
Fix
   The ties are nfet_01v8_lvt (W = 2 µm) and pfet_01v8_lvt (W = 4 µm) pairs. At ss_cold core_ok now rises 7 µs after EN and the settle error at READY is 0.21%.

Wake-up slowed by gate capacitance on the lines
-----------------------------------------------

Symptom
   With capacitors to VDDA standing in for four times today's gate area on VGP, VGC and the output gate (6.7, 1.8 and 3.7 pF), the wakeup bench read a settle error of 8% at ss_cold. A 10 pF output-gate capacitor alone gave 3.1%.
Cause
   The 6 µA kick took about 5 µs to bring the tied lines down, so core_ok came late and A1, A2 and the ITRIM diode had too little of the window left before READY. The output gate settles through the ITRIM diode alone, with a time constant of its capacitance over about 6 µS.
Fix
   The kick is three times stronger (about 18 µA). With the same stand-in capacitors the settle error at ss_cold is 0.19% with a 5 pF output-gate capacitor, 0.40% with 7 pF and 0.57% with 8 pF (0.73% at ff_hot). 8 pF is kept, as it brings supply_ripple at ss_cold to 0.39%. A larger output-gate capacitor would buy ripple only at the cost of this settling.

READY held high through a VDDA dip
----------------------------------

Symptom
   In the vdda_dip bench (VDDA from the corner supply down to 1.05 V for 10 µs, with READY high and the outputs settled), READY stayed high at every corner while the outputs at 1.1 V fell by about 80%. Neither avdd_ok nor core_ok fell. When VDDA was back, the outputs were still 1.6 to 2.9% off.
Cause
   avdd_ok only says that VDDA is present. core_ok weighed each sense copy against a sink of half its current with the copy's drain free to rise close to VDDA. The gate lines follow VDDA through their decoupling, so at 1.05 V every copy still carried its current.
Fix
   The ITRIM sense copy feeds 1.2 MΩ over an NMOS diode, and its mirrored current is weighed against ISUM/4 from quarter units on VGP and VGC. core_ok then needs the copy to carry half its current with its drain near 1.2 V. A second comparator with 1.5 pF holds core_ok low for a few microseconds after the check passes again, and the pre-charge ties follow the current checks alone, so a dip does not tie the lines again. READY now falls 2.4 to 4.5 µs after VDDA leaves its supply and rises 2.5 to 4.6 µs after VDDA is back, with the outputs within 0.72% of their final current.

Headroom check tripping near the supply
---------------------------------------

Symptom
   With the ITRIM headroom check weighed against half an IP unit, READY never rose at ff_hot with VDDA at 1.62 V. With ISUM/4 as the reference and 1.5 MΩ, the check tripped at 1.39 to 1.44 V on the dip's falling edge and passed again at 1.53 to 1.55 V on its rising edge, close to the 1.57 V ripple trough.
Cause
   IP is PTAT and runs about 50% high at ff_hot, so half of it exceeded what the copy could deliver at its raised drain. The copy also keeps most of its current with only 0.1 V across it, because its gate line follows VDDA, so the check trips at about 0.1 to 0.15 V above the drain voltage of its trip point.
Fix
   The reference is ISUM/4, flat over temperature, and the resistor is 1.2 MΩ. The check now trips at 1.25 to 1.29 V and passes again at 1.36 to 1.39 V on the same edges, with the copy's drain at 1.14 to 1.28 V, and in the ripple bench at ss_cold both comparator nodes stay below 0.07 V.

A1 input pair off the specified device
--------------------------------------

Symptom
   The nfet_01v8 pair of 64/8 left A1's tail 0.14 V at ff_hot, in triode, and it is not the low-threshold pair that the specification asks for.
Cause
   With the common mode at 0.61 V, the standard threshold takes most of the room above the tail.
Fix
   The pair is nfet_01v8_lvt 48/16 again. Its larger gate on R1's top took pm_ptat to 49.8° at tt and ss_cold with 5 pF, so the compensation capacitor is 7.2 pF (60 × 60 µm). pm_ptat is then 61.7° at tt, 61.9° at ss_cold and 65.2° at ff_hot, and the extracted cell reads 0.398 mV of offset sigma over the row's 30 samples.

Ripple at 1.62 V with typical and fast devices
----------------------------------------------

Symptom
   ``make crossings`` gave supply_ripple of 1.22% at ff, 85 °C, VDDA 1.62 V, 0.83% with high resistors and 0.55% at tt, 1.62 V, against the limit of 0.5%. Only the outputs at 1.1 V are affected (0.16 to 0.18% at 0.3 V).
Cause
   VCP comes from a long pfet_01v8_lvt diode, whose VSG moves by 0.4 V over the corners, while the short output cascode's moves much less. At ff, 1.62 V the output source takes 0.41 to 0.45 V and leaves the cascode 0.05 to 0.11 V over a ripple period, so the cascode drops into triode at the trough.
Attempts
   A larger output gate decoupler helped only the outputs at 0.3 V. Larger VCP and VBP decouplers and 1.5 times the compensation capacitors made no difference. A VCP diode of L = 1 µm wrecked ss_cold (ripple 1.2 to 2.3%). A VCP diode of 0.42/2 gave 1.17% at ff, 1.62 V and raised ss_cold from 0.31 to 0.44%. Diodes two and four times wider gave 1.17% and 1.22% at ff, and the wider one lost the ss_cold run. A short 0.42/0.5 diode starved the cascodes everywhere (ripple near 30%).
Fix
   The output stage was rebuilt (see the next note). ripple_pct at ff_hot_low fell to 0.33% (``make crossings``), and 0.32% with the 60 kΩ resistor of a later note.

Output stage without headroom at 1.62 V
---------------------------------------

Symptom
   With the outputs at 1.1 V and VDDA at its 1.57 V ripple trough, the source device and the cascode of each output shared 0.47 V, and the gm/ID 6 source device alone needed 0.28 V. The output-to-output spread was also twice its budget line (each output against the mean of four, σ 0.57 to 0.66% over 100 samples a corner).
Cause
   The stack spent its headroom in the wrong places, because VCP did not track the output cascode, and the 54 µm² lvt source device could neither match better nor lower its VDSsat without more area.
Attempts
   pfet_01v8 source devices, which match about twice as well for the same area, were tried on paper from the gm/ID tables. At ss, −40 °C a pfet_01v8 at gm/ID 8 needs VSG = 1.38 V, which leaves the output gate line at 0.24 V at VDDA 1.62 V and 0.19 V at the trough, below the 0.25 V that the trim DAC's cascode and units need. They were not kept.
   In a block bench of out_mirror and sum_trim over five process corners, three temperatures and VDDA 1.57 to 1.98 V, the cascode gates were first tied to the output gate line (a 2/0.5 lvt cascode whose lower threshold sets the source's VDS). The source devices got 0.23 to 0.38 V, but the outputs at 1.1 V read 0.8 to 1.5% below those at 0.3 V, because the short cascode has a gm/gds near 12.
   Cascodes of 1/0.35, 2/0.5, 4/0.5, 8/0.5, 12/1 and 16/2 with the resistor below were also run. Narrow ones left the cascode in triode at 85 °C, and wide ones coupled the cascode gate's ripple into the outputs through their gate-drain overlap (0.13 to 0.17% at 0.3 V). At VDDA 1.62 V, 85 °C and 1.16 µA (code 8 with low resistors), the block's ripple at 1.1 V was 0.40% at ff and 0.46% at fs with 704 µm² source devices. It was 0.33% and 0.36% with 960 µm² devices, and 0.34% and 0.36% with 1,408 µm². The small-signal part is set by the output conductance. A larger cascode gate decoupler or a capacitor on the output gate line left it unchanged in an AC run of the whole analog level.
Fix
   Each output has two 30/16 pfet_01v8_lvt in series (960 µm², gm/ID 9, VDSsat near 0.2 V) under an 8/1 cascode in four fingers. The ITRIM input is a quarter-area copy whose cascode sits in its own diode loop. The trim DAC sinks ITRIM from the cascode gate line VCO, and a res_high_po resistor of about 130 kΩ from the output gate line to VCO drops 0.13 V. That drop, with the two cascodes at equal current density, gives every source device VSG + I·R − VSG of the cascode, which stayed 48 to 81 mV above its VDSsat at every process corner, −40 to 85 °C and VDDA 1.62 to 1.98 V in the block bench of the time. The resistor later became 65 kΩ and then 60 kΩ at 2 µA (later notes); benches/blocks/out_tb.sp over the 60 range corners gives the source devices at least 50 mV. The output gate line lost its 7 pF capacitor, because the source gates give it some 20 pF to VDDA.

A2 gain lost at 85 °C
---------------------

Symptom
   The stability bench gave a CTAT loop gain (dc_ctat_db) of 46.1 dB at ff_hot and 36.0 dB with fs devices, low resistors, 85 °C and 1.98 V, against 62.9 dB at tt and the plan's 60 dB.
Cause
   VGC sits one core-mirror VSG below VDDA, only 0.625 V with fs devices at 85 °C. Within that, the 0.75/1 PMOS cascode ran in triode (VDS 0.226 V against a VDSsat of 0.235 V), the folding sources sat at their VDSsat, and the tail, below a 0.42/8 pair in moderate inversion, kept 0.047 V and carried 0.21 µA instead of 0.5 µA. The tail was in triode even at tt.
Fix
   The input pair is 4/8 in weak inversion, which lowers its VGS so that the tail stays saturated at 85 °C. The tail is 0.42/8 at 0.2 µA, which keeps the pair's gm near 2 µS and with it the crossover. Each folding source is two 1.5/8 in series at 0.25 µA, the PMOS cascodes are 8/4 with a low VSG, and the folding mirror is 2/8. dc_ctat_db is 83.2 dB at tt, 80.6 dB at ss_cold, 75.2 dB at ff_hot and 63.9 dB at the fs corner above, and pm_ctat is 70.8° or more over every corner of the range that ran.

A2 cascodes loading VCP at wake-up
----------------------------------

Symptom
   With A2's PMOS cascodes at 12/8, which gave 67 dB at the fs corner, the settle error at READY rose from 0.26% to 0.91% with ff devices, high resistors and 1.62 V. At 24/8 it was 2.15%.
Cause
   The cascodes' gate area loads VCP, which settles at wake-up with the core mirror.
Fix
   8/4 cascodes, with a settle error of 0.24% at that corner.

Trim bit 3 short of its weight
------------------------------

Symptom
   In a block run of sum_trim at tt, bit 3 gave 7.67 unit currents instead of 8, and code 15 fell by 0.30% from −40 to 85 °C.
Cause
   Every bit had the same 0.42/0.5 ground switch, so bit 3's switch carried eight units' current and dropped 1.1 mV (1.8 mV at ss_cold) under its units' sources.
Fix
   Each switch is one 1/0.5 device for each unit of its bit (m=2^k mult=2^k), so every switched unit sees the same 0.06 mV drop. Bit 3 gives 7.86 units, and code 15's fall is 0.17%.

Wake-up slowed by the larger output gate line
---------------------------------------------

Symptom
   With the new output stage and ITRIM at 1 µA, crossing_enable_settle read 1.21% with ff devices, low resistors, 85 °C and 1.62 V (0.09% before), and the output gate line settled 15.0 µs after EN, against READY at 15.5 µs.
Cause
   The output gate line carries some 20 pF of source gate area, about twice the old line with its capacitor. The ITRIM input has gm/ID 9 where VGP's unit has gm/ID 6, so the pre-charge tie leaves the outputs near 1.4 times their current, and only ITRIM's small excess then charges the line, with a time constant near 2 µs.
Fix
   ITRIM is 2 µA, from an ISUM diode of 38 units instead of 77, into two quarter-area copies, so that the input's gm doubles while the outputs stay at 1 µA. The resistor is halved to keep its drop. crossing_enable_settle is 0.18% at ff_hot_low and 0.07% at ff_res_high. The supply current rises by 1 µA.

Start-up held in its pre-charge at ss, −40 °C, 1.98 V
-----------------------------------------------------

Symptom
   With the new output stage, READY never rose in the wakeup bench with ss devices, high resistors, −40 °C and VDDA 1.98 V (ss_cold_high). From the clamp release on, ISTP and ISTC sat at 0.72 to 0.78 V, the kick toggled and the pre-charge ties stayed closed, with the outputs near 1.44 µA. The ripple bench there read 4.9%. The old output stage passed the same case, but a copy of its ripple deck with the ripple amplitude set to zero and a 10 ns step fell into the same state.
Cause
   At this corner the fourteen-device sink draws nearly what the IP and IC copies carry, so ISTP and ISTC settle near the gates' threshold. When the wake-up boost ends, at 11 to 11.5 µs, VBN falls by 80 mV and the IP copy with it. The kick fires, the ties close again, and the tied lines hold both copies near their sinks.
Attempts
   A sink of 28 devices, half the current everywhere, let ss_cold_high wake (settle error 0.36%) but ended the kick at a quarter of IP, so the ptat loop starved again at ff, 1.62 V (settle errors 5.6% and 6.9%). A latch on the ties alone left the kick toggling, and the settle error at READY was 21%.
Fix
   A latch (DONE) is set when IP, IC and the ITRIM copy are first all present and cleared only when startup_en falls. The ties follow it, so they close once a wake-up. Each sink is 28 devices of which the lower fourteen are bypassed until DONE, so the kick still ends near half of IP, and in steady state the sink is halved. ss_cold_high wakes with a settle error of 0.14%, and the ripple bench now runs with ff and sf devices at −40 °C, 1.98 V and high resistors (0.07% and 0.10%). A real loss of IP still fires the kick. The detectors' margin over every corner is left for the start-up work.

Start-up latch bistable in the accuracy bench's operating point
---------------------------------------------------------------

Symptom
   The first 100-sample run of the accuracy bench on the latched start-up gave 4 of 300 samples with a trimmed error of 20 to 48% (samples 70023 and 70025 at tt, 70011 at ss_cold, 70095 at ff_hot). In each, the operating point at 85 °C and 1.62 V had DONE low and the pre-charge ties closed.
Cause
   The DONE latch holds its state through its own feedback, and the accuracy bench starts from an operating point with no history, so either state solves it. The old start-up, with no latch, had one state.
Attempts
   Node sets on DONE and a reset before each operating point left the outliers in place.
Fix
   The latch is also set once the sequencer releases the outputs (CLAMP low), which the sequencer does at the twelfth clock edge of every wake-up, and which holds in the accuracy bench's operating point. The ties therefore close for at most that long, even where the currents are never all seen. The same 25 samples at tt (seed 7) then gave a worst trimmed error of 2.84%, and the 300 samples of ``make montecarlo`` at commit 3797563 a worst of 3.63%.

Outputs overshooting when READY returns after a VDDA dip
--------------------------------------------------------

Symptom
   With the new output stage and the start-up latch, dip_return_settle read 1.36% at ff_hot and 0.99% at tt (schematic, ``signoff sim signoff/cotbias.toml vdda_dip``), and 2.66% with ss devices at −40 °C, 1.98 V and high resistors. The old design gave 0.40% at that corner.
Cause
   During the dip the outputs at 1.1 V have no headroom and their source devices leave saturation. When VDDA returns, the output gate line lags VDDA by about 18 mV, worth 14% of output current, and recovers with the line's time constant, its 20 pF over the input's 18 µS, about 1.1 µs. ITRIM itself overshoots by only 4%. The pre-charge ties, which closed again after a dip in the old design, stay open under the latch. core_ok returned within a microsecond and READY two edges later, at 2.5 µs.
Fix
   READY returns only once core_ok has also held for the two edges before (two flip-flops in the sequencer), so 4.5 µs after VDDA is back. dip_return_settle is 0.18% at tt, 0.003% at ss_cold and 0.27% at ff_hot, 0.12% at ss_cold_high and 0.32% with fs devices at 85 °C, 1.62 V and low resistors. READY still rose at edge 16 (15.5 µs) in the wakeup runs that followed, at the locked corners, ss_cold_high and fs_hot_low.

Ripple at 1.1 V with fs devices at 85 °C and 1.62 V
---------------------------------------------------

Symptom
   With the 65 kΩ resistor, ripple_pct read 0.402% with fs devices, low resistors, 85 °C and 1.62 V, over the design's own 0.4% (crossing_ripple_margin), and 0.331% with ff devices.
Cause
   The headroom bench (benches/blocks/out_tb.sp) gave the cascodes 17 mV above their VDSsat there, at the 1.57 V trough with the outputs at 1.1 V, and the source devices 55 mV.
Attempts
   A 12/1 cascode in six fingers gave 0.458% and 0.390% (fs, ff), an 8/1.5 cascode 0.469% and 0.368%, 55 kΩ 0.390% and 0.321%.
Fix
   60 kΩ (0.35/60): 0.393% and 0.323%, with the cascode at 25 mV and the source devices at 50 mV at that corner. A smaller resistor buys little more, because the ripple that is left is the output conductance of a cascode with so little drain voltage.

Output gate line settling after READY at 1.62 V with ff devices
---------------------------------------------------------------

Symptom
   ``make crossings`` gave ready_enable_settle of 2.35% with ff devices and high resistors at 85 °C and 1.62 V, 1.24% with low resistors, and ready_ramp_settle of 1.19% with high resistors. The output gate line settled 17.3 µs after EN, after READY at 15.5 µs.
Cause
   ITRIM alone pulls the output gate line, and its decoupler had grown to 8 pF for margin against larger gates. With the 7.2 pF that A1 needs for its phase margin, VGP itself settles near 13 µs at these corners, so the output gate line starts late.
Fix
   The decoupler is 7 pF again. ready_enable_settle is then 0.84% with low resistors and ready_ramp_settle 0.79% with high resistors. With high resistors ready_enable_settle is still 1.67%, and that case stays listed. Ripple at ss_cold rose from 0.31% to 0.33%.

Model block runs settling at zero current
-----------------------------------------

Symptom
   The first block runs of the model bench gave mirror ratios near 0.05 and gate voltages of some -6e8 V at six of fourteen temperatures.
Cause
   The bias block took its reference from the core mirror, whose gates were set by unbounded ideal loops. With the cascodes off, the whole fixture had a zero-current solution, and the loops ran their gates far outside the rails.
Fix
   The bias block is fed by an ideal copy of the R1 current, and each ideal loop is bounded to the rails by a tanh.

Model off by 0.24% with curvature over temperature
--------------------------------------------------

Symptom
   With the PNP law VBE = VG0 − (VG0 − VBE0)·T/T0 − η·VT·ln(T/T0) + n·VT·ln(IE/I0), the model read 0.10% high at −40 °C and 0.24% low at 85 °C against the transistors at tt, with IP 0.41% high at −40 °C.
Cause
   The kit's PNP carries a series resistance of about 66 Ω at 27 °C, rising by 0.67%/K. ΔVBE over VT·ln 7 rose from 1.013 at 0.6 µA to 1.020 at 1.6 µA, so one emission coefficient fitted over all currents could not give ΔVBE at each temperature's IP.
Fix
   The law has a series term IE·rs(T), fitted with the rest, and IP is solved from IP·R1 = VBE1(7·IP) − VBE2(IP) + offset. model.err_pct fell to 0.11% at tt.

Box drift at ff_hot above the stretch goal
------------------------------------------

Symptom
   model.drift_ppm reads 114.7 ppm/°C at ff_hot against the specification's stretch goal of 100 ppm/°C (81.3 at tt, 58.9 at ss_cold).
Cause
   At ff_hot the model's current at its trim code (2) rises by 1.4% from −40 °C to a peak near 55 °C. Part of the slope is the trim DAC's own. In the model bench's block runs at ff_hot, ITRIM/ISUM at code 0 rises from 30.21/77 to 30.43/77 between −40 and 85 °C (30.15 to 30.32 at tt), about 56 ppm/K, while the eight units of bit 3 fall from 7.72 to 7.60 unit currents. Every bit has the same 0.42 µm switch, so bit 3's switch carries eight units' current, and at 27 °C its units give 0.96 of a unit current each against 0.99 for bit 0's. ff_hot parts trim to low codes, where the rising fixed units dominate. The rest is the slope of ISUM with fast devices, since R2/R1 is fixed at 14 for the flat point at tt. The model sweep at tt shows the same trend, 104 ppm/°C at code 0 and 66 ppm/°C at code 15.
Status
   Not met, and not attempted, since the row is a stretch goal and gates nothing. Signoff prints it as a missed stretch row. Untried remedies are switches sized with their bit's weight for the falling part, and more drain voltage on the DAC and diode units for the rising part.

Sequencer netlist written without its subcircuit
------------------------------------------------

Symptom
   The first netlist that write_spice gave for the sequencer had no .subckt line. Its cells stood at the top level, where spice/cotbias.spice can't instantiate them.
Cause
   write_spice writes the design's top module as the main circuit, and hierarchy -top had marked seq as the top.
Fix
   scripts/seq_spice.tcl removes the top attribute before write_spice, which then writes seq as a subcircuit.

Starved ptat loop after the kick at 1.62 V with ff devices
----------------------------------------------------------

Symptom
   With the output gate decoupler back at 7 pF, crossing_enable_settle still read 1.67% at ff devices, high resistors, 85 °C and VDDA 1.62 V (0.84% with low resistors). VGP settled 12.9 µs after EN, and the output gate line, which follows ISUM with a time constant of about 2.2 µs, was 3 mV off at READY.
Cause
   A1's tail, VBP and VCN are all set through VBN, a copy of IP. The kick ends when the IP copy passes about 0.5 µA, which is a third to a half of IP at these corners, so VGP was still 155 mV high when the ties opened, with VBN 80 mV and VCN 100 mV low and VBP 110 mV high. A1's input pair was fully steered, and the starved folding sources cut the current it could sink to about half, so VGP took another 6 µs and the output gate line only moved after it. In a copy of the bench deck, an ideal 1 µA into VBN brought the settle error to 0.09%, while an ideal 0.5 µA drawn from VBP for the first 8 µs, which leaves the tail starved, gave 0.96%.
Attempts
   A half core unit on VGC fed VBN until the clamp release. It gave 0.65% at ff_res_high and 0.06% at ff_hot_low, but 0.66% at ss_cold and 0.08% at tt. When the boost stops, VBP and VCP move back by 120 to 160 mV and disturb VGP by about 13 mV, and the 4 µs left before READY are too few for that to settle. Not kept.

   With the timer below, a 2.6 pF timer capacitor, which ends the boost earlier, gave 0.32% at ff_res_high, and a unit two thirds as wide gave 0.34%, with 0.48% from the VDDA ramp at tt, 1.62 V. Neither was kept.
Fix
   A whole core unit on VGC (about 1 µA) feeds VBN until a timer trips. Quarter units on VGP and VGC charge 3.6 pF with ISUM/4, and a long inverter ends the boost about 5 µs after the kick (8.8 µs after EN at ff_res_high and 9.7 µs at ss_cold). The timer is reset, and the boost held off, while the start-up is off, and a supply dip leaves the timer high. crossing_enable_settle is 0.18% at ff_res_high and 0.09% at ff_hot_low, ready_enable_settle is 0.020% at tt, 0.086% at ss_cold and 0.007% at ff_hot, and crossing_ramp_settle at ff_res_high fell from 0.79% to 0.06%. Ripple, phase margins and READY timing are unchanged or slightly better. Two figures got worse without reaching a limit. The settle error from the VDDA ramp at tt, 1.62 V rose from 0.15% to 0.36%, because VGP swings by up to 100 mV about its final value while the boost runs. The power-down current at ff_hot rose from 7.28 to 7.55 nA.

Ramp wake-up with A1's tail above its folding sources
-----------------------------------------------------

Symptom
   rampup with fs devices, −40 °C, VDDA 1.62 V and high resistors read settle_err_pct 6.29%, with the outputs at 0.81 µA at READY against 0.869 µA final (3.07% with tt devices at the same point).
Cause
   A1's folding sources were two stacked 15.5/13.3 devices mirrored from an 8 µm VBP diode, so their current followed the model bin and fell to 1.03 µA each against a 1.605 µA tail at ss_cold. With the wake-up boost on, the tail took both fold nodes down to 0.2 to 0.27 V. When the boost ended at 13.5 µs, VBN dropped and VBP recovered over some 15 µs, and VGP was still 46 mV high at the clamp release.
Fix
   The folding sources, the VBP diode and the copy that sets A1's tail are all stacks of one pfet_01v8 4/20 unit, so each folding source carries 1.4 times the whole tail by unit count at every corner. VBP is held at VSS until IP, IC and ITRIM are present, and the diode then brings it up from below. The boost is removed. The same ramps now read 0.03% (``signoff sim signoff/crossings.toml rampup`` at commit bb24bb8).

Start-up kick firing again with ff devices, cold, at 1.98 V
-----------------------------------------------------------

Symptom
   In a wakeup at ff devices, −40 °C, 1.98 V and high resistors, ISTP fell at 7.9 µs, after DONE was set, and the kick fired again at 8.32 µs.
Cause
   The detector's reference was a stack of 28 long nfet_01v8 with their gates at VDDA, halved after DONE. It drew 502 nA there against a 712 nA IP copy, a ratio of 1.42, while at other corners it drew a quarter of that.
Fix
   Each detector compares its copy with an eighth of the current on its own gate line, set by a half unit and a 4 : 1 mirror, plus a floor of a few tens of nanoamperes for the zero-current state. The ratio is 4.96 at the same corner, with one kick.

A1 offset over its row on 100 samples
-------------------------------------

Symptom
   ota_offset_sigma, met at 0.398 mV on 30 samples, read 0.421 mV on 100 samples at tt (seed 11) for the A1 of commit 8e7fc20.
Cause
   The 30-sample σ is uncertain by about ±13%, and the row had no margin.
Fix
   The row is judged on 100 samples. The re-drawn A1 has 1024 µm² input devices and pfet_01v8 folding sources, whose matching constant is 1.8 times better than the lvt device's.

Core mirror source devices short of room with ff devices when cold
------------------------------------------------------------------

Symptom
   With VCP from an IP + IC copy into a 0.75/8 diode, the core bench's src_margin_mv read 41.2 mV with ff devices at −40 °C and 1.62 V against the design's 50 mV, and 48 to 49 mV with fs and tt devices, high resistors, at the same temperature and supply (core bench of ``signoff run signoff/parts/range_bias.toml`` at commit bb24bb8).
Cause
   The VCP diode at 0.75 µm left the cascodes 375 to 430 mV there but the source devices too little.
Fix
   The VCP diode is 0.6/8, which lowers VCP by about 50 mV. On a copy the same corners read 75.8 to 88 mV, with the cascodes at 337 mV or more, and A1's loop gain at fs devices, 85 °C and 1.98 V fell from 59.6 to 57.0 dB.

Dip return late with ss devices, cold, at 1.98 V
------------------------------------------------

Symptom
   crossing_dip_return read 1.18% at ss_cold_high (ss devices, −40 °C, 1.98 V, high resistors) in the CI run of commit c130ce0, against the project's own 1% and the design's 0.8%. It was 0.12% before the bias changes, and fs_hot_low reads 0.16%.
Cause
   A1 is compensated with 8.7 pF from its output to VDDA, which puts the PTAT loop's crossover at 77.5 kHz with 80.5° of margin at ss_cold_high (stability bench on commit 7ae13ab). After the dip, VGP comes back with the loop's own time constant, 1/(2π · 77.5 kHz) or about 2 µs by that figure, and READY returned 4.5 µs after VDDA did, when about a tenth of the disturbance would remain.
Attempt
   4.2 pF (46 × 46 µm) nearly doubled the crossover (135.7 kHz, 74.4° at ss_cold_high) and gave 0.714% at ss_cold_high (``signoff sim signoff/crossings.toml vdda_dip`` at commit cbd2b23). The whole-range wake-up then missed its row: 1.11% at READY from EN with fs devices, low resistors, 85 °C and 1.62 V (``make range-wake`` at commit cbd2b23), against 0.510% with 8.7 pF at the same corner. Once the kick ended, A1 with the smaller capacitor swung VGP back up by 100 mV, to 1.25 V against its final 0.93 V, and VBP and the cascode lines followed it late. A VCP diode of 0.75 µm instead of 0.6 µm made no difference there (1.18%).
Fix
   8.7 pF again, and the sequencer waits on four held edges of core_ok instead of two once READY has risen since the reset, so READY returns 6.5 µs after VDDA instead of 4.5 µs (8.6 µs at ss_cold). The wake-up's READY edge does not move. crossing_dip_return reads 0.380% at ss_cold_high and 0.135% at fs_hot_low, dip_return_settle 0.070% at tt, 0.135% at ss_cold and 0.113% at ff_hot, and READY is low for 16 to 18 µs (``signoff sim`` of vdda_dip on the crossings and locked corners, extracted A1, before commit).

ITRIM headroom check against an eighth of ISUM
----------------------------------------------

Symptom
   The ITRIM headroom check's copy is only 1.51 to 1.68 times its ISUM/4 reference (detectors bench, 12 samples at each locked corner, commit cbd2b23), against the factor of two that the IP and IC detectors keep.
Cause
   The copy runs into 1.2 MΩ over a diode, so once VDDA limits it the copy carries (VDDA − X)/R, X near 0.67 V, and the check trips where that equals the reference. With its trip near 1.3 V the ratio at 1.62 V can't exceed (1.62 − X)/(1.3 − X), about 1.5.
Attempt
   The reference halved to ISUM/8 (each quarter unit drawn as two in series) on a copy of commit cbd2b23. In ``signoff sim signoff/cotbias.toml vdda_dip`` at tt, ss_cold and ff_hot, READY no longer fell in the dip to 1.05 V (dip_ready_falls 0 µs) and the outputs were 7.3 to 39% off when the dip ended. The check's trip fell below the dip, and no other detector caught it.
Status
   Open, listed in signoff/pending as itrim_detector_margin. The headroom decision belongs to a VDDA-good detector; with that in place the check can weigh presence against ISUM/8.

Gate netlist with escaped bus ports
-----------------------------------

Symptom
   With TRIM, CODE and TRIMQ as buses, the gate view of the sequencer bench failed to elaborate. seq.v declared the ports as ``\TRIM[0]`` and so on, which the bench's ``.TRIM(TRIM)`` could not connect.
Cause
   ``splitnets -ports`` in scripts/seq_synth.ys split every bus port into escaped single-bit ports before write_verilog.
Fix
   Synthesis splits internal nets only, so seq.v keeps the buses. scripts/seq_spice.tcl splits the ports itself and renames each bit (TRIM0), because the SPICE decks take plain node names.

Self-trim decision slowed by the IREF line
------------------------------------------

Symptom
   In the first compare_tb run at tt, a 1% step of the output current against IREF took 8.5 µs to reach RESULT, although the comparison node slewed at about 10 nA into 40 fF.
Cause
   With the copy below IREF the node fell to 0.26 V and took the sink's cascode and stack out of saturation. Their channel charge moved iref_in by 0.6 mV on the way back, 0.4% of the mirrored current, and that line recovers slowly through the diode's gm with the pin's 10 pF and the stacks' gates on it.
Fix
   A copy of the sink's cascode from VDDA holds the node near the cascode's source, and the cascodes are 4/1 instead of 8/1. A 1% step now reaches RESULT in 4.1 to 5.1 µs over tt, ss_cold and ff_hot, of which about 2.5 µs is the output gate line settling after the ISUM step.

Compare block leaking with ENABLE low
-------------------------------------

Symptom
   With ENABLE low and the macro running, compare_tb read 8.9 nA from VDDA at ff_hot against its 1 nA bound, and 2.4 nA after the first fix.
Cause
   The copy's cascode gate at VDDA still leaves an 8/1 pfet_01v8_lvt across the whole supply while the node is held at VSS. The first comparator stage then had an lvt pfet with the node at VDDA, which leaked the rest.
Fix
   The node is held at VDDA while disabled, so the copy has no drain voltage, and RESULT is forced low by a NOR with ENABLE_B instead. The first stage uses a pfet_01v8. VDDA then draws 0.013 to 0.036 nA and IREF 0.002 to 0.011 nA at the three locked corners.

Self-trim offset above its aim
------------------------------

Symptom
   Over 30 mismatch samples at tt (seeds 1 to 30, compare_tb), the trip point error against the mean of the four outputs had σ 0.40% (mean −0.05%, worst 0.85%), so 3σ is 1.19% against the aim of 0.5%.
Cause
   The copy is one output unit, and two units differ by σ 0.31% at tt (40 samples), so the copy alone sits σ 0.25% from the mean of the four. The 960 µm² NMOS mirror adds σ 0.15% (40 samples), and the quadrature sum of the two, 0.29%, leaves part of the measured 0.40% unexplained at this sample count.
Status
   Open. More area in the NMOS mirror cannot bring 3σ below 0.75% while the copy is a single unit. Several copies in parallel against a scaled mirror would average it down, at the price of 5 pF more on the output gate line for each copy.

Macro benches slowed by the self-trim search
--------------------------------------------

Symptom
   With the self-trim search the sequencer grew from 33 cells (16 flip-flops) to 173 cells (50 flip-flops), and every whole-macro bench became at least four times slower. The wake-up bench at tt went from 90 s to more than 6 min of CPU. The sequencer alone took 368 s of CPU against 39.5 s before (``make models seq-cost`` on both netlists).
Cause
   Every flip-flop ran on CLK, TRIM passed through two flip-flops a bit, CODE and TRIMQ had registers of their own, and ngspice evaluates each cell's devices at every time step.
Fix
   CODE, TRIMQ and the trial share one register, the bit under test is the lowest one set in the trial, the state lives in HALF, CMP_EN and the comparison counter, TRIM has no synchroniser, and the search and its CMP synchroniser are clocked through sky130_fd_sc_hd__dlclkp_1, only while a search is pending, running or releasing. The netlist has 127 cells (30 flip-flops) and takes 157 to 197 s of CPU in the same deck (two runs), still four to five times the wake-up logic alone. The aim of about 90 cells was not reached.

Standalone sequencer deck at the default tolerance
--------------------------------------------------

Symptom
   The 33-cell sequencer netlist, simulated alone at tt, raised CLAMP_N and READY together at the tenth edge. Its edge counter jumped from 6 to 15.
Cause
   The deck ran at ngspice's default reltol of 1e-3, where the counter's flip-flops took their new inputs at the same edge. The benches run at 1e-4.
Fix
   benches/blocks/seq_cost.sp sets reltol=1e-4, and READY rises at edge 16 (17.5 µs) with every netlist.

VDDA-good thresholds late on a slow ramp
----------------------------------------

Symptom
   The first vdda_good, with a 4/16 nfet_01v8 as its second stage's input, rose at 1.502 V and fell at 1.411 V at tt (benches/blocks/vdda_good_tb.sp, 1.25 mV/µs), 91 mV apart against the 27 mV that its divider sets. The tap crossed the reference at 1.462 V.
Cause
   The first stage's output carried the 64 µm² gate of the second stage, about 0.5 pF. Near the crossing the pair gives only about 1 nA of difference current, so the output took some 40 µs to swing, and the ramp moved on by 50 mV in that time.
Fix
   The second stage's input is a 0.42/1 device. Rise and fall then moved to 1.518 and 1.485 V at tt, 34 mV apart.

VDDA-good threshold drifting with temperature
---------------------------------------------

Symptom
   With equal eighths of IP and IC in its reference, the detector fell at 1.485 V at tt and 27 °C, 1.521 V at 85 °C and 1.442 V with ss devices and high resistors at −40 °C. The outputs' own headroom limit is 1.465 V at worst (fs devices, low resistors, 85 °C), so no single setting kept the fall above it at −40 °C and the rise below 1.60 V at 85 °C with room for mismatch.
Cause
   IP + IC is flat as a current. Through a res_high_po resistor the drop keeps the resistor's +514 ppm/K.
Fix
   The reference takes an eighth of IP and a sixth of IC, which gives the drop a small negative coefficient in place of the resistor's. At tt the detector then rose at 1.551 V and fell at 1.515 V at −40 °C, and rose at 1.553 V and fell at 1.522 V at 85 °C.

VDDA-good comparator stuck with fs devices at 85 °C
---------------------------------------------------

Symptom
   In ``signoff run signoff/parts/vdda_good.toml -j 2`` at commit dc1329a, GOOD never rose at the six fs corners at 85 °C, and rose late with ff devices at 85 °C (1.591 V with low resistors, against 1.553 V with tt devices).
Cause
   The input pair sits at the 0.3 V reference. With fs devices at 85 °C the pfet_01v8_lvt pair needs only 0.23 V of VSG, so its source (CS) sits near 0.53 V while the nfet_01v8 mirror diode needs 0.50 V. The pair is left with about 30 mV across it, A can't rise above 0.53 V, and the 0.42/1 second stage never takes B low (fs_low_85_162 at 1.8 V: TAP 0.349 V, REF 0.297 V, A 0.534 V, DA 0.504 V, B 1.667 V).
Fix
   The reference runs into 70 segments in place of 42, about 0.5 V, and the divider's ratio is near 1/3, so the divider multiplies the pair's offset by about 3. The mirror and the second stage's input are nfet_01v8_lvt. With fs devices, low resistors and 85 °C, GOOD then rises at 1.544 V and falls at 1.500 V, and every one of the 30 corners at 1.62 V holds its rise, fall, ripple and current rows.

VDDA-good threshold spread with mismatch
----------------------------------------

Symptom
   20 mismatch samples with tt devices at 85 °C in the same run spread the rising threshold from 1.534 to 1.593 V and the falling one from 1.503 to 1.563 V, against 1.553 and 1.522 V without mismatch.
Cause
   The divider multiplies the comparator's input offset by about five, and the reference copies add their own spread.
Status
   Open. Together with the offset above, the rising threshold would pass 1.60 V at 3σ with ff devices at 85 °C.

Macro benches slowed by the grown sequencer
-------------------------------------------

Symptom
   With the self-trim search the sequencer grew from 33 cells to 127, and the wakeup bench at tt took 365 s of wall time on transistor cells against 137 s before (239 s with KLU), so CI would have run well past 30 minutes.
Cause
   About 2,500 cell transistors are solved at every step, and every clock edge forces short steps through all of them.
Fix
   The macro benches run the same gate netlist as logic in Icarus under ngspice's d_cosim, with the kit's functional cell models and unit delays, behind bridges at half of VDDD. wakeup at tt takes 55 s, with the same settle error (0.0076%) and READY time (15.50 µs). On the sequencer alone with CAL high and CMP low, the transistor cells and the logic view both end on code 15 with SPAN_END high, and READY rises at 61.5008 and 61.5051 µs. ``make seq-cost`` keeps the transistor-cell run.

Time reversal in the Icarus shim
--------------------------------

Symptom
   The rampup bench failed at ss_cold with ``Error: time reversal (6.5025e-06->6.502468762e-06) in Icarus Shim VPI!``.
Cause
   ngspice rejected a step just after a clock edge, once the logic had already advanced to the step's end. The 31 ps step back exceeded the kit models' 1 ps precision, which the shim takes as its tolerance.
Fix
   The logic view is compiled from the kit's cell models at 1 ns precision. The unit delays are still 1 ns.

Second logic instance in one run
--------------------------------

Symptom
   The powerdown bench failed with ``mismatched XSPICE/co-simulator input counts: 10/0`` on its second macro instance.
Cause
   Icarus runs one simulation a process, so a deck can hold only one d_cosim instance of the sequencer.
Fix
   The instance with VDDD at 0 V is the analog level alone, with the unpowered sequencer's outputs at VSS, which is where unpowered cells leave them.

Core bench stopped by a duplicate load
--------------------------------------

Symptom
   The core bench gave no value at any corner: ``device already exists, bail out: rirf iref 0 1g``.
Cause
   The bench kept its own 1 GΩ load on IREF after the shared drive file gained the same one with the IREF pin.
Fix
   The bench's own load was removed.
VDDA-good benches stopped by the DAC's new port
-----------------------------------------------

Symptom
   After the self-trim merge, benches/blocks/vdda_good_tb.sp and benches/blocks/headroom_sweep.sp stopped at once with "Too few parameters for subcircuit type sum_trim".
Cause
   sum_trim gained its HALF input with the self-trim search, and both decks still gave it seven nodes.
Fix
   HALF is tied low in both decks, as in out_tb.sp.

VDDA-good current over its bound with a wider divider
-----------------------------------------------------

Symptom
   With the reference raised to 0.5 V and the divider redrawn in 0.69/200 res_xhigh_po units, the detector drew 0.648 µA at 1.8 V with fs devices, low resistors and 85 °C, against 0.6 µA (0.555 µA at tt).
Cause
   The low resistor corner raises IP and IC, and with them every copy, while the divider's own resistance falls. The 22 wider units came to about 13 MΩ and drew 0.14 µA.
Fix
   The units are 0.69/400, so the divider draws about 0.07 µA, and the second stage's load is a thirty-second of IP in place of a sixteenth. ff devices with low resistors at 85 °C then drew 0.53 µA.

VDDA-good thresholds outside their bounds at 3σ of mismatch
------------------------------------------------------------

Symptom
   In ``signoff run signoff/parts/vdda_good.toml -j 2`` with 30 mismatch samples, the rise at sf devices, low resistors and −40 °C had mean 1.569 V and σ 22.6 mV, so mean + 3σ is 1.637 V against 1.60 V. The fall at fs devices, high resistors and 85 °C had mean 1.499 V and σ 16.5 mV, so mean − 3σ is 1.449 V against 1.465 V. Without mismatch every one of the 30 corners met its rows.
Cause
   The reference itself moves with the core's own mismatch. In four samples at the sf corner REF at 1.8 V moved by −1.6% to +1.3% and the rise by −2.0% to +1.8%. Alone at the same corner (24 samples), the two reference copies spread by σ 0.37% and the pair with its mirror by σ 2.0 mV at the input (0.39% of REF), so most of the spread comes from IP and IC themselves. A1's offset (σ 0.36 mV at tt) alone moves IP by about 0.9% against the ΔVBE of 39 mV at −40 °C. The rest of the core's share has not been separated.
Status
   Open. Larger copies, pair and mirror can take the detector's own part down to about 0.4%, but with the core's part the rise and fall need some 100 mV for ±3σ besides the 69 mV between the highest rise and the lowest fall over the corners, against the 135 mV between 1.465 and 1.60 V. A reference that does not carry A1's offset, or a window that allows it, is needed.

VDDA-good runs voided by the divider's resistor model
-----------------------------------------------------

Symptom
   Two of the 30 mismatch samples at sf devices, low resistors and −40 °C (samples 8 and 18) were voided by "Error: -4.40736e+158, 2 out of range for ^ in line b.xdet.xb5.brbody" before the transient started.
Cause
   The res_xhigh_po model's voltage-dependent body is evaluated at the divider's nodes while the operating point is still far from a solution, and ngspice reports the overflow as an error, although the run went on and printed every figure.
Status
   Open. A nodeset on the divider's nodes, or a divider started from VDDA near its initial value, should keep the operating point search inside the model's range.

VDDA-good detector fooled by its own reference on a slow ramp
-------------------------------------------------------------

Symptom
   With the ITRIM check at ISUM/8 and the VDDA-good detector in core_ok, ``make slowramp`` at commit 86df1a6 raised READY at VDDA 0.93 to 1.31 V with tt devices (16 corners finished before the run was stopped), below the outputs' headroom limit.
Cause
   The reference is made from the core's currents, and below about 1.2 V at tt it falls from 0.5 V towards VSS while the divided VDDA does not, so the comparator reads a high VDDA. The start-up's own detectors weigh copies against references from the same low currents, so they pass too.
Status
   Open. The ITRIM check is back at ISUM/4, but on the same ramp at commit 2cd8708 READY still rose at 0.92 to 1.34 V at eight corners of the whole range. A probe at tt and 85 °C showed the core itself short of its operating point below about 1.1 V (E1 at 0.50 to 0.60 V), with the start-up's ratio detectors passing and the reference at 0.04 to 0.17 V. Reference copies without their cascode (commit 392f34d, reverted) changed no figure. The detector must hold GOOD low until its reference has been seen valid.

DC operating points broken by the VDDA-good divider
---------------------------------------------------

Symptom
   With the detector in cotbias_analog (commit 3d8f935), CI's accuracy, model and selftrim benches gave no value, first from a missing AND cell in their netlists and then, with that fixed, because 8 of 12 mismatch samples of the accuracy bench failed their DC points with ``out of range for ^`` and a singular matrix in the detector's res_xhigh_po divider.
Cause
   The kit's res_xhigh_po model can run away to absurd voltages during gmin stepping, and the divider's nodes have nothing else to hold them.
Status
   Open. The detector is out of cotbias_analog, so READY does not wait for it. Its divider must converge in every DC bench first.
