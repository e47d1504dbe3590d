Pedestal over mismatch
======================

The residual pedestal is the zero-signal read after 10 uA of dark current has been sampled
and held for 10 us, referred to the input by the transimpedance of the same run. Here the
pedestal bench runs 100 fixed-seed mismatch samples at each corner.
The runs take core from the extraction of its layout, and every other cell from its schematic.
The specification's limit is 200 nA for every sample, and the design aims at a worst magnitude of
100 nA or less. Sigma is the sample standard deviation, worst is the value of largest magnitude,
and a sample whose run gave no figures is left out of the statistics and counted apart.
Values are in nA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Mean
     - Sigma
     - Worst
     - Mean of magnitude
     - Sigma of magnitude
     - Worst magnitude
     - Aim
     - Pedestal row
   * - tt
     - 100 of 100
     - -15.9
     - 11.7
     - -44.6
     - 17.3
     - 9.5
     - 44.6
     - within
     - met
   * - slow
     - 100 of 100
     - -13.2
     - 10.7
     - -39.9
     - 14.7
     - 8.4
     - 39.9
     - within
     - met
   * - fast
     - 100 of 100
     - -16.6
     - 13.0
     - -47.4
     - 18.4
     - 10.3
     - 47.4
     - within
     - met

Run
---

.. list-table::
   :header-rows: 1

   * - Date
     - Revision
     - Command
   * - 2026-12-23
     - 2331b26-dirty
     - ``signoff sim signoff/kirdarkcancel.toml pedestal --corner C --samples 100 -j 8 --out build/mismatch/C, for C in tt slow fast``
