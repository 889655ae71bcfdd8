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
