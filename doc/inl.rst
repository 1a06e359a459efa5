Best-fit INL on the model, 1024 levels
======================================

Written by scripts/corner_table.tcl from the runs of
``INL_LEVELS=1024 signoff sim signoff/atrip.toml inl --corner typ,slow,fast``.
The DAC array is simulated as its extracted layout (make pex) and every other
block as its schematic, which signoff reports as a schematic run.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Condition
     - Runs
     - Least
     - Greatest
     - Mean
     - Sigma
     - Unit
     - Netlist
   * - inl
     - typ
     - -
     - 1
     - 1.35
     - 1.35
     - 1.35
     - -
     - LSB
     - schematic
   * - inl
     - slow
     - -
     - 1
     - 0.749
     - 0.749
     - 0.749
     - -
     - LSB
     - schematic
   * - inl
     - fast
     - -
     - 1
     - 1.931
     - 1.931
     - 1.931
     - -
     - LSB
     - schematic
   * - inl_stretch
     - typ
     - -
     - 1
     - 1.35
     - 1.35
     - 1.35
     - -
     - LSB
     - schematic
   * - inl_stretch
     - slow
     - -
     - 1
     - 0.749
     - 0.749
     - 0.749
     - -
     - LSB
     - schematic
   * - inl_stretch
     - fast
     - -
     - 1
     - 1.931
     - 1.931
     - 1.931
     - -
     - LSB
     - schematic

Verdict lines of the run, failures included:

::

   row inl, met on the schematic: 1.931 LSB (at most 4) at fast; 3 values from 0.749 to 1.931
   row inl_stretch, met on the schematic: 1.931 LSB (at most 2) at fast; 3 values from 0.749 to 1.931
