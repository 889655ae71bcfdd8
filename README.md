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

The figures below come from `signoff run signoff/cotbias.toml` on 2026-12-23 at commit 6b6537f, at the corners tt (1.8 V, 27 °C), ss_cold (1.62 V, −40 °C, res and cap high) and ff_hot (1.98 V, 85 °C, res and cap low). Every analog row simulates the extracted core (pnp_pair, res_r1r2 and ota_ptat, C-only extraction) with the other blocks as schematics with estimated wire loads. Accuracy rows hold 12 mismatch samples a corner. The datasheet, doc/datasheet.rst, gives the same figures as electrical characteristics.

| Row | Limit | Worst over the corners | Met |
|---|---|---|---|
| function_typical, error at code 8, tt | 5% | 2.26% | yes |
| function_corners, error at code 8 | 20% | 19.2% (ff_hot) | yes |
| accuracy_trimmed | 5% | 3.05% (tt sample 6), 2.67% at ss_cold, 2.96% at ff_hot | yes |
| untrimmed_spread (reported) | | 22.9% (ff_hot) | |
| supply_ripple | 0.5% | 0.32% (ss_cold) | yes |
| ready_enable_time | 20 µs | 15.5 µs | yes |
| ready_enable_settle | 1% | 0.086% (ss_cold) | yes |
| ready_ramp_time | 20 µs | 14.0 µs | yes |
| ready_ramp_settle | 1% | 0.24% (ss_cold) | yes |
| startup_slow_ramp | ≥ 0.75 µA | 0.89 µA (ss_cold) | yes |
| powerdown_current, ff_hot | 50 nA | 7.6 nA | yes |
| supply_current, tt | 40 µA | 26.5 µA | yes |
| pm_ptat | ≥ 50° | 61.8° (tt) | yes |
| pm_ctat | ≥ 50° | 79.8° (ss_cold) | yes |
| model_agreement, tt (model against transistors) | 1% | 0.11% | yes |
| drift_box (model, stretch) | 100 ppm/°C | 115 ppm/°C (ff_hot), 81 at tt, 59 at ss_cold | no |
| logic_bench (Icarus, RTL and gates) | 0 | 0 failed of 561 checks a view | yes |
| logic_reset (Icarus) | 0 | 0 unknown outputs | yes |
| flow_setup_slack (OpenROAD, ss and ff, 5% derate) | ≥ 0 ns | 797.5 ns | yes |
| flow_hold_slack | ≥ 0 ns | 0.16 ns | yes |
| flow_violations | 0 | 0 | yes |
| dip_ready_falls (own row) | ≥ 1 µs | 12 µs (tt) | yes |
| dip_return_settle (own row) | 1% | 0.79% (ff_hot) | yes |

The accuracy bench trims at 27 °C and 1.8 V, then reads −40, −10, 27, 55 and 85 °C at 1.62 and 1.98 V with the outputs at 0.3 and 1.1 V. In the same run it chose codes 6 to 8 at tt, 11 to 13 at ss_cold and 1 to 2 at ff_hot, so no sample reached the end of the span. The four outputs of one part spread by up to 1.84% at 27 °C (output_spread_pct, ss_cold), and the worst trimmed drift by the box method was 161 ppm/°C (drift_ppm, ff_hot).

The stretch row drift_box is missed at ff_hot. Signoff prints it and it gates nothing. Its cause, mostly the trim DAC's ratio drifting at low codes, is in doc/failures.rst.

Four planted faults are caught in the same run: A2's compensation taken to VSS (supply_ripple), the output gate's parking switch drawn as a leaky lvt device (model_agreement), READY gated by the unsynchronised core_ok (logic_bench), and, in signoff/core.toml, the R1 sense strap drawn on the force strap (LVS).

The drawn core is judged in its own configuration, `signoff run signoff/core.toml`, run on 2026-12-22 at commit 0b6fca1, whose core is the same. It passes DRC in Magic's full rules and the kit's KLayout deck and matches in netgen, with these rows on the extracted cells.

| Cell | Row | Bound | Worst over the corners |
|---|---|---|---|
| pnp_pair | pnp_dvbe, ΔVBE at 7:1 over VT·ln 7 | 1.0 to 1.035 | 1.019 |
| res_r1r2 | res_ratio, R2/R1 | 13.93 to 14.07 | 14.000 |
| ota_ptat | ota_offset, systematic | ±0.4 mV | −0.053 mV |
| ota_ptat | ota_gain, DC | ≥ 70 dB | 76.2 dB |
| ota_ptat | ota_offset_sigma, 30 samples at tt | 0.4 mV | 0.398 mV |

## Crossings

`make crossings` runs every macro bench once at five corners that the locked ones leave out: ss at −40 °C and 1.98 V with res high, ff at 85 °C and 1.62 V with res low, tt at 1.62 V, ff devices with res high and ss devices with res low (both at 1.62 V, at 85 and −40 °C). The run of 2026-12-22 (extracted core, commit 8d255af) met every row except ripple at 1.62 V with tt and ff devices and the settle error from EN with ff devices and high resistors. Each missed case is kept as a row of signoff/crossings.toml, which CI runs.

The settle error was mended by the wake-up bias boost (see the datasheet). With it, `signoff sim signoff/crossings.toml` at commit f1c5d95, whose circuit is the one signed off, gave these figures.

| Corner | Row | Figure | Limit | Met |
|---|---|---|---|---|
| ff, 85 °C, 1.62 V, res low | supply_ripple | 1.22% | 0.5% | no |
| ff, 85 °C, 1.62 V, res high | supply_ripple | 0.82% | 0.5% | no |
| tt, 27 °C, 1.62 V | supply_ripple | 0.56% | 0.5% | no |
| ff, 85 °C, 1.62 V, res high | ready_enable_settle | 0.18% | 1% | yes |
| ff, 85 °C, 1.62 V, res low | ready_enable_settle | 0.087% | 1% | yes |
| ff, 85 °C, 1.62 V, res high | ready_ramp_settle | 0.059% | 1% | yes |

The ripple misses stand in signoff/pending. They come from the cascode bias of the outputs, whose gate does not track the short output cascode (six attempts in doc/failures.rst). Accuracy at the crossings, with two samples each, was at most 4.43% (ff devices, res high, commit 8d255af).

## Pins and operating conditions

Pins, operating conditions, the supply order, the VDDA ramp and EN rules, and the behaviour on a supply dip are in doc/datasheet.rst. In short, VDDD must be up before VDDA is switched on, and READY is guaranteed for a VDDA ramp of 0.36 V/µs or faster with EN high, or with EN raised after VDDA reaches 1.62 V. On a 1 ms VDDA ramp with EN high, READY rises at VDDA = 1.32 V at tt, 1.31 V at ss and 1.36 V at ff (`make slowramp`, schematic, run on 2026-12-22 at commit 0b6fca1), below the 1.5 V that outputs at 1.1 V need.

## Matching in simulation

A kit device drawn as N parallel units is simulated with m=N mult=N, because the kit scales its threshold mismatch by 1/sqrt(l·w·mult) and m alone keeps a single unit's sigma. The project's own subcircuits are never given m. They are repeated instead.

## Layout of the sources

| Path | Contents |
|---|---|
| spice/ | One block a file, and the levels cotbias_analog and cotbias |
| layout/ | gdstk script of the drawn core and its picture (doc/layout.png) |
| rtl/seq.sv | Wake-up sequencer |
| model/ | Verilog-A model of the output currents (OpenVAF) |
| flow/seq/ | Configuration, constraints and timing script of the sequencer in the stock OpenROAD flow |
| benches/ | ngspice testbenches, one a row group, and block benches of the drawn core under benches/blocks/ |
| scripts/ | gm/ID tables, corner model headers, sequencer synthesis to SPICE, the model bench and sweep, the sequencer's bench and flow, measurements, datasheet plots |
| tests/ | pytest tests of the measurements, the model fit, the flow's report reading and the sequencer, the sequencer's SystemVerilog testbenches, planted faults under tests/faults/ |
| signoff/ | Sign-off configurations (cotbias, core, crossings), the locked limits, shared parts and the pending list |
| doc/ | Datasheet with its plots, design review table, failure notes, pictures of the drawn core and the routed sequencer |

## Running

The project needs ngspice, OpenVAF, Yosys, Icarus Verilog, OpenROAD with the OpenROAD-flow-scripts flow under FLOW_HOME, Magic, netgen, KLayout, gdstk and numpy (PyPI), the sky130A PDK under PDK_ROOT and `signoff`, the sign-off tool. `make plots` also needs matplotlib (PyPI). Only a `signoff run` verdict of SIGNOFF PASS is signed off.

Build, then simulate the whole macro from EN to READY at typical and print its figures:

    make all sim

Run the tests and the sign-off, as CI does:

    .ci/run

`make gmid` writes the gm/ID tables that the device comments cite to build/gmid/. `make slowramp` ramps VDDA over 1 ms with EN high through the whole macro at each corner and records the VDDA at which READY rises. It runs outside CI. `make crossings` runs every macro bench at the five crossing corners and writes build/crossings/results.txt, also outside CI. `make layout` draws the core into build/layout/, and `make layout-png` renders doc/layout.png.

`make modelsweep` fits the model at tt and sweeps every trim code over −40 to 85 °C and 1.62, 1.8 and 1.98 V on it, into build/modelsweep/trim.csv (current, step and drift for each code) and grid.csv. `make seqflow` takes the sequencer through the stock flow into build/seqflow/ and renders doc/seqflow.png. `make plots` draws the datasheet's plots from the last sign-off run and the model sweep. The three run outside CI.
