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
