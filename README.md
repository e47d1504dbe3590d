# kirdarkcancel

kirdarkcancel is a duty-cycled readout channel for one photodiode on IHP SG13G2. Each frame it
samples the pixel's dark current into a dynamic current memory and subtracts it in place, so only
the signal reaches a 50 kOhm transimpedance stage. One sg13_hv PMOS on a 2 pF cap_cmim both
samples and returns the dark current, so its own mismatch drops out and only charge injection,
droop and the op-amp offset remain. A beta-multiplier bias, a regulated-cascode input stage,
cross-coupled level shifters and a SystemVerilog sequencer on sg13g2_stdcell complete it.

```
                 vdd ──────────────┬──────────────────────────┐
                   cap_cmim 2 pF   │ M1 memory PMOS           │ bias: beta multiplier,
        vbp_track ──S0──┬── g ─────┤                          │ start-up, power-down,
                        │          d1 ──[mem_amp]── gc        │ vref, vbp_track
                        │          │ M2 regulated cascode     │
                        └───S1─────x ───S2── y ──(-)\         │
                                   │           vref─(+) op-amp ├── out   (load 5 pF)
                                   │           y ── Rf 50k rppd ∥ Cf ── out
                           MC ─────┤ gate from booster (rgc_in)
                                   in ── photodiode (2 pF, current to vss)
                                   │  standing sink I_B0 10 uA, sleep clamp to vss
  sequencer (1.2 V logic) ── pwr_on, sample, hold ── level shifters ── S0 S1 S2, enables
```

## Results

Figures below are copied from the table that `signoff run signoff/kirdarkcancel.toml` wrote
(build/signoff/kirdarkcancel/spec/table.md) when `.ci/run` ran on a clean clone of revision
fd818ad on 2026-12-22. Every figure comes from the schematic: the leaf cells netlisted from
xschem with estimated wire loads, no layout is drawn yet. Rows with mismatch (pedestal) ran 10
fixed-seed samples at each corner. Rows marked not measured belong to parts that are not built
yet and stand in signoff/pending, as does the noise stretch row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual pedestal, input-referred, 10 uA dark sampled, 10 us hold, zero signal, no trim | at most 200 | 103.19 | nA | fast sample 7 | 1.9747 | 103.19 | met on the schematic |
| Integral nonlinearity over 0 to 20 uA, eleven-level stepped read, of full scale | at most 0.5 | 0.00062097 | % | slow | 0.00045639 | 0.00062097 | met on the schematic |
| Wake from the enable edge to the output within 0.5% of final, 10 uA tracked | at most 5 | 1.9316 | us | slow | 1.24 | 1.9316 | met on the schematic |
| Read-phase settling to within 0.5% of the final step | at most 2 | 0.7323 | us | slow | 0.44967 | 0.7323 | met on the schematic |
| Input node movement over 0 to 30 uA | at most 20 | 1.0052 | mV | slow | 0.9691 | 1.0052 | met on the schematic |
| Active power from both supplies | at most 1.4 | 0.47247 | mW | tt | 0.47247 | 0.47247 | met on the schematic |
| Power-down current from both supplies | at most 1 | 0.75027 | uA | fast | 0.75027 | 0.75027 | met on the schematic |
| Input-referred noise, rms, an estimate from .noise plus sampled kT/C | at most 15 | 29.722 | nA | fast | 18.044 | 29.722 | missed on the schematic (stretch) |
| Hold droop over 100 us at 85 C | at most 50 | 2.1571 | nA | fast temp=85 | 0.9468 | 2.1571 | met on the schematic (stretch) |
| Whole channel with its logic, one frame, signal read at typical | at least 9.7, at most 10.3 | 9.8622 | uA | tt | 9.8622 | 9.8622 | met on the schematic |
| Whole channel with its logic, one frame, signal read at every corner | at least 8.5, at most 11.5 | 8.9772 | uA | fast | 8.9772 | 10.77 | met on the schematic |
| Transimpedance loop phase margin, loaded by the core | at least 60 | 63.634 | deg | fast | 63.634 | 73.617 | met on the schematic |
| Input regulated-cascode loop phase margin, 2 pF photodiode, 0 to 30 uA | at least 60 | 66.868 | deg | fast | 66.868 | 69.132 | met on the schematic |
| Memory regulated-cascode loop phase margin | at least 60 | 86.068 | deg | fast | 86.068 | 87.457 | met on the schematic |
| Memory loop phase margin while sampling, 0 and 10 uA dark | at least 60 | 87.283 | deg | fast | 87.283 | 88.615 | met on the schematic |
| Bias start-up from the enable edge to within 1% of final | at most 2 | 0.25055 | us | slow | 0.18164 | 0.25055 | met on the schematic |
| Bias start-up on a 100 us supply ramp, from 95% of vdd to within 1% of final | at most 2 | 0 | us | tt | 0 | 0 | met on the schematic |
| Model against transistors on residual pedestal, same corner | at most 20 |  | nA |  |  |  | not measured |
| Self-checking sequencer bench with the model, failures | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus, unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Stock OpenROAD flow, routing violations | at most 0 |  |  |  |  |  | not measured |
| Setup slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |

One frame at typical from the `frame` bench of the same run (schematic), drawn by
scripts/plot_frame.tcl:

![out, vref and the sequencer outputs through one frame at typical](doc/frame_tt.png)

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| vss | supply | 0 V | ground and substrate |
| in | input | near 0.7 V | photodiode cathode; the photocurrent leaves this node |
| out | output | vref to vref + 1.1 V | vref + Rt times the signal current, into up to 5 pF |
| vref | output | 1.35 V (slow) to 1.67 V (fast) | the output's zero, a high-impedance sense for a pseudo-differential ADC |
| clk | input | vddd | 2 MHz clock, free-running |
| rst_n | input | vddd | asynchronous reset, active low |
| en | input | vddd | a rising edge starts a frame; frames follow back to back while it stays high |
| valid | output | vddd | high during READ, when `out` holds the signal |

One frame is WAKE (10 clock cycles after the synchronised enable), SAMPLE (4), HOLD (20) and
READ (8). The analog part wakes at the enable edge itself, and the sequencer holds every
flip-flop but its two-stage enable synchroniser behind a clock gate while it sleeps.

## Tools

The project needs the tools below, as installed on the build machine or from Debian's
packages; `.ci/run` installs any that are missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and judges each row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| ngspice 45 | every circuit simulation |
| xschem | netlists the leaf cells into build/netlist |
| Yosys (with read_slang) | synthesises the sequencer to sg13g2_stdcell |
| Icarus Verilog | the sequencer testbench |
| tclsh and tcllib | the measurements, the netlist writer and the tests |
| gnuplot | the frame plot of `make` |
| Magic | draws the core from layout/core.tcl into build/layout/core.gds; `signoff` extracts it |
| Netgen and KLayout | LVS and the kit's DRC deck inside `signoff`; KLayout also draws doc/core_layout.png |

The IHP SG13G2 kit is expected under `$PDK_ROOT` (default /opt/pdk).

## Use

`make` builds the netlists, the sequencer and the core's layout, runs one frame at typical (about
10 minutes) and prints the read current, and writes build/frame_tt.png with `out` and the phases.
`make test` runs the own tests (measurements, table scripts, netlist writer and sequencer) and then
`signoff run` on every configuration in signoff/: kirdarkcancel.toml (every row of the
specification, with the core extracted) and core.toml (the drawn core alone: DRC, LVS and read
settling on its extraction). `make sim BENCH=pedestal CORNER=slow` runs one bench at one corner.

Records too long for CI are make targets whose results are committed in doc/:

| Target | Runs | Writes |
|---|---|---|
| `make mismatch JOBS=8` | the pedestal with 100 mismatch samples at each corner | doc/mismatch.rst |
| `make crossings JOBS=8` | each block's shortest bench at seven corner crossings, the pedestal with 5 samples | doc/crossings.rst |
| `make extracted` | pedestal and settling on the schematic core, beside the last sign-off run on the extracted core | doc/extracted.rst |
| `make layout-picture` | a picture of build/layout/core.gds | doc/core_layout.png |

Rows that are not met yet, and parts of the specification that are not built yet, are listed in
signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: bias, rgc_in, mem, mem_amp, tg_sample, tg, opamp, lshift, nonoverlap |
| spice | upper levels: core, tia, phases, afe and the top, kirdarkcancel |
| layout | core.tcl, the Magic script that draws the core |
| crossings | the configuration of the corner crossings, run outside CI |
| rtl | the sequencer |
| benches | ngspice decks and the Tcl scripts that take their figures |
| scripts | synthesis, the SPICE netlist writer, the measurement library, plots |
| signoff | the two sign-off configurations, their locked limits and the pending list |
| tests | own tests, their cases and the planted faults |
| doc | design notes, the design review, the recorded mismatch, crossing and extracted tables, plots |
