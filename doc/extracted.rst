Schematic against extracted core
================================

The pedestal is the worst of its mismatch samples at each corner, and read settling is
one run. The extracted figures simulate the drawn core from Magic's extraction with the
other blocks as schematics. Written by scripts/extracted_table.tcl from the clean-clone CI run of revision 1a08450 on 2026-12-23.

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
     - 31.5
     - 39.5
     - 1.038
     - 1.038
   * - slow
     - 10
     - 29.9
     - 34.7
     - 1.262
     - 1.261
   * - fast
     - 10
     - 32.5
     - 42.4
     - 0.841
     - 0.840

The drawn core covers 15523 um2 and its wiring adds 219 fF, from the sign-off
report of the core's own configuration in the same run.
