Crossing runs
=============

The specification table holds three corners at which the transistors and the passives move together (tt, ss_hot with wcs resistors and capacitors, ff_cold with bcs ones) and two crossings in temperature (ss_cold and ff_hot). Some blocks depend on the transistors and the passives in opposite ways, so they are also run outside CI with the passives at the other extreme. This page records those runs.

Self-clock
----------

The self-clock's bias current follows the rppd resistor, and its period follows the timing capacitor and the current. ``python -m wetcap.crossings`` runs the osc bench on the extracted self-clock (``build/extracted/selfclk.spice``, from ``signoff extract signoff/sar10.toml selfclk``) with the transistors of ss_cold, ss_hot, ff_cold and ff_hot and the resistor and capacitor corners reversed (bcs for ss, wcs for ff), at the supply and temperature of the transistor corner. The prediction uses the drawn-form tables of the transistor corner, the passives of the crossing and the wiring of the extraction, as the build's sizing does. A crossing that the model cannot predict keeps its simulated figures, and the command then exits with 1.

.. list-table:: ``python -m wetcap.crossings`` on the self-clock built at commit 862e215, with the command of commit 0bf24d5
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
     - 121.2 MHz
     - 119.5 MHz
     - 1.39
     - 2.44
     - 1.73
     - 4.30 uA
     - 0
   * - ss, 125 C, bcs
     - 1.14 V
     - 168.4 MHz
     - none
     - none
     - 0.92
     - 0.52
     - 7.03 uA
     - 0
   * - ff, -40 C, wcs
     - 1.26 V
     - 106.0 MHz
     - 105.2 MHz
     - 0.79
     - 2.15
     - 0.01
     - 3.85 uA
     - 0
   * - ff, 125 C, wcs
     - 1.14 V
     - 142.4 MHz
     - 138.2 MHz
     - 3.04
     - 1.61
     - 0.08
     - 5.68 uA
     - 0

Every crossing stays within the 10 % of fchange, and the bias starts at both ramps. At ss, 125 C with bcs passives the model finds no period, because the steering switch of 1 um that it takes would have to pass 14.9 uA, so that crossing has no prediction. The fastest crossing, ss at 125 C with bcs passives (5.94 ns), is slower than ff_hot of the table (184.57 MHz, 5.42 ns), and the slowest, ss at -40 C with bcs passives (8.25 ns), is faster than ss_cold (11.30 ns), so the clock's shortest low phase and its longest conversion stay at the corners of the table, where the frame bench runs (SAR register, section Conversion).

Not run yet
-----------

The sndr, supply_current and carry_ripple rows at ss_cold and ff_hot, which the specification binds at tt, ss_hot and ff_cold only, are not run yet, because their benches do not exist.
