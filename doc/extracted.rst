Schematic against extracted core
================================

The pedestal is the worst of its mismatch samples at each corner, and read settling is
one run. The extracted figures simulate the drawn core from Magic's extraction with the
other blocks as schematics. Written by scripts/extracted_table.tcl from the clean-clone CI run of revision 8f0e4d4 on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Pedestal, schematic (nA)
     - Pedestal, extracted (nA)
     - Settling, schematic (us)
     - Settling, extracted (us)
   * - tt
     - 10
     - 32.4
     - 43.5
     - 1.035
     - 1.034
   * - slow
     - 10
     - 31.9
     - 38.5
     - 1.257
     - 1.255
   * - fast
     - 10
     - 33.7
     - 46.0
     - 0.838
     - 0.838

The drawn core covers 15467 um2 and its wiring adds 346 fF, from the sign-off
report of the core's own configuration in the same run.
