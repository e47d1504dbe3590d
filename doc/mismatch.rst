Pedestal over mismatch
======================

The residual pedestal is the zero-signal read after 10 uA of dark current has been sampled
and held for 10 us, referred to the input by the transimpedance of the same run. Here the
pedestal bench runs 3 fixed-seed mismatch samples at each corner.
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
     - 3 of 3
     - -16.6
     - 4.0
     - -21.1
     - 16.6
     - 4.0
     - 21.1
     - within
     - met
   * - slow
     - 3 of 3
     - -13.3
     - 3.9
     - -17.7
     - 13.3
     - 3.9
     - 17.7
     - within
     - met
   * - fast
     - 3 of 3
     - -18.1
     - 4.3
     - -23.1
     - 18.1
     - 4.3
     - 23.1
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
     - 01e61f5-dirty
     - ``signoff sim signoff/kirdarkcancel.toml pedestal --corner C --samples 3 -j 3 --out build/mismatch/C, for C in tt slow fast``
