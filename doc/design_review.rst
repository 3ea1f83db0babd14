Design review findings
======================

The converter ``sar10``, a 10-bit differential split-capacitor SAR ADC on IHP
SG13G2, is signed off against the specification table at five corners. The
plan's design review, made by reading the plan against that table, found nine
cases in which the plan as first written would fail. This document keeps each
finding with the fix now in the plan, the test or run that must show it, and
the step of the plan's order of work that builds it.

A finding stays open until the named test or run exists and passes. The parts
built so far are the project skeleton, the paper model (``wetcap/paper.py`` and
its tests), the specification reader and the split array ``cdac`` through
sign-off. None of them shows any of the findings, and all nine are open.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 28 23 11 5

   * - Id
     - Failing case
     - Fix in the plan
     - Test or run that must show it
     - Step
     - State
   * - R1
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
     - open
   * - R2
     - One extracted conversion costs 25 to 35 s of one core, and the
       transistor-level benches as first planned need 111 to 186
       core-minutes, which is past 60 minutes on two cores.
     - CI runs short forms of the adc, conv and carry benches, the long
       forms run outside CI for the datasheet, and one conversion is timed
       before the top cell is drawn.
     - The recorded time of one transistor-level conversion, and the CI
       time of a clean clone in each closing note
     - Step 6, the SAR register, router and top cell
     - open
   * - R3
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
     - open
   * - R4
     - A 64-point record of a 56 dB converter scatters from 53.4 to
       57.1 dB, and trnoise does not repeat under sign-off. The same commit
       can pass and then fail.
     - sndrmc uses at least 1024 points, the design aims at 58 dB with a
       0.35 mV comparator, and the transient benches use trrandom Gaussian
       sources.
     - Two adc runs at one seed giving the same figure, and sndrmc of 1024
       points at 40 seeds
     - Step 7, the transistor-level SNDR, supply current and ripple benches
     - open
   * - R5
     - Because the top plates tracked while sample was high and again
       after eoc, a 20 % duty cycle halves the sampling time and the codes
       depend on the duty cycle.
     - The sampling switches close after eoc, once the bottom plates are
       back at vcm, and open on the rising edge of sample. The level and
       falling edge of sample are not used.
     - conv bench at 20 % and at 80 % duty cycle giving the same codes
     - Step 6, the SAR register, router and top cell
     - open
   * - R6
     - With the timing capacitor tripled the conversion overruns the
       200 ns frame and no eoc comes, and the failed measure voids the run
       instead of failing tconv.
     - The conv bench applies one sample edge, stops at eoc or after a
       window of at least 600 ns and prints the time of the tenth decision
       or else the window length. Edges before eoc are ignored.
     - The timing_cap_tripled fault failing spec tconv with a printed
       figure
     - Step 6, the SAR register, router and top cell
     - open
   * - R7
     - The sampling switch leaks 29 times more at ff_hot than at ss_hot
       (36.4 nA against 1.24 nA for a 4 um by 0.13 um sg13_lv_nmos), so a
       droop that passes at ss_hot can fail at ff_hot.
     - The hold bench measures the droop over a conversion at ff_hot
       against 0.25 LSB.
     - hold bench at ff_hot in sign-off
     - Step 4, the sampling switches and switch banks
     - open
   * - R8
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
     - open
   * - R9
     - An S-curve from a transient with trnoise at the input returns only
       the sigma of that source, so it matches the prediction even with
       the preamplifier sized wrong by a factor of 2.
     - The second method is a hand calculation from the preamplifier's gm,
       load capacitance and integration time, compared with .noise at one
       point.
     - The test comparing the hand calculation with .noise, and a planted
       factor of 2 in the prediction that must fail it
     - Step 3, the gm/ID tables and the comparator
     - open

Cases from a second reading
---------------------------

A second reading of the plan found three further cases. Nothing was simulated
for them, and they are entered because they hold for the plan as written. The
plan carries no fix for them yet. In place of the fix, the table gives the rule
that the part must meet when it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 28 28 23 11 5

   * - Id
     - Failing case
     - Rule for the part
     - Test or run that must show it
     - Step
     - State
   * - C1
     - ``sar10`` has no reset and no defined start state. Flip-flops that
       power up converting with no active stage keep the oscillator running
       with no tenth decision and eoc never rises. Each rising edge of
       sample then comes before eoc and is ignored until a power cycle.
       Benches that start from an operating point or set initial
       conditions do not see it.
     - From any start state of the flip-flops, eoc and then sampling are
       reached within a fixed number of selfclk edges, or a drawn power-on
       reset is added.
     - A bench that starts the SAR register from each stuck state
     - Step 6, the SAR register, router and top cell
     - not built yet
   * - C2
     - .noise of the preamplifier alone leaves out the sampled noise of the
       latch. Two 5 fF latch nodes at 125 C give 1.48 mV differential,
       which is 0.37 mV at the input behind a gain of 4, so a 0.65 mV
       preamplifier passes the 0.7 mV limit while the comparator has
       0.75 mV. The hand calculation and the SNDR noise sources carry the
       same low figure.
     - The cmp bench, its prediction and the injected noise sources
       include the latch noise divided by the simulated preamplifier gain
       at the latching instant.
     - cmp bench and its prediction with the latch term, and the sndrmc
       and adc noise sources taking the same total
     - Step 3, the gm/ID tables and the comparator
     - not built yet
   * - C3
     - The plan states only that d is valid at eoc, with no setup or hold
       time. Clearing the SAR register to return the bottom plates to vcm
       would clear d as well, and a user who captures d at the next sample
       edge reads zeros.
     - d is stable before eoc rises, and d and eoc hold until the next
       accepted rising edge of sample. The bottom plates return to vcm by
       gating, or d is latched apart from the register.
     - conv bench checking d from eoc to the next accepted sample edge
     - Step 6, the SAR register, router and top cell
     - not built yet
