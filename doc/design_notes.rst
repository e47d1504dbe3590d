Design notes
============

Each entry is a failure met while designing the channel, with its cause and the fix now in the
schematic. Runs named here are schematic runs at the corner given.

Bias did not start with its cascodes
------------------------------------

The first start-up circuit only pulled the PMOS mirror gate ``pb`` towards ``nb``. With the
bias off, the PMOS cascode gate ``pc`` sits at ``vdd`` and the NMOS cascode gate ``nc`` at
ground, so no branch could conduct and the core stayed at zero current (``pb`` at 3.05 V,
``nb`` at 0.6 V, typical). The start-up node now also pulls ``pc`` down (``ms5``) and lifts
``nc`` from ``pb`` (``ms6``).

Start-up left on after the bias had started
-------------------------------------------

With a 0.3/4 um sense device the start-up inverter never tripped cleanly, ``st`` stayed at
1.73 V and kept injecting, so the core ran at 8.1 uA instead of 5 uA. The sense device is now
1/1 um, which pulls ``st`` to 16 mV once ``nb`` reaches its working level.

Beta-multiplier resistor a factor of four low
---------------------------------------------

The first R1 was 20 squares of rppd, about 5.2 kOhm, which ran the core at 52 uA. The current
goes as 1/R squared, so R1 is now 76 squares (20 kOhm) for 5 uA.

Transimpedance loop at 29 degrees
---------------------------------

With Cf = 0.5 pF the loop showed 29 to 40 degrees of phase margin (``stab_tia``, typical).
The summing node carries ``x`` through S2, the op-amp input and the wiring, and with Rf it
forms a pole near 4 MHz inside the loop. Cf is now 2 pF, which puts the feedback zero on that
pole, and the op-amp has a 3 pF Miller capacitor, a 60 uA output stage and a 15 kOhm nulling
resistor. The worst margin is now 63.6 degrees (fast, zero signal).

Kit standard cells stop ngspice at clock edges
----------------------------------------------

The synthesised sequencer, as kit cells, stopped every transient with "timestep too small"
0.03 to 0.3 ns into a clock edge, at a different edge from run to run. No option set helped
(gear or trap, reltol from 1e-4 to 5e-3, rshunt, cshunt, gmin, maxord, KLU, pivrel, stronger
clock buffers). The smallest failing circuit is one sg13g2_buf_1 clocking 12 toggling
sg13g2_dfrbp_1. A probe that logged the Newton iterations showed the cause: after the breakpoint
at an edge ngspice grows the step to 0.4 ns, which moves the buffer input by about 0.5 V at
once, and the kit's PSP model (OSDI) has no voltage limiting, so Newton overshoots inside the
flip-flop stacks, reaches NaN and never recovers on the smaller retries. The frame bench now
writes every logic edge as a PWL with a corner at least every 0.25 ns through the ramp and
for a while after it (the clock as one repeated period). Every corner is a breakpoint, so the
step stays small across the edge, and the run finishes at every corner with the project's gear
and 1e-4 settings. The whole frame takes about 10 minutes of simulation at each corner (608 to 620 s in CI).

Drain-source room of MC at the HOLD edge
----------------------------------------

With the 20 uA signal step arriving on the HOLD edge, ``x`` dips while the op-amp output slews
to take up the new current through Cf, and MC's drain-source voltage falls to 64 mV at slow
(``settle``, ``mc_vds_hold_edge_v``). MC leaves saturation for a moment and ``in`` moves, but
the output still settles in 0.73 us against the 2 us row. We keep the figure printed and have
not changed the circuit for it.

Bias noise at the output
------------------------

The noise stretch row read 22.5 nA at typical and 29.7 nA at fast. The noise bench now writes
its largest contributors to ``noise_contributors.txt`` in its run folder, each device with its
share of the output noise power. At typical the beta-multiplier core came first (``mn1``
0.54 mV, ``mp2`` 0.53 mV, ``mp1`` 0.50 mV, ``r1`` 0.42 mV of 1.11 mV rms at ``out``), then
``vref``'s sink ``mo6`` (0.25 mV). Its current noise reached the output three ways, unfiltered:
as I_B0 through the mirror of ``rgc_in``, as ``vref`` through its 60 kOhm level shift, and
through the op-amp's bias. We added three cap_cmim filters:

- 5 pF on the I_B0 gate line in ``rgc_in`` (corner near 2 MHz with the 1/gm of ``mdn``),
- 1.5 pF from ``vref`` to ``vdd`` in ``bias``,
- 2 pF on the op-amp's bias diode.

With the op-amp of the next note, ``noise`` reads 9.4 nA at typical and 12.5 nA at fast
(schematic, ``signoff sim`` on each corner). The bias core still gives about 88% of what is
left, mostly through I_B0.

``vref`` cannot take much more capacitance. It sits near ``vdd`` in SLEEP and the 5 uA sink
slews it down at the enable edge, so 3 pF pushed ``wake`` at slow from 2.6 us to 4.0 us, and
3.75 pF to 4.9 us. A 6 pF ``vref`` capacitor also raised the noise at fast from 12.5 nA to
14.0 nA, which we have not explained. A 20 pF I_B0 filter gave 8.8 nA at fast, but its area is
four times the hold capacitor's for a row that is already met.

A larger Cf did not lower the noise
-----------------------------------

Cf went from 2 pF to 4 pF to narrow the read bandwidth to about 0.8 MHz at typical. The noise
rose by about 2% at every corner (9.60 to 9.82 nA at typical before the bias filters were
complete). The output spectrum rises between 200 kHz and 1 MHz, below the old and the new
read bandwidth, so the bandwidth was not what set the noise. We kept 4 pF because settling
still takes only 1.26 us at slow and the phase margin is 74 degrees or more.

Op-amp offset over ten seeds
----------------------------

A 48/4 um input pair gave 0.69 mV of offset sigma over 30 samples at fast, but 0.83 mV over
the ten fixed seeds of the ``opamp_offset`` row. The pair is now 56/5 um with 6/6 um loads:
0.58 mV over 30 samples at fast and 0.68 mV over the row's ten. The fourfold pair pulled the
mirror pole down to about 12 MHz. A 20.8 kOhm nulling resistor puts a left-half-plane zero near
3 MHz, and the loop keeps 74 degrees or more at every corner and at the three crossings run.

Core layout against the kit's rules
-----------------------------------

The first drawn core failed DRC and LVS in these ways:

- The generators' per-device guard rings with a single gate contact came too close to the gate
  end (pSD.i, pSD.j). The devices now have no ring of their own, and the script draws 0.4 um
  tap rings round each well and each group. A 0.3 um ring broke the thick-oxide width (TGO.f).
- S1's contacts left Metal1 and Metal2 under their minimum area (M1.d, M2.d), and a Via1 placed
  on a gate contact's 0.21 um Metal1 lacked enclosure (V1.c). The script now draws Metal1 out
  from every contact and places the via 0.45 um away from the gate.
- Square 0.4 um pads on 0.3 um lines left Metal3 notches (M3.b). Each pad is now as wide as
  its wire, with even metals vertical and odd ones horizontal.
- A tie via of a tap ring landed on a drain line and shorted ``vdd`` to ``ibp_in`` in LVS. The
  ring ties now sit on each ring's left side.
- S1's ``x`` and ``g`` lines first ran side by side and coupled 8.5 fF from ``x`` to ``g``,
  which moves the held current as ``x`` steps. S1 now reaches ``x`` through S2's lines, and the
  extracted coupling is 1.9 fF (about 2 nA of nominal pedestal).
- Magic's cap_cmim generator stops at 30 um on a side, while the deck allows 5625 um2 (MIM.g).
  The script raises that limit for the 36.5 um and 58 um capacitors.

Pedestal sample stopped during power-up
---------------------------------------

At the crossing ff, 3.6 V, -20 C, mismatch sample 1 of ``pedestal`` stopped 28 ns into the
0.2 us supply ramp with "timestep too small" on ``in``. It is the same runaway Newton step of
the kit's PSP model as at the clock edges above, here at 18 V/us on every supply-fed node. The
bench now ramps ``vdd`` in 0.5 us, still well before the enable edge at 1 us, and the sample
runs. A limit on the time step (5 ns) also worked but costs more run time.

Power-down current after a frame
--------------------------------

At fast the ``frame`` bench now reads 0.91 uA of power-down current against the 1 uA row, up
from 0.75 uA. The ``vddd`` share is unchanged at 0.74 uA, and the ``vdd`` share rose from
0.014 uA to 0.18 uA. It is a settling tail, not leakage. The row averages the 10 us that start
2 us after READ, while ``vref`` still creeps towards ``vdd`` through its larger filter and the
op-amp's output drifts down. In the CI frame at fast the ``vdd`` current falls from 0.30 uA
(2.4 to 5 us after READ) to 0.11 uA (7.4 to 10 us). A SLEEP-only run of each block with its
own supply (a scratch deck, fast corner) drew 2.7 nA in all from ``vdd`` after 30 us. The row
is met, with less margin than before, and we have left the circuit as it is.

The flow's slack mixed its corners
----------------------------------

The stock flow times the slow and fast Liberty in one session, and its final report gives one
worst slack over both with no corner named. That number cannot stand for setup at slow or for
hold at fast. scripts/flow.tcl now times the routed block once for each corner, with only that
corner's Liberty loaded, and the ``flow`` bench reads those two reports. The flow's mixed
figure agreed with them (6.94 ns setup, 0.11 ns hold).

Hold on the enable synchroniser
-------------------------------

After the clock tree was built, the path from the first to the second synchroniser flop had
64 ps of hold slack at fast, inside the flow's 0.1 ns margin. The repair after the tree added
one hold buffer, and the routed block has 0.112 ns at fast.

An empty routing report
-----------------------

A clean route leaves an empty DRC report, which looks the same as a report that was never
written. The flow reader now takes zero violations only when the router's own count for the
final route agrees with the number of violations listed.

The model's agreement printed below the limit's resolution
----------------------------------------------------------

With Rf at half its length (the circuit fault), the model and the transistors agreed on the
pedestal to 0.26 pA, and ``signoff`` took the figure for one printed without its unit's
prefix, so the row came out as not measured. The values are real. Injection taken from the
core with its summing node held is within a few pA of what the whole channel shows, because the
op-amp holds ``y`` to within its offset. The ``model`` bench now lists its agreement figures
under ``as_printed``.

Both reset-test netlists now see a missing reset
------------------------------------------------

In Icarus the first RTL's ``case`` default sent an unknown state to SLEEP at the first clock
edge, so its run of ``reset_unknown`` could not show a flop that lacked its reset, and only the
gate netlist could. The sequencer with the modes has no ``case`` default: its state is the
outputs behind one awake bit, decoded bit by bit. A scratch trial with the awake flop left
unreset gave 4,045 unknown outputs on the RTL and 4,479 on the gates with ``en`` low. The test
now also looks at the outputs 1 ps after every change, not only after each clock edge, so an
unknown from the combinational ``pwr_on`` between edges counts too.

Line filters on the beta multiplier's own nodes
-----------------------------------------------

The first filters for the bias lines put 0.5 MOhm and 5 pF behind ``pb`` and ``nb`` and
bypassed the resistors for a while after ``pwr`` rose. Through the bypass the beta multiplier
had to charge 10 pF itself, and its loop gain near one made it settle over about 3 us. ``wake``
read 13.5 us at typical and ``pedestal`` 557 nA, since I_B0 was still moving through HOLD. Each
filtered line now has its own diode fed from the beta multiplier (``mfp`` and ``mfn``, six unit
fingers at 30 uA), and the filter sits between that diode and the mirror gates.

The filters made wake slow at slow
----------------------------------

With the filters on their own diodes, the op-amp's bias and the memory gate both waited for
the filter nodes to slew from the rails, where a diode is at its weakest, and ``wake`` read
3.9 us at slow against 2.9 us before. A boost phase now adds 25 uA through each diode and
from ``vbp_track`` while the filters slew, and the bypass stays closed for a while after the
boost to settle them. The two times come from one RC timer. Its timing is narrow: with the
boost ending at the wrong moment the slow corner read 3.1 to 3.6 us, because the memory gate
then overshot and the transimpedance stage had to recover from its lower rail.

A current-charged timer broke the noise bench's operating point
---------------------------------------------------------------

The first timer charged a 0.15 pF node from a bias mirror. In a DC operating point that node
sits at ``vdd`` with nothing but a transistor at zero current to define it, Newton failed
through every stepping, and the transient fallback stopped short with the boost and bypass
still on, so ``noise`` lost its operating point at every corner. The timer now falls from
``vdd`` through 0.5 MOhm of rppd into ``pwr_b``, so its DC value is ``vss`` and no operating
point leaves the boost on, and a PMOS holds it at ``vdd`` in SLEEP so that a short SLEEP still
starts it from the top. The boost switches also park the mirror gates rather than open the
drains, so no node floats while the boost is off.

The end of the boost stopped a transient
----------------------------------------

``wake_filter`` at typical, with the filters started at ``vdd``, stopped 1 us after the
enable edge with "timestep too small" on ``in``, where the boost current of 25 uA fell in a
few nanoseconds. The switches that park the boost gates are now 0.5/4 um, so the boost fades
over tens of nanoseconds and every start runs.

Half of M1 did not copy M1
--------------------------

The track replica first used half of M1 (2/2.5 um) at half the current, and the channel still
read 0.31 to 0.52 uA high in WAKE. A probe run showed M1 giving 1.955 times the replica's
current instead of 2: a 2 um and a 4 um hv PMOS differ by about 2.3% per micrometre of width.
The replica is now a full copy of M1 and M2 at 10 uA, and every mirror of the filtered lines
is built from fingers of its reference device's width. The intercept is now -0.06 to -0.07 uA
at the three corners.

The bypass switch kicked the filter
-----------------------------------

A transmission gate across the NMOS filter resistor moved ``nbf`` by 0.6 mV as it opened,
which decays only with the filter's 2.5 us and shifted the tracked current by about 30 nA.
Near ``nd`` (0.82 V) the NMOS half carries almost all the channel charge. Each bypass is now a
single device of the strong type for its line, with a half-size dummy on the filter side.

Noise of out - vref against the start-up rows
---------------------------------------------

With the lines filtered, ``noise`` reads 7.3 nA at fast and the bias still gives 72% of the
noise power of ``out`` - ``vref``. Most of it is the beta multiplier's flicker noise between
1 kHz and the 64 kHz corner, copied as current into I_B0. Halving or quartering the mirrors'
transconductance does not help, because a mirror copies current noise whatever its gm. Three
attempts are recorded with the two noise rows: a ten times longer filter resistor (6.1 nA),
a larger core (5.8 nA) and low-gm outputs on top of both (4.9 nA, 32.5% share). Each lost a row
that is met today, the start-up on a supply ramp, the start-up time, wake from the filter
states or the track intercept, so the two noise rows stay pending.

Noise sampled onto g
--------------------

The noise bench used to add only M1's kT/C on the 2 pF hold capacitor (1.8 nA at typical) to
the read path. M1 samples all the noise on ``g`` at the end of SAMPLE, though, the input stage
and I_B0 included, and the hold subtracts it from the same noise as the channel reads it, which
cancels only below about 1/(2 pi T). The bench now runs ``.noise`` of ``g`` in SAMPLE beside
``out`` - ``vref`` in HOLD, with a summary at every point so that ngspice keeps each device's
spectrum in the analysis's first plot. The deck writes those plots as ASCII raw files (about
5 MB each), and ``benches/noise.tcl`` adds up, device by device, the integral of
S_r + S_s - 2 sqrt(S_r S_s) cos(2 pi f T). At 10 us the cosine turns faster than the grid of
20 points a decade above about 100 kHz, so it is integrated exactly on eight sub-steps of each
step. M1's own channel noise in S_s replaces the separate kT/C term. The schematic gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Read (nA)
     - Sampled (nA)
     - 4 cycles (nA)
     - 20 cycles (nA)
     - 63 cycles (nA)
     - Bias share (%)
   * - tt
     - 5.73
     - 6.96
     - 6.75
     - 7.94
     - 8.52
     - 58.4
   * - slow
     - 4.68
     - 5.81
     - 5.51
     - 6.51
     - 7.04
     - 56.9
   * - fast
     - 7.12
     - 8.08
     - 8.21
     - 9.57
     - 10.21
     - 60.5

With no hold the sum falls to the difference of the two parts' roots (3.9 nA at typical), and
a long hold tends to their power sum (9.0 nA). Adding the whole read path to the sampled power
above 16 kHz, which is 75% of it, gives 8.3 nA at typical and 10.0 nA at fast. The estimate by
device is lower because the read path's own noise below 16 kHz cancels as well for devices that
appear in both, above all the beta multiplier's flicker noise. The bias's share of the combined
power is smaller than its 74% of the read path, since the input stage's ``mbst``, ``mb0a`` and
``mb0b`` and M1 itself are sampled far more than they are read. The stretch row holds at every
corner, and ``noise_adc`` misses by more at fast (9.6 nA against 6). The bench takes about
12.5 s at typical instead of 5 s, for three analyses and their files.

Long SLEEP at the print step
----------------------------

The first ``sleep`` run took 10 minutes at typical: ngspice caps its step at the 10 ns print
step, so 2 ms of SLEEP took 200,000 points. The deck now allows steps up to 0.5 us and runs in
about 21 s; the wake after the long SLEEP still settles on its own small steps.

Initial conditions on a cap_cmim
--------------------------------

``.ic`` on the filter nodes had no effect in ``wake_filter``: the kit's cap_cmim has a 55 mOhm
resistor before its capacitor, so the capacitor's own node started at zero and pulled the net
back at once. The deck first set the capacitor's internal node as well, but that node's name is
the schematic's instance name, which the extracted bias does not keep. The deck now runs without
``uic``: the operating point at t = 0, where every supply is still 0 V, holds the filter nodes at
their ``.ic`` values and charges each capacitor to them through its resistor. At typical on the
schematic the three starts give the same wake within 4 ns both ways.

A lost operating point gave a false transimpedance
--------------------------------------------------

With an early bias, the noise bench's 20 uA point failed gmin and source stepping and ngspice
fell back to a transient operating point without an error. ``g`` drifted to about 3 V through
its 1 GOhm, Rt read 148 kOhm and ``noise_na`` came out three times too small. The deck now
checks ``g``, ``y`` and the dark reading at each point and stops otherwise; each check is
written to pass, with the stop in the ``else`` branch, because an ngspice ``if`` on a vector
that does not exist reads as false. ngspice-45 also refuses ``.noise`` under KLU, so the deck
pins Sparse 1.3.

The first mode logic cost five flip-flops of leakage
----------------------------------------------------

A ``case`` over a 4-bit state with a full default synthesised to 78 cells, 3,065 pW more
average leakage at the typical Liberty, about five flip-flops' worth. Writing the state ends as
named events and decoding only the bits that tell the six codes apart brought it to 65 cells
and 1,336 pW. On transistors at fast the sequencer's SLEEP current did not rise.

A settled track read sat on its tolerance
-----------------------------------------

The first logic-bench run gave 17 (RTL) and 16 (gates) track-read failures where the error
exceeded the tolerance only by rounding, because with a short wake time constant the model
settles completely in double precision. Every tolerance now includes 1 pA for rounding.

The model's track current came from the compared case
-----------------------------------------------------

The model took I_B0 - I_track from the core fixture's 10 uA run 4 to 4.9 us after the enable
edge, which is the track case itself with only the op-amp loop replaced, read before the
filtered lines had settled. It now comes from a fixture run at zero signal left in WAKE,
averaged over the microsecond before the track read.

A linear droop misses a slow bias tail
--------------------------------------

With an intermediate bias whose filters were still settling through HOLD, the held error
drifted about 0.35 nA/us at 10 us and decayed over tens of microseconds. The droop fitted over
a 100 us hold underestimated the first 30 us, and the 63-cycle hold agreed only to 2.2 nA at
typical and 3.5 nA at fast. The bias in the tree has no such tail. If it returns, the model
needs an I_B0 settling term measured from the enable edge.

CI over its time with the sampled track row at every corner
-----------------------------------------------------------

With the 10 mismatch samples of ``track_intercept_sampled`` at all three corners, the clean-clone
CI run of revision a11485d took 27 minutes on 8 cores against 22 minutes without them. The
twenty extra runs were dispatched beside the three frame runs, which set CI's time, and each
frame took 784 to 836 s instead of 665 to 704 s. The row now runs its samples at tt only. That run
gave 0.72, 0.65 and 0.77 uA at tt, slow and fast, so typical stands for the others well enough.

Bias layout against the kit's rules and the start-up row
--------------------------------------------------------

The first drawn bias failed in these ways:

- Magic's snake rppd extracted as one resistor of 324.68 um for four 40 um legs, with both ends
  on one node. The resistors are now straight segments side by side, joined at their heads by
  Metal1, and LVS merges the series.
- Every joint adds two heads of 35 ohm um over W to the simulated value. An ngspice run gave
  19.60 kOhm for one 76 um rppd of 1 um and 19.81 kOhm for four 19 um ones. We shorten each
  segment by the heads' worth, at most 0.8% of its length so that the summed length stays
  within LVS's 1%: rfp and rfn are 28 x 34.02 um, rt 28 x 35.45 um, r2 4 x 28.55 um and r1
  4 x 18.85 um, where the full cut of 1.07% would not pass.
- rt and r2 came out 1.2% and 3.3% short in LVS, as the segment length was an integer division
  in Tcl (1000 / 16). It is now computed in floating point.
- The generator's Metal2 over a 0.5 um resistor head is 0.133 um2, under M2.d (0.144 um2). The
  script draws a 0.36 x 0.47 um pad over every head.
- Rows first placed at one height, before their channels were packed, put identical generated
  cells on one point, which Magic refuses ("Can't place a cell on an exact copy of itself").
  Each row is now placed 1000 um apart and lowered to its height.

With the output mirrors in the top row and their ports taken down across the wake logic, the
extracted start-up at typical took 2.51 us against 1.32 us on the schematic. The current had
settled by 2.3 us, but when ``byp`` fell at 3.5 us a 3 ns spike of 1.3% reached ``ibn_amp``
through a fraction of a femtofarad of wiring. The output mirrors now sit in the bottom row,
whose ports leave at the bottom edge without crossing the logic's lines, and the same run
gives 1.33 us.

Power-up with the enable already high
-------------------------------------

With ``vddd`` and ``pwr_on`` up before ``vdd`` rose over 1 us, the first frame read 4.29 uA at
typical (``powerup``, core extracted, before the fix). The wake timer's capacitor returned to
``vss`` and charged only through ``mtu``, which ``pwr`` keeps off, so ``t`` stayed at 0 V. Neither
boost nor bypass fired, and the filter nodes settled from the rails with their 2.5 us. ``ct`` now
returns to ``vdd``, so ``t`` rises with the supply and every power-up is a wake. The same run
now reads 15.2 nA at typical, 12.7 nA at slow and 15.3 nA at fast, as after an ordinary wake, and
the output is within 0.5% 2.8 us after ``vdd`` passes 95% at slow.

Supply steps in HOLD
--------------------

A 100 mV step of ``vdd`` moved the held pedestal by up to 33 nA at fast when it came 0.5 us
before the read. Four causes stood behind it, and we removed them in turn. The ``supply_step``
figures below are the worst over the four moments and both signs, core extracted, other blocks
schematic.

- ``rfp``'s body sat on ``vss`` while ``cfp`` returns to ``vdd``, so ``pbf`` lagged a step and I_B0
  relaxed with the filter's 2.5 us. The bodies of ``rfp``, ``rt`` and ``r2`` are now on ``vdd``,
  the rail of their capacitors, and the drawn bias lays them over an n-well on ``vdd``.
- ``g`` coupled about 12 fF to the substrate (11.4 fF of wiring in the extraction and the
  junction of S0's NMOS half), so a step moved the held Vsg by 0.6% of itself, about 17 nA at
  typical through gm of M1. We first gave the ``g`` line neighbours that follow ``vdd`` and a
  Metal1 ``vdd`` shield, which moved only 2 fF. Most of the rest came from the hold capacitor.
  Magic counts the top plate's TopMetal1 area as capacitance to the substrate, so ``g`` is now
  the bottom plate, over a Metal4 comb and inside a Metal5 ring, both on ``vdd``. S0 became a
  PMOS alone, since ``g`` and ``vbp_track`` never come near ``vss``. The phase driver still makes
  ``s0``, which nothing uses now. Together these left 3.6 fF.
- I_B0 moved by 0.74%/V because the NMOS cascode gate ``nc`` left ``mn2`` only 0.2 V of drain
  voltage, so the beta multiplier's current followed the cascode's small residue of the step.
  A longer ``mnd`` raises ``nc``: 6 um took the sensitivity to 0.40%/V and 10 um to 0.22%/V. But
  with 5 um or more the DC operating point of the loop benches (``stab_in``, ``stab_mem``,
  ``stab_tia``) was lost at slow, where gmin and source stepping failed and the transient
  operating point landed elsewhere. ``mnd`` stays 4 um. Its residue now partly cancels what is
  left on ``g``, which is why the figure is smallest at typical and largest at fast.
- A step 0.5 us before the read still left 10 nA at slow. ``vref`` jumped with ``vdd`` through its
  1.5 pF filter, ``out`` followed it only through the loop, and the difference had not decayed
  by the read. A filter to ``vss`` instead gave 43 nA of the other sign, so the filter is now
  split: 1.2 pF to ``vdd`` and 0.3 pF to ``vss``.

In order, the figure went from 13.7 / 13.3 / 11.5 nA at typical, slow and fast (bodies moved,
capacitor flipped over its plane, 10 um ``mnd``) to 11.0 nA at typical with S0 as a PMOS, to
5.4 / 10.0 / 4.6 nA with the Metal5 ring and the stub shields, and to 5.4 / 5.2 / 4.6 nA with
the split ``vref`` filter. With ``mnd`` back at 4 um and the bias's finger counts of the next
note it reads 2.0 / 2.9 / 9.7 nA.

Finger widths of the drawn bias
-------------------------------

The first drawn bias split ``mn2``, the PMOS mirror pair and the output mirrors into unit
devices of other finger widths than the schematic's, for example ``mn2`` as four 4 um fingers
where the schematic had one of 16 um, and ``mfn`` as three 8 um fingers where the schematic had
six of 4 um. LVS merges parallel devices, so it matched, but the kit's model gives a narrow
finger less current per micron. On that extraction the track intercept rose from 0.06 to
0.41 uA at fast and ``vref`` sat 39 mV higher. The schematic now gives ``ng`` equal to the drawn
units for ``mn2``, ``mnc2``, ``mp1``, ``mp2`` and their cascodes, ``kp1``, ``kn1``, ``kt1``,
``mrc`` and ``mra``, and the layout draws ``mfn``, ``mfn2`` and ``mfc2`` as six fingers and the
output mirrors ``mo1`` and ``mo2`` as one, as the schematic does. Each mirror then has one
finger width on both sides, and the bias alone reads ``vref`` within 3 mV of its schematic.

Wake logic beside the bias filters
----------------------------------

With the first drawn bias extracted in the channel's configuration, ``wake`` took 5.4 us at
typical against 2.35 us on its schematic (the locked row allows 5 us), and the power-up
pedestal rose from 15 to 27 nA. On the bias alone, from the enable edge at typical, ``vref`` fell
by 1.78 mV between 5 and 29 us on the extraction against 0.29 mV on the schematic.

The cause was wiring between the wake logic and the nodes that hold the bias. We found it by
removing groups of coupling capacitors from the extracted netlist in scratch runs of the same
deck: with the couplings of ``net19``, ``net17`` and ``net20`` gone the tail fell to 0.18 mV of
the other sign, and with every coupling between the logic and the bias gone the extraction gave
the schematic's figures.

- ``net19``, the timer's inverter that drives ``byp``, ran beside ``pb`` for 16 um in the channel
  of the switch row (1.24 fF). Its edge just before the bypass opened moved ``nd`` by 2.2 mV and
  ``pd`` by 2.6 mV, and the filters kept what they held at that moment: ``nbf`` was 0.53 mV from
  ``nd`` and relaxed with the filter's 3.4 us. ``vref`` sits I R2 (287 mV) below the replica's
  diode, so it moves about five times as far as ``nbf``.
- The spine of the timer node ``t`` ran beside ``pbf``'s for the bias's whole height (7.4 fF).
  After the bypass opened, ``t`` still fell by 0.7 V, and ``pbf`` drifted 0.24 mV from ``pd``.

The wake logic now has a row of its own, so its inner nets share no channel with the bias. In
every channel the nets that swing after the bypass opens take their own lines, one empty line
away from the others. A swinging spine and a spine of the bias keep two free columns between
them. On the bias alone ``nbf`` is now 0.02 mV from ``nd`` 5 us after the edge, and ``vref``
moves 0.09 mV from 5 to 29 us. In the channel at typical (``wake`` and ``powerup``, core and
bias extracted, scratch runs before the CI run) wake takes 2.50 us and the power-up pedestal is
17.3 nA. The extra row took the bias from 27,139 to 30,406 um2.

Supply steps on the drawn bias
------------------------------

With the bias extracted in the channel, ``supply_step`` read 18.2 nA at typical against 2.0 nA
on its schematic (scratch runs, core and bias extracted). Scratch runs of the step 1 us before
the read on copies of the extracted netlist, each with a group of coupling capacitors removed,
put 13 of the 16 nA on the two filter nodes, mostly on ``pbf``. ``pbf`` sets the Vsg of the
output mirror that feeds ``ibn_in`` and so I_B0, and it had 12 fF to ``vss``, 0.24% of ``cfp``:
after a step it lagged ``vdd`` by 0.3 mV and relaxed with the filter's 3.4 us. Most of it is the
fringe of ``cfp``'s top plate, which Magic counts to the substrate whatever lies round it: one
58.5 um cap_cmim alone extracts 8.3 fF from its top plate to the substrate, with or without a
Metal5 ring round it. We changed three things, in turn:

- ``cfp`` is turned over, ``pbf`` on its bottom plate, over a Metal4 ``vdd`` plane and inside a
  Metal5 ``vdd`` ring, with the core's hold capacitor's shield from the shared drawing helpers.
  The plane first shorted every spine that ran under the capacitor. The capacitor row is now
  raised until ``cfp`` clears the resistors' channel, so its plane lies over the resistors
  alone. 18.2 to 9.6 nA at typical.
- ``pbf``'s spine runs between two ``vdd`` lines tied to every ``vdd`` track it crosses.
  ``pbf`` to ``vss`` fell from 12.1 to 4.2 fF; 8.0 nA at typical, 5.9 at slow and 11.0 at fast.
- At fast the steps 0.1 us after the HOLD edge and mid-HOLD read 9.9 and 10.1 nA, as on the
  schematic bias. That part is I_B0's own supply sensitivity through ``mnd``, which we had left
  at 4 um when a longer one lost the loop benches' operating point at slow. With the drawn bias
  and 6 um, ``stab_in``, ``stab_mem`` and ``stab_tia`` at slow keep it, and ``supply_step``
  reads 7.6, 5.9 and 9.7 nA at typical, slow and fast, where the step 1 us before the read is
  now the worst at every corner.

The raised row and the plane took the bias to 35,186 um2, and with the start-up capacitor of the
next section in the wake logic's row it covers 34,913 um2 (clean-clone CI run of 8f0e4d4).

Start-up on the drawn bias
--------------------------

On the drawn bias ``wake_filter`` with the filters started at ``vdd`` took 3.09 us at slow against
2.87 us on the schematic (the row allows 3 us), and every wake was about 0.2 us late. The beta
multiplier started late. On the schematic the start-up node ``st`` rose 0.8 V within 20 ns of the
enable edge, mostly from the channel charge of ``ms1`` (0.3/60 um) as its gate fell, since ``st``
carried almost nothing else. The drawn ``st`` ran 75 um from ``ms1``'s far terminal to ``ms2`` to
``ms6`` and carried 18 fF, so it rose 50 ns later, and the extracted wiring of ``pb`` and ``nb``
slowed the loop after it. In scratch runs with groups of coupling capacitors removed, those of
``pb`` and ``nb`` cost 0.09 us, those of ``nc``, ``st`` and the kick gates 0.06 us.

- ``ms1`` moved beside the start-up devices with ``st`` on its near terminal (11 fF): 3.01 us.
- ``ms3``, ``ms5`` and ``ms6`` at 2 um instead of 1 um: 3.02 us, so we kept 1 um.
- A wider ``mah`` ends the boost earlier: 2.54 us from 0 V but 3.06 us from ``vdd``, so we kept it.
- A gate capacitor ``mcs`` (NMOS 16/4 um, gate on ``pwr``, source and drain on ``st``) now lifts
  ``st`` at the enable edge whatever its wiring, so the start no longer rests on ``ms1``'s channel
  charge. ``ms2`` pulls ``st`` back down as soon as ``nb`` rises, and in HOLD a supply step only
  nudges ``st`` below the start-up devices' threshold. 2.87 us (a scratch run before the CI run),
  and 8u/4u gave 2.90 us, 4u/4u 2.94 us.

The planted start-up bug had put ``ms1``'s gate on ``pwr``. With ``mcs`` the bias starts without
``ms1``, and since the channel now simulates the extracted bias, a patch of the schematic alone no
longer reaches its benches. The planted bug now puts the sense ``ms2``'s gate on ``pwr`` in the
schematic and the layout alike, which holds ``st`` low, and the bias never starts (a scratch run
at typical read 20 us from the enable edge and 24 us on the ramp, the lengths of their windows).

The loop benches on the extracted bias
--------------------------------------

On the extracted bias the operating point of ``stab_in`` at 10 uA failed at typical: gmin and
source stepping both gave up on the long rppd chains of the bias filters, whose joints carry only
femtofarads, and the transient operating point stopped at a step too small. The clean-clone CI run
of b07aa94 caught it as an ngspice error. The deck now puts a 1 TOhm shunt on every node
(``.option rshunt``), and all four points converge at the first try. At 0 uA, where both
converged, the phase margin moved from 67.378 to 67.382 degrees.
