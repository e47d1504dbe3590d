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

The configurations of the drawn core and of the drawn bias end **SIGNOFF PASS**, and the models
configuration ends **SIGNOFF OPEN**: every row is met except the two own noise rows of the modes,
which stand in signoff/pending with their best figures and three recorded attempts each. The
figures below are copied from the tables that `signoff run` wrote (build/signoff/kirdarkcancel,
build/signoff/core and build/signoff/bias, each under spec/table.md) when `.ci/run` ran on a
clean clone of revision 8f0e4d4 on 2026-12-24, with an empty HOME. That CI run took 28 minutes 3 seconds on 8
cores and exited 0. The full datasheet, with
every row at each corner, the modes, the model's parameters, power, noise and area, is
[doc/datasheet.rst](doc/datasheet.rst). Its tables were written by scripts/datasheet_tables.tcl
from the same run.

The core and the bias are drawn. Every bench simulates Magic's extraction of their layouts,
with the other blocks as xschem schematics carrying estimated wire loads. The benches that open
a loop inside the core (stab_in, stab_mem, stab_sample, noise) run on the core's schematic with
the extracted bias, and offset and startup have the extracted bias and no core. The rows that the
drawn bias moved by more than 1% of their limits are listed in doc/drawn_bias.rst. Note that `signoff` prints "met on the schematic" for every row of the models
configuration, because some blocks stay schematic there. Only the core's own configuration
labels its row extracted. Rows with mismatch ran 10 fixed-seed samples.

| Row | Limit | Worst | Unit | Where | Netlist of the core | Status |
|---|---|---|---|---|---|---|
| Residual pedestal, 10 uA dark, 10 us hold, zero signal, no trim | at most 200 | 46.0 | nA | fast, 10 samples | extracted | met |
| Integral nonlinearity over 0 to 20 uA, of full scale | at most 0.5 | 0.0029 | % | slow | extracted | met |
| Wake from the enable edge, 0.5% of final, 10 uA tracked | at most 5 | 2.89 | us | slow | extracted | met |
| Read-phase settling to 0.5% of the step (both configurations) | at most 2 | 1.25 | us | slow | extracted | met |
| Input node movement over 0 to 30 uA | at most 20 | 1.02 | mV | slow | extracted | met |
| Active power from both supplies | at most 1.4 | 0.754 | mW | tt | extracted | met |
| Power-down current from both supplies | at most 1 | 0.758 | uA | fast | extracted | met |
| Input-referred noise of `out` - `vref`, .noise of the read path and of `g` in SAMPLE, combined by device (stretch) | at most 15 | 9.55 | nA | fast | schematic | met |
| Hold droop over 100 us at 85 C (stretch) | at most 50 | 0.940 | nA | fast | extracted | met |
| One frame with the sequencer, read at typical | 9.7 to 10.3 | 9.86 | uA | tt | extracted | met |
| One frame with the sequencer, read at every corner | 8.5 to 11.5 | 8.98 | uA | fast | extracted | met |
| Transimpedance loop phase margin, loaded by the core | at least 60 | 74.7 | deg | fast | extracted | met |
| Input regulated-cascode loop phase margin | at least 60 | 66.3 | deg | fast | schematic | met |
| Memory regulated-cascode loop phase margin | at least 60 | 86.1 | deg | fast | schematic | met |
| Memory loop phase margin while sampling | at least 60 | 87.3 | deg | fast | schematic | met |
| Bias start-up from the enable edge | at most 2 | 1.74 | us | slow | extracted bias, no core | met |
| Bias start-up from the enable edge, on the extracted bias (bias configuration) | at most 2 | 1.73 | us | slow | extracted bias, no core | met |
| Bias start-up on a 100 us supply ramp | at most 2 | 0 | us | every corner | extracted bias, no core | met |
| Model against transistors on residual pedestal | at most 20 | 1.02 | nA | slow | model against extracted | met |
| Sequencer bench with the model, failures (RTL and gates, both modes) | at most 0 | 0 | | tt | model | met |
| Reset test in Icarus, unknown outputs at any change after reset | at most 0 | 0 | | tt | RTL and gates | met |
| Stock OpenROAD flow, routing violations | at most 0 | 0 | | | routed sequencer | met |
| Setup slack at slow, 5% derate | at least 0 | 6.90 | ns | | routed sequencer | met |
| Hold slack at fast, 5% derate | at least 0 | 0.116 | ns | | routed sequencer | met |
| Least break-before-make gap (own row) | at least 1 | 1.69 | ns | tt | extracted | met |
| Greatest break-before-make gap (own row) | at most 5 | 1.83 | ns | slow | extracted | met |
| Time with S1 and S2 both closed, from vdd without vddd (own row) | at most 0 | 0 | ns | every corner | extracted | met |
| Pedestal of the frame after 30 uA through WAKE and SAMPLE (own row) | at most 200 | 14.7 | nA | fast | extracted | met |
| Op-amp offset, sigma of 10 samples (own row) | at most 1 | 0.736 | mV | slow | extracted bias, no core | met |
| Track-mode intercept, nominal (own row) | at most 0.2 | 0.059 | uA | fast | extracted | met |
| Track-mode intercept, worst of 10 samples (own row) | at most 1 | 0.501 | uA | tt (samples at tt only) | extracted | met |
| `out` parked at `vss` over 2 ms of SLEEP (own row) | at most 0.05 | 0.000001 | V | fast | extracted | met |
| `vref` parked at `vss` over 2 ms of SLEEP (own row) | at most 0.05 | 0.0000008 | V | tt | extracted | met |
| Wake after 2 ms of SLEEP (own row) | at most 5 | 2.45 | us | slow | extracted | met |
| Wake from the filter nodes at 0 V, at vdd and near their operating value (own row) | at most 3 | 2.90 | us | slow, filters at vdd | extracted | met |
| Pedestal change for a 100 mV vdd step 0.1 us after the HOLD edge, mid-HOLD, or 1 or 0.5 us before the read, both signs (own row) | at most 10 | 9.08 | nA | fast (7.0 at tt, 5.4 at slow) | extracted | met |
| Pedestal after the 63-cycle hold, 10 samples (own row) | at most 200 | 45.7 | nA | fast | extracted | met |
| Noise of `out` - `vref` at fast, combined estimate (own row) | at most 6 | 9.55 | nA | fast | schematic | **pending** |
| Bias share of the combined noise power of `out` - `vref` (own row) | at most 25 | 59.9 | % | fast | schematic | **pending** |
| Power-down current from `vdd` alone (own row) | at most 0.05 | 0.005 | uA | fast | extracted | met |
| Power-down current with the modes' logic (own row) | at most 0.91 | 0.758 | uA | fast | extracted | met |
| Model against transistors, 10 uA read in a frame (own row) | at most 20 | 0.201 | nA | fast | model against extracted | met |
| Model against transistors, 50 us hold (own row) | at most 20 | 0.763 | nA | tt | model against extracted | met |
| Model against transistors, next frame with the dark current stepped (own row) | at most 20 | 0.694 | nA | tt | model against extracted | met |
| Model's transimpedance from the tia block run (own row) | 42.5 to 57.5 | 44.9 | kOhm | fast | no core | met |
| Model against transistors, 10 uA read in track mode (own row) | at most 20 | 0.218 | nA | fast | model against extracted | met |
| Model against transistors, 63-cycle hold at 85 C (own row) | at most 20 | 2.88 | nA | slow | model against extracted | met |
| First frame's pedestal after a power-up with `en` high, 1 us `vdd` ramp (own row) | at most 50 | 15.8 | nA | fast | extracted | met |
| Wake from `vdd` at 95% with `en` high (own row) | at most 5 | 2.75 | us | slow | extracted | met |

The noise estimate now adds, device by device, the noise sampled onto `g` in SAMPLE to the read
path's, with the correlation that a 20-cycle hold leaves (4 and 63 cycles are printed beside
it). The sampled part lies mostly above 16 kHz, where the hold no longer cancels it, so the
figure rose from 7.27 to 9.55 nA at fast. The two noise rows are open after three attempts,
each recorded with the rows on the earlier estimate: a ten times longer filter resistor, a
larger beta-multiplier core, and low-gm mirror outputs on top of both. Each met 6 nA there but
lost a row that the design meets today: a start-up row, wake from the filter states or the
track intercept. doc/design_notes.rst explains why.

A 100 mV step of `vdd` at any of four moments of HOLD now moves the pedestal by at most 9.1 nA.
The filter resistors' bodies sit on their capacitors' rails, `g` is the hold capacitor's bottom
plate over a shielded plane with its wiring shielded, S0 is a PMOS alone, and `vref`'s filter is
split between `vdd` and `vss`. In the drawn bias `pbf` is likewise its capacitor's bottom plate
over a `vdd` plane, between `vdd` guard lines, and the wake logic has a row of its own away from
the filter nodes. With `en` already high when `vdd` rises, the wake timer now starts
from `vdd`, so the first frame reads within 16 nA. doc/design_notes.rst has the steps.

The transistor pedestal at nominal is only -12 to -15 nA, so a null model that predicts zero
would also meet the 20 nA agreement row, and the 63-cycle hold cannot tell them apart either.
The `model` bench prints what such a model misses by. The 10 uA read in a frame and the track
read tell the two apart: the null model misses them by 140 to 1,140 nA and 194 to 1,196 nA.

Five planted faults run in CI, and each is caught: the start-up sense slip in the bias's
schematic and layout (`bias_startup_ramp`),
Rf drawn at half its length (`model_rt`), the HOLD count one cycle short (`logic_bench`), the S1
gate via missing in the core's layout (LVS in core.toml) and the Via2 missing from r1's lead in
the bias's layout (LVS in bias.toml).

The drawn core passes the kit's DRC deck with zero errors and matches its schematic in LVS
(`signoff run signoff/core.toml`). It covers 15,467 um2, and its extracted wiring adds 346 fF,
more than before because `g` now couples to its `vdd` shields instead of the substrate. The drawn bias passes the same checks in `signoff run signoff/bias.toml`
in the same CI run. It covers 34,913 um2 with its six MIM capacitors over the resistors and the
wake logic, its extracted wiring adds 2,003 fF, and on that extraction it starts within 1% in
1.73 us at slow.
Both blocks pass the kit's antenna rules (`make antenna`). The op-amp with Rf and Cf and the
phase driver are not drawn yet.
The sequencer, placed and routed by the stock flow, has a 62.4 x 60.5 um core. Pedestal and
settling with the core as schematic and as extraction are compared in doc/extracted.rst, from
the same CI run. Records outside CI are in doc/mismatch.rst (100 mismatch samples at each
corner, worst 47.4 nA at fast), doc/crossings.rst (seven corner crossings, every row met) and doc/pedestal_sweep.rst (the pedestal
against dark current); each names the revision it was run on.

![The drawn core: memory, amplifier and switches at left, input stage at right, the hold, I_B0 filter and booster capacitors above](doc/core_layout.png)

![The drawn bias: output mirrors at the bottom edge, the beta multiplier, the filter mirrors, the bypass switches and the wake logic in rows above, the rppd resistors on top under the MIM capacitors, cfp over its vdd plane at top left](doc/bias_layout.png)

One frame at typical from the `frame` bench of the same CI run, with the core extracted, drawn by
scripts/plot_frame.tcl:

![out, vref and the sequencer outputs through one frame at typical](doc/datasheet_frame.png)

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| vss | supply | 0 V | ground and substrate |
| in | input | near 0.7 V | photodiode cathode; the photocurrent leaves this node |
| out | output | vref to vref + 1.1 V; vss in SLEEP | vref + Rt times the signal current, into up to 5 pF |
| vref | output | 1.35 V (slow) to 1.67 V (fast), mean of the offset bench's samples; vss in SLEEP | the output's zero, a high-impedance sense for a pseudo-differential ADC, filtered by 1.2 pF to vdd and 0.3 pF to vss inside. Every figure is taken with vref unloaded. Capacitance on vref slows the wake of out, though not that of out - vref. A converter that samples vref onto a capacitor reads it through a buffer. |
| clk | input | vddd | 2 MHz clock, free-running |
| rst_n | input | vddd | asynchronous reset, active low |
| en | input | vddd | a rising edge starts a frame; frames follow back to back while it stays high |
| track | input | vddd | high for track mode: the channel stays in WAKE and `out` reads the whole photocurrent; static while `en` is high |
| hold_cycles[5:0] | input | vddd | HOLD length, 4 to 63 cycles (below 4 gives 4); tie to 20 for the default frame; static while `en` is high |
| valid | output | vddd | high during READ, or in track mode after the WAKE count, when `out` holds the reading |

One frame is WAKE (10 clock cycles after the synchronised enable), SAMPLE (4), HOLD
(`hold_cycles`, 20 by default) and READ (8). The analog part wakes at the enable edge itself, and
the sequencer holds every flip-flop but its two-stage enable synchroniser behind a clock gate
while it sleeps. In SLEEP `out` and `vref` are parked at `vss`. The bias lines are filtered
(0.5 MOhm and 5 pF behind each mirror gate) and bypassed by a short timer at each wake, so the
wake time does not depend on how long the channel slept.

## Tools

The project needs the tools below, as installed on the build machine or from Debian's
packages; `.ci/run` installs any that are missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and judges each row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| ngspice 45 | every circuit simulation |
| xschem | netlists the leaf cells into build/netlist |
| Yosys (with read_slang) | synthesises the sequencer to sg13g2_stdcell |
| Icarus Verilog | the sequencer testbench, the real-number model in the `model` and `logic` benches, the reset test |
| OpenROAD flow scripts (`$FLOW_HOME`, default /opt/orfs/flow) with OpenROAD | the stock flow that places and routes the sequencer for the `flow` bench; not a Debian package, so `.ci/run` stops if it is missing |
| tclsh and tcllib | the measurements, the netlist writer and the tests |
| gnuplot | the frame plot of `make` and the datasheet's plots |
| Magic | draws the core and the bias from layout/core.tcl and layout/bias.tcl into build/layout; `signoff` extracts them |
| Netgen and KLayout | LVS and the kit's DRC deck inside `signoff`; KLayout also adds EXTBlock over the bias's rppd, runs the kit's antenna rules (`make antenna`) and draws the layout pictures |

The IHP SG13G2 kit is expected under `$PDK_ROOT` (default /opt/pdk).

## Use

`make` builds the netlists, the sequencer and the layouts of the core and the bias, runs one frame at typical (about
10 minutes) and prints the read current, and writes build/frame_tt.png with `out` and the phases.
`make test` runs the own tests (measurements, table scripts, netlist writer and sequencer) and then
`signoff run` on every configuration in signoff/: kirdarkcancel.toml (every row of the
specification, with the core extracted), core.toml (the drawn core alone: DRC, LVS and read
settling on its extraction) and bias.toml (the drawn bias alone: DRC, LVS and start-up on its
extraction). `make sim BENCH=pedestal CORNER=slow` runs one bench at one corner. `signoff` does
not check antennas, so `make antenna` runs the kit's KLayout deck in antenna-only mode on both
drawn blocks into build/antenna; scripts/antenna.tcl reads each report and fails on any
violation, and on a report or log that is missing, garbled or cut short.

Records too long for CI are make targets whose results are committed in doc/:

| Target | Runs | Writes |
|---|---|---|
| `make mismatch JOBS=8` | the pedestal with 100 mismatch samples at each corner | doc/mismatch.rst |
| `make crossings JOBS=8` | each block's shortest bench at seven corner crossings, the pedestal with 5 samples | doc/crossings.rst |
| `make extracted` | pedestal and settling on the schematic core, beside the last sign-off run on the extracted core | doc/extracted.rst |
| `make layout-picture` | pictures of build/layout/core.gds and build/layout/bias.gds | doc/core_layout.png, doc/bias_layout.png |
| `make pedestal-sweep JOBS=3` | the pedestal against dark current, 0 to 10 uA, at each corner on nominal devices | doc/pedestal_sweep.rst, doc/pedestal_sweep.png |
| `make datasheet` | the datasheet's tables and plots from the last sign-off run of the three configurations | doc/datasheet_tables.rst and its plots |
| `make flow`, `make flow-picture` | the stock OpenROAD flow on the sequencer into build/flow, and a picture of the routed block | doc/sequencer_routed.png |

Rows that are not met yet, and parts of the specification that are not built yet, are listed in
signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: bias, mem, opamp, lshift, nonoverlap and its break_before_make channel (drawn wired, with their symbols), rgc_in, mem_amp, tg_sample, tg |
| spice | upper levels: core, tia, phases, afe and the top, kirdarkcancel |
| layout | core.tcl and bias.tcl, the Magic scripts that draw the core and the bias, their shared helpers in draw.tcl, and extblock.py |
| crossings | the configuration of the corner crossings, run outside CI |
| rtl | the sequencer |
| model | the real-number model of the analog channel and its Icarus testbenches |
| flow | the stock OpenROAD flow's configuration and constraints for the sequencer |
| sweeps | the configuration of the pedestal against dark current, run outside CI |
| benches | ngspice decks and the Tcl scripts that take their figures |
| scripts | synthesis, the SPICE netlist writer, the measurement library, plots |
| signoff | the three sign-off configurations, their locked limits and the pending list |
| tests | own tests, their cases and the planted faults |
| doc | design notes, the design review, the recorded mismatch, crossing and extracted tables, the records of the noise attempts, plots |
