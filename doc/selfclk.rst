Self-clock
==========

The self-clock ``selfclk`` times the ten decisions of a conversion. It follows Fig. 11 of the split-capacitor 65 nm paper: a supply-independent bias feeds mirrored charge and discharge currents into a timing capacitor, and a comparator with hysteresis turns the capacitor voltage into the clock. It runs from the logic supply dvdd, which the register switches beside it, so its frequency must hold while that supply moves. ``wetcap build`` sizes it from the gm/ID and on-resistance tables and writes ``build/netlist/selfclk.spice`` and its record ``build/selfclk/design.json``. ``wetcap build`` also draws its layout into ``build/gds/selfclk.gds`` (step ``layout selfclk``), and sign-off runs the osc bench on the extraction of that layout.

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

The two thresholds hang from a resistor string fed by the bias, below a replica of the comparator's input device. Both thresholds therefore follow dvdd as the comparator's input does, and the hysteresis (the drop across four rppd units) follows the bias current and not the supply. Two pmos units charge and two nmos units discharge the 9.54 um cap_cmim timing capacitor (138 fF at typical). Each current is steered by a switch between the capacitor and a dump diode, so that its mirror never switches off. The comparator is a pmos pair in a well tied to its tail, whose second stage copies the mirror diode against a current source, so that it turns where the pair balances at any supply. Two NOR gates steer the currents and select the threshold, and two inverters buffer clk. While en is low the capacitor is held at the hold tap of the string, so the first edge after en rises comes at a known delay.

Sizing and prediction
---------------------

The resistor unit is set for 5 uA at tt and 1.2 V. The timing capacitor is set at ss_cold and 1.14 V, where the beta multiplier carries least, for a period of 11.4 ns, which puts ten phases in 114 ns against the 150 ns of tconv. The model predicts the period as the two ramps (C dV / I each, with the currents and thresholds from the tables at each corner's own temperature and supply) plus the delay of the comparator and the gates at each turn. It is never scaled from tt (finding R1): ``tests/test_selfclk.py`` weakens the pmos tables of ss_cold and ff_hot alone and shows that the prediction there moves and that of tt does not. A hand calculation of the period at tt from an operating point (the thresholds and the mirror currents) agrees with the model within 10 % in the same file. The sizing requires the period at ff_hot to stay above 5 ns, so that half a phase covers a comparison and the other half the capture, the driver and the settling of a branch.

.. list-table:: Sizes (``wetcap build``, commit ce7cb96)
   :header-rows: 1

   * - part
     - size
   * - bias resistor
     - 2 rppd units of 0.5 um by 21.14 um
   * - timing capacitor
     - cap_cmim 9.54 um square, 138 fF at typical
   * - bias and mirror units
     - pmos 5 um by 1 um, nmos 2 um by 1 um
   * - beta ratio
     - 4
   * - threshold string
     - rppd units of the bias resistor's size, 4 for the margin, 4 for the hysteresis and 1 for the hold tap
   * - comparator pair
     - pmos 2 um by 0.13 um
   * - logic
     - minimum length, 0.3 um to 2 um wide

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

Every pmos row is a well of one bulk net, and wells on different nets have an nmos row or a passive row between them. The timing capacitor and the bias resistor each stand between two substrate ties in a row that holds no logic. The timing capacitor is 44.9 um and the bias resistor 90.7 um from the nearest logic device. ``tests/test_selfclk_layout.py`` requires at least 20 um and a tie on each side, and it fails a plan with the timing capacitor moved into the logic row and a plan with its ties removed. Every capacitor on vc goes into the timing capacitor's row, so a netlist with the capacitor split into parallel units is still drawn whole. The four start-up pull-ups share no row, because four side by side are more than 20 um from a well tie (LU.a).

The start-up pull-ups are 0.15 um wide and 10 um long. The kit's pmos PCell draws them with a 0.3 um wide Activ pad at each end of the channel and one contact on each pad, so the generator draws no contact of its own and the length stays at 10 um. LVS compares them at their drawn size.

The cell measures 81.57 um by 189.37 um. ``signoff run signoff/sar10.toml --only drc,lvs,pex`` at commit 2b45370 (25 Dec 2026) passes drc, lvs and pex and gives selfclk.area_um2 = 15447. ``make rules`` on the same layout (25 Dec 2026) finds 28 N+ areas in the substrate, the farthest 9.660 um from a substrate tie (LU.b asks 20 um).

The extraction adds 11 to 47 fF of wiring to each switching node, where the schematic sees a few fF of gates and junctions. ``EXTRACTED_WIRING_F`` in ``wetcap/selfclk.py`` holds these figures from ``signoff extract`` of this layout, with every coupling to another net taken to ground.

.. list-table:: Wiring of the switching nodes (``signoff extract``, commit 2b45370)
   :header-rows: 1

   * - node
     - wiring in fF
   * - vc
     - 26.7
   * - tail, m, x
     - 15.1, 13.5, 11.6
   * - xb, xa
     - 25.4, 35.4
   * - d, chg, enb
     - 47.2, 43.3, 45.7
   * - ck, clk
     - 33.4, 15.4
   * - cp, dn
     - 17.4, 10.6

Figures
-------

The osc bench (``benches/osc.sp`` with ``python -m wetcap.post osc``) runs the clock at the corner's supply, with a 100 mV square wave at 50 MHz added to dvdd, and at 1.14, 1.2 and 1.26 V. It enables the clock 400 ns after a supply step, because the bias needs up to 200 ns to start after a step (ss_hot) and a clock enabled 20 ns after the step ran fast for its first hundred nanoseconds (periods from 9.1 ns up to the 11.6 ns of the settled bias at ss_cold). In operation the bias runs continuously and only the clock is stopped between conversions. The bench then brings dvdd up in 1 ns, 1 us and 1 ms with en low and reads the drop across the bias resistor 1 us after each ramp.

.. list-table:: Frequency in MHz, predicted and simulated (``signoff sim signoff/sar10.toml osc --corner NAME --schematic`` at commit ce7cb96)
   :header-rows: 1

   * - corner
     - 1.14 V predicted
     - 1.14 V simulated
     - 1.2 V predicted
     - 1.2 V simulated
     - 1.26 V predicted
     - 1.26 V simulated
   * - tt
     - 113.50
     - 110.90
     - 114.21
     - 111.10
     - 114.56
     - 111.73
   * - ss_hot
     - 107.14
     - 105.26
     - 104.85
     - 102.97
     - 102.62
     - 101.22
   * - ff_cold
     - 129.70
     - 125.93
     - 130.56
     - 127.39
     - 131.37
     - 127.46
   * - ss_cold
     - 87.71
     - 86.23
     - 88.48
     - 85.53
     - 89.37
     - 86.58
   * - ff_hot
     - 151.66
     - 150.38
     - 148.74
     - 147.82
     - 148.18
     - 145.38

.. list-table:: Rows and figures at each corner (same runs)
   :header-rows: 1

   * - corner
     - fchange_pct (max 10)
     - fpred_err_pct (max 10)
     - fchange_ripple_pct (max 10)
     - bias current, simulated and predicted
     - startup_err_pct
   * - tt
     - 0.74
     - 2.72
     - 0.30
     - 5.02 uA, 5.00 uA
     - 0
   * - ss_hot
     - 3.92
     - 1.75
     - 1.40
     - 5.38 uA, 5.39 uA
     - 0
   * - ff_cold
     - 1.20
     - 2.97
     - 0.27
     - 5.06 uA, 5.03 uA
     - 0
   * - ss_cold
     - 1.22
     - 1.69
     - 0.39
     - 3.26 uA, 3.25 uA
     - 0
   * - ff_hot
     - 3.38
     - 0.85
     - 0.38
     - 7.39 uA, 7.38 uA
     - 0

The simulated bias current is the drop across the bias resistor divided by the resistance of the kit's rppd law at the corner. fpred_err_pct compares the frequency at the corner's own supply. The period at ss_cold and 1.14 V is 11.60 ns, so ten phases take 116 ns. The shortest period of the table is 6.65 ns at ff_hot and 1.14 V. The model predicts every corner within 3 %, and a little fast at each.

The drop across the bias resistor 1 us after a ramp of 1 us and of 1 ms equals the drop after a step to the printed digits at every corner (startup_err_pct 0). The bench checks that dvdd was at half the supply halfway up each ramp, so a ramp that did not take place fails the run. The start-up is printed and not a row.

The predicted supply current of the clock, including its bias, is 72.5 uA at tt and 1.2 V and 107 uA at ff_hot.

Extracted figures
-----------------

Sign-off runs the osc bench on the extraction of the layout. The runs end at 1 us, because the extracted clock at ss_cold needs more than the 700 ns that served the schematic for fifteen edges. The bias current and the start-up are those of the schematic. The clock runs at about half of the predicted frequency at every corner, so fpred_err_pct misses its limit of 10 %, while fchange_pct and fchange_ripple_pct hold.

.. list-table:: Frequency in MHz on the extracted cell, predicted from the schematic and simulated (``signoff run signoff/sar10.toml -j 2 --only drc,lvs,pex,spec`` at commit bd771dd, 25 Dec 2026)
   :header-rows: 1

   * - corner
     - 1.14 V predicted
     - 1.14 V simulated
     - 1.2 V predicted
     - 1.2 V simulated
     - 1.26 V predicted
     - 1.26 V simulated
   * - tt
     - 113.50
     - 56.96
     - 114.21
     - 57.34
     - 114.56
     - 57.72
   * - ss_hot
     - 107.14
     - 55.60
     - 104.85
     - 55.49
     - 102.62
     - 55.32
   * - ff_cold
     - 129.70
     - 61.38
     - 130.56
     - 62.23
     - 131.37
     - 62.98
   * - ss_cold
     - 87.71
     - 39.24
     - 88.48
     - 40.05
     - 89.37
     - 41.09
   * - ff_hot
     - 151.66
     - 81.31
     - 148.74
     - 80.82
     - 148.18
     - 80.20

.. list-table:: Rows and figures at each corner on the extracted cell (same run)
   :header-rows: 1

   * - corner
     - fchange_pct (max 10)
     - fpred_err_pct (max 10)
     - fchange_ripple_pct (max 10)
     - bias current, simulated and predicted
     - startup_err_pct
   * - tt
     - 1.32
     - 49.80
     - 0.44
     - 5.02 uA, 5.00 uA
     - 0
   * - ss_hot
     - 0.51
     - 48.10
     - 0.30
     - 5.38 uA, 5.39 uA
     - 0
   * - ff_cold
     - 2.58
     - 52.06
     - 0.04
     - 5.06 uA, 5.03 uA
     - 0
   * - ss_cold
     - 4.62
     - 55.26
     - 0.14
     - 3.26 uA, 3.25 uA
     - 0
   * - ff_hot
     - 1.37
     - 46.39
     - 0.15
     - 7.39 uA, 7.38 uA
     - 0

The period at ss_cold and 1.14 V is 25.5 ns, so ten phases take 255 ns against the 150 ns of tconv. The wiring slows mostly the turns of the loop, and the ramps less. In a run of the extraction at tt outside sign-off (``ngspice -b`` on a deck that enables the clock at 400 ns, 25 Dec 2026), vc overshoots the thresholds by 0.13 and 0.15 V, and xb rises 2.5 ns after x falls, while the second stage's two pmos units charge its 25 fF of wiring.

Attempts on fpred
~~~~~~~~~~~~~~~~~

Three attempts are recorded. The first layout placed the capacitors and resistors at the bottom and the logic at the top, so the comparator's and the logic's nets took the spine lines furthest from the rows. Its extraction ran at 46.09 MHz at tt against 114.21 MHz predicted, an fpred_err_pct of 59.6 (``signoff sim signoff/sar10.toml osc --corner tt``, 25 Dec 2026, a layout that was not committed). The second is the layout above, with the comparator and the logic at the bottom, which cut the wiring of m and x by about half, of xb by 31 % and of d by 11 %, and gives the figures above (55.26 % at ss_cold the worst).

The third takes the extracted wiring into the model (``EXTRACTED_WIRING_F``, passed as ``wiring`` to ``predict``). The model then predicts the extracted cell within 7.5 % at each corner's supply: 54.56 MHz at tt, 52.19 at ss_hot, 60.53 at ff_cold, 37.42 at ss_cold and 75.68 at ff_hot (``predict`` with the sizes of the build at commit bd771dd). The sizing cannot take this wiring back, though. At ss_cold and 1.14 V the two turns alone take 2.79 and 7.55 ns with a 7 um capacitor, and the period runs from 23.2 ns at 7 um to 86.9 ns at 30 um, while below about 6.5 um vc overshoots to dvss and the model has no solution, so no timing capacitor gives the 11.4 ns period. A sizing with the wiring therefore stops the build, and ``tests/test_selfclk.py`` holds that result. An uncommitted trial of the model, with the wiring of an intermediate placement (more on the comparator's nodes and less on the logic's than this one), a second stage of twelve units, a tail of twelve units, logic three times as wide and a 5 um capacitor, still gave 11.83 ns at ss_cold and 121 uA. The sizing stays on the schematic, and fpred stays open with 55.26 % as its best figure. The clock needs a layout with far less wiring on the comparator's second stage and the steering gates before its sizing can hold the period on the extracted cell.

Crossings
---------

The crossings of the transistors and the passives are recorded in Crossing runs.

Not done yet
------------

On the extracted cell the clock runs at about half of the predicted frequency, and its period at ss_cold misses the 12 ns target. fpred stays in the pending list with its best figure, 55.26 % at ss_cold, and wetcap:cell:selfclk stays with it. fchange and fchange_ripple hold on the extracted cell at every corner and have left the list. The start-up figure is 0 at every corner on the extracted cell, and it is printed and not yet a row. The first edge after en (3.0 ns at ff_hot to 4.6 ns at ss_cold, predicted on the schematic) is not yet measured by a bench. The conv bench will show it in a conversion.
