# Cotbias

Cotbias is a power-gated bias macro for a SKY130 microcontroller. It sources four cascoded 1 µA currents into diode loads held between 0.3 and 1.1 V, within ±5% over temperature, supply and output voltage after a 27 °C trim. A continuous-time BJT front end makes a PTAT current and a CTAT current. Two pnp_05v5 devices run at a 7:1 ratio with Kelvin-sensed emitters, A1 forces their ΔVBE across R1 and A2 forces VBE across R2. Both amplifiers are folded cascodes with nfet_01v8_lvt input pairs. A cascoded pfet_01v8_lvt mirror sums the two currents, a 4-bit trim DAC scales the sum and four cascoded outputs copy it. A sequencer on the digital supply wakes the analog blocks, keeps the outputs clamped while they settle and raises READY.

```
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
 core_mirror -- IP copy --> bias --> amplifier tails and cascode gates
```

## Results

The figures below come from `signoff run signoff/cotbias.toml` on 2026-12-22 at commit 8d255af, at the corners tt (1.8 V, 27 °C), ss_cold (1.62 V, −40 °C, res and cap high) and ff_hot (1.98 V, 85 °C, res and cap low). Every row simulates the extracted core (pnp_pair, res_r1r2 and ota_ptat, C-only extraction) with the other blocks as schematics with estimated wire loads. Accuracy rows hold 12 mismatch samples a corner.

| Row | Limit | Worst over the corners | Met |
|---|---|---|---|
| function_typical, error at code 8, tt | 5% | 2.26% | yes |
| function_corners, error at code 8 | 20% | 19.2% (ff_hot) | yes |
| accuracy_trimmed | 5% | 3.05% (tt sample 6), 2.67% at ss_cold, 2.96% at ff_hot | yes |
| untrimmed_spread (reported) | | 22.9% (ff_hot) | |
| supply_ripple | 0.5% | 0.33% (ss_cold) | yes |
| ready_enable_time | 20 µs | 15.5 µs | yes |
| ready_enable_settle | 1% | 0.10% (ff_hot) | yes |
| ready_ramp_time | 20 µs | 14.0 µs | yes |
| ready_ramp_settle | 1% | 0.45% (ss_cold) | yes |
| startup_slow_ramp | ≥ 0.75 µA | 0.89 µA (ss_cold) | yes |
| powerdown_current, ff_hot | 50 nA | 7.3 nA | yes |
| supply_current, tt | 40 µA | 26.5 µA | yes |
| pm_ptat | ≥ 50° | 61.7° (tt) | yes |
| pm_ctat | ≥ 50° | 79.8° (ss_cold) | yes |
| dip_ready_falls (own row) | ≥ 1 µs | 12 µs (tt) | yes |
| dip_return_settle (own row) | 1% | 0.80% (ff_hot) | yes |

The accuracy bench trims at 27 °C and 1.8 V, then reads −40, −10, 27, 55 and 85 °C at 1.62 and 1.98 V with the outputs at 0.3 and 1.1 V. In the same run it chose codes 6 to 8 at tt, 11 to 13 at ss_cold and 1 to 2 at ff_hot, so no sample reached the end of the span. The four outputs of one part spread by up to 1.84% at 27 °C (output_spread_pct, ss_cold), and the worst trimmed drift by the box method was 161 ppm/°C (drift_ppm, ff_hot).

The drawn core is judged in its own configuration, `signoff run signoff/core.toml`, run on 2026-12-22 at commit 0b6fca1, whose core is the same. It passes DRC in Magic's full rules and the kit's KLayout deck and matches in netgen, with these rows on the extracted cells.

| Cell | Row | Bound | Worst over the corners |
|---|---|---|---|
| pnp_pair | pnp_dvbe, ΔVBE at 7:1 over VT·ln 7 | 1.0 to 1.035 | 1.019 |
| res_r1r2 | res_ratio, R2/R1 | 13.93 to 14.07 | 14.000 |
| ota_ptat | ota_offset, systematic | ±0.4 mV | −0.053 mV |
| ota_ptat | ota_gain, DC | ≥ 70 dB | 76.2 dB |
| ota_ptat | ota_offset_sigma, 30 samples at tt | 0.4 mV | 0.398 mV |

The Verilog-A model, the sequencer's self-checking bench and its OpenROAD flow are not built yet. Their rows stand in signoff/pending.

## Crossings

`make crossings` runs every macro bench once at five corners that the locked ones leave out: ss at −40 °C and 1.98 V with res high, ff at 85 °C and 1.62 V with res low, tt at 1.62 V, ff devices with res high and ss devices with res low (both at 1.62 V, at 85 and −40 °C). The run of 2026-12-22 (extracted core, commit 8d255af) met every row except these.

| Corner | Row | Figure | Limit |
|---|---|---|---|
| ff, 85 °C, 1.62 V, res low | supply_ripple | 1.23% | 0.5% |
| ff, 85 °C, 1.62 V, res high | supply_ripple | 0.83% | 0.5% |
| tt, 27 °C, 1.62 V | supply_ripple | 0.57% | 0.5% |
| ff, 85 °C, 1.62 V, res high | ready_enable_settle | 1.67% | 1% |

These cases are kept as rows of signoff/crossings.toml, which CI runs, and they stand in signoff/pending. The ripple misses come from the cascode bias of the outputs, and the settle miss from VGP, which settles near 13 µs from EN at these corners (see doc/failures.rst). Accuracy at the crossings, with two samples each, was at most 4.43% (ff devices, res high).

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | | Analog supply, 1.62 to 1.98 V |
| VDDD | supply | | Digital supply, 1.62 to 1.98 V, on whenever EN can be high |
| VSS | ground | | Common ground and substrate |
| EN | input | VDDD | Enable, low for power-down |
| CLK | input | VDDD | 1 MHz clock |
| TRIM[3:0] | input | VDDD | Static trim code, 8 is the untrimmed reference |
| READY | output | VDDD | High once every output is within 1% of its final current |
| OUT[3:0] | output | VDDA | 1 µA sourced into a diode load at 0.3 to 1.1 V |

VDDD must be up before VDDA is switched on. READY is guaranteed for a VDDA ramp of 0.36 V/µs or faster with EN high, or with EN raised after VDDA reaches 1.62 V.

core_ok needs the ITRIM sense copy to carry half its current into 1.2 MΩ, as an output near the top of its range does. On a VDDA dip to 1.05 V for 10 µs with EN high (vdda_dip, in the sign-off run above and in `make crossings`), READY falls 2.4 to 4.5 µs after the dip starts and rises again 2.5 to 4.6 µs after VDDA is back, with every output within 1% of its current before the dip. The check trips near 1.25 to 1.29 V on a falling supply and releases near 1.36 to 1.39 V (slow supply sweeps on the schematic, recorded in doc/failures.rst), so READY is no supply monitor. A shallower dip can leave READY high over outputs at 1.1 V without headroom.

On a 1 ms VDDA ramp with EN high, READY rises at VDDA = 1.32 V at tt, 1.31 V at ss and 1.36 V at ff (`make slowramp`, schematic, run on 2026-12-22 at commit 0b6fca1, with VDDA ramped to 1.8, 1.62 and 1.98 V), below the 1.5 V that outputs at 1.1 V need. This is why the ramp condition above applies.

## Matching in simulation

A kit device drawn as N parallel units is simulated with m=N mult=N, because the kit scales its threshold mismatch by 1/sqrt(l·w·mult) and m alone keeps a single unit's sigma. The project's own subcircuits are never given m. They are repeated instead.

## Layout of the sources

| Path | Contents |
|---|---|
| spice/ | One block a file, and the levels cotbias_analog and cotbias |
| layout/ | gdstk script of the drawn core and its picture (doc/layout.png) |
| rtl/seq.sv | Wake-up sequencer |
| benches/ | ngspice testbenches, one a row group, and block benches of the drawn core under benches/blocks/ |
| scripts/ | gm/ID tables, corner model headers, sequencer synthesis to SPICE, measurements |
| tests/ | pytest tests of the measurements and the sequencer, planted faults under tests/faults/ |
| signoff/ | Sign-off configurations (cotbias, core, crossings), the locked limits, shared parts and the pending list |
| doc/ | Design review table, failure notes and the picture of the drawn core |

## Running

The project needs ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout, gdstk (PyPI), the sky130A PDK under PDK_ROOT and `signoff`, the sign-off tool. Only a `signoff run` verdict of SIGNOFF PASS is signed off.

Build, then simulate the whole macro from EN to READY at typical and print its figures:

    make all sim

Run the tests and the sign-off, as CI does:

    .ci/run

`make gmid` writes the gm/ID tables that the device comments cite to build/gmid/. `make slowramp` ramps VDDA over 1 ms with EN high through the whole macro at each corner and records the VDDA at which READY rises. It runs outside CI. `make crossings` runs every macro bench at the five crossing corners and writes build/crossings/results.txt, also outside CI. `make layout` draws the core into build/layout/, and `make layout-png` renders doc/layout.png.
