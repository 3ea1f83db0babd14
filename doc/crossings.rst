Crossing runs
=============

The specification table holds three corners at which the transistors and the passives move together (tt, ss_hot with wcs resistors and capacitors, ff_cold with bcs ones) and two crossings in temperature (ss_cold and ff_hot). Some blocks depend on the transistors and the passives in opposite ways, so they are also run outside CI with the passives at the other extreme. This page records those runs.

Self-clock
----------

The self-clock's bias current follows the rppd resistor, and its period follows the timing capacitor and the current. ``python -m wetcap.crossings`` runs the osc bench on the schematic with the transistors of ss_cold, ss_hot, ff_cold and ff_hot and the resistor and capacitor corners reversed (bcs for ss, wcs for ff), at the supply and temperature of the transistor corner. The prediction uses the tables of the transistor corner with the passives of the crossing.

.. list-table:: ``python -m wetcap.crossings`` at commit ce7cb96
   :header-rows: 1

   * - crossing
     - supply
     - frequency simulated
     - frequency predicted
     - fpred_err_pct
     - fchange_pct
     - fchange_ripple_pct
     - bias current
     - startup_err_pct
   * - ss, -40 C, bcs
     - 1.14 V
     - 123.6 MHz
     - 122.2 MHz
     - 1.07
     - 3.51
     - 1.32
     - 4.30 uA
     - 0
   * - ss, 125 C, bcs
     - 1.14 V
     - 155.5 MHz
     - 153.2 MHz
     - 1.48
     - 6.69
     - 0.11
     - 7.03 uA
     - 0
   * - ff, -40 C, wcs
     - 1.26 V
     - 92.25 MHz
     - 94.78 MHz
     - 2.67
     - 1.46
     - 0.05
     - 3.85 uA
     - 0
   * - ff, 125 C, wcs
     - 1.14 V
     - 104.7 MHz
     - 106.2 MHz
     - 1.38
     - 2.59
     - 0.88
     - 5.68 uA
     - 0

Every crossing stays within the 10 % of fchange and fpred, and the bias starts at both ramps. The fastest clock of all runs is ss at 125 C with bcs passives, 155.5 MHz or 6.43 ns, which is faster than ff_hot (6.65 ns) and still above the 5 ns that the sizing holds at ff_hot. The slowest is ss_cold itself at 11.60 ns. A phase at 6.43 ns leaves 3.2 ns for a comparison and as much for the capture and the settling of a branch, which the conv bench must show at the crossing once it exists.

Not run yet
-----------

The sndr, supply_current and carry_ripple rows at ss_cold and ff_hot, which the specification binds at tt, ss_hot and ff_cold only, are not run yet, because their benches do not exist.
