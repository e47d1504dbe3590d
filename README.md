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

RESULTS_TABLE

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| vss | supply | 0 V | ground and substrate |
| in | input | near 0.7 V | photodiode cathode; the photocurrent leaves this node |
| out | output | vref to vref + 1.1 V | vref + Rt times the signal current, into up to 5 pF |
| vref | output | about 1.35 to 2.0 V | the output's zero, a high-impedance sense for a pseudo-differential ADC |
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

The IHP SG13G2 kit is expected under `$PDK_ROOT` (default /opt/pdk).

## Use

`make` builds the netlists and the sequencer, runs one frame at typical and prints the read
current, and writes build/frame_tt.png with `out` and the phases. `make test` runs the own tests
(measurements, netlist writer and sequencer) and then `signoff run` on
signoff/kirdarkcancel.toml. `make sim BENCH=pedestal CORNER=slow` runs one bench at one corner.

Rows that are not met yet, and parts of the specification that are not built yet, are listed in
signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: bias, rgc_in, mem, mem_amp, tg_sample, tg, opamp, lshift, nonoverlap |
| spice | upper levels: core, tia, phases, afe and the top, kirdarkcancel |
| rtl | the sequencer |
| benches | ngspice decks and the Tcl scripts that take their figures |
| scripts | synthesis, the SPICE netlist writer, the measurement library, plots |
| signoff | the sign-off configuration, its locked limits and the pending list |
| tests | own tests, their cases and the planted faults |
| doc | design notes and the design review |
