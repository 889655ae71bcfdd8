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
   The folding sources are drawn whole (6 µm) between dummies. The extracted gain is then 67.2 dB at tt, within 0.1 dB of the schematic, with the input pair and the folding mirror still split.

A1 block bench with its cascodes in triode
------------------------------------------

Symptom
   The first ota_ptat block bench read 45 dB of DC gain at tt and 49 dB at ff_hot.
Cause
   VCN came from two stacked diodes, which left NL only 0.06 V below MIR at ff_hot, so the NMOS cascodes ran in triode. The output was also held at VDDA − 0.65 V, above the reach of the PMOS cascode.
Fix
   The bench biases VBP, VCP and VCN with the same kit-device arrangement as the bias block, from a 1 µA reference, and holds the output at VBP, the level of VGP in the macro.
