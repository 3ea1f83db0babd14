Flow figures
============

The converter is built from ``specs/sar10.toml`` by ``wetcap build`` and judged by ``signoff run signoff/sar10.toml``. So far the build contains the split capacitor array ``cdac`` with three arrays of other sizes, the comparator (see Comparator), the sampler and the switch banks (see Switches), and the schematic of the self-clock (see Self-clock). This page records its floor plan, the figures of its extraction and sign-off, and the run times. Each figure names the command and the commit that produced it.

Split array
-----------

Each half of ``cdac`` has five rows of 33 cap_cmim sites. From top to bottom they are a dummy row, the low row, a dummy row, the high row and a dummy row. The unit is a 4.19 um square of 27.005 fF, chosen from the kit's mismatch (see Unit capacitor). The high row holds its 31 units between two flanks, and the bridge stands beyond the inner flank, one column outside the array. The low row holds its 15 units towards the inner end, with one dummy between them and the end of the row. In each used row the branches are nested about the centre of the row's units, so every branch of a row has its centroid on the same column. The p half is drawn with its inner edge on the right, and the n half is its mirror image.

Magic couples two conductors only where one lies in front of an edge of the other, out to 8 um (``sidehalo 8`` in the kit's extraction rules), and counts nothing on the diagonal. In a Magic extraction with the kit's rules of one 7.47 um plate beside one TopMetal1 shape (a throw-away test layout, not kept in the project), the plate coupled 0.30 fF to the shape at 1.2 um and 0.02 fF at 6 um, nothing at 9 um, and a grounded Metal5 strip between them removed only a third of the coupling. The same extraction showed that a Metal5 strip between two Metal5 edges removes their coupling entirely. The array is therefore drawn so that every high unit has exactly the same top-plate metal within 8 um of its bottom plate:

* Neighbouring top plates of a row are joined by 2 um TopMetal1 joints, and no other top-plate wiring passes a used unit.
* A flank is a cap_cmim with both plates on top_p, a shorted device that LVS drops. Its top plate and its joint give the end unit of the row the neighbour that every other high unit has. The outer flank's plates are joined by one TopVia1 in the left margin, under a TopMetal1 tab shaped as a joint that reaches past the first unit's 8 um. The inner flank's TopVia1 sits under its joint to the bridge, which covers it.
* The bridge's MIM plate is on top_p, joined to the inner flank like any unit, and its Metal5 plate is on lowtop_p. It keeps the unit's height and grows to the right, into a margin sized for the largest bridge, Cu + 100 fF / 15, so its size never reaches the last unit's 8 um. The kit's PCell covers only its via array with TopMetal1, so the generator covers every MIM plate with TopMetal1 to 15 nm beyond it.
* top_p leaves the bridge to the right at the height of a joint. lowtop_p leaves the bridge's Metal5 by a Metal5 leg to a TopVia1 above the exit (the leg runs up from the plate's top edge for small units, and down beside the plate for large ones, where the via stands below that edge), and runs up the right margin and along the 4 um gap above the low row to the last low unit.
* The bottom plates leave on Metal4 lines from a Via4 in the plate border, up from the low row and down from the high row. They run only under grounded dummies.
* Dummy top plates are tied to the TopMetal2 shield by one TopVia2 each, and the shield is tied to the Metal5 ring by two pads in the left margin. Dummy bottom plates are tied to the strip on their left. No dummy tie needs a wide gap, so the gaps are 1.2 um except the 4 um gap above the low row (the route) and the 2.5 um gap below it (the shield slits).

``tests/test_cdac.py`` (``test_every_high_unit_sees_the_same_top_plate_metal``) extracts the nets of the generated layout with KLayout and requires the top_p shapes on TopMetal1 and MIM in front of every high unit's edges, out to 8 um, to be identical for all 31 units.

The low row does not have this property at its ends, where the end units see a dummy instead of a top plate and the last unit carries the route's stub. A low unit weighs one sixteenth of a high unit, so the difference of 0.002 fF a unit in branch 3 moves that branch's weight by about 0.0006 LSB. The low units may sit off the centre of the high row because a relative change of the low units' size moves the low-side gain by about a tenth of that change, while one of the bridge moves it by about nine tenths (derivatives of the ratio Cbridge / (15 Cu + Cparasitic + Cbridge) at the drawn values).

The Metal3 buses run above the array (low branches) and below it (high branches), each with the largest branch nearest the array. A grounded Metal3 screen, tied to the Metal5 ring through a Via3 and Via4 stack, runs between every two neighbouring buses, so buses couple only where a Metal4 line crosses another bus. The shield is broken by a row of 2.8 um slits in the gap below the low row, which keeps every piece of TopMetal2 under the kit's 30 um slit limit (Slt.c.TM2). The slits stop 2 um short of the lowtop_p route, and no slit uncovers a MIM plate. ``rules/shield.py`` checks in CI that every shape of the four top-plate nets on TopMetal1 and below lies under TopMetal2 on avss.

.. list-table:: Ports of cdac
   :header-rows: 1

   * - port
     - description
   * - top_p, top_n
     - high-side top plates (comparator and sampling switch), TopMetal1 at the inner edge
   * - bot_p0 to bot_p8, bot_n0 to bot_n8
     - bottom plates of the nine branches of each side, 1 to 256 LSB in order (0 to 3 low side, 4 to 8 high side), Metal3
   * - lowtop_p, lowtop_n
     - low-side top plates, for their reset switches in the sampler, TopMetal1 at the inner edge where the lowtop route ends
   * - avss
     - dummies, ground strips, bus screens and shield, Metal5

Array sizes
-----------

The row of an array follows from its split. It holds 2^high_bits - 1 high units and two flanks, so a specification gives exactly that ``row_units`` or leaves the key out, and ``wetcap.spec`` refuses any other value with a one-line error (a row of 35 at 4 + 5 once drew a cdac that failed MIM.e, TM1.b, M5.b and LVS). ``low_bits`` is 2 to 4, because a low row of 31 or 63 units does not fit the row of a 5- or 4-bit high side, and an array whose MIM area exceeds the kit's 174,800 um2 a chip (MIM.gR) is refused. The array cell takes the name in ``array.cell``, ``cdac`` by default, with its sub-cells named after it.

Above about 85 fF one slit lane in the gap below the low row no longer keeps the TopMetal2 shield within the 30 um of Slt.c.TM2. The generator then widens further row gaps into slit lanes, one gap at a time, until no band of shield is taller than 30 um. A lane between a row and a dummy row sits in a gap of 3.8 um and one below the bottom row in a gap of 7.2 um. Each lane stops 2 um short of any top-plate shape that crosses it and 1 um short of any TopVia2, so every top-plate shape stays under the shield. ``rules/shield.py`` measures the widest unslit TopMetal2 as the kit's deck does (shrunk by 15 um and grown back) besides the cover of every top-plate shape. Below about 22.4 fF the column gaps widen (1.85 um at 10 fF) so that the second neighbour of a high unit stays outside the 8 um halo, and at plates of 10 um or more every gap and margin is at least 1.7 um (M5.f).

Three array specifications besides the product are built by ``make`` (``wetcap array SPEC``) and signed off as cells of their own in ``signoff/sar10.toml``, so that DRC, LVS and extraction of the generator's range run on every landing.

.. list-table:: Array cells in sign-off (``signoff run signoff/sar10.toml --only drc,lvs,pex`` at commit eff36e7, all clean)
   :header-rows: 1

   * - cell
     - specification
     - split and unit
     - size
     - area
     - slit lanes
   * - cdac
     - ``specs/sar10.toml``
     - 4 + 5, 27 fF
     - 470.80 um x 49.75 um
     - 23,422 um2
     - 1
   * - cdac_100ff
     - ``specs/cdac_100ff.toml``
     - 4 + 5, 99.96 fF
     - 736.37 um x 71.95 um
     - 52,982 um2
     - 2
   * - cdac_12um
     - ``specs/cdac_12um.toml``
     - 4 + 5, 217.92 fF (12 um square)
     - 1033.53 um x 98.20 um
     - 101,493 um2
     - 4
   * - cdac_3p6
     - ``specs/cdac_3p6.toml``
     - 3 + 6, 27 fF
     - 894.96 um x 49.75 um
     - 44,524 um2
     - 1

The ends of the reader's ranges were each built once in a scratch configuration of its own (MIM.gR counts every cell of a run together) and taken through ``signoff run --only drc,lvs,pex`` and the shield check at commit eff36e7. Every end that the reader accepts passed: 10 fF and 500 fF at 4 + 5, 10 fF and 27 fF at 2 + 7, and the largest units that fit MIM.gR, 204.83 fF at 2 + 7 and 404.70 fF at 3 + 6. A further 37 sizes, from 10 to 500 fF at 4 + 5 with the bridge parasitic at 0 and at 100 fF and some points at 3 + 6 and 2 + 7, passed the same. The splits 5 + 4 and 6 + 3 and the units past MIM.gR are refused, with cases just past each end in ``tests/cases/spec_cases.toml``.

The three array specifications keep a ``bridge_parasitic_ff`` of 18.64 fF, the share of the product's own array wiring, so their bridges are corrected neither for their own wiring nor for a sampler, and no DNL run was made of them. ``wetcap weights build/extracted/cdac_3p6.spice`` reads the split from the netlist and gives the 3 + 6 array an exact-bridge DNL of +0.001 LSB (commit a442ce6), and ``tests/test_split.py`` holds it below 0.01 LSB.

Wide-metal spacing
------------------

``rules/wide_metal.py`` measures the kit's wide-metal spacing rules on the flattened top cell of a GDS, and ``make rules`` runs it on every drawn cell after the LU.b measurement. The rules are those of SG13G2 Layout Rules Rev. 0.4, sections 5.16 Metal1, 5.17 Metal(n=2-5) and 5.25 TopMetal2, with the layer numbers of its section 2, Layer Table. Each rule asks a minimum space beside a line wider than a width, where the two lines run in parallel over more than a length.

.. list-table:: Rules measured by ``rules/wide_metal.py``
   :header-rows: 1

   * - rule
     - layer (GDS)
     - space
     - line wider than
     - parallel run more than
   * - M1.e
     - Metal1 (8/0)
     - 0.22 um
     - 0.3 um
     - 1.0 um
   * - M1.f
     - Metal1 (8/0)
     - 0.60 um
     - 10.0 um
     - 10.0 um
   * - M2.e to M5.e (Mn.e)
     - Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0)
     - 0.24 um
     - 0.39 um
     - 1.0 um
   * - M2.f to M5.f (Mn.f)
     - Metal2 to Metal5
     - 0.60 um
     - 10.0 um
     - 10.0 um
   * - TM2.bR
     - TopMetal2 (134/0), outside IND (27/0)
     - 5.00 um
     - 5.0 um
     - 50.0 um

TM2.bR is a recommended rule, and note 1 of section 5.25 (and section 6.12 Inductors) leaves it unchecked within IND, so the wide part of TopMetal2 is taken outside IND. Wetcap architecture (section Layout) gives the TopMetal2 rule without either condition, and the script follows the kit. TopMetal1 (126/0) has no wide-metal rule in section 5.22, only TM1.b, and is not read.

The measurement follows the kit's KLayout deck, which writes each rule as a separation between the layer and its wide part with a minimum projection of the run plus 1 nm. The wide part is what survives shrinking the merged layer by half the rule width and growing it back, so a line of exactly the rule width is not wide. Shapes that touch or overlap are merged into one line first, and the Euclidian distance is measured from the wide part of one line to the facing edge of any other line, with shielding as in the deck. A notch inside one polygon is not measured, as in the deck, and is left to M1.b and Mn.b. In the deck the same shielding also hides the gap between two lines that are both wide, and the script measures that gap. The run is the projection of one facing edge onto the other, so a neighbour whose facing edge is broken by jogs into pieces no longer than the run is not measured, in the deck or in the script.

The script prints one line for each rule and a summary line. A rule reads "not measured" when the cell holds none of its layer or no line wider than its width. A passing rule gives the nearest qualifying gap out to twice its space, and a failing one lists its narrowest gaps.

.. list-table:: Exit status of ``rules/wide_metal.py``
   :header-rows: 1

   * - status
     - meaning
   * - 0
     - no rule fails, including a cell in which nothing was measured
   * - 1
     - a gap is narrower than its rule's space
   * - 2
     - nothing could be measured: a missing or unreadable file, no GDS header, no single top cell or a missing named cell, a reference to a cell the file does not define, or a database unit too coarse for the rule widths

On two throw-away layouts of test gaps (not kept), ``klayout -b -r ihp-sg13g2.drc`` with ``tables`` set to ``metal1 metaln topmetal2`` and the front end and back end off flagged M1.f, M2.e, M3.e and TM2.bR at the same places as the script, at 0.01 um under each space and at a run 1 nm over 1 um. Like the script, it passed a run of exactly 1 um, a line exactly 0.39 um wide, a line touching a wide line and two notches. It passed two wide Metal3 lines 0.23 um apart over 5 um, which the script fails. That run was made on the uncommitted tree at commit 9d9d523.

.. list-table:: Wide-metal spacing of the drawn cells (``make rules`` at commit cedb4c0, on the layouts of the build in the work tree, not rebuilt at that commit)
   :header-rows: 1

   * - cell
     - nearest gap of each rule with a qualifying gap within twice its space
     - rules with wide lines and no qualifying gap within twice their space
     - worst margin
   * - cdac
     - M3.e 0.300 um, M5.e 0.350 um
     - M4.e, TM2.bR
     - 0.060 um (M3.e)
   * - cdac_100ff
     - M3.e 0.300 um, M5.e 0.350 um
     - M4.e, TM2.bR
     - 0.060 um (M3.e)
   * - cdac_12um
     - M3.e 0.300 um, M5.f 0.600 um
     - M4.e, M5.e, TM2.bR
     - 0.000 um (M5.f)
   * - cdac_3p6
     - M3.e 0.300 um, M5.e 0.350 um
     - M4.e, TM2.bR
     - 0.060 um (M3.e)
   * - comparator
     - none
     - M1.e, M3.e, M4.e, M5.e, M5.f
     - not found within the search range
   * - sampler
     - none
     - M1.e, M3.e, M4.e, M5.e, M5.f
     - not found within the search range
   * - dacsw
     - none
     - M1.e, M4.e, M5.e
     - not found within the search range
   * - selfclk
     - none
     - M1.e, M3.e, M4.e, M5.e, M5.f
     - not found within the search range

No cell fails. Every rule not named for a cell was not measured on it. Because sign-off's drc runs the kit's deck, which passes two wide lines that are too close, the pending row wetcap:rule:wide_metal stays open with a reason that starts with 'tool:', and this script stands in for that part of the rules. In ``cdac_12um`` a Metal5 gap at x = 1000.5 um beside a line wider than 10 um is exactly 0.600 um, at the limit of M5.f. The eight cells took 5 s together on two cores.

Via landing
-----------

``rules/via_landing.py`` checks that every contact and via of the flattened top cell lies wholly on the layers it joins, and ``make rules`` runs it on every drawn cell after the wide-metal measurement. Cont must lie on Activ or GatPoly and on Metal1, Via1 to Via4 on the metals below and above them, TopVia1 on Metal5 and TopMetal1, Vmim on MIM and TopMetal1, and TopVia2 on TopMetal1 and TopMetal2. The kit's deck writes each enclosure rule (TV1.c, TV1.d and the like) as an enclosed check, which measures only the edges of a cut that lie inside its metal, so sign-off's drc passes a cut that lies partly or wholly off its metal. The script stands in for that part of the rules, and measures no enclosure width, which the deck measures.

On a throw-away layout of four TopVia1 on TopMetal1 (not kept), ``klayout -b -r ihp-sg13g2.drc`` with ``tables`` set to ``topvia1`` and the front end and back end off flagged TV1.c on the via with 0.05 um of Metal5 around it, and passed the via with 0.10 um, the via with Metal5 moved 0.36 um to one side and the via 2 um from any Metal5. That run was made on the uncommitted tree at commit 80f1a5d.

.. list-table:: Contacts and vias of the drawn cells (``make rules`` on the build of the uncommitted tree at commit 80f1a5d, with the lowtop leg mended)
   :header-rows: 1

   * - cell
     - cuts, each wholly on both its layers
   * - cdac
     - 96 Via3, 96 Via4, 10 TopVia1, 2,988 Vmim, 238 TopVia2
   * - cdac_100ff
     - 96 Via3, 96 Via4, 10 TopVia1, 11,952 Vmim, 238 TopVia2
   * - cdac_12um
     - 96 Via3, 96 Via4, 10 TopVia1, 26,892 Vmim, 238 TopVia2
   * - cdac_3p6
     - 144 Via3, 144 Via4, 10 TopVia1, 5,868 Vmim, 510 TopVia2
   * - comparator
     - 1,787 Cont, 244 Via1, 178 Via2, 36 Via3, 36 Via4, 2 TopVia1, 128 Vmim
   * - sampler
     - 650 Cont, 226 Via1, 128 Via2, 8 Via3, 8 Via4, 4 TopVia1, 680 Vmim
   * - dacsw
     - 12,476 Cont, 3,348 Via1, 981 Via2, 72 Via3, 72 Via4
   * - selfclk
     - 988 Cont, 246 Via1, 136 Via2, 10 Via3, 10 Via4, 5 TopVia1, 299 Vmim

No cell fails. The exit status is 0 when every cut lies wholly on both its layers (or the cell holds none), 1 when one does not, and 2 for an input that cannot be measured, as for ``rules/wide_metal.py``. The eight cells took 2.5 s together.

Figures
-------

The figures below come from commit 426587f unless a row names another. The netlist was extracted by ``signoff extract signoff/sar10.toml cdac`` and read by ``wetcap weights build/extracted/cdac.spice``, which solves the two floating top plates of each side with every other net at AC ground. Both sides give the same figures.

.. list-table:: Capacitance to the own top plate, device and wiring, per unit (fF)
   :header-rows: 1

   * - branch
     - units
     - top plate
     - commit 5290f6a, 60 fF unit
     - commit 9a1227f, 60 fF unit
     - commit 426587f, 27 fF unit
   * - 0
     - 1
     - lowtop_p
     - not read
     - 60.6931
     - 27.5173
   * - 1
     - 2
     - lowtop_p
     - not read
     - 60.6931
     - 27.5173
   * - 2
     - 4
     - lowtop_p
     - not read
     - 60.6931
     - 27.5173
   * - 3
     - 8
     - lowtop_p
     - not read
     - 60.6884
     - 27.5153
   * - 4
     - 1
     - top_p
     - 61.0006
     - 60.6879
     - 27.5121
   * - 5
     - 2
     - top_p
     - 60.7413
     - 60.6879
     - 27.5121
   * - 6
     - 4
     - top_p
     - 60.7336
     - 60.6879
     - 27.5121
   * - 7
     - 8
     - top_p
     - 60.7336
     - 60.6879
     - 27.5121
   * - 8
     - 16
     - top_p
     - 60.7208
     - 60.6880
     - 27.5122

The device share is 27.0045 fF a unit. The high branches agree to within 0.0001 fF, or 0.0004 %. The extra 0.0001 fF of branch 8 is put down to its two end units, whose Metal4 lines pass 3.9 um from the Metal5 plate of a flank (on top_p) where every other unit's line passes the plate of another branch. No separate run isolated it. The figures of commit 5290f6a come from the same command run on that commit's extraction. At commit 9a1227f the bridge stood in place of the inner flank, which the 60 fF pitch (8.67 um) allowed and the 27 fF pitch (6.59 um) does not.

.. list-table:: Linearity of the nodal solve (differential weights, every code)
   :header-rows: 1

   * - array
     - largest abs(DNL)
     - largest abs(INL)
   * - commit 5290f6a, exact bridge
     - 0.199 LSB at codes 511 and 512, 0.145 LSB at codes 127, 128, 255 and 256
     - 0.270 LSB at code 961
   * - commit 426587f, exact bridge (28.2435 fF)
     - 0.001 LSB at code 511
     - 0.002 LSB at code 497
   * - commit 426587f, drawn bridge (28.2457 fF)
     - 0.001 LSB at code 31
     - 0.002 LSB at code 481
   * - commit 806f671, drawn bridge (29.5187 fF) with the sampler's 19.08 fF on each low-side top plate (``wetcap.bridge.sampler_load`` and ``wetcap.nodal`` called from Python)
     - 0.001 LSB at code 511
     - 0.002 LSB at code 497

The exact bridge is the bridge capacitance at which the carry into the high array (the width of codes 31 and 32) is exactly one LSB. The carry of branch 8 against all lower branches is the width of codes 511 and 512, which is code 255 of a nine-bit count of the DAC steps. With the exact bridge every code stays within 0.002 LSB, against the limit of 0.03 LSB for the wiring alone.

The bridge is set by ``wetcap bridge specs/sar10.toml --write``, which builds the array, the sampler and the steps that they are sized from (every build step but the switch banks' layout, the self-clock's steps, the register and the top cell), extracts ``cdac`` and ``sampler`` with ``signoff extract`` and solves the exact bridge of the array with the sampler's load on each low-side top plate, at most three times. The load comes from an AC analysis at 1 MHz and tt of the extracted sampler holding (trk low), with every other port at an AC ground. The sampler resets each low-side top plate with a transmission gate of a 3.55 um sg13_lv_nmos and a 7.1 um sg13_lv_pmos, whose drain junctions, overlaps and wiring put 19.08 fF on each plate (18.78 fF at ff_cold and 19.47 fF at ss_hot). It couples about 2e-7 fF from a low-side top plate to any other top plate. The solve takes the load to ground alone, so the tool fails past 0.001 fF of such coupling. The parasitic is taken in the sense of Eq. (9) of the split-capacitor 65 nm paper, 15 (Cbridge,exact - Cu) with Cu at the specification's 27.0 fF, so it holds the array's wiring and the reset switch with its wiring alike.

From 18.64 fF, the value for the array alone, the first extraction gave a drawn bridge of 28.2457 fF and an exact one of 29.5208 fF. With 37.81 fF the drawn bridge is 29.5187 fF (4.585 um by 4.19 um) and the exact one 29.5178 fF, and the next bridge would move by less than one grid step (0.0318 fF for 0.005 um of width), so the loop stopped at the second extraction. That run was made on the uncommitted tree at commit 8483147 and took 5 min 14 s. At commit 806f671 ``wetcap bridge specs/sar10.toml`` settled at the first extraction with the same figures in 99 s. ``wetcap weights build/extracted/cdac.spice`` on that build gives an exact bridge of 28.2462 fF for the array alone, which is 18.69 fF in the same sense. That share is smaller than the wiring of lowtop_p to ground (26.40 fF at commit 806f671), because every unit and the bridge carry wiring of their own to the top plates.

.. list-table:: dnl bench, ``signoff sim -j 3 signoff/sar10.toml dnl`` at commit 806f671
   :header-rows: 1

   * - corner
     - largest abs(DNL)
     - largest abs(INL)
     - carry into the high array
     - g
     - full scale
   * - tt, 40 mismatch samples
     - 0.062 to 0.294 LSB (worst sample 6)
     - 0.095 to 0.358 LSB (worst sample 21)
     - -0.116 to +0.067 LSB
     - 0.9022 to 0.9055
     - 2.165 to 2.173 V
   * - tt
     - 0.001 LSB
     - 0.002 LSB
     - -0.0004 LSB
     - 0.9043
     - 2.170 V
   * - ss_hot
     - 0.095 LSB
     - 0.184 LSB
     - -0.095 LSB
     - 0.9132
     - 2.082 V
   * - ff_cold
     - 0.117 LSB
     - 0.223 LSB
     - +0.115 LSB
     - 0.8927
     - 2.250 V
   * - ss_cold
     - 0.100 LSB
     - 0.194 LSB
     - -0.100 LSB
     - 0.9133
     - 2.082 V
   * - ff_hot
     - 0.125 LSB
     - 0.239 LSB
     - +0.124 LSB
     - 0.8943
     - 2.039 V

The dnl bench (``wetcap.dnl``, run by sign-off as a command on the extracted cells ``cdac``, ``sampler`` and ``comparator``) loads the array as ``sar10`` does. The sampler holds with trk low on top_p, top_n, lowtop_p and lowtop_n, and the comparator waits with clk low on top_p and top_n, each joined by the top cell's port names. The top plates float, so an inductor of 1e9 H to vcm holds each at vcm for the operating point and is open at the 1 MHz of the analysis. The bench steps each bottom plate alone in an ngspice AC analysis, reads both high-side top plates and converts every code by the loop of Eq. (2). A netlist without one of the three cells, or a block port on which the bench holds no level, fails the run. The 40 samples with tt took 98 s of wall time and the five corners 15 s, three runs at once.

The locked rows dnl and inl draw their 40 samples at tt only, so the project's own rows dnl_corners and inl_corners hold the same limits at every corner without mismatch. The corners move the MIM by 10 % and leave the wiring and the reset switch's junctions, which leaves the carry residue of the table, 0.095 to 0.125 LSB. That is above the 0.03 to 0.05 LSB that the plan budgets for it, because the share of Cparasitic that does not follow the MIM has doubled. A nodal solve of the extracted array at each corner's MIM density, with the sampler's load from ``wetcap.bridge.sampler_load`` at that corner, agrees with the bench to 0.0005 LSB at all five corners (Python calls on the build of commit 806f671).

g and the full scale of the table take the comparator's small-signal input at vcm, near a decision, and the sampler's load on the high-side top plates. They therefore lie below g and the full scale of ``wetcap.fullscale``, which takes the comparator's input at full scale (see Comparator).

The full scale is smallest at ff_hot, where the bcs capacitors lower g and the supply is 1.14 V, and not at ss_hot, where the plan's noise budget is written.

With the bridge of the array alone (18.64 fF) and the array loaded as above, ``signoff sim`` runs of the bench on the tree committed as 8483147 gave 0.592, 0.503, 0.701, 0.498 and 0.709 LSB of DNL and 1.144, 0.971, 1.355, 0.962 and 1.371 LSB of INL at tt, ss_hot, ff_cold, ss_cold and ff_hot, each worst at code 511 or 31, and 0.594 to 0.868 LSB of DNL on the 40 samples.

.. list-table:: Coupling between bottom-plate buses of one side, above 0.1 fF, commit 426587f
   :header-rows: 1

   * - pair
     - coupling
     - share of the smaller branch
   * - bot_p0, bot_p1
     - 0.289 fF
     - 1.07 %
   * - bot_p4, bot_p5
     - 0.265 fF
     - 0.98 %
   * - bot_p7, bot_p8
     - 0.635 fF
     - 0.29 %
   * - bot_p1, bot_p2
     - 0.320 fF
     - 0.59 %
   * - bot_p5, bot_p6
     - 0.297 fF
     - 0.55 %
   * - bot_p2, bot_p3
     - 0.437 fF
     - 0.40 %
   * - bot_p6, bot_p7
     - 0.380 fF
     - 0.35 %
   * - bot_p1, bot_p3, bot_p5 and bot_p8, bot_p6 and bot_p8
     - 0.119 to 0.239 fF
     - 0.22 %
   * - bot_p5, bot_p7
     - 0.103 fF
     - 0.19 %

Every pair stays below 2 % of the smaller branch. At commit 5290f6a, with the buses 1 um apart and unscreened, bot_p0 coupled 10.3 fF to bot_p1 and bot_p7 14.8 fF to bot_p8.

.. list-table:: Bottom-plate capacitance of each branch (fF), commit 426587f, for sizing the switch banks
   :header-rows: 1

   * - branch
     - device
     - wiring to ground
     - other bottom plates
     - top plates
     - total
   * - bot_p0
     - 27.005
     - 16.014
     - 0.400
     - 0.513
     - 43.931
   * - bot_p1
     - 54.009
     - 29.248
     - 0.729
     - 1.025
     - 85.011
   * - bot_p2
     - 108.018
     - 40.260
     - 0.809
     - 2.051
     - 151.138
   * - bot_p3
     - 216.036
     - 50.590
     - 0.617
     - 4.086
     - 271.330
   * - bot_p4
     - 27.005
     - 26.672
     - 0.428
     - 0.508
     - 54.611
   * - bot_p5
     - 54.009
     - 46.993
     - 0.784
     - 1.015
     - 102.801
   * - bot_p6
     - 108.018
     - 60.006
     - 0.968
     - 2.030
     - 171.022
   * - bot_p7
     - 216.036
     - 85.794
     - 1.170
     - 4.060
     - 307.060
   * - bot_p8
     - 432.073
     - 114.344
     - 1.054
     - 8.123
     - 555.594

Most of the wiring to ground is the coupling of each bus to the screens on both sides of it. The total is 1.26 to 2.02 times the device capacitance, so the switch banks must be scaled to these totals and not to the unit count.

.. list-table:: Other figures of cdac
   :header-rows: 1

   * - figure
     - value
     - command
   * - area
     - 23,422 um2 (470.8 um by 49.75 um), against 35,742 um2 at commit 9a1227f and 44,435 um2 at commit 5290f6a
     - ``signoff run signoff/sar10.toml``, figure cdac.area_um2
   * - half
     - 230.4 um by 49.75 um, 11,462 um2
     - the GDS of ``wetcap build specs/sar10.toml``
   * - low-side top-plate wiring to ground
     - 26.30 fF
     - ``wetcap parasitic build/extracted/cdac.spice lowtop_p``
   * - high-side top-plate wiring to ground
     - 58.71 fF
     - ``wetcap parasitic build/extracted/cdac.spice top_p``

A bridge of any size from Cu to Cu + 100 fF / 15 is drawn without a short and without moving the high units' figures. Copies of the project at commit 426587f with ``bridge_parasitic_ff`` set to 0.0 (a bridge of 4.19 um by 4.19 um) and to 100.0 (5.235 um by 4.19 um) passed ``signoff run signoff/sar10.toml --only drc,lvs,pex`` with the same area, and both gave the per-unit figures of the table above. At commit 5290f6a a copy at 31.6 fF failed LVS with top_p shorted to top_n and to avss. The test ``test_no_bridge_shorts_a_port`` checks the port nets of the generated layout at 0, 31.6 and 100 fF.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - planted change
     - caught by
   * - bridge_two_units
     - the bridge drawn as two unit capacitors in parallel (``tests/faults/bridge_two_units.patch``)
     - spec dnl (1 LSB on all 40 samples), and ``make carries``, which prints abs(DNL) past 0.5 LSB at every one of the 62 xxxxx1111 codes
   * - shield_removed
     - the TopMetal2 shield left out (``tests/faults/shield_removed.patch``)
     - ``make shield`` after ``make array``, which prints that no TopMetal2 lies on avss. Without the shield the dummy top plates float and the array fails LVS, so the switches cannot be sized from its extraction and the fault builds the array alone
   * - lowtop_via_off_metal5
     - the Metal5 leg to the lowtop TopVia1 drawn from the bridge plate's top edge up at every unit size (``tests/faults/lowtop_via_off_metal5.patch``), so that the via lands on no Metal5 in cdac_100ff
     - ``rules/via_landing.py`` on cdac_100ff, which prints that TopVia1 is not wholly on Metal5; sign-off's drc passes it
   * - noise_prediction_doubled
     - the comparator's predicted preamplifier noise doubled (``tests/faults/noise_prediction_doubled.patch``)
     - ``make second-method``, whose hand calculation differs from the prediction by a factor of 2.08

Both were caught in ``signoff run signoff/sar10.toml --only faults`` at commit 426587f, in 97 s on 8 cores. With the shield's TopVia2 ties dropped instead (the fault that survived the review's random draw), the dummy top plates float and ``rules/shield.py`` fails the same way. That change was run in a throw-away copy and is not a listed fault. All four listed faults were caught in the sign-off run of ``.ci/run`` at commit d88a5fb (see Run times). A copy of commit 806f671 with bridge_two_units planted still gave 1 LSB of DNL on all 40 samples in ``signoff sim signoff/sar10.toml dnl``, and ``make carries`` printed abs(DNL) past 0.5 LSB at every one of the 62 xxxxx1111 codes. The faults group of sign-off was not run on that commit.

One conversion at transistor level
----------------------------------

``python -m wetcap.timing CORNER`` runs one ten-decision conversion of the
sampler, the array, the switch banks and the comparator, with the SAR sequence
played by XSPICE flip-flops and gates in the bench: 60 ns of tracking, then ten
phases of 12 ns, each decision taken by the bench's register in the middle of
its phase, and the branch that it moves enabled 0.2 ns later, after the
flip-flop has taken q. The input is 0.3137 V differential. The sampler,
array and comparator are the extracted netlists and the switch banks the
schematic (682 transistors), 780 transistors, 338 cap_cmim and 487 wiring
capacitors in all. Each run is one ngspice process with one thread, two of them at a
time on an 8-core machine, at commit b8efd62. The wall time is that of the ngspice run alone.

.. list-table:: One conversion, 182 ns of simulated time
   :header-rows: 1

   * - maximum step
     - tt wall time
     - tt residues against 10 ps
     - ss_hot wall time
     - ss_hot residues against 10 ps
   * - 10 ps
     - 158.9 s
     - reference, code 658
     - 159.1 s
     - reference, code 664
   * - 100 ps
     - 44.1 s
     - within 0.031 mV
     - 41.5 s
     - within 0.023 mV
   * - 200 ps
     - 32.7 s
     - within 0.013 mV
     - 31.6 s
     - within 0.068 mV
   * - 500 ps
     - 28.9 s
     - within 0.024 mV
     - 26.7 s
     - within 0.147 mV
   * - ngspice's own (1 ns, from the print step)
     - 32.9 s
     - within 0.025 mV
     - 32.5 s
     - within 0.127 mV

Every maximum step, up to the 1 ns that ngspice takes by itself, gives the same
ten decisions as the 10 ps run at both corners, so 1 ns is the largest step
that keeps them. The residue, the differential top plate 50 ps before each
comparison, moves by up to 0.15 mV (0.07 LSB) from 500 ps on. The transistor-
level benches fix the maximum step at 200 ps, which keeps every residue within
0.07 mV (0.03 LSB) of the 10 ps run and costs no more than ngspice's own step.
The expected codes from the gain of the array are 659.3 at tt and 666.2 at
ss_hot. The comparator's offset of about +2 mV, one LSB, and the charge
injected at sampling account for the difference.

The same conversion started from low-side top plates at 0.45 V and 0.75 V
gives the same codes (658 and 664) at a 200 ps step, with every residue within
0.018 mV of the run started from vcm.

The first runs of this bench, at commit c7b7e67, decided code 768 at ss_hot.
The bench's register enabled the branch with the strobe itself, and the
flip-flop's 1 ns default delay left the previous state on its outputs, so
branch 8 first moved the wrong way for about 2 ns and the second comparison
saw a plate still moving. The bench now enables the branch 0.2 ns after the
strobe. At the same time the switch banks' drivers became chains tapered by
4, in place of one inverter sized for each switch gate behind a 0.3 um logic
gate (56 um of vcm gate on branch 8). The delay of the single inverters was
not measured on its own.

The whole converter at transistor level
---------------------------------------

``wetcap build`` writes the top cell ``build/netlist/sar10.spice`` from the blocks' netlists, every block port joined to the top net of its name, with the ports of the plan's table. ``wetcap.conv`` is the conv bench, a command bench that runs each conversion as a transient of its own, two at a time, at a 100 ps maximum step with gear integration. Each run converts twice and reads the second conversion, because the sampler's boost capacitors take their charge in a conversion and from the operating point the switches tracked only part of the input (an input of -307.5 LSB came out as code 364 at ss_cold instead of 205). It stops at eoc or after a window of 600 ns. It prints the time from the sample edge to the tenth capture edge, the code against the loop of Eq. (2), and q between the rails at every capture edge. At tt it also runs d on to the next sample edge at an 80 % duty cycle, and two power-up states (no active stage while converting, and two active stages with the clock stopped).

The loop takes its weights from the array that the run simulates, the ``cdac`` subcircuit of the netlist that sign-off hands the bench, and the input is set in LSB of that array's full scale. While the top cell is held on its schematic, sign-off simulates every block as its schematic, and the schematic array has no wiring capacitance. Its gain at tt is 0.9694 against 0.9094 for the extraction, so a loop on the extracted weights expected a code about 7 % of the input further from mid-scale than the schematic converter gives. That was the code error of the first runs (226 and 224 against 205). The sampler was ruled out by two runs outside sign-off at tt, with the extracted array and the schematic sampler and comparator. The hold bench's deck read a gain of 0.9143 for the array with the sampler and comparator on its top plates, and a deck that samples a fixed differential input and holds it with every bottom plate at vcm held each input from -0.8 V to +0.8 V within 0.05 mV.

The step was 200 ps until these runs. At 200 ps, a gear run at tt stopped on a too small step at the sampler's trkb (124.8 ns), and a run with the trapezoidal rule decided a residue of -2.58 mV as positive and gave 208. The same deck with gear at 100 ps ran to the end and gave 206 against 205.

Runs of the lower code (-307.5 LSB) outside sign-off, with the sampler, comparator and array extracted by the clean-clone CI run of commit e6b7d69 and the switch banks, self-clock and register as schematics, at a 100 ps step on the code of that commit:

.. list-table::
   :header-rows: 1

   * - corner
     - tenth decision
     - code (loop 205)
   * - tt
     - 89.9 ns
     - 205
   * - ss_hot
     - 95.7 ns
     - 204
   * - ff_cold
     - 77.9 ns
     - 205
   * - ss_cold
     - 115.8 ns
     - 205 (204 at a 200 ps step)
   * - ff_hot
     - 66.6 ns
     - 202

At ff_hot the last decision took a residue of +0.77 mV as negative. The extracted comparator's systematic offset there is +2.4 mV in the cmp bench of the same CI run, and the second conversion sampled 1.1 mV less than the input, together about 1.7 LSB. The comparator's offset is the subject of its redraw as mirror halves.

``signoff sim signoff/sar10.toml conv``, with the bench added to the configuration on the same commit and every block as its schematic, gave the carry code 512 at ss_cold (115.7 ns) and ff_hot (66.3 ns), and the lower code 224 at ss_cold and 225 at ff_hot. The loop on the schematic array gives 221 and 226 there, so ff_hot is within one code and ss_cold three codes off. At ss_hot (lower code) and ff_cold (both codes) the transient operating point failed, also with ngspice's iteration limits and gmin and source steps raised. At tt the five cases did not end within the 40 minutes of the bench while the machine ran about 15 single-thread jobs on 8 cores. The four of its runs that had ended, read afterwards with ``wetcap.conv.read``, gave the carry code 512 at 89.9 ns and the lower code 226 (loop 223). With an 80 % duty cycle d held from eoc to the next sample edge, with the same code 512 as at 20 %. The power-up state with no active stage reached eoc before the sample edge and then converted to 512. The state with two active stages had not finished. Each run of two conversions took 5 to 23 minutes of wall time there.

Three more decks of the same netlists skipped the operating point (``uic``) and ramped the supplies and inputs from zero in 2 ns. Every one ran to eoc. At ff_cold the carry gave 512 (loop 513) at 77.5 ns, and at tt the lower code gave 226 against 223 from the loop on the schematic array. At ss_hot the register converted once after the ramp and read the wrong conversion, code 512 with its tenth decision 45.2 ns after the sample edge, so a start from zero does not give a defined first conversion. The lower code on the schematic blocks is three codes above the loop at tt and ss_cold, and within one code on the extracted sampler, comparator and array. The comparator's input capacitance in the loop is that of the extracted comparator (4.3 fF of it wiring at ff_hot), which accounts for about one of the three codes. The ss_cold run on the schematic blocks was repeated with the top plates probed. It sampled the input within 0.02 mV, and each branch step, read between the strobes, against the loop's weight times the supply was:

.. list-table::
   :header-rows: 1

   * - branch
     - step against the loop
   * - 8
     - +0.85 %
   * - 7
     - -0.22 %
   * - 6
     - +0.60 %
   * - 5
     - -1.1 %
   * - 4
     - -1.4 %
   * - 3 to 0
     - -3.0 to -3.5 %

The first step alone is 4.7 mV (2.2 LSB) larger than the loop's, which gives most of the three codes. The loop takes one comparator load, its input capacitance at full scale (28.5 fF), while near a decision the comparator loads each plate with about 52 fF, and the steps of the low array are smaller by about that much. The sampler's junctions on the top plates and the low-side top plates are nonlinear loads that the loop does not hold either. Why the first step is larger than the loop's was not traced.

The operating point of the whole converter on the schematic blocks failed with the comparator's bias left to find its own state. With the schematic comparator replaced by the extracted one it converged at ff_cold, and with the schematic sampler or array replaced it did not, and the comparator alone converges at every corner. The bench therefore runs an operating point of the comparator alone at the corner first and starts the whole converter from its bias nodes (``.nodeset`` of pbias, nbias and rs), and holds the register's flip-flops at their state after eoc (stage 10 active, the oscillator stopped) while the operating point is found. The power-up cases keep their own states. With both, the bench on the same netlists as the ``signoff sim`` run ran to the end at the two corners that had failed. It was started outside sign-off as ``python -m wetcap.conv`` with the ``SIGNOFF_`` variables of that run, at commit d429155:

.. list-table::
   :header-rows: 1

   * - corner
     - carry (loop)
     - lower (loop)
     - tconv
     - q between the rails
   * - tt
     - 512 (513)
     - 206 (204)
     - 89.9 ns
     - 0
   * - ss_hot
     - 512 (513)
     - 205 (204)
     - 95.8 ns
     - 0
   * - ff_cold
     - 512 (513)
     - 207 (204)
     - 77.8 ns
     - 0

At tt the same run also held d from eoc to the next sample edge at an 80 % duty cycle with the code of the 20 % run, and both power-up states (no active stage while converting, two active stages with the clock stopped) reached eoc before the sample edge and then converted to 512. The ff_cold pair of runs took 9.1 minutes of wall time and 15.7 minutes of CPU, and the five runs at tt 25.6 minutes of wall time and 43.1 minutes of CPU, two at a time beside other work.

The bench stays out of sign-off, and tconv and the tripled timing capacitor stay in the pending list. Its 13 runs take far more than the 4.2 minutes of the CI budget below, and the lower code lies two codes above the loop at tt and three at ff_cold (and three at ss_cold in the ``signoff sim`` run).

CI budget
---------

The real converter adds the SAR register (about 20 flip-flops and 30 gates)
and the oscillator to the 780 transistors above, so an extracted conversion is
taken at 1.5 times the 200 ps figure, 50 s of one core. The budget is 60
minutes of wall time on two cores. The first rows are measured, in the
two-core run of commit d88a5fb below; the rows of the benches that do not
exist yet follow from the 50 s, with two conversions running at once.

.. list-table:: CI time budget on two cores
   :header-rows: 1

   * - part
     - work
     - minutes
   * - install, build, tests, rules
     - measured
     - 5.8
   * - drc, lvs, pex, and the spec rows of dnl, cmp, settle, ktc and hold
     - measured
     - 12.5
   * - the four listed faults
     - measured
     - 4.7
   * - conv
     - two codes at five corners, each stopped at eoc, 10 conversions
     - 4.2
   * - timing_cap_tripled fault
     - one conversion window of 600 ns, about four conversions
     - 1.7
   * - carry
     - four major-carry codes at three corners, 12 conversions
     - 5.0
   * - adc
     - 8 points at three corners, 24 conversions, run side by side
     - 10.0
   * - osc and the rest of the oscillator's benches
     - estimated at the cost of settle
     - 3.0
   * - whole
     -
     - 46.9

The conv short form is therefore two codes a corner, stopped at eoc, and the
adc short form 8 points a corner at tt, ss_hot and ff_cold. That leaves about
13 minutes. Sixteen points a corner would take another 10 minutes and still
fit, with 3 minutes to spare, and is the step to take once the register and
the oscillator have been timed with the cells drawn.

The conversions of the real register and oscillator cost far more than that
estimate. In the ``signoff sim`` run of the conv bench on the top cell's
schematic (section The whole converter at transistor level), the 13 ngspice
runs used 82 minutes of CPU in 40 minutes. Nine of them ran to eoc, three
failed at the operating point after about 5.5 minutes each and one was cut off
by the time-out, so a run of two conversions at the 100 ps step costs 5 to 7
minutes of one core, or about 3 minutes a conversion with its share of the
operating point and the tracking. That is three to four times the 50 s taken
above. The conv
bench's 13 runs would take 33 to 45 minutes of two cores on their own, and the
tripled timing capacitor as much again, so the conv short form does not fit the
60 minutes on two cores, and the adc record of 11 or 13 points (finding P4) at
three corners would take about 50 minutes more. The budget needs a cheaper
conversion before either bench enters CI.

The state without the conv bench is already past the budget. A clean-clone
``.ci/run`` of commit 96f3ef1 restricted to cores 0 and 1 with ``taskset``,
while other work ran on the machine, took 67 s to install, 224 s to build and
246 s for the tests, and the spec group of sign-off took 2510 s. The run was
still in the faults group after 61 minutes.

Run times
---------

The times below come from ``.ci/run`` on a clean clone of commit ce7cb96 in a folder beside the shared lock, with HOME set to a new empty folder, on the 8 cores of the machine while six single-thread ngspice runs of other work went on beside it. The two-core run of commit d88a5fb took 1363 s, with 264 s of tests.

The clean-clone run of commit 0141560, with the sampler, array, switch banks, comparator and self-clock drawn, took 1586 s on the 8 cores, with a pytest run on two of them for about three minutes of it: 37 s to install, 163 s to build, 129 s of tests, 4 s of rules and 1253 s of sign-off (822 s in the spec group and 430 s in the faults group). Its verdict was SIGNOFF OPEN, with every failing item in the pending list.

The clean-clone run of commit 30aac19, with the self-clock sized on its own extraction and the frame bench in sign-off, took 2729 s on the 8 cores with one ngspice run of other work beside it: 31 s to install, 386 s to build (314 s of them the self-clock's sizing and its wiring passes), 92 s of tests, 4 s of rules, 1349 s in the spec group (the frame bench at tt alone runs about 13 minutes on one core) and 877 s in the faults group. That run failed, because ``make carries`` still took the array alone, which the bridge with the sampler's load leaves past 0.5 LSB at every carry, so the fault bridge_two_units_carries failed without its patch. ``make carries`` now loads the array with the extracted sampler and comparator, and the two bridge faults build the array alone (``make array``) instead of the whole converter. The next clean-clone run, of commit a2f1980, was green (SIGNOFF OPEN, faults 9 of 9) in 3198 s, with 1556 s in the spec group and 1059 s in the faults group while a trial of the self-clock ran beside it. The fault noise_prediction_doubled has since built the comparator alone as well, since its hand calculation sizes the comparator from the tables.

The clean-clone run of commit 97adb79, with the switch banks that settle within the clock's low phase, was green (SIGNOFF OPEN, faults 9 of 9) in 2819 s on the 8 cores, with a few single-thread runs of other work beside it for part of the time: 29 s to install, 368 s to build (210 s of them the self-clock's wiring passes), 88 s of tests, 4 s of rules, 1452 s in the spec group and 877 s in the faults group. The self-clock's wiring loop has since predicted only its last pass at every corner, and ``make rules`` runs the wide-metal measurement as well.

The clean-clone run of commit ad7541a, with that loop and the wide-metal measurement, was green (SIGNOFF OPEN, faults 9 of 9) in 2720 s on the 8 cores, with a pytest run of other work beside it for about two minutes: 34 s to install, 294 s to build (127 s of them the self-clock's wiring passes), 103 s of tests, 10 s of rules, 1517 s in the spec group and 761 s in the faults group.

The clean-clone run of commit afd7445 was green as well (SIGNOFF OPEN, faults 9 of 9) in 2513 s on an otherwise idle machine: 32 s to install, 282 s to build, 87 s of tests, 9 s of rules, 1350 s in the spec group and 751 s in the faults group.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
   * - tool check
     - 0 s
   * - virtual environment and pip install
     - 28 s
   * - build (``make``): the gm/ID and on-resistance tables of five corners at two ngspice runs at once, the extractions of the comparator and the array, the switches, the self-clock's sizing (about 37 s) and the three arrays of other sizes
     - 89 s
   * - tests (``make test``, 670 tests in three pytest runs side by side)
     - 69 s
   * - shield check and LU.b measurement (``make rules``, on the build as it is)
     - 2 s
   * - ``signoff run signoff/sar10.toml``
     - 767 s
   * - whole ``.ci/run``
     - 955 s
   * - frame bench at tt, not part of that run (``signoff sim signoff/sar10.toml frame --corner tt`` at commit 25d4b3b beside other work): extraction of the five drawn cells, the comparator's bias point and one ngspice transient of 680 ns (974 s), 986 s of CPU
     - 985 s

``make test`` took 47 s on the 8 cores at commit 190f5f0, and 75 s restricted to two cores with ``taskset -c 0,1`` in the clone of commit ce7cb96, with the same work going on beside both. Before, it took 237 s on 8 cores, most of it four parallel builds that each swept the tables and extracted the array, and builds in the fixtures of the array and shield tests. Those tests now build only the layouts that they check, the comparator's and the self-clock's tests read the built tables and records, and the four files whose benches take longest (``test_comparator.py``, ``test_hold.py``, ``test_selfclk.py`` and ``test_dacsw.py``) ran in two more pytest runs beside the rest. The register's walk, ``test_walk.py``, was added later in a third run of its own.

After the switch banks' and the self-clock's layouts were merged, ``make test`` took 129 s in the clean-clone CI of commit 0141560 on 8 cores. Its main run took 127 s, of which 36 s were ``test_dacsw_layout.py`` and 16 s ``test_parallel_build.py``. With those two in a run of their own and ``test_selfclk.py`` and ``test_dacsw.py`` in one each, it took 93.4 s in the same clone with nothing else running on the machine. It is then bound by ``test_comparator.py`` (88 s, 66 s of it the fixtures that size the comparator and run its bench) and ``test_walk.py`` (92 s), which is still above the 90 s aimed at. Moving ``test_cmpbias.py`` and ``test_sampler.py`` out of the main run as well gave 97.6 s, because the eight runs then share the eight cores.

.. list-table:: Sign-off groups in that run
   :header-rows: 1

   * - group
     - result
     - time
   * - lock
     - pass
     - 0 s
   * - drc
     - pass, cdac, cdac_100ff, cdac_12um, cdac_3p6, comparator and sampler clean; dacsw and selfclk have no layout yet
     - 18 s
   * - lvs
     - pass
     - 3 s
   * - pex
     - pass
     - 3 s
   * - spec
     - open, 16 of 26 items passed; the rows of the self-clock, the tau rows and device_voltage are held on schematics, and device_voltage misses there at every corner
     - 518 s
   * - faults
     - pass, 6 of 6 caught
     - 248 s
   * - lef, rebuilt, goals
     - not applicable, nothing listed yet
     - 0 s

The verdict line was::

    SIGNOFF OPEN sar10 (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals

Every row that is not met stands in ``signoff/pending`` with its reason. ngspice runs its OSDI devices on two threads unless ``set num_threads=1`` is given, which ``wetcap.spice`` and ``wetcap.tables`` add to the copied ``.spiceinit``.

Four builds of the layouts and their extractions started together, each into its own folder, give four identical layouts, netlists and extractions (``tests/test_parallel_build.py``). The sizing steps are left out of that test because they sweep tables and run ngspice, and a copy of their records stands in for them. The kit's PCell loader writes and deletes fixed file names in the shared temporary folder, so ``wetcap.kit.load_pcells`` gives it a private folder. With the loader as it was at commit 5290f6a, 15 of 60 such builds crashed over 15 runs of four.
