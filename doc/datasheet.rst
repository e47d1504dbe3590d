kirdarkcancel datasheet
=======================

kirdarkcancel is a duty-cycled readout channel for one photodiode on IHP SG13G2. Each frame it
samples the pixel's dark current into a dynamic current memory and subtracts it in place, so
only the signal reaches a 50 kOhm transimpedance stage. The photodiode carries 0 to 20 uA of
signal on up to 10 uA of dark current, and the output reads 1.0 V above ``vref`` at full scale.

One sg13_hv PMOS on a 2 pF cap_cmim both samples the dark current and returns it, so its own
mismatch drops out. What remains is the sample switch's charge injection, hold droop, the
op-amp's offset and the finite output resistance at the memory node. A beta-multiplier bias, a
regulated-cascode input stage, a two-stage Miller op-amp with rppd feedback, cross-coupled level
shifters and a SystemVerilog sequencer on sg13g2_stdcell complete the channel. Every analog
device is sg13_hv at 3.0 to 3.6 V, and the sequencer runs at 1.08 to 1.32 V.

Block diagram
-------------

The photocurrent leaves ``in``. The memory PMOS M1 supplies that current from ``vdd`` through its
regulated cascode into ``x``, and the NMOS cascode MC of the input stage carries it on to ``in``.
During a read the transimpedance stage supplies only the difference, so ``out`` rises above
``vref`` by Rt times the signal.

::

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

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Level
     - Use
   * - ``vdd``
     - supply
     - analog
     - 3.0 to 3.6 V
     - analog supply of the bias, core, op-amp and phase driver
   * - ``vddd``
     - supply
     - logic
     - 1.08 to 1.32 V
     - sequencer and the low side of the level shifters
   * - ``vss``
     - supply
     - both
     - 0 V
     - ground and substrate
   * - ``in``
     - input
     - analog
     - near 0.7 V
     - photodiode cathode, the photocurrent leaves this node
   * - ``out``
     - output
     - analog
     - ``vref`` to ``vref`` + 1.1 V, ``vss`` in SLEEP
     - ``vref`` + Rt times the signal current, into up to 5 pF, valid while ``valid`` is high
   * - ``vref``
     - output
     - analog
     - 1.35 V (slow) to 1.67 V (fast), ``vss`` in SLEEP
     - the output's zero, a high-impedance sense for a pseudo-differential ADC, filtered by
       1.2 pF to ``vdd`` and 0.3 pF to ``vss`` inside. Every figure is taken with ``vref``
       unloaded. Capacitance on ``vref`` slows the wake of ``out``, though not that of ``out`` -
       ``vref``. A converter that samples ``vref`` onto a capacitor reads it through a buffer.
   * - ``clk``
     - input
     - logic
     - ``vddd``
     - 2 MHz clock, free-running
   * - ``rst_n``
     - input
     - logic
     - ``vddd``
     - asynchronous reset, active low
   * - ``en``
     - input
     - logic
     - ``vddd``
     - a rising edge starts a frame, and frames follow back to back while it stays high
   * - ``track``
     - input
     - logic
     - ``vddd``
     - high for track mode, low for frames; read when the enable leaves SLEEP, static while
       ``en`` is high
   * - ``hold_cycles[5:0]``
     - input
     - logic
     - ``vddd``
     - HOLD length in clock cycles, 4 to 63 (values below 4 give 4), static while ``en`` is
       high; tie to 20 (010100) for the default frame
   * - ``valid``
     - output
     - logic
     - ``vddd``
     - high during READ, when ``out`` holds the signal

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Least
     - Typical
     - Greatest
     - Unit
   * - Analog supply ``vdd``
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Logic supply ``vddd``
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Clock ``clk``
     -
     - 2
     -
     - MHz
   * - Signal current
     - 0
     -
     - 20
     - uA
   * - Dark current
     - 0
     -
     - 10
     - uA
   * - Photodiode capacitance
     -
     - 2
     -
     - pF
   * - Load on ``out``
     -
     -
     - 5
     - pF
   * - Load on ``vref``
     -
     -
     - none beyond a high-impedance input
     -

Every figure below is taken at one of three corners, which pair the process with the ends of
both supply ranges and of the temperature range:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors and capacitors
     - ``vdd`` (V)
     - ``vddd`` (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 3.3
     - 1.2
     - 27
   * - slow
     - ss
     - wcs
     - 3.0
     - 1.08
     - -20
   * - fast
     - ff
     - bcs
     - 3.6
     - 1.32
     - 85

Frame timing
------------

A rising edge of ``en`` starts one frame. ``en`` is synchronised by two flip-flops on the
free-running clock, and every other flip-flop of the sequencer sits behind a kit clock gate that
is off in SLEEP. ``pwr_on`` is ``en`` or any state but SLEEP, so the analog part wakes at the enable
edge itself and the logic only counts the WAKE cycles. A frame always runs to its end. With
``en`` still high at the end of READ the next frame starts at SAMPLE, so frames can run back to
back.

.. list-table::
   :header-rows: 1

   * - State
     - Cycles at 2 MHz
     - S0 track
     - S1 sample
     - S2 read
     - ``sample``
     - ``hold``
     - ``valid``
     - ``out``
   * - SLEEP
     - until ``en`` rises
     - on
     - off
     - on
     - 0
     - 0
     - 0
     - parked at ``vss`` with ``vref``
   * - WAKE
     - 10 after synchronisation (5 us)
     - on
     - off
     - on
     - 0
     - 0
     - 0
     - ``vref`` + Rt times the whole photocurrent
   * - SAMPLE
     - 4 (2 us)
     - off
     - on
     - off
     - 1
     - 1
     - 0
     - ``vref``
   * - HOLD
     - ``hold_cycles``, 4 to 63 (2 to 31.5 us), 20 by default
     - off
     - off
     - on
     - 0
     - 1
     - 0
     - ``vref`` + Rt times the signal
   * - READ
     - 8 (4 us)
     - off
     - off
     - on
     - 0
     - 1
     - 1
     - ``vref`` + Rt times the signal
   * - TRACK
     - until ``en`` falls, after the WAKE count
     - on
     - off
     - on
     - 0
     - 0
     - 1
     - ``vref`` + Rt times the whole photocurrent

In WAKE the memory gate sits on ``vbp_track``, a replica of M1 and its cascode with its drain
held as the memory amplifier holds M1's, so M1 sources the standing current I_B0 to within about
0.1 uA, and ``out`` follows the whole photocurrent. TRACK keeps that configuration and raises
``valid`` (see Modes below). HOLD and
READ share one analog configuration, so ``x`` never floats while light may arrive, and READ only
raises ``valid``. The phase driver closes S1 only after S0 and S2 have opened, and S0 or S2 only
after S1 has opened. In SLEEP the input clamp holds ``in`` at ``vss``, and until ``vddd`` is present
the phase driver keeps the SLEEP configuration.

.. figure:: frame_timing.png
   :alt: en, pwr_on, sample, hold and valid through one frame

   One frame at tt, with the states marked, from the ``frame`` bench of the |run|. The
   sequencer is simulated as its synthesised kit cells, the core as its extraction and the other
   blocks as schematics. Enable rises at 2.1 us and falls at 4.1 us.

.. figure:: datasheet_frame.png
   :alt: out and vref, and the sequencer outputs, through one frame at tt

   ``out`` and ``vref`` through the same frame of the |run|, drawn by scripts/plot_frame.tcl,
   with 10 uA of dark current throughout and 10 uA of signal from 14 us, inside HOLD. ``out`` reads the signal in READ and drifts once the frame
   has ended.

SLEEP and wake
--------------

In SLEEP the bias, the op-amp and the input stage are off, the input clamp holds ``in`` at
``vss``, and ``out`` and ``vref`` are parked at ``vss`` by two clamps that close at SLEEP entry.
The charge of the load and of ``vref``'s filter is taken then, in about 0.1 us, so neither pin
drifts into the power-down window however long SLEEP lasts, and a converter that keeps
converting sees both pins equal. The ``vref`` replica is cut in SLEEP, so the clamp draws no
current. ``vdd`` then draws only leakage, a few nA at fast.

The bias lines that reach I_B0, ``vref`` and the op-amp are filtered by 0.5 MOhm of rppd and
5 pF of cap_cmim behind their mirror gates (a 64 kHz corner), each fed by its own diode rather
than by the beta multiplier's nodes. The filters cannot hold their charge through a long
SLEEP, so they start from the rails at every wake. For the first microsecond or so an RC timer
from ``pwr_b`` adds 25 uA through each filter diode and onto the memory gate's replica, and then
keeps the filter resistors bypassed for about another microsecond, so that every line has
settled before SAMPLE. The wake time from the enable edge therefore does not depend on how long
the channel slept, nor on where the filter nodes start.

Modes
-----

Two static inputs choose how a frame runs. Both are read by the sequencer at one edge only, so
changing them while ``en`` is high is harmless: it takes effect at the next such edge and never
gives a forbidden pair of switch phases.

Hold length
~~~~~~~~~~~

``hold_cycles`` sets HOLD to 4 to 63 clock cycles (2 to 31.5 us at 2 MHz), and values below 4
give 4. It is loaded into the sequencer's counter at the SAMPLE to HOLD edge. The system can
then place its light pulse inside HOLD and keep the LED on for no longer than it needs, which
usually dominates a sensor's power. READ still comes at least 2 us after the HOLD edge, above
the 1.3 us that the read needs to settle. Tie it to 20 (binary 010100) for the frame of the
specification. After the longest hold, 63 cycles, the worst pedestal of 10 mismatch samples at
fast (85 C) is 45.7 nA, against 46.0 nA after the 20-cycle hold, in the |run|.

Track mode
~~~~~~~~~~

With ``track`` high when the enable leaves SLEEP, the channel stays in WAKE after the WAKE
count and raises ``valid`` until ``en`` falls. ``out`` then reads ``vref`` plus Rt times the
whole photocurrent, dark current included, from 0 to 25 uA (it clips above about 25 uA at
slow). In WAKE the memory transistor works as a static mirror of its replica, so its mismatch
no longer cancels. The ``track`` bench reads 0, 10 and 20 uA, takes Rt from its own slope and
refers the intercept to the input. In the |run| the intercept is 0.03 to 0.06 uA on nominal
devices, and the worst of 10 mismatch samples at tt is 0.50 uA. The clean-clone CI run of
revision a11485d also ran the samples at slow and fast, with worst cases of 0.65 and 0.77 uA on
the bias of that time; CI now runs them at tt only, to stay within its time. Track mode therefore reads the
dark level to a few percent of full scale, and the frame is the precise mode.

Supply rejection in HOLD
~~~~~~~~~~~~~~~~~~~~~~~~

The held current is referred to ``vdd`` through the hold capacitor, and every filter of the bias
has its resistor's body on the rail its capacitor returns to. ``g`` is the hold capacitor's
bottom plate, shielded from the substrate by a ``vdd`` plane and ring, and its wiring runs over
``vdd`` shields, so its parasitics to ``vss`` are 3.6 fF in the extraction. The ``supply_step``
bench steps ``vdd`` by +100 or -100 mV at 0.1 us after the HOLD edge, mid-HOLD, and 1 us and
0.5 us before the read, each against the same run without the step. The worst of the eight
moves the pedestal by 7.0 nA at tt, 5.4 nA at slow and 9.1 nA at fast in the |run|. In the drawn
bias ``pbf``, which sets I_B0 through its output mirror, is its filter capacitor's bottom plate
over a ``vdd`` plane and runs between ``vdd`` guard lines, and ``mnd`` is 6 um long.

Power-up with the enable high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wake timer's capacitor returns to ``vdd``, so ``vdd`` rising with ``en`` already high is a
wake like any other. The ``powerup`` bench raises ``vddd`` and the enable first and ``vdd`` over
1 us, then samples at 6 us. The first frame's pedestal is at most 15.8 nA, and ``out`` is within
0.5% of its final value 2.75 us after ``vdd`` passes 95% at slow, in the |run|.

Noise as the converter reads it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A pseudo-differential converter reads ``out`` - ``vref``, and ``vref``'s own noise is common to
both pins. The held current carries the noise that each device put on ``g`` when S1 opened, and
the read subtracts the same device's noise a hold later, so the two cancel below about
1/(2 pi T) and add above it. The estimate takes each device's read-path density from ``.noise``
in HOLD and its sampled density from ``.noise`` of ``g`` in SAMPLE times gm of M1, and combines
them for a hold of 20 cycles. It is 7.9, 6.5 and 9.6 nA rms at tt, slow and fast in the |run|,
of which the read path alone is 5.8, 4.7 and 7.1 nA and the sampled part 7.0, 5.8 and 8.1 nA.
For ``out`` alone it is 9.0, 7.3 and 11.1 nA. The bias gives 56 to 60% of the combined power,
so the 6 nA row at fast and the 25% share are not met and stay on the pending list.

.. include:: datasheet_tables.rst

Read settling
-------------

.. figure:: settle_corners.png
   :alt: out as a fraction of a 20 uA step after the HOLD edge at tt, slow and fast

   Read settling at tt, slow and fast from the ``settle`` bench of the |run|, on the extracted
   core with the other blocks as schematics. A 20 uA step arrives at the HOLD edge after 10 uA of
   dark current has been sampled. The lower plot shows the 0.5% band of the row.

Transimpedance
--------------

The transimpedance follows the rppd feedback resistor, which is 8 to 9% high at slow (wcs and
-20 C) and about 10% low at fast (bcs and 85 C). Mismatch adds a spread of about 0.5 kOhm at each
corner.

.. figure:: transimpedance.png
   :alt: transimpedance of every pedestal sample at tt, slow and fast

   Transimpedance of each of the 10 mismatch samples of the ``pedestal`` bench at each corner,
   from the 10 uA step after the read, in the |run|. Extracted core, other blocks as schematics.

Pedestal against dark current
-----------------------------

The residual pedestal depends little on the dark current that was sampled. On nominal devices
it moves by less than 1 nA over 0 to 10 uA of dark current at tt and slow, and by about 5 nA at
fast, where it is largest with no dark current at all (19.8 nA). The sweep is run outside CI,
and its table and run are kept in the record Pedestal against dark current.

The sweep also checks the real-number model on dark currents it was not compared at. The model
predicts the pedestal as the op-amp's offset over Rt less the injection error, which the
``model`` bench takes from the core alone at 0, 5 and 10 uA. In the CI run that gives -15.1,
-15.2 and -14.3 nA at tt and -19.9, -17.9 and -14.8 nA at fast, against -15.1, about -15.2 and
-14.3 nA and -19.8, about -17.8 and -14.7 nA in the sweep (the values at 5 uA lie between the
sweep's 4 and 6 uA points).

.. figure:: pedestal_sweep.png
   :alt: signed pedestal against dark current from 0 to 10 uA at tt, slow and fast

   Signed pedestal after a 10 us hold at zero signal against the dark current sampled, at tt,
   slow and fast on nominal devices, from ``make pedestal-sweep`` on the working tree of revision
   b6c6385 on 2026-12-23. Extracted core, other blocks as schematics. The specification's limit
   is 200 nA in magnitude.

Layout
------

The drawn core holds the input stage, the memory transistor with its cascode and hold
capacitor, the memory amplifier and the switches S0, S1 and S2. It covers 15,467 um2 and passes
the kit's DRC deck and LVS in the core's own sign-off configuration. The bias is drawn too and
covers 34,913 um2 with its six MIM capacitors over its resistors. It passes DRC, LVS and its
start-up row in its own configuration, and every bench of the channel simulates both blocks
extracted (doc/drawn_bias.rst lists the rows that this moved). The op-amp with Rf and Cf and the
phase driver are not drawn yet. Their area is estimated in the table Estimated area of the
channel above.

.. figure:: core_layout.png
   :alt: layout of the drawn core

   The drawn core as ``make layout-picture`` draws it from the layout that ``make layout``
   builds: memory, amplifier and switches at left, input stage at right, the hold, I_B0 filter
   and booster capacitors above.

.. figure:: bias_layout.png
   :alt: layout of the drawn bias

   The drawn bias: output mirrors at the bottom edge, then the beta multiplier, the filter
   mirrors, the bypass switches and the wake logic in rows, the rppd resistors on top under the
   MIM capacitors, with ``cfp`` over its ``vdd`` plane at top left.

The sequencer goes through the kit's stock OpenROAD flow, which places and routes it as a
block of its own.

.. figure:: sequencer_routed.png
   :alt: the routed sequencer

   The sequencer routed by the stock OpenROAD flow (``make flow``), drawn by
   ``make flow-picture`` from the flow's final GDS.
