Flow figures
============

The converter is built from ``specs/sar10.toml`` by ``wetcap build`` and judged by ``signoff run signoff/sar10.toml``. So far the build contains one cell, the split capacitor array ``cdac``. This page records the run times and the figures of that build. Each figure names the command and the commit that produced it.

Split array
-----------

Each side of ``cdac`` has five rows of 35 cap_cmim units. From top to bottom they are a dummy row, the low row (15 units), the bridge row (the bridge and 34 dummies), the high row (31 units) and a dummy row. In the low and high rows the branches are nested about the centre column, so every branch has its centroid on the centre. The top plates are joined on TopMetal1 under a grounded TopMetal2 shield. Grounded Metal5 strips run in every gap between bottom plates. The bottom plates drop to Metal4 lines, which run to Metal3 buses above the array (low branches) and below it (high branches). They leave on Metal4 rather than Metal5 because Metal5 between the plates is the grounded screen, and each line runs only under grounded dummies, never under another branch or the bridge. The p half is drawn with its inner edge on the right, and the n half is its mirror image.

The shield is broken by rows of 2.8 um holes in the gaps between rows. The holes keep clear of the top-plate wiring and keep every piece of TopMetal2 under the kit's 30 um slit limit (Slt.c.TM2).

.. list-table:: Ports of cdac
   :header-rows: 1

   * - port
     - description
   * - top_p, top_n
     - high-side top plates (comparator and sampling switch), TopMetal1 at the inner edge
   * - bot_p0 to bot_p8, bot_n0 to bot_n8
     - bottom plates of the nine branches of each side, 1 to 256 LSB in order (0 to 3 low side, 4 to 8 high side), Metal3
   * - avss
     - dummies, ground strips and shield, Metal5

The low-side top plates (lowtop_p, lowtop_n) are internal nets.

.. list-table:: Figures of cdac, commit 6c6fdd4
   :header-rows: 1

   * - figure
     - value
     - command
   * - unit capacitor
     - 6.27 um square, 59.97 fF (target 60 fF)
     - ``wetcap build specs/sar10.toml`` (from the kit's 1.5 fF/um2 and 0.04 fF/um)
   * - bridge
     - one unit, 59.97 fF (no correction yet)
     - same
   * - area
     - 44,435 um2 (619.3 um by 71.75 um)
     - ``signoff run signoff/sar10.toml``, figure cdac.area_um2
   * - wiring capacitance
     - 1517 fF in all
     - same, figure cdac.wiring_fF
   * - low-side top-plate parasitic, Cparasitic
     - 31.62 fF on each side (28.41 fF to avss and 3.21 fF to the substrate)
     - ``signoff extract signoff/sar10.toml cdac`` then ``wetcap parasitic build/extracted/cdac.spice lowtop_p lowtop_n``
   * - high-side top-plate parasitic
     - 92.48 fF on each side
     - ``wetcap parasitic build/extracted/cdac.spice top_p top_n``

Magic's capacitance extraction has no corner, so these parasitics are the tt figures that the bridge correction starts from. 31.62 fF is the first Cparasitic. With the bridge still one unit, Eq. (8) of the split-capacitor 65 nm paper gives 0.480 LSB of DNL at every xxxxx1111 code. The correction (Eq. (9)) asks for a bridge of 62.08 fF. From the same figures, the capacitance seen from the high-side top plate is 1915 fF, so g = 0.954. The full scale is then 2.29 V peak to peak at 1.2 V and 2.17 V at 1.14 V. These are paper-model figures from ``wetcap.paper`` (split_dnl, binary_bridge, top_plate_capacitance, attenuation, full_scale_pp) with the extracted values. No simulation was run for them.

The shield costs about 14 fF of Cparasitic. In a copy of the project with the TopMetal2 shield left out of the generator, the same extraction gave 17.30 fF on lowtop_p and 57.59 fF on top_p. That copy was used only for this comparison.

Each half measures 304.65 um by 71.75 um, about 21,900 um2. That is above the plan's 9,000 to 18,000 um2 for an array. The reasons are the 60 fF target unit, the 4 um gaps between rows that carry the top-plate wiring, and the two bus areas. The mismatch study may shrink the unit.

Run times
---------

The times below come from ``.ci/run`` on a clean clone of commit 6c6fdd4 in a folder beside the shared lock, with HOME set to a new empty folder, on a machine with 8 cores.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
   * - tool check
     - 1 s
   * - virtual environment and pip install
     - 20 s
   * - tests (``make test``, 60 tests)
     - 3 s
   * - build (``make``)
     - 0.15 s
   * - ``signoff run signoff/sar10.toml``
     - 6 s
   * - whole ``.ci/run``
     - 30 s

.. list-table:: Sign-off groups in that run
   :header-rows: 1

   * - group
     - result
     - time
   * - lock
     - pass
     - 0 s
   * - drc
     - pass, cdac clean
     - 6 s
   * - lvs
     - pass, 350 devices and 21 ports match
     - 1 s
   * - pex
     - pass
     - 1 s
   * - spec
     - open, no bench exists yet
     - 0 s
   * - lef, rebuilt, goals, faults
     - not applicable, nothing listed yet
     - 0 s

The verdict line was::

    SIGNOFF OPEN sar10 (not signed off): 4 passed; open: spec; not applicable: lef, rebuilt, goals, faults

Every spec row is open because no bench exists yet. Each row stands in ``signoff/pending`` with its reason.
