# Cotbias

Cotbias is a power-gated bias macro for a SKY130 microcontroller. It sources four cascoded 1 µA currents into diode loads held between 0.3 and 1.1 V, within ±5% over temperature, supply and output voltage after a 27 °C trim. A continuous-time BJT front end makes a PTAT current and a CTAT current. Two pnp_05v5 devices run at a 7:1 ratio with Kelvin-sensed emitters, A1 forces their ΔVBE across R1 and A2 forces VBE across R2. A cascoded pfet_01v8_lvt mirror sums the two currents, a 4-bit trim DAC scales the sum and four cascoded outputs copy it. A sequencer on the digital supply wakes the analog blocks, keeps the outputs clamped while they settle and raises READY.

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

Every figure below comes from the schematic (transistors, kit devices, estimated wire loads) in `signoff run signoff/cotbias.toml`, run on 2026-12-22 at the corners tt (1.8 V, 27 °C), ss_cold (1.62 V, −40 °C, res and cap high) and ff_hot (1.98 V, 85 °C, res and cap low). Accuracy rows hold 12 mismatch samples a corner.

| Row | Limit | Worst over the corners | Met |
|---|---|---|---|
| function_typical, error at code 8, tt | 5% | 1.26% | yes |
| function_corners, error at code 8 | 20% | 18.2% | yes |
| accuracy_trimmed | 5% | 9.95% (ss_cold) | no |
| untrimmed_spread (reported) | | 13.0% | |
| supply_ripple | 0.5% | 0.48% | yes |
| ready_enable_time | 20 µs | 17.5 µs | yes |
| ready_enable_settle | 1% | 34.7% (ss_cold), 0.03% at tt | no |
| ready_ramp_time | 20 µs | 15.0 µs | yes |
| ready_ramp_settle | 1% | 44.3% (ss_cold), 0.01% at tt | no |
| startup_slow_ramp | ≥ 0.75 µA | 0.88 µA | yes |
| powerdown_current, ff_hot | 50 nA | 6.8 nA | yes |
| supply_current, tt | 40 µA | 25.8 µA | yes |
| pm_ptat | ≥ 50° | 79.9° | yes |
| pm_ctat | ≥ 50° | 82.3° | yes |

The Verilog-A model, the sequencer's self-checking bench and its OpenROAD flow are not built yet. Their rows, and every row that is missed, stand in signoff/pending with the measured figure.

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

VDDD must be up before VDDA is switched on. READY is guaranteed for a VDDA ramp of 0.36 V/µs or faster with EN high, or with EN raised after VDDA reaches 1.62 V. EN must go low before VDDA is switched off, and may rise again only once VDDA is below avdd_ok's falling threshold or back above 1.62 V, because avdd_ok does not fall on a short dip and READY would stay high over outputs without headroom.

On a 1 ms VDDA ramp with EN high, READY rises at VDDA = 1.05 V at tt, 1.14 V at ss and 1.00 V at ff (`make slowramp`, schematic, run on 2026-12-22, with VDDA ramped to 1.8, 1.62 and 1.98 V), well below the 1.5 V that outputs at 1.1 V need. This is why the ramp condition above applies.

## Layout of the sources

| Path | Contents |
|---|---|
| spice/ | One block a file, and the levels cotbias_analog and cotbias |
| rtl/seq.sv | Wake-up sequencer |
| benches/ | ngspice testbenches, one a row group |
| scripts/ | gm/ID tables, corner model headers, sequencer synthesis to SPICE, measurements |
| tests/ | pytest tests of the measurements and the sequencer |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table and failure notes |

## Running

The project needs ngspice, Yosys, Icarus Verilog, the sky130A PDK under PDK_ROOT and `signoff`, the sign-off tool. Only a `signoff run` verdict of SIGNOFF PASS is signed off.

Build, then simulate the whole macro from EN to READY at typical and print its figures:

    make all sim

Run the tests and the sign-off, as CI does:

    .ci/run

`make gmid` writes the gm/ID tables that the device comments cite to build/gmid/. `make slowramp` ramps VDDA over 1 ms with EN high through the whole macro at each corner and records the VDDA at which READY rises. It runs outside CI.
