Design review findings
======================

The converter ``sar10``, a 10-bit differential split-capacitor SAR ADC on IHP
SG13G2, is signed off against the specification table at five corners. The
plan's design review found ten cases in which the plan as first written would
fail. Nine were found by reading the plan against the specification table, and
the tenth (R10) by timing a stand-in of the converter after the first build.
The review is given in full in Design review of the plan, and the plan in
Wetcap architecture. This document keeps each finding with its severity, the
fix now in the plan, the test or run that must cover it, and the step of the
plan's order of work (Wetcap architecture, section Order of work) that builds
it.

A finding stays open until its covering test or run exists and passes. The
parts built so far are the project skeleton, the paper model (``wetcap.paper``
and its tests), the specification reader, and the split array ``cdac`` through
DRC, LVS, extraction, its dnl bench at every corner and on 40 samples, and its
two faults, the gm/ID tables with the comparator, its layout and its cmp
bench, the sampler (laid out) and the switch banks (schematic) with the
settle, ktc and hold benches and one timed conversion, three arrays of other
sizes, and the self-clock (schematic) with its osc bench. R8 and the surviving
fault of the random draw are closed by tests and runs of commit 426587f, R9
and C2 by tests and runs of commit c647881, R2, R7 and A1 by the runs of
commits c7b7e67 and b8efd62. R3 has its full-scale tests but not yet the adc
bench at ss_hot, which is part of its covering run, so it stays open. Every
other finding has no covering test or run yet. Each row names the row of the
sign-off pending list that keeps it open. The open findings of the first table
stand under ``wetcap:study:design_review``.

Findings of the plan's review
-----------------------------

The severities are those given by the review.

.. list-table::
   :header-rows: 1
   :widths: 4 6 22 22 17 10 7 12

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run that must cover it
     - Step
     - State
     - Pending row
   * - R1
     - high
     - The beta-multiplier bias runs faster when hot, which makes ss_cold
       (about 1.5 times the tt period) and ff_hot (about 0.6) the clock
       extremes. A clock sized at ss_hot converts in 152 to 217 ns at
       ss_cold.
     - The clock is sized at ss_cold and each phase is checked at ff_hot,
       with the prediction taken from each corner's own tables (a
       temperature-compensated bias is preferred).
     - osc and conv benches at all five corners, and a test that the
       ss_cold and ff_hot predictions come from those corners' tables
     - Step 5, the oscillator and its bias (conv bench in step 6)
     - open. The osc bench runs at all five corners on the extracted
       cell, with fpred_err_pct at most 2.83 % (Self-clock, commit
       916ddcd), and ``test_each_corner_is_predicted_from_its_own_tables``
       in ``tests/test_selfclk.py`` shows that the ss_cold and ff_hot
       predictions come from those corners' tables. The first two layouts
       ran at half speed until the switching nets were spaced and the
       sizing took the extracted wiring back. The conv bench is not in
       sign-off.
     - ``wetcap:study:design_review``
   * - R2
     - high
     - One extracted conversion was estimated at 25 to 35 s of one core,
       and the transistor-level benches as first planned need 111 to 186
       core-minutes, which is past 60 minutes on two cores. R10 later
       found the real cost to be higher.
     - CI runs short forms of the adc, conv and carry benches, the long
       forms run outside CI for the datasheet, and one conversion is timed
       before the top cell is drawn.
     - The recorded time of one transistor-level conversion, and the CI
       time of a clean clone in each closing note
     - Step 6, the SAR register, router and top cell
     - closed. One conversion of the sampler, array, switch banks and
       comparator is timed in Flow figures, section One conversion at
       transistor level (32.7 s at tt with a 200 ps step, commit b8efd62),
       which also gives the CI budget for two cores. The CI time of a clean
       clone is recorded in every closing note.
     - none
   * - R3
     - high
     - With a DAC gain g of about 0.975 the actual full scale is below
       2.4 V (2.34 V at tt, 2.22 V at 1.14 V and ss_hot). A 2.4 V input
       clips and gives 30 to 51 dB at every corner.
     - The full scale is 2 g (avdd - avss) with g from the extracted array
       at the corner, benches drive 0.5 dB below it, and the noise budget
       is written at 1.14 V.
     - A test that the bench amplitude follows g and the corner's supply,
       with a case just past full scale that clips, and the adc bench at
       ss_hot
     - Step 7, the transistor-level SNDR, supply current and ripple benches
     - open. ``tests/test_fullscale.py`` covers the first part: an input
       0.1 dB above full scale clips and one 0.5 dB below does not, and g
       at ss_hot comes from that corner's 1.14 V and wcs capacitors. The dnl
       bench prints g and the full scale at every corner (2.146 V at
       ss_hot, and 2.119 V at ff_hot, the smallest). The adc bench does not
       exist yet.
     - ``wetcap:study:design_review``
   * - R4
     - high
     - A 64-point record of a 56 dB converter scatters from 53.4 to
       57.1 dB, and trnoise does not repeat under sign-off. The same commit
       can pass and then fail.
     - sndrmc uses at least 1024 points, the design aims at 58 dB with a
       0.35 mV comparator, and the transient benches use trrandom Gaussian
       sources.
     - Two adc runs at one seed giving the same figure, and sndrmc of 1024
       points at 40 seeds
     - Step 7, the transistor-level SNDR, supply current and ripple benches
     - open, no test or run yet
     - ``wetcap:study:design_review``
   * - R5
     - medium
     - Because the top plates tracked while sample was high and again
       after eoc, a 20 % duty cycle halves the sampling time and the codes
       depend on the duty cycle.
     - The sampling switches close after eoc, once the bottom plates are
       back at vcm, and open on the rising edge of sample. The level and
       falling edge of sample are not used.
     - conv bench at 20 % and at 80 % duty cycle giving the same codes
     - Step 6, the SAR register, router and top cell
     - open. The register uses only the rising edge of sample, and the walk
       counts no code that differs between a 20 % and an 80 % duty cycle
       over every start state (row ``d_hold``). The conv bench compares the
       two duty cycles at transistor level at tt. In its ``signoff sim`` run
       on the top cell's schematic at commit e6b7d69 the 80 % run gave the
       same code as the 20 % run (Flow figures, section The whole converter
       at transistor level). The bench is not in sign-off, because its runs
       exceed the CI budget.
     - ``wetcap:study:design_review``
   * - R6
     - medium
     - With the timing capacitor tripled the conversion overruns the
       200 ns frame and no eoc comes, and the failed measure voids the run
       instead of failing tconv.
     - The conv bench applies one sample edge, stops at eoc or after a
       window of at least 600 ns and prints the time of the tenth decision
       or else the window length. Edges before eoc are ignored.
     - The timing_cap_tripled fault failing spec tconv with a printed
       figure
     - Step 6, the SAR register, router and top cell
     - open. The conv bench stops at eoc or after a window of 600 ns and
       prints the time of the tenth decision or else the window. It is not
       in sign-off, because its runs exceed the CI budget (Flow figures,
       section CI budget). The fault timing_cap_tripled is planted in
       sign-off against fpred instead, since the tripled capacitor slows
       the drawn clock far past its prediction (a 10.85 ns period at tt
       against 7.86 ns, commit 48cf3d7).
     - ``wetcap:study:design_review``
   * - R7
     - medium
     - The sampling switch leaks 29 times more at ff_hot than at ss_hot
       (36.4 nA against 1.24 nA for a 4 um by 0.13 um sg13_lv_nmos), so a
       droop that passes at ss_hot can fail at ff_hot.
     - The hold bench measures the droop over a conversion at ff_hot
       against 0.25 LSB.
     - hold bench at ff_hot in sign-off
     - Step 4, the sampling switches and switch banks
     - closed by the hold bench and the row droop, held at every corner on
       extracted netlists: 0.039 LSB at ff_hot, the largest of the five
       (sign-off run of commit c7b7e67), and ``tests/test_hold.py``, which
       holds the bench to a hand calculation from the leakage currents at
       ff_hot
     - none
   * - R8
     - medium
     - The MIM capacitance moves by about 10 % at the capacitance corners
       and the wiring does not. About 0.03 LSB of gain error stays at
       ss_hot and ff_cold, and a loop that stops below 0.02 LSB never
       ends.
     - The bridge is corrected at tt in at most three extractions,
       stopping once the change is below one grid step, and the residue of
       0.03 to 0.05 LSB is budgeted.
     - A test of the correction loop with a residue that stays above
       0.02 LSB, which must end within three steps
     - Step 2, the array weights, unit size and bridge correction
     - closed by ``test_ends_within_three_extractions_while_the_residue_stays``
       in ``tests/test_bridge.py``. With the sampler's reset switch in the
       bridge and on the array in the dnl bench, the residue at the
       capacitance corners is 0.095 to 0.125 LSB (commit 806f671), above
       the 0.03 to 0.05 LSB budgeted, and is held by the rows dnl_corners
       and inl_corners.
     - none
   * - R9
     - medium
     - An S-curve from a transient with trnoise at the input returns only
       the sigma of that source, so it matches the prediction even with
       the preamplifier sized wrong by a factor of 2.
     - The second method is a hand calculation from the preamplifier's gm,
       load capacitance and integration time, compared with .noise at one
       point.
     - The test comparing the hand calculation with .noise, and a planted
       factor of 2 in the prediction that must fail it
     - Step 3, the gm/ID tables and the comparator
     - closed by ``test_noise_agrees_with_a_hand_calculation`` in
       ``tests/test_comparator.py`` and the faults
       noise_prediction_doubled and noise_prediction_doubled_spec (sign-off
       run of commit c647881)
     - none
   * - R10
     - high
     - A 947-transistor stand-in of the converter took 326 s of one core
       over 200 ns at a 10 ps maximum step and 104 s at 50 ps, so one
       conversion costs 80 to 245 s and not the 25 to 35 s of R2. The adc
       short form of 32 points at three corners then needs 125 to 390
       core-minutes, two to six times the CI budget on two cores.
     - The points of a record run as separate transients side by side,
       and the maximum step is left to ngspice and fixed once against a
       10 ps run. The adc record in CI is 8 to 16 points a corner, fixed
       after one conversion of the real cells is timed. The SNDR design
       margin covers twice the spread of an SNDR at that record length,
       taken from sndrmc over 40 seeds.
     - The timed conversion of the switches step, and the spread at the
       short record length printed by sndrmc
     - Step 4 for the timed conversion, step 7 for the sndrmc spread
     - open. The timed conversion exists (Flow figures, section One
       conversion at transistor level: 158.9 s at 10 ps and 32.7 s at
       200 ps at tt, commit b8efd62), and every step up to 1 ns gives the
       same ten decisions. The sndrmc spread does not exist yet.
     - ``wetcap:study:design_review``

Cases from a second reading and from the array
----------------------------------------------

A second reading of the plan, with only the requirements and the plan, found
three further cases (C1 to C3), and drawing the split array found a fourth
(A1). Nothing was simulated for any of them. The plan now carries a fix for
each, given in Wetcap architecture, sections Conversion sequence (C1 and C3),
Comparator (C2) and Switches (A1). Each case stands under a case row of its
own in the pending list until its part covers it.

The severities of C1 to C3 are those given by the review. The review gives no
severity for A1, so its severity is the project's own. It is medium, because
the differential offset that it causes is random but the fix is a small
switch.

.. list-table::
   :header-rows: 1
   :widths: 4 6 22 22 17 10 7 12

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run that must cover it
     - Step
     - State
     - Pending row
   * - C1
     - high
     - ``sar10`` has no reset and no defined start state. Flip-flops that
       power up converting with no active stage keep the oscillator running
       with no tenth decision, and eoc never rises. Each rising edge of
       sample then comes before eoc and is ignored, and the converter stays
       dead. Benches that start from an operating point or set initial
       conditions do not see it.
     - Any state of the flip-flops reaches eoc, with the oscillator stopped,
       within twelve selfclk edges, and a sample edge then starts a normal
       conversion. The sequence logic forces every state without exactly
       one active stage to idle, or a drawn power-on reset clears it.
     - A logic-level test over every start state of the sequence
       flip-flops, and transistor-level conv runs from a few stuck states
     - Step 6, the SAR register, router and top cell
     - open. The walk holds every start state of the control flip-flops at
       logic level, and the row ``startup_eoc`` is met on the register's
       netlist. At transistor level, in the conv bench's ``signoff sim``
       run on the top cell's schematic at tt, the state with no active stage
       reached eoc before the sample edge and then converted, and the state
       with two active stages did not finish within the bench's 40 minutes.
       Run again outside sign-off at commit d429155, which starts the operating point
       from the comparator's bias, both states reached eoc and converted.
       The bench is not in sign-off.
     - ``wetcap:case:startup_states``
   * - C2
     - high
     - .noise of the preamplifier alone leaves out the sampled noise of the
       latch. Two 5 fF latch nodes at 125 C give 1.48 mV differential,
       which is 0.37 mV at the input behind a gain of 4, so a 0.65 mV
       preamplifier passes the 0.7 mV limit while the comparator has
       0.75 mV. The hand calculation and the SNDR noise sources carry the
       same low figure.
     - The latch kT/C, referred to the input through the preamplifier gain
       at the latching instant (from a transient of the comparator), is
       added in power to the cmp_noise figure, its prediction and the
       injected trrandom sources.
     - The cmp bench printing the preamplifier and latch shares, and the
       hand calculation of both at one point
     - Step 3, the gm/ID tables and the comparator
     - closed for cmp_noise and its prediction by the cmp bench (both
       shares at every corner, commit c647881) and
       ``test_noise_agrees_with_a_hand_calculation``. The trrandom sources
       of the SNDR benches do not exist yet and must carry the same sum.
     - none
   * - C3
     - medium
     - The port table stated only that d is valid at eoc. Clearing the SAR
       register to return the bottom plates to vcm would clear d as well.
       Such a design passes a bench that reads d at the eoc edge, while a
       user who captures d at the next sample edge reads zeros.
     - d is stable before eoc rises and held until the next accepted
       rising edge of sample. The bottom plates return to vcm by gating the
       switch-bank drive with the converting state, and only the next
       accepted sample edge clears the code register.
     - conv bench reading d at eoc and again just before the next sample
       edge
     - Step 6, the SAR register, router and top cell
     - open. The register gates the switch-bank drive with the converting
       state and clears d only at an accepted sample edge, and the walk
       counts no change of d from eoc to the next accepted edge over every
       start state (row ``d_hold``, met on the register's netlist). In the
       conv bench's ``signoff sim`` run on the top cell's schematic at tt, d
       held from eoc to the next sample edge. The bench is not in sign-off.
     - ``wetcap:case:d_hold``
   * - A1
     - medium (project's own)
     - The low-side top plates (lowtop_p, lowtop_n) have no DC path. Their
       charge is set at power-up and never cleared, which gives a random
       differential offset.
     - Each low-side top plate is reset to vcm by a small switch while the
       top plates track. The switch opens no later than the sampling
       switch, so its injected charge is the same every sample and matched
       between the sides.
     - The settle or dnl bench started from unequal charge on the two
       low-side top plates giving the same codes as one started from zero
     - Step 4, the sampling switches and switch banks
     - closed. The sampler resets each low-side top plate with a
       transmission gate that opens with trk. The row lowtop_reset holds
       the two plates, started 0.3 V apart, within 0.1 mV of each other
       after 50 ns of tracking at every corner in sign-off (0.0094 mV at
       ss_cold, commit c7b7e67), and the settle and hold benches start from
       unequal plates. A transistor-level conversion started from 0.45 V
       and 0.75 V gave the same codes as one started from vcm at tt and
       ss_hot (Flow figures, commit b8efd62).
     - none

Third reading, after the switches
---------------------------------

Building and reading what had landed at commit 6093a17, as a new user would, found the cases below. H2 comes with P5 and H4 with P3 of the review of the changed plan. The severities are those of the reading.

.. list-table::
   :header-rows: 1
   :widths: 4 6 22 22 20 14 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
     - State
     - Pending row
   * - H1
     - high
     - A specification whose ``row_units`` is larger than 2^high_bits + 1 (rows of 35, 37 and 67 at 4 + 5) built a ``cdac`` that failed DRC (MIM.e, TM1.b and M5.b at both row ends) and LVS (five top plates a side on avss). The reader accepted the value and the generator drew it wrong.
     - The row follows from the split. A specification gives exactly 2^high_bits + 1 or leaves the key out, and any other value is refused with a one-line error, exit 2 and nothing written.
     - ``test_row_follows_from_the_split``, the case ``row_two_longer`` in ``test_bad_spec_names_file_and_key`` and ``test_build_stops_before_writing`` (``tests/test_spec.py``), and the array cells of other sizes in sign-off
     - closed by those tests and by cdac, cdac_100ff, cdac_12um and cdac_3p6 clean in drc, lvs and pex (Flow figures, section Array sizes, commit eff36e7)
     - none
   * - H2
     - high (with P5)
     - With the derived row a 100 fF unit failed Slt.c.TM2 (TopMetal2 wider than 30 um without a slit) twice, because the shield had slits only in the gap of the low row. A slit is wider than the gap between neighbouring top plates, so one over a unit uncovers its top plate (P5).
     - The generator widens row gaps into slit lanes clear of every top-plate shape, one gap at a time until no band of shield is taller than 30 um, and stops a lane short of any top-plate wiring that crosses it. ``rules/shield.py`` also measures the widest unslit TopMetal2.
     - ``test_unslit_width_at_limit`` and ``test_two_unslit_areas`` (``tests/test_shield.py``), ``test_shield_slit_at_large_units``, ``test_lanes_keep_the_shield_within_the_slit_rule`` and ``test_shield_check_passes`` (``tests/test_arrays.py``), and cdac_100ff and cdac_12um in sign-off on every landing
     - closed by those tests, the two cells clean in sign-off and the ends of the unit range (10 and 500 fF) clean in a scratch run (Flow figures, section Array sizes)
     - none
   * - H3
     - medium
     - ``wetcap weights`` on a 3 + 6 array stopped with "branch 3 has no cap_cmim between bot_p3 and lowtop_p", because the nodal solve took the split of the 10-bit product. The 12-bit variant would fail the same way.
     - The split is read from the netlist (the bottom-plate ports and which of them reach lowtop_p) and checked against the specification where one is given. A netlist that fits no split fails with a one-line error.
     - ``tests/test_split.py``, with the exact-bridge DNL of the built 3 + 6 cell below 0.01 LSB
     - closed. The exact-bridge DNL of cdac_3p6 is +0.001 LSB, as at 4 + 5 (``wetcap weights``, commit a442ce6).
     - none
   * - H4
     - medium (with P3)
     - The voltage check held every pair of terminals to 1.5 V and failed five nmos a side of the bootstrapped sampler, gate to bulk or drain to bulk, at every corner. No row judged it.
     - VGS, VGD and VDS of every lv MOS at most 1.5 V. A gate-to-bulk voltage above 1.5 V is accepted at a moment where VGS and VGD both hold and the gate is on the inverting side of the bulk. Drain and source to bulk are held to the 12 V junction breakdown of the SG13G2 Process Specification, sections 2.1 and 2.2. The row device_voltage judges the settle bench's cells at every corner.
     - ``tests/test_voltages.py`` (a case just past 1.5 V in each pair, gate to bulk at 2.2 V with VGS and VGD within and with VGD just past, the junction, unequal pairs in both orders), and the row device_voltage at every corner
     - closed for the rule. The row, judged at every corner, first failed with ratios of 1.36 to 1.46 (commit bb1f10a), because the sampler's VGD reached 1.70 to 1.90 V while its top plate followed a full-scale input step, which the old check had hidden behind gate to bulk. With each half of the T switch on a gate of its own and a thick-oxide discharge device it is met at every corner, 0.890 to 0.975 (commit 4c28aab, Switches, section Voltages across the devices). With the switch banks laid out it is met on the extracted cells at every corner, 0.890 to 0.965, and its pending row is dropped (Switches, section Switch-bank layout).
     - ``sar10:spec:device_voltage``
   * - H5
     - medium
     - ``decks.cell_path`` took an extracted netlist whenever one existed, even one older than the schematic, so a test or a timed conversion outside sign-off could simulate a cell that no longer exists.
     - The extraction is taken only when it is newer than both the schematic and the layout, and every bench run outside sign-off names the netlist of each cell with the reason.
     - ``tests/test_decks.py``, with extractions older than either source in both orders, one of the same age, and one without a layout
     - closed by those tests (commit bf39fd3)
     - none
   * - H6a
     - medium
     - The comparator's input pair drawn without its guard ring, the ring then enclosing only the latch rows, passed DRC, LVS, extraction and every test.
     - The layout tests take the p+ tap ring from the drawn layers and require one closed ring whose hole holds every device of both matched pairs.
     - ``test_matched_pairs_lie_inside_one_closed_ring`` and its edge cases (``tests/test_comparator_layout.py``), the patch ``tests/faults/comparator_ring_dropped.patch`` applied to a copy by ``test_planted_fault_fails_its_layout_test``, and the fault comparator_ring_dropped
     - closed. The patched copy fails the ring test and no other (commit 91d181d), and the fault is caught in sign-off.
     - none
   * - H6b
     - medium
     - The right halves of the input pair drawn unflipped, so that the two sides no longer mirror each other in orientation, passed every check, because the centroid test checked positions only.
     - Each finger of a matched pair, mirrored about the pair's axis with its contact nets reversed, must find a partner within one grid step, with the nets traced from the drawn shapes.
     - ``test_matched_pairs_are_mirror_images`` and its limit cases (``tests/test_comparator_layout.py``), the patch ``tests/faults/comparator_pair_unflipped.patch`` and the fault comparator_pair_unflipped
     - closed. The patched copy fails the mirror test and no other (commit 91d181d), and the fault is caught in sign-off.
     - none

Review of the changed plan
--------------------------

One reviewer read the requirements and the whole plan as changed after the switches and reported five faults. P3 and P5 stand with H4 and H2 above. The severities are those of the review.

.. list-table::
   :header-rows: 1
   :widths: 4 6 22 22 20 14 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
     - State
     - Pending row
   * - P1
     - high
     - The changed plan captured q on the next rising selfclk edge, which also strobes the next comparison, so comparison k+1 saw the residue without step k. An input of +200 LSB gives bit 9 = 1 and bit 8 decided on +200 LSB instead of -56 LSB, a code at least 56 LSB off.
     - The decision is taken into the code flip-flop on the falling edge of the same phase, through one OR gate of the inverted clock and the stage's active-low output, so the branch moves before the next strobe. No synchronizer.
     - The walk's codes from every start state (``startup_eoc``), the fault sarlogic_take_inverted, which clocks one code flip-flop on every falling edge but its own and fails ``startup_eoc``, and the conv bench's count of q between the rails at every capture edge
     - closed at logic level. The walk gives the right code after every start state (commit f56905e and after). The conv bench, which counts q between the rails at every capture edge, counted none at any of the five corners in runs of the lower code outside sign-off on the extracted sampler, comparator and array at commit e6b7d69 (Flow figures, section The whole converter at transistor level); it is not in sign-off.
     - none
   * - P2
     - high
     - With the oscillator's enable low, a sequence stage set and eoc low, no selfclk edge comes and every sample edge is ignored. A walk of the sequence flip-flops alone with selfclk from the testbench passes this state.
     - A sample edge is accepted whenever the oscillator is stopped, and eoc is the stopped state itself. The walk covers every state of the control flip-flops with selfclk stopped while the enable is low, within twelve ss_cold periods, and counts a state that sees no edge as failed.
     - The walk over 8192 control states with the code flip-flops at all zeros and all ones (``startup_eoc``), and the fault sarlogic_eoc_from_stage, which takes eoc from the last stage, hangs 2048 states and fails ``startup_eoc``
     - closed by the walk (16384 runs, no state late or hung, the slowest at 126.4 ns against 139.2 ns) and the fault caught in sign-off
     - none
   * - P4
     - medium
     - A coherent record needs M/N below 0.5 with M and N coprime, so 8 to 16 points reach at most 0.4375 fs, short of the 0.45 fs of the sndr row, and the conv bench as planned ran its d-hold and stuck-state cases at every corner.
     - 11 points (M = 5) or 13 with a plain DFT, the d-hold and stuck-state cases at one corner, carry one code a corner, and the budget taken from one conversion of the real cells.
     - The adc bench's record length and input bin, and the CI time on two cores
     - open. The conv bench runs its d-hold and stuck-state cases at tt only and its conversion times are recorded (Flow figures, section The whole converter at transistor level). The adc and carry benches do not exist. A clean-clone ``.ci/run`` of commit 96f3ef1 restricted to two cores (``taskset -c 0,1``), beside other work on the machine, took 67 s to install, 224 s to build, 246 s for the tests and 2510 s for the spec group of sign-off, and was still in the faults group after 61 minutes, so this state is already past the budget of 60 minutes on two cores without the conv bench (Flow figures, section CI budget).
     - ``wetcap:study:design_review``

Random draw of faults
---------------------

At review, five layout faults were drawn at random (seed 1224) from a list of
eight and planted one at a time in copies of the generator at commit 5290f6a.
Each copy was taken through the build, the tests and
``signoff run --only drc,lvs,pex``. Four faults were caught and one survived.

.. list-table::
   :header-rows: 1

   * - Planted fault
     - Caught by
   * - Column gaps halved
     - DRC, rule M5.b
   * - Bottom-plate buses at half pitch
     - DRC, rule M3.b
   * - Second half placed unmirrored
     - LVS, DRC and a test
   * - Pins of the two smallest branches exchanged
     - LVS, by device area
   * - TopVia2 ties of the TopMetal2 shield dropped
     - nothing at commit 5290f6a; ``rules/shield.py`` since commit 426587f

With the TopVia2 ties dropped, the shield still covers every top plate but
floated, and DRC, LVS, extraction and the tests all passed. The project's
shield check, ``rules/shield.py``, runs in CI on ``cdac`` and takes as the
shield only TopMetal2 on the net of the avss label, so it fails a floating
shield as well as one that leaves a top-plate shape uncovered. In a copy of
commit 426587f with every TopVia2 dropped it failed with "no TopMetal2 on
avss". Since that commit the dummy top plates reach avss only through the
shield, so the same change also fails LVS. The listed fault shield_removed
(the shield left out) is caught by the check in sign-off.
