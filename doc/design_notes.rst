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
