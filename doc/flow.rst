Flow figures
============

The converter is built from ``specs/sar10.toml`` by ``wetcap build`` and judged by ``signoff run signoff/sar10.toml``. So far the build contains one cell, the split capacitor array ``cdac``. This page records its floor plan, the figures of its extraction and the run times. Each figure names the command and the commit that produced it.

Split array
-----------

Each half of ``cdac`` has five rows of 33 cap_cmim sites. From top to bottom they are a dummy row, the low row, a dummy row, the high row and a dummy row. The high row holds its 31 units between a flank at the outer end and the bridge at the inner end. The low row holds its 15 units towards the inner end, with one dummy between them and the end of the row. In each used row the branches are nested about the centre of the row's units, so every branch of a row has its centroid on the same column. The p half is drawn with its inner edge on the right, and the n half is its mirror image.

Magic couples two conductors only where one lies in front of an edge of the other, out to 8 um (``sidehalo 8`` in the kit's extraction rules), and counts nothing on the diagonal. In a Magic extraction with the kit's rules of one 7.47 um plate beside one TopMetal1 shape (a throw-away test layout, not kept in the project), the plate coupled 0.30 fF to the shape at 1.2 um and 0.02 fF at 6 um, nothing at 9 um, and a grounded Metal5 strip between them removed only a third of the coupling. The array is therefore drawn so that every high unit has exactly the same top-plate metal within 8 um of its bottom plate:

* Neighbouring top plates of a row are joined by 2 um TopMetal1 joints, and no other top-plate wiring passes a used unit.
* The flank is a cap_cmim with both plates on top_p (a shorted device, which LVS drops). Its top plate and joint give the first high unit the neighbour that every other high unit has. Its plates are tied by one TopVia1 in the left margin, more than 8 um from the first unit.
* The bridge does the same for the last high unit. Its MIM plate is on top_p, joined to the last unit like any unit, and its Metal5 plate is on lowtop_p. The kit's PCell covers only its via array with TopMetal1, so the generator covers the whole MIM as it is on a unit. The bridge keeps the unit's height and grows to the right, into a margin sized for the largest bridge, Cu + 100 fF / 15.
* top_p leaves the bridge to the right. lowtop_p leaves the bridge's Metal5 through a TopVia1 in the right margin and runs up the margin and along the 4 um gap above the low row to the last low unit. That route is more than 8 um from every high unit.
* The bottom plates leave on Metal4 lines from a Via4 in the plate border, up from the low row and down from the high row. They run only under grounded dummies.
* Dummy top plates are tied to the TopMetal2 shield by one TopVia2 each, and the shield is tied to the Metal5 ring by two pads in the left margin. Dummy bottom plates are tied to the strip on their left. No dummy tie needs a wide gap, so the gaps are 1.2 um except the 4 um gap above the low row (the route) and the 2.5 um gap below it (the shield slits).

The low row does not have this property at its ends, where the end units see a dummy instead of a top plate and the last unit carries the route's stub. A low unit weighs one sixteenth of a high unit, so the difference of 0.005 fF a unit in branch 3 moves its weight by 0.0006 LSB. The low units may sit off the centre of the high row because a relative change of the low units' size moves the low-side gain by about a tenth of that change, while one of the bridge moves it by about nine tenths (derivatives of the ratio Cbridge / (15 Cu + Cparasitic + Cbridge) at the drawn values).

The Metal3 buses run above the array (low branches) and below it (high branches), each with the largest branch nearest the array. A grounded Metal3 screen, tied to the Metal5 ring through a Via3 and Via4 stack, runs between every two neighbouring buses, so buses couple only where a Metal4 line crosses another bus. The shield is broken by a row of 2.8 um slits in the gap below the low row, which keeps every piece of TopMetal2 under the kit's 30 um slit limit (Slt.c.TM2). The slits stop 2 um short of the lowtop_p route, and no slit uncovers a MIM plate.

.. list-table:: Ports of cdac
   :header-rows: 1

   * - port
     - description
   * - top_p, top_n
     - high-side top plates (comparator and sampling switch), TopMetal1 at the inner edge
   * - bot_p0 to bot_p8, bot_n0 to bot_n8
     - bottom plates of the nine branches of each side, 1 to 256 LSB in order (0 to 3 low side, 4 to 8 high side), Metal3
   * - avss
     - dummies, ground strips, bus screens and shield, Metal5

The low-side top plates (lowtop_p, lowtop_n) are internal nets.

Figures
-------

The figures below come from commit 9a1227f. The netlist was extracted by ``signoff extract signoff/sar10.toml cdac`` and read by ``wetcap weights build/extracted/cdac.spice``, which solves the two floating top plates of each side with every other net at AC ground. Both sides give the same figures.

.. list-table:: Capacitance to the own top plate, device and wiring, per unit
   :header-rows: 1

   * - branch
     - units
     - top plate
     - commit 5290f6a (fF)
     - commit 9a1227f (fF)
   * - 0
     - 1
     - lowtop_p
     - not read
     - 60.6931
   * - 1
     - 2
     - lowtop_p
     - not read
     - 60.6931
   * - 2
     - 4
     - lowtop_p
     - not read
     - 60.6931
   * - 3
     - 8
     - lowtop_p
     - not read
     - 60.6884
   * - 4
     - 1
     - top_p
     - 61.0006
     - 60.6879
   * - 5
     - 2
     - top_p
     - 60.7413
     - 60.6879
   * - 6
     - 4
     - top_p
     - 60.7336
     - 60.6879
   * - 7
     - 8
     - top_p
     - 60.7336
     - 60.6879
   * - 8
     - 16
     - top_p
     - 60.7208
     - 60.6880

The device share is 59.9725 fF a unit (6.27 um square, from the kit's 1.5 fF/um2 and 0.04 fF/um). The wiring share of the high units is 0.71535 fF in branches 4 to 7 and 0.71540 fF in branch 8, whose two end units have a Metal4 line 4.9 um from the plates of the flank and the bridge. The high units therefore agree to within 0.0001 %. The figures of commit 5290f6a come from the same command run on that commit's extraction.

.. list-table:: Linearity of the nodal solve (differential weights, every code)
   :header-rows: 1

   * - bridge
     - largest abs(DNL)
     - largest abs(INL)
   * - exact bridge, commit 5290f6a
     - 0.199 LSB at codes 511 and 512, 0.145 LSB at codes 127, 128, 255 and 256
     - 0.270 LSB at code 961
   * - exact bridge, 62.2653 fF
     - 0.001 LSB at code 15
     - 0.001 LSB at code 497
   * - drawn bridge, 62.2490 fF
     - 0.004 LSB at code 511
     - 0.007 LSB at code 31

The exact bridge is the bridge capacitance at which the carry into the high array (the width of codes 15 and 16) is exactly one LSB. The carry of branch 8 against all lower branches is the width of codes 511 and 512, which is code 255 of a nine-bit count of the DAC steps. With the exact bridge every code stays within 0.001 LSB, against the limit of 0.03 LSB for the wiring alone.

The bridge was set from two extractions at tt. With ``bridge_parasitic_ff = 32.8`` the drawn bridge was 62.2015 fF and the exact one 62.2657 fF. With 34.0 the drawn bridge is 62.2490 fF (6.51 um by 6.27 um) and the exact one 62.2653 fF. The change between the two extractions, 0.0004 fF, is below one grid step of the bridge (0.047 fF for 0.005 um of width), so the correction stopped there. The drawn bridge is the grid step nearest the exact one.

With every device scaled by 0.9 and by 1.1 in the same nodal solve, as the kit's cap_bcs and cap_wcs corners scale the MIM while the wiring stays, the largest abs(DNL) is 0.060 LSB at code 511 and 0.043 LSB at code 31. This is a scaled solve of the tt extraction, not the dnl bench, which is not built yet.

.. list-table:: Coupling between bottom-plate buses of one side, above 0.1 fF
   :header-rows: 1

   * - pair
     - coupling
     - share of the smaller branch
   * - bot_p7, bot_p8
     - 0.492 fF
     - 0.10 %
   * - bot_p2, bot_p3
     - 0.247 fF
     - 0.10 %
   * - bot_p6, bot_p8
     - 0.242 fF
     - 0.10 %
   * - bot_p6, bot_p7
     - 0.214 fF
     - 0.09 %
   * - bot_p1, bot_p3
     - 0.121 fF
     - 0.10 %
   * - bot_p5, bot_p8
     - 0.121 fF
     - 0.10 %
   * - bot_p1, bot_p2
     - 0.108 fF
     - 0.09 %
   * - bot_p5, bot_p6
     - 0.108 fF
     - 0.09 %
   * - bot_p5, bot_p7
     - 0.104 fF
     - 0.09 %

Every pair stays below 2 % of the smaller branch. At commit 5290f6a, with the buses 1 um apart and unscreened, bot_p0 coupled 10.3 fF to bot_p1 and bot_p7 14.8 fF to bot_p8.

.. list-table:: Bottom-plate capacitance of each branch (fF), for sizing the switch banks
   :header-rows: 1

   * - branch
     - device
     - wiring to ground
     - other bottom plates
     - top plates
     - total
   * - bot_p0
     - 59.973
     - 19.764
     - 0.168
     - 0.721
     - 80.625
   * - bot_p1
     - 119.945
     - 36.595
     - 0.285
     - 1.441
     - 158.266
   * - bot_p2
     - 239.890
     - 52.268
     - 0.408
     - 2.882
     - 295.448
   * - bot_p3
     - 479.780
     - 68.951
     - 0.429
     - 5.727
     - 554.887
   * - bot_p4
     - 59.973
     - 33.853
     - 0.220
     - 0.715
     - 94.761
   * - bot_p5
     - 119.945
     - 60.080
     - 0.389
     - 1.431
     - 181.845
   * - bot_p6
     - 239.890
     - 78.521
     - 0.616
     - 2.861
     - 321.889
   * - bot_p7
     - 479.780
     - 115.047
     - 0.862
     - 5.723
     - 601.411
   * - bot_p8
     - 959.561
     - 158.603
     - 0.915
     - 11.446
     - 1130.525

Most of the wiring to ground is the coupling of each bus to the screens on both sides of it. The total is 1.18 to 1.58 times the device capacitance, so the switch banks must be scaled to these totals and not to the unit count.

.. list-table:: Other figures of cdac, commit 9a1227f
   :header-rows: 1

   * - figure
     - value
     - command
   * - area
     - 35,742 um2 (594.22 um by 60.15 um), against 44,435 um2 at commit 5290f6a
     - ``signoff run signoff/sar10.toml``, figure cdac.area_um2
   * - half
     - 292.11 um by 60.15 um, 17,570 um2, against 21,900 um2
     - the GDS of ``wetcap build specs/sar10.toml``
   * - low-side top-plate wiring to ground
     - 39.88 fF
     - ``wetcap parasitic build/extracted/cdac.spice lowtop_p``
   * - high-side top-plate wiring to ground
     - 79.80 fF
     - ``wetcap parasitic build/extracted/cdac.spice top_p``
   * - attenuation g at tt
     - 0.959 (full scale 2.30 V peak to peak at 1.2 V and 2.19 V at 1.14 V)
     - sum of the differential weights of ``wetcap.nodal``, with ``wetcap.paper.full_scale_pp``

The low-side wiring grew from 31.62 fF at commit 5290f6a, because the bridge's Metal5 plate and the route to the right margin are now on lowtop_p. The exact bridge takes it in. No simulation was run for any figure on this page.

A bridge of any size from Cu to Cu + 100 fF / 15 is drawn without a short. Copies of the project with ``bridge_parasitic_ff`` set to 31.6 (a bridge of 62.11 fF) and to 100.0 (66.66 fF) passed ``signoff run signoff/sar10.toml --only drc,lvs,pex`` at commit 9a1227f with the same area, and the copy at 100.0 gave the same per-unit figures for the high branches. At commit 5290f6a the copy at 31.6 failed LVS with top_p shorted to top_n and to avss. The test ``test_no_bridge_shorts_a_port`` checks the port nets of the generated layout at 0, 31.6 and 100 fF.

Run times
---------

The times below come from ``.ci/run`` on a clean clone of commit 9a1227f in a folder beside the shared lock, with HOME set to a new empty folder, on a machine with 8 cores.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
   * - tool check
     - 0 s
   * - virtual environment and pip install
     - 26 s
   * - tests (``make test``, 103 tests)
     - 8 s
   * - build (``make``)
     - 1 s
   * - ``signoff run signoff/sar10.toml``
     - 6 s
   * - whole ``.ci/run``
     - 41 s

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
     - pass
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

Four ``wetcap build`` runs started together, each into its own folder, give four identical layouts and netlists (``tests/test_parallel_build.py``). The kit's PCell loader writes and deletes fixed file names in the shared temporary folder, so ``wetcap.kit.load_pcells`` gives it a private folder. With the loader as it was at commit 5290f6a, 15 of 60 such builds crashed over 15 runs of four.
