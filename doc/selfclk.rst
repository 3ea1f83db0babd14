Self-clock
==========

The self-clock ``selfclk`` times the ten decisions of a conversion. It follows Fig. 11 of the split-capacitor 65 nm paper: a supply-independent bias feeds mirrored charge and discharge currents into a timing capacitor, and a comparator with hysteresis turns the capacitor voltage into the clock. It runs from the logic supply dvdd, which the register switches beside it, so its frequency must hold while that supply moves. ``wetcap build`` sizes it from the gm/ID and on-resistance tables, draws it into ``build/gds/selfclk.gds``, extracts the layout and sizes it again with the wiring of that extraction (steps ``selfclk``, ``layout selfclk``, ``extract selfclk`` and ``selfclk wiring``). The build writes ``build/netlist/selfclk.spice`` and its record ``build/selfclk/design.json``, and sign-off runs the osc bench on the extraction of the final layout.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - en
     - in
     - high runs the clock, low holds the timing capacitor at the hold level and clk low
   * - clk
     - out
     - the clock, whose rising edge strobes the comparator
   * - dvdd, dvss
     - supply
     - logic supply, 1.2 V

Circuit
-------

The bias is a pmos beta multiplier. Four pmos units in a well of their own run with two rppd units of 0.5 um by 21.14 um in their sources, against one diode-connected unit, and an nmos mirror closes the loop. Its current follows 1 / (mu Cox (W/L) R^2), which rises when hot on this kit. The start-up is a stack of four long pmos that pulls the nmos gate up until a small copy of the bias current turns it off. Both bias gates carry 10 um cap_cmim decoupling.

The two thresholds hang from a resistor string fed by the bias, below a replica of the comparator's input device. Both thresholds therefore follow dvdd as the comparator's input does, and the hysteresis (the drop across four rppd units) follows the bias current and not the supply. Two pmos units charge and two nmos units discharge the 4.5 um cap_cmim timing capacitor (31 fF at typical), which carries about as much again in wiring. Each current is steered by a switch between the capacitor and a dump diode, so that its mirror never switches off. The comparator is a pmos pair in a well tied to its tail of eight mirror units, whose second stage copies the mirror diode against four current-source units, so that it turns where the pair balances at any supply. Two NOR gates steer the currents and select the threshold, and two inverters buffer clk. While en is low the capacitor is held at the hold tap of the string, so the first edge after en rises comes at a known delay.

Sizing and prediction
---------------------

The resistor unit is set for 5 uA at tt and 1.2 V. The timing capacitor is set at ss_cold and 1.14 V, where the beta multiplier carries least, for a period of 11.4 ns, which puts ten phases in 114 ns against the 150 ns of tconv. The model predicts the period as the two ramps (C dV / I each, with the currents and thresholds from the tables at each corner's own temperature and supply) plus the delay of the comparator and the gates at each turn. It is never scaled from tt (finding R1): ``tests/test_selfclk.py`` weakens the pmos tables of ss_cold and ff_hot alone and shows that the prediction there moves and that of tt does not. A hand calculation of the period at tt from an operating point (the thresholds and the mirror currents) agrees with the model within 10 % in the same file. The sizing requires the period at ff_hot to stay above 5 ns, so that half a phase covers a comparison and the other half the capture, the driver and the settling of a branch.

The layout's wiring sets the period as much as the devices do, so the capacitor is sized on the drawn cell. The build first sizes the clock on its schematic and draws it. It then extracts the layout, adds the wiring of each switching node (every coupling taken to ground) to the model, sizes the capacitor again and draws it again, until the capacitor moves by less than 0.05 um. A pass sizes the capacitor at the slow corner alone, and only the sizes of the last pass are predicted at every corner, on the wiring that sized them. It fails when the capacitor has not settled in four passes or the final sizing misses the slow period. A pass that finds no capacitor fast enough takes the smallest one that the model solves, because the first layout, drawn with the schematic's larger capacitor, carries more wiring than the final one. With the wiring in the model, three effects matter that the schematic hides:

* The extraction's devices carry the kit's layout form (``pre_layout=0``), whose gate overlaps are about a third smaller than those of a schematic device. A prediction with wiring therefore takes a second set of gm/ID tables swept in that form (``build/tables/*_drawn.npz``).
* The overshoot past a threshold grows with the wiring, and at the low threshold it would run below dvss. A mirror stops at its rail, so the model ends the overshoot there, and the steered drain that joins vc shares its charge at that level.
* The threshold select moves vr from one tap to the other at each turn. Its capacitance (the input device's gate, the two switches and 13 fF of wiring) takes charge from th and gives it to tl every period, which narrows the hysteresis by the drop of that current (0.4 uA at tt) across the four hysteresis units. The model settles this current and the period in two passes.

The record holds the prediction with the wiring, so sign-off's fpred compares the extracted cell with it. The schematic carries none of the wiring and runs at about twice that frequency (5.34 ns at ss_cold and 3.98 ns at tt in a free-running run of ``build/netlist/selfclk.spice``, an uncommitted deck, at commit 916ddcd). Neither the osc bench on the schematic nor a conversion on the top cell's schematic therefore shows the converter's timing.

.. list-table:: Sizes (``wetcap build``, commit 916ddcd)
   :header-rows: 1

   * - part
     - size
   * - bias resistor
     - 2 rppd units of 0.5 um by 21.14 um
   * - timing capacitor
     - cap_cmim 4.5 um square, 31 fF at typical
   * - bias and mirror units
     - pmos 5 um by 1 um, nmos 2 um by 1 um
   * - beta ratio
     - 4
   * - threshold string
     - rppd units of the bias resistor's size, 4 for the margin, 4 for the hysteresis and 1 for the hold tap
   * - comparator pair
     - pmos 2 um by 0.13 um, tail of 8 mirror units
   * - comparator loads
     - nmos 2 um by 0.26 um
   * - second stage
     - 4 pmos units of 1.5 um by 0.26 um
   * - logic
     - minimum length, 0.6 um to 2 um wide

Layout
------

``wetcap/layout/selfclk.py`` places the devices in rows of the kit's SG13_dev PCells with the project's row generator, which gives every row a channel of Metal2 tracks below it for sources and drains and one above it for gates, and runs every net to a Metal3 line of its own in a spine on the right. The ports are labelled on their spine lines. The comparator and the logic are placed at the bottom, so their nets get the spine lines nearest the rows.

.. list-table:: Rows from the bottom up
   :header-rows: 1

   * - row
     - parts
     - ties
   * - 1
     - comparator input pair XM1 and XM2
     - NWell ties on tail
   * - 2
     - nmos of the NOR gates and inverters, comparator loads XM3 to XM5
     - substrate
   * - 3
     - pmos of the NOR gates and inverters, tail XMT, second stage XM6
     - NWell ties on dvdd
   * - 4
     - dump diode XMQN, discharge mirror XMD, hold XSH1, steering and threshold select switches
     - substrate
   * - 5
     - replica XMR1, XMB1, dump diode XMQP, hold XSH2, charge mirror XMC
     - NWell ties on dvdd
   * - 6
     - threshold decoupling XCT1 and XCT2, timing capacitor XC
     - substrate, one on each side of XC
   * - 7
     - bias nmos XMB3 and XMB4, string sink XMR2, start-up XMS2 and XMS3
     - substrate
   * - 8
     - degenerated pmos XMB2
     - NWell ties on rs
   * - 9
     - threshold string, bias resistor XRBA and XRBB
     - substrate, one on each side of the bias resistor
   * - 10
     - bias decoupling XCB1 and XCB2
     - substrate
   * - 11, 12
     - start-up pull-ups XMS1, two a row
     - NWell ties on dvdd

Every pmos row is a well of one bulk net, and wells on different nets have an nmos row or a passive row between them. The timing capacitor and the bias resistor each stand between two substrate ties in a row that holds no logic. The timing capacitor is 61.3 um and the bias resistor 106.8 um from the nearest logic device. ``tests/test_selfclk_layout.py`` requires at least 20 um and a tie on each side, and it fails a plan with the timing capacitor moved into the logic row and a plan with its ties removed. Every capacitor on vc goes into the timing capacitor's row, so a netlist with the capacitor split into parallel units is still drawn whole. The four start-up pull-ups share no row, because four side by side are more than 20 um from a well tie (LU.a).

The start-up pull-ups are 0.15 um wide and 10 um long. The kit's pmos PCell draws them with a 0.3 um wide Activ pad at each end of the channel and one contact on each pad, so the generator draws no contact of its own and the length stays at 10 um. LVS compares them at their drawn size.

The cell measures 89.21 um by 227.47 um. ``signoff run signoff/sar10.toml --only drc,lvs,pex`` at commit 916ddcd (26 Dec 2026) passes drc, lvs and pex and gives selfclk.area_um2 = 20293. ``rules/latchup.py`` on the same layout finds 28 N+ areas in the substrate, the farthest 9.660 um from a substrate tie (LU.b asks 20 um).

The switching nets (vc, vr, tail, m, x, xb, xa, d, db, chg, chgb, ck, clk, cp and dn) are spaced: each has an empty track beside it in every channel and an empty line beside it in the spine, and they take the spine lines nearest the rows. Every other net keeps its neighbours at the generator's pitch. The extraction still adds 7 to 59 fF of wiring to each node, where the schematic sees a few fF of gates and junctions, and the build sizes the capacitor with it (see Sizing and prediction).

.. list-table:: Wiring of the modelled nodes in fF, every coupling taken to ground (``build/selfclk/design.json``, commit 916ddcd)
   :header-rows: 1

   * - node
     - wiring
   * - vc, vr
     - 23.0, 13.4
   * - tail, m, x
     - 23.7, 11.2, 11.1
   * - xb, xa
     - 26.8, 23.8
   * - d, chg, enb
     - 34.2, 32.6, 58.8
   * - ck, clk
     - 27.0, 14.0
   * - cp, dn
     - 12.7, 6.9

enb carries the most, but it moves only when en does and is not in the loop.

Figures
-------

The osc bench (``benches/osc.sp`` with ``python -m wetcap.post osc``) runs the extracted clock at the corner's supply, with a 100 mV square wave at 50 MHz added to dvdd, and at 1.14, 1.2 and 1.26 V. It enables the clock 400 ns after a supply step, because the bias needs up to 200 ns to start after a step (ss_hot) and a clock enabled 20 ns after the step runs fast for its first hundred nanoseconds. In operation the bias runs continuously and only the clock is stopped between conversions. The runs end at 1 us. The bench then brings dvdd up in 1 ns, 1 us and 1 ms with en low and reads the drop across the bias resistor 1 us after each ramp.

.. list-table:: Frequency in MHz of the extracted cell, predicted with its wiring and simulated (``signoff sim signoff/sar10.toml osc`` at commit 916ddcd, 26 Dec 2026)
   :header-rows: 1

   * - corner
     - 1.14 V predicted
     - 1.14 V simulated
     - 1.2 V predicted
     - 1.2 V simulated
     - 1.26 V predicted
     - 1.26 V simulated
   * - tt
     - 128.54
     - 130.11
     - 127.18
     - 130.79
     - 127.70
     - 131.19
   * - ss_hot
     - 129.03
     - 129.14
     - 127.73
     - 129.58
     - 126.17
     - 129.65
   * - ff_cold
     - 131.60
     - 135.79
     - 133.31
     - 136.94
     - 135.27
     - 137.91
   * - ss_cold
     - 87.73
     - 88.48
     - 87.57
     - 89.93
     - 89.75
     - 91.77
   * - ff_hot
     - 179.68
     - 184.57
     - 177.53
     - 183.79
     - 176.00
     - 182.58

.. list-table:: Rows and figures at each corner (same run)
   :header-rows: 1

   * - corner
     - fchange_pct (max 10)
     - fpred_err_pct (max 10)
     - fchange_ripple_pct (max 10)
     - bias current, simulated and predicted
     - startup_err_pct
   * - tt
     - 0.82
     - 2.83
     - 0.46
     - 5.02 uA, 5.00 uA
     - 0
   * - ss_hot
     - 0.39
     - 0.09
     - 0.14
     - 5.38 uA, 5.39 uA
     - 0
   * - ff_cold
     - 1.55
     - 1.95
     - 0.50
     - 5.06 uA, 5.03 uA
     - 0
   * - ss_cold
     - 3.66
     - 0.85
     - 1.43
     - 3.26 uA, 3.25 uA
     - 0
   * - ff_hot
     - 1.08
     - 2.72
     - 0.02
     - 7.39 uA, 7.38 uA
     - 0

The simulated bias current is the drop across the bias resistor divided by the resistance of the kit's rppd law at the corner. fpred_err_pct compares the frequency at the corner's own supply. The period at ss_cold and 1.14 V is 11.30 ns, so ten phases take 113 ns. The shortest period of the table is 5.42 ns at ff_hot and 1.14 V, above the 5 ns that a phase needs. The model predicts every corner within 3 %, and a little slow at each.

The drop across the bias resistor 1 us after a ramp of 1 us and of 1 ms equals the drop after a step to the printed digits at every corner (startup_err_pct 0). The bench checks that dvdd was at half the supply halfway up each ramp, so a ramp that did not take place fails the run. The start-up is printed and not a row.

The predicted supply current of the clock, including its bias, is 141 uA at tt and 1.2 V and 207 uA at ff_hot, above the 100 uA that the sizing aims at (``checks`` in the record, and an expected failure in ``tests/test_selfclk.py``). The comparator's tail and second stage and the logic were doubled to drive the wiring, and they draw most of it.

Failure notes
-------------

The first two row layouts ran at about half of the predicted frequency on the extracted cell (46.09 MHz at tt against 114.21 MHz for the first, and 25.5 ns at ss_cold for the second, fpred_err_pct up to 55.26), because the generator put every net next to its neighbours and the steering nets coupled to each other by up to 13.5 fF. A third attempt took that wiring into the model (within 7.5 % of the extraction), but with the comparator and logic of the schematic sizing no timing capacitor gave the slow period. A conversion on that clock took 193 ns from the sample edge to eoc at tt and left 7 ns of tracking (frame bench, see SAR register). The present cell spaces the switching nets, doubles the comparator and the logic, and sizes the capacitor on its own extraction, and the model's three additions (drawn tables, the overshoot at the rail, the charge of the threshold select) took the prediction from 5 to 10 % slow to within 3 %.

The mended clock was low for too short a time for the switch banks then drawn: a branch settled about 6 ns after the falling edge at tt, while the clock was low for 3.3 ns, and the codes were wrong (255 where the loop gave 314, frame bench on the build of commit 916ddcd). A trial with one charge unit, four discharge units, eight second-stage units and a period of 12.4 ns aimed at ss_cold (an uncommitted tree at commit a2f1980, free-running runs of its extraction) was low for 5.1 ns of 7.7 ns at tt and 6.9 ns of 10.9 ns at ss_cold. That is short of the 6 ns and 7.7 ns that a branch then needed, and its model ran 12 % slow at ss_cold with fchange at 7.3 %, so it was not kept. The switch banks were made to answer within the low phase instead (Switches, section Switch banks), and the clock's duty was left as it is.

Crossings
---------

The crossings of the transistors and the passives are recorded in Crossing runs.

Not done yet
------------

The sizing sets the period and not the low phase, which is 3.13 ns of 7.75 ns at tt, 3.10 ns of 7.77 ns at ss_hot, 3.16 ns of 7.45 ns at ff_cold, 4.16 ns of 11.63 ns at ss_cold and 2.29 ns of 5.44 ns at ff_hot (free-running runs of ``build/extracted/selfclk.spice`` of the build of commit 995b366 outside sign-off). The switch banks must settle a branch within it (SAR register, section Conversion). The start-up figure is 0 at every corner on the extracted cell, and it is printed and not yet a row. The first edge after en (2.2 ns at ff_hot to 3.1 ns at ss_cold, predicted with the wiring) is measured only inside a conversion, by the frame bench (at tt in sign-off). The crossing runs on the extracted cell have no prediction at ss with 125 C and bcs passives, where the model finds no period (Crossing runs). The clock draws more than its 100 uA aim.
