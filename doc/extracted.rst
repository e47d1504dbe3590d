Schematic against extracted core
================================

The pedestal is the worst of its mismatch samples at each corner, and read settling is
one run. The extracted figures simulate the drawn core from Magic's extraction with the
other blocks as schematics. Written by scripts/extracted_table.tcl from the clean-clone CI run of revision b7238b8 on 2026-12-23.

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
     - 25.2
     - 27.9
     - 1.034
     - 1.034
   * - slow
     - 10
     - 25.2
     - 23.8
     - 1.256
     - 1.255
   * - fast
     - 10
     - 24.3
     - 30.6
     - 0.838
     - 0.837

The drawn core covers 15523 um2 and its wiring adds 219 fF, from the sign-off
report of the core's own configuration in the same run.
