Pedestal against dark current
=============================

The pedestal bench is run with its dark current as a parameter, on nominal devices with no
mismatch samples, at the corners tt, slow and fast. Each run samples the dark current, holds it
for 10 us and reads at zero signal, and the pedestal is referred to the input by the
transimpedance of the same run. The runs take core from the extraction of its layout, and every other cell from its schematic.
Values are the signed pedestal in nA. The specification's limit is 200 nA in magnitude with
10 uA of dark current sampled. Written by scripts/pedestal_sweep_table.tcl.

.. list-table::
   :header-rows: 1

   * - Dark current (uA)
     - tt (nA)
     - slow (nA)
     - fast (nA)
   * - 0
     - -15.1
     - -11.7
     - -20.0
   * - 2
     - -15.4
     - -12.1
     - -19.5
   * - 4
     - -15.4
     - -12.3
     - -18.7
   * - 6
     - -15.3
     - -12.3
     - -17.6
   * - 8
     - -15.0
     - -12.2
     - -16.4
   * - 10
     - -14.6
     - -11.9
     - -15.2

The largest magnitude is 20.0 nA, at fast with 0 uA of dark current.
The transimpedance of the same runs, from the 10 uA step after the read, in kOhm:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least
     - Greatest
   * - tt
     - 49.38
     - 49.38
   * - slow
     - 53.92
     - 53.93
   * - fast
     - 44.94
     - 44.94

.. image:: pedestal_sweep.png
   :alt: signed pedestal against dark current at tt, slow and fast

Run
---

.. list-table::
   :header-rows: 1

   * - Date
     - Revision
     - Command
   * - 2026-12-23
     - 2331b26-dirty
     - ``signoff sim sweeps/pedestal_sweep.toml pedestal_dark --corner tt,slow,fast --at dark=0,2,4,6,8,10 -j 8 --out build/pedestal_sweep``
