# Cotbias

Cotbias is a power-gated bias macro for a SKY130 microcontroller. It sources four cascoded 1 µA currents into diode loads held between 0.3 and 1.1 V, within ±5% over temperature, supply and output voltage after a 27 °C trim. A continuous-time BJT front end makes a PTAT current and a CTAT current. Two pnp_05v5 devices run at a 7:1 ratio with Kelvin-sensed emitters, A1 forces their ΔVBE across R1 and A2 forces VBE across R2. Both amplifiers are folded cascodes with nfet_01v8_lvt input pairs. A cascoded pfet_01v8_lvt mirror sums the two currents and a 4-bit trim DAC scales the sum into ITRIM, about 2 µA. Each of the four outputs copies half of it through a 960 µm² pfet_01v8_lvt source device under an 8/1 cascode, whose gate line sits one ITRIM·R drop below the source gate line, so that the source devices keep their headroom at VDDA 1.62 V. A sequencer on the digital supply wakes the analog blocks, keeps the outputs clamped while they settle and raises READY.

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
 core_mirror -- IP and IP + IC copies --> bias --> amplifier tails and cascode gates
```

## Results

The figures below come from `.ci/run` on a clean clone with an empty HOME on 2026-12-24 at commit e2dacf6, with nothing else running on the 8 cores: exit 0 in 2200 s (36.7 min). The corners are tt (1.8 V, 27 °C), ss_cold (1.62 V, −40 °C, res and cap high) and ff_hot (1.98 V, 85 °C, res and cap low). signoff/core.toml and signoff/crossings.toml were SIGNOFF PASS in that run. signoff/cotbias.toml was SIGNOFF OPEN: every row but itrim_detector_margin was met and every planted fault was caught, and that row stands in signoff/pending. The crossings are in the Crossings section. Every analog row simulates the drawn core (pnp_pair, res_r1r2 and ota_ptat) from its C-only extraction with the other blocks as schematics and estimated wire loads; signoff marks such rows "met on the schematic", because not every block is drawn. Accuracy rows hold 12 mismatch samples a corner. Only SIGNOFF PASS is signed off.

| Row | Limit | Worst over the corners | Met |
|---|---|---|---|
| function_typical, error at code 8, tt | 5% | 0.073% | yes |
| function_corners, error at code 8 | 20% | 15.1% (ff_hot) | yes |
| accuracy_trimmed | 5% | 3.23% (tt sample 2) | yes |
| untrimmed_spread (reported) | | 19.1% | |
| supply_ripple | 0.5% | 0.205% (ss_cold) | yes |
| ready_enable_time | 20 µs | 15.5 µs | yes |
| ready_enable_settle, and the design's 0.8% | 1% | 0.027% (ff_hot) | yes |
| ready_ramp_time | 20 µs | 14.0 µs | yes |
| ready_ramp_settle, and the design's 0.8% | 1% | 0.046% (ff_hot) | yes |
| startup_slow_ramp | ≥ 0.75 µA | 0.883 µA (ss_cold) | yes |
| powerdown_current, ff_hot | 50 nA | 9.73 nA | yes |
| supply_current, tt | 40 µA | 39.0 µA | yes |
| pm_ptat | ≥ 50° | 79.3° (ff_hot) | yes |
| pm_ctat | ≥ 50° | 70.1° (ss_cold) | yes |
| model_agreement, tt | 1% | 0.178% | yes |
| drift_box (model, stretch) | 100 ppm/°C | 67.8 ppm/°C (ss_cold), 56 at tt | yes |
| logic_bench, logic_reset | 0 | 0 | yes |
| flow_setup_slack, flow_hold_slack | ≥ 0 ns | 794.7 ns, 0.15 ns | yes |
| flow_violations | 0 | 0 | yes |
| dip_ready_falls (own row) | ≥ 1 µs | 16 µs (ff_hot) | yes |
| dip_return_settle (own row), and the design's 0.8% | 1% | 0.135% (ss_cold) | yes |
| ready_enable_falls, ready_ripple_falls (own rows) | 0 | 0 | yes |
| detector_margin (own row), 12 samples a corner | ≥ 2 | 5.48 | yes |
| itrim_detector_margin (own row), 12 samples a corner | ≥ 2 | 1.53 (ss_cold sample 7) | no, in signoff/pending |
| core_mirror_headroom (own row) | ≥ 50 mV | 94.1 mV (ss_cold) | yes |
| a2_tail (own row) | 0.17 to 0.23 µA | 0.196 µA | yes |
| selftrim_code (own row), distance from the nearest code, 6 samples a corner | ≤ 1 | 1 | yes |
| selftrim_accuracy (own row) | 5% | 3.81% | yes |
| selftrim_span_end (own row) | ≥ 1 | 1 | yes |
| selftrim_ready (own row), from EN | 62 µs | 59.50 µs | yes |
| selftrim_same_draw (own row) | 0.05% | 0.0051% | yes |
| vdda_good_rise, vdda_good_fall (own rows, block bench) | ≤ 1.60 V, ≥ 1.465 V | 1.562 V, 1.502 V | yes |
| vdda_good_ripple, vdda_good_current (own rows) | 0, 0.6 µA | 0, 0.532 µA | yes |

The detector rows were judged at tt alone in that run. They are judged at every locked corner from commit 5421290 on: in a later `.ci/run` of that commit on a clean clone (exit 0, its time not a clean figure, because other simulations ran beside it), detector_margin read 5.44 at worst (ff_hot sample 11) over 36 samples, and itrim_detector_margin 1.51 to 1.68 (ss_cold lowest), still listed in signoff/pending.

The supply current grew from 26.4 to 39.0 µA at tt with A1's larger folding current and the bias block's stacked references (VBP's diode alone carries 5.6 µA), and keeps only 2.4% of margin to its limit.

The accuracy bench trims at 27 °C and 1.8 V, then reads −40, −10, 27, 55 and 85 °C at 1.62 and 1.98 V with the outputs at 0.3 and 1.1 V. The chosen codes and the per-output spread over 100 samples a corner are in the Monte Carlo section below; no sample reached the end of the span. The stretch row drift_box is now met at every locked corner.

Six planted faults are caught in the same run: A2's compensation taken to VSS (supply_ripple), the output gate's parking switch drawn as a leaky lvt device (model_agreement), READY gated by the unsynchronised core_ok (logic_bench), the comparison block's decision inverted (selftrim_code), the search's final comparison ignored (logic_bench), and, in signoff/core.toml, the R1 sense strap drawn on the force strap (LVS).

The drawn core is judged in its own configuration, `signoff run signoff/core.toml`, SIGNOFF PASS in the same CI run. It passes DRC in Magic's full rules and the kit's KLayout deck and matches in netgen, with these rows on the extracted cells.

| Cell | Row | Bound | Worst over the corners |
|---|---|---|---|
| pnp_pair | pnp_dvbe, ΔVBE at 7:1 over VT·ln 7 | 1.0 to 1.035 | 1.019 |
| res_r1r2 | res_ratio, R2/R1 | 13.93 to 14.07 | 14.000 |
| ota_ptat | ota_offset, systematic | ±0.4 mV | −0.044 mV |
| ota_ptat | ota_gain, DC | ≥ 70 dB | 73.6 dB |
| ota_ptat | ota_fold_ratio, folding source over the whole tail | ≥ 1.3 | 1.406 |
| ota_ptat | ota_offset_sigma, 100 samples at tt | 0.4 mV | 0.362 mV |

## Monte Carlo

The run below was made before the bias and start-up changes of the last two releases and has not been repeated on them. CI's 12-sample accuracy row holds on the new circuit (Results).

`make montecarlo` runs the accuracy bench with 100 mismatch samples at each locked corner (seed 7, samples 70001 to 70100) and writes build/montecarlo/summary.txt and samples.csv. The run of 2026-12-23 at commit 3797563 (extracted core, 54.5 min on 8 cores, 300 of 300 samples ran) gave these figures. dev is each output's deviation from the mean of the four at 27 °C, pooled over the four outputs.

| Corner | err_pct mean | σ | worst | mean + 3σ | dev σ (largest output, pooled) | Codes chosen | untrimmed worst |
|---|---|---|---|---|---|---|---|
| tt | 1.57% | 0.53% | 2.87% (sample 70042) | 3.15% | 0.213%, 0.215% | 6 to 9 | 5.20% |
| ss_cold | 1.71% | 0.55% | 2.88% (sample 70089) | 3.34% | 0.227%, 0.227% | 11 to 14 | 15.3% |
| ff_hot | 1.69% | 0.62% | 3.63% (sample 70100) | 3.54% | 0.201%, 0.207% | 1 to 4 | 21.4% |

Every target is met: worst and mean + 3σ of the trimmed error at most 4% at every locked corner, each output's σ at most 0.27%, and no sample at code 0 or 15. The worst corner is ff_hot. CI does not hold a 100-sample row of its own there: a sample of the accuracy bench costs about 1.5 core-minutes, so 100 samples would add about 19 minutes on 8 cores and take `.ci/run` past its 30 minutes. CI holds the locked 12-sample row at the three corners.

## Crossings

`make crossings` runs every macro bench once at seven corners that the locked ones leave out (signoff/parts/crossing_corners.toml): ss at −40 °C and 1.98 V with res high (ss_cold_high), ff at 85 °C and 1.62 V with res low (ff_hot_low), tt at 1.62 V (tt_low), ff with res high (ff_res_high) and ss with res low (ss_res_low), both at 1.62 V, and sf and fs at 85 °C and 1.62 V with res low (sf_hot_low, fs_hot_low). It writes build/crossings/results.txt. The run of 2026-12-23 (38.7 min on 8 jobs, extracted core) was made on commit f22fb95 with the start-up latch's release input, before the 60 kΩ resistor and the sequencer's held core_ok of commit 3797563. All 63 runs finished. Its figures:

| Figure | Worst over the seven corners | Limit | Met |
|---|---|---|---|
| supply_ripple | 0.402% (fs_hot_low), 0.331% ff_hot_low | 0.5% | yes |
| ready_enable_settle | 0.29% (fs_hot_low) | 1% | yes |
| ready_ramp_settle | 0.35% (tt_low) | 1% | yes |
| ready_enable_time, ready_ramp_time | 15.5 µs, 14.0 µs | 20 µs | yes |
| function_corners, code 8 error | 17.8% (ss_res_low) | 20% | yes |
| accuracy_trimmed, 2 samples a corner | 2.79% (sf_hot_low) | 5% | yes |
| startup_slow_ramp, least current | 0.86 µA (ff_res_high) | ≥ 0.75 µA | yes |
| pm_ptat, pm_ctat | 59.2° (ss_res_low), 74.4° (ff_res_high) | ≥ 50° | yes |
| A2's DC loop gain, dc_ctat_db | 64.2 dB (fs_hot_low) | 60 dB (plan) | yes |
| dip_return_settle (own row) | 2.66% (ss_cold_high), 1.52% (fs_hot_low) | 1% | no |

function_typical, a tt row, reads as missed at the crossings whose code 8 current is off by more than 5%; it does not apply there. Supply current there was at most 33.1 µA (sf_hot_low) and power-down current 28 nA with fs devices at 85 °C (the row is judged at ff_hot). The two dip misses were mended in commit 3797563, where READY returns only once core_ok has held for two more edges: `signoff sim signoff/parts/crossings.toml vdda_dip wakeup --corner ss_cold_high,fs_hot_low` then gave dip_return_settle 0.12% and 0.32%, with READY still at 15.5 µs. The fs ripple above the design's own 0.4% led to the 60 kΩ resistor of the same commit: 0.393% at fs_hot_low and 0.323% at ff_hot_low on a copy with it (`signoff sim signoff/parts/crossings.toml ripple`). The crossing cases that CI holds are in signoff/crossings.toml: ripple at tt, ff and both skewed corners at 1.62 V against the limit and against the design's 0.4%, and the settle errors where they were nearest their limit, and the error at READY's return after a dip at ss_cold_high and fs_hot_low.

Five more crossing corners hold the start-up and wake-up cases of the design review's rows 39 to 45, with rows in signoff/crossings.toml: the VDDA ramp with tt and fs devices at −40 °C, 1.62 V and high resistors (tt_high_m40_162, fs_high_m40_162), the wake-up, READY falls, ripple and both phase margins with ff and sf devices at −40 °C, 1.98 V and high resistors (ff_high_m40_198, sf_high_m40_198), and power-down with fs devices at 85 °C, 1.98 V and low resistors (fs_low_85_198). Every settle figure also has a row of the design's own at 0.8% at each locked and crossing corner where it is held.

In the CI run of commit a9e42e7, signoff/crossings.toml met all 16 of its rows: ripple at most 0.388% (fs_hot_low, against 0.5% and the design's 0.4%), the settle error at most 0.158% from EN (ff_res_high) and 0.191% from the ramp (ff_res_high), 0.033% from the ramp at tt_high_m40_162 and fs_high_m40_162, no READY fall at ff_high_m40_198 and sf_high_m40_198, phase margins of at least 80.0° and 69.8° there, 29.5 nA in power-down at fs_low_85_198, and an output error of 0.380% when READY returns after a VDDA dip at ss_cold_high (1.18% in the CI run of commit c130ce0, before READY waited on four held edges after a loss).

## Whole range

`make range-wake` runs `signoff run signoff/parts/range_wake.toml`, whose rows hold the wakeup and rampup benches at the 60 corners of signoff/parts/range_corners.toml (tt, ss, ff, sf and fs devices, each with resistors and capacitors low, nominal and high, at −40 and 85 °C and VDDA 1.62 and 1.98 V). The run of 2026-12-24 at commit 86df1a6 (120 runs, 539 s on 8 jobs) gave SIGNOFF PASS. READY rose 15.5 µs after EN at 52 corners and up to 18.5 µs at the others, all at 1.62 V with high resistors, where the VDDA-good detector, wired in at that commit, decided last. From the ramp's 1.62 V mark it rose after 13.0 to 18.0 µs. The settle error at READY was at most 0.610% from EN (fs, low resistors, 85 °C, 1.62 V) and 0.404% from the ramp (fs, high resistors, 85 °C, 1.98 V), and READY never fell after its first rise. The same run at commit cbd2b23, with A1's compensation at 4.2 pF, gave SIGNOFF FAIL: 1.11% from EN at that corner (doc/failures.rst).

`make range-bias` runs `signoff run signoff/parts/range_bias.toml` with the block benches (the output stack's headroom at the ripple trough, A1's folding ratio, the core mirror's headroom, A2's tail, the start-up detectors), the stability bench and the ripple bench at the same 60 corners. The run of 2026-12-24 at commit 86df1a6 (420 runs, 498 s on 8 jobs) gave SIGNOFF PASS:

| Row | Worst over the 60 corners | Where | Limit |
|---|---|---|---|
| range_out_headroom | 50.06 mV | ss, low resistors, 85 °C, 1.62 V | at least 50 mV |
| range_fold_ratio | 1.404 | sf, low resistors, −40 °C, 1.62 V | at least 1.3 |
| range_core_mirror_headroom | 75.8 mV | ff, high resistors, −40 °C, 1.62 V | at least 50 mV |
| range_a2_tail | 0.194 to 0.197 µA | fs, low resistors, 85 °C, 1.62 V (low end) | 0.17 to 0.23 µA |
| range_detector_margin | 5.01 | ff, high resistors, −40 °C, 1.98 V | at least 2 |
| range_pm_ptat | 78.3° | sf, high resistors, 85 °C, 1.98 V | at least 50° |
| range_pm_ctat | 69.7° | sf, high resistors, −40 °C, 1.62 V | at least 50° |
| range_ripple | 0.391% | fs, low resistors, 85 °C, 1.62 V | at most 0.5%, design 0.4% |
| range_ripple_falls | 0 | every corner | 0 |

The detectors bench runs without mismatch there. The output cascodes sit 6.6 mV below their VDSsat at the ripple trough with fs devices, high resistors, 85 °C and 1.62 V (headroom bench of the same run, printed, no row); the source devices under them keep their 50 mV.

## Pins and operating conditions

Pins, operating conditions, the supply order, the VDDA ramp and EN rules, and the behaviour on a supply dip are in doc/datasheet.rst. In short, VDDD must be up before VDDA is switched on, and READY is guaranteed for a VDDA ramp of 0.36 V/µs or faster with EN high, or with EN raised after VDDA reaches 1.62 V. On a 1 ms VDDA ramp with EN high, READY still rises at VDDA 0.92 to 1.34 V (`signoff sim` of signoff/parts/slowramp.toml at eight corners of the whole range, commit 2cd8708), below the 1.465 V that outputs at 1.1 V need, so the ramp rule stays. The row stands in signoff/pending with its cause.

## Self-trim and VDDA good

With CAL high at a wake-up the sequencer searches the trim code against 1 µA forced into IREF and shows it on TRIMQ (doc/datasheet.rst, Self-trim). The selftrim bench (scripts/selftrim.py) runs the whole macro through the search at 27 °C and 1.8 V, then finds the nearest code by a DC search on the outputs' mean with the same mismatch draw, and reads the error over temperature, supply and output voltage with the found code. At tt it found code 8, the nearest code, with 0.073% error at 27 °C and 1.08% over the conditions; READY rose 59.5 µs after EN (`signoff sim`, commit e1cc5f5).

`make trim-span` runs signoff/parts/trim_span.toml, the trim search alone at the 15 process and resistor corners with 20 mismatch samples each and 100 at each end's worst corner, and signoff/parts/selftrim_span.toml. The run of trim_span.toml at commit bad720b (2770 s on 6 jobs) gave these margins of 1 µA inside the span, as mean less 3σ:

| End | Least margin | Where | Samples |
|---|---|---|---|
| Code 0 below 1 µA | 1.09% | ss, low resistors | 20 |
| Code 0 below 1 µA | 3.54% | ff, low resistors | 100 |
| Code 15 above 1 µA | −1.81% | ff, high resistors | 20 |
| Code 15 above 1 µA | 0.21% | ss, high resistors | 100 |

The codes chosen ranged over 1 to 15. The top end's miss stands in signoff/pending: a part with ff devices and high resistors can need more than code 15, and SPAN_END then marks it. The self-trim rows of that run were voided by a netlist edit during the run, and selftrim_span.toml has not been run since.

The VDDA-good detector (spice/vdda_good.spice) is a block with its own bench and rows, not yet instanced in the macro (doc/failures.rst). `make vdda-good` runs signoff/parts/vdda_good.toml. At commit de40e11 (2790 s on 2 jobs) it rose at 1.544 to 1.567 V and fell at 1.498 to 1.523 V over 30 corners without mismatch, drew at most 0.532 µA and stayed high through the ripple, but its mismatch rows missed (mean + 3σ of the rise 1.637 V, mean − 3σ of the fall 1.449 V), and both stand in signoff/pending. Its rows at the locked corners are in signoff/cotbias.toml.

## Matching in simulation

A kit device drawn as N parallel units is simulated with m=N mult=N, because the kit scales its threshold mismatch by 1/sqrt(l·w·mult) and m alone keeps a single unit's sigma. The project's own subcircuits are never given m. They are repeated instead.

## Layout of the sources

| Path | Contents |
|---|---|
| spice/ | One block a file, and the levels cotbias_analog and cotbias |
| layout/ | gdstk script of the drawn core and its picture (doc/layout.png) |
| rtl/seq.sv | Wake-up sequencer |
| rtl/trim_search.sv | Self-trim search, instanced by the sequencer |
| model/ | Verilog-A model of the output currents (OpenVAF) |
| flow/seq/ | Configuration, constraints and timing script of the sequencer in the stock OpenROAD flow |
| benches/ | ngspice testbenches, one a row group, block benches under benches/blocks/ (the drawn core, the output stack's headroom, the comparison block, the VDDA-good detector), and the sequencer's logic view for the macro benches (seq_event.v, seq_event.spice.in) |
| scripts/ | gm/ID tables, corner model headers, the whole-range corner list, sequencer synthesis to SPICE, the model bench and sweep, the sequencer's bench and flow, measurements, the Monte Carlo and whole-range summaries, datasheet plots |
| tests/ | pytest tests of the measurements, the model fit, the flow's report reading, the Monte Carlo and whole-range summaries and the sequencer, the sequencer's SystemVerilog testbenches, planted faults under tests/faults/ |
| signoff/ | Sign-off configurations (cotbias, core, crossings), the locked limits, shared parts (with the crossing and whole-range corners) and the pending list |
| doc/ | Datasheet with its plots, design review table, failure notes, pictures of the drawn core and the routed sequencer |

## Running

The project needs ngspice, OpenVAF, Yosys, Icarus Verilog, OpenROAD with the OpenROAD-flow-scripts flow under FLOW_HOME, Magic, netgen, KLayout, gdstk and numpy (PyPI), the sky130A PDK under PDK_ROOT and `signoff`, the sign-off tool. `make plots` also needs matplotlib (PyPI). Only a `signoff run` verdict of SIGNOFF PASS is signed off.

Build, then simulate the whole macro from EN to READY at typical and print its figures:

    make all sim

Run the tests and the sign-off, as CI does:

    .ci/run

`make gmid` writes the gm/ID tables that the device comments cite to build/gmid/. `make slowramp`, `make vdda-good` and `make trim-span` run `signoff run` on signoff/parts/slowramp.toml (READY's VDDA on a 1 ms ramp at the 60 corners), signoff/parts/vdda_good.toml (the detector's thresholds over the whole range and with mismatch) and the two trim span configurations, outside CI. `make crossings` runs every macro bench at the twelve crossing corners and writes build/crossings/results.txt, also outside CI. `make range-wake` and `make range-bias` run `signoff run` on signoff/parts/range_wake.toml and signoff/parts/range_bias.toml, whose rows hold the wake-up, the core bias, the start-up detectors, stability and ripple at the 60 corners of the whole range, outside CI. `make montecarlo` runs the accuracy bench with 100 samples at each locked corner (SAMPLES, SEED and MC_CORNERS change that) and prints each target as met or missed. `make range` runs chosen benches (RANGE_BENCHES, by default ripple and stability; headroom is the output stack's block bench) at the 60 corners of signoff/parts/range_corners.toml, which scripts/range_corners.py generates, and writes build/range/summary.txt with the worst of each figure. Both run outside CI. `make layout` draws the core into build/layout/, and `make layout-png` renders doc/layout.png.

The macro benches run the sequencer's gate netlist as logic: Icarus simulates it with the kit's functional cell models and unit delays inside ngspice's d_cosim, behind bridges at half of VDDD (benches/seq_event.v and benches/seq_event.spice.in, built into build/seq/). On transistor cells the 127-cell netlist made each macro bench two to three times slower. `make models seq-cost` runs the gate netlist alone on transistor cells at tt for 50 µs with CAL low (benches/blocks/seq_cost.sp) and prints ngspice's CPU time, outside CI. On the same netlist with CAL high and CMP low, both views ended on code 15 with SPAN_END high and raised READY at 61.501 µs (cells) and 61.505 µs (logic).

`make modelsweep` fits the model at tt and sweeps every trim code over −40 to 85 °C and 1.62, 1.8 and 1.98 V on it, into build/modelsweep/trim.csv (current, step and drift for each code) and grid.csv. `make seqflow` takes the sequencer through the stock flow into build/seqflow/ and renders doc/seqflow.png. `make plots` draws the datasheet's plots from the last sign-off run and the model sweep. The three run outside CI.
