Schematic against extracted core
================================

The pedestal is the worst of its mismatch samples at each corner, and read settling is
one run. The extracted figures simulate the drawn core from Magic's extraction with the
other blocks as schematics. Written by scripts/extracted_table.tcl from the clean-clone CI run of revision 3cdea46 on 2026-12-23.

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
     - 50.8
     - 25.0
     - 1.034
     - 1.033
   * - slow
     - 10
     - 48.6
     - 21.3
     - 1.256
     - 1.255
   * - fast
     - 10
     - 52.6
     - 27.0
     - 0.837
     - 0.837

The drawn core covers 15467 um2 and its wiring adds 346 fF, from the sign-off
report of the core's own configuration in the same run.
