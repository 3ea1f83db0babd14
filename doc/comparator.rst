Comparator
==========

The comparator is a resistively loaded preamplifier ahead of a StrongARM latch,
followed by four inverters on each latch output and an SR latch. The
preamplifier keeps the latch's kickback off the top plates of the split array
and sets most of the noise. Every device is a kit device (sg13_lv_nmos,
sg13_lv_pmos, rppd and cap_cmim). ``wetcap.comparator`` derives the sizes from
the gm/ID tables and writes the netlist ``build/netlist/comparator.spice``, and
``wetcap.layout.comparator`` draws ``build/gds/comparator.gds`` from the same
device list. Sign-off judges the cmp rows on the netlist that it extracts from
the layout.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 10 60

   * - Port
     - Direction
     - Description
   * - vip, vin
     - in
     - differential input from the top plates, common mode 0.6 V
   * - clk
     - in
     - low: latch in reset, preamplifier amplifying; high: comparison
   * - ibias
     - in
     - bias current of 5 uA into a diode-connected sg13_lv_nmos, from the
       bias block
   * - q, qb
     - out
     - decision, high when vip is above vin by more than the offset
   * - avdd, avss
     - supply
     - analog supply and ground

Operation
---------

While clk is low, the latch's outputs and its internal nodes are pulled to avdd
and the preamplifier drives the latch's input pair, which is cut off. The
rising edge of clk starts the comparison. The first of the two latch outputs to
fall sets the SR latch through its buffer chain, and q then holds the decision
until the next rising edge of clk.

While clk is high and neither buffered output has switched, the SR latch is
held with q low. A comparison that has not resolved when clk falls therefore
ends with q low, the fixed direction of section 4.2 of the split-capacitor
65 nm paper. A decision taken just before clk falls may still reach q or be
lost as the latch resets, and q then ends low as well.

The SR latch holds one state while the latch decides, so its input load
differs between the two sides. With only two inverters between them that load
reached back to the latch as a systematic offset of about 4.5 uV (a transient
of the schematic at tt, with 0.5 um inverters, decided -3 uV as high and -6 uV
as low). With four inverters, inputs of +1 uV and -1 uV were decided correctly
in the same run. The inverters grow from 1 um to 4 um along the chain, because
the later ones drive the wiring of the logic rows.

Sizing
------

Transistors are sized from gm/ID tables that ``wetcap tables`` sweeps in
ngspice at each corner of the specification table, at its own process,
temperature and supply. Each table holds, against gm/ID, length and drain
voltage, the current density, ft, gds/gm, Cgg/W (with the overlap
capacitances, which PSP's cgg leaves out), Cdd/W, Vgs, the channel noise factor
gamma and the flicker corner. The rppd loads are valued from the kit's model
card (sheet resistance of the corner, temperature coefficients and contact
resistance), and a test holds that formula to ngspice within 1 % at ss_hot.

The sizing targets are those of the 58 dB design budget.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Target
     - Value
     - Where it is held
   * - input-referred noise, preamplifier and latch in power
     - 0.35 mV rms
     - every corner
   * - share of the noise power given to the latch
     - 35 %
     - every corner
   * - preamplifier time constant
     - 0.6 ns
     - ss_cold
   * - latch regeneration time constant
     - 80 ps
     - ss_cold
   * - comparison share of the slowest phase (Tcompare_max)
     - 0.3 of 13.5 ns, 4.05 ns
     - ss_cold

The input pair is biased at a gm/ID of 18 with L = 0.36 um, and the load
resistors drop 0.3 V at tt, which sets the preamplifier's gain near 4 and keeps
its output common mode at 0.82 V or more, high enough for the latch's nmos
input pair at ss_cold. The load capacitors are scaled until the worst corner
meets the preamplifier's share of the noise, and the tail current is raised
until the time constant meets 0.6 ns at ss_cold. The latch's cross-coupled
devices are then widened until the regeneration time constant meets 80 ps at
ss_cold, and a capacitor is added on each latch output only if the node is
below the capacitance that the latch's noise share needs. The loop repeats
until the sizes no longer change, so a rebuild gives the same netlist. The
sizing uses no wiring, and the layout's wiring is taken into the prediction
only (see Noise).

.. list-table:: Sizes (W and L in um)
   :header-rows: 1
   :widths: 30 25 15 30

   * - Device
     - W
     - L
     - Note
   * - bias diode XMB
     - 2, one finger
     - 1
     - 5 uA at ibias
   * - tail XMT
     - 18, nine fingers of 2
     - 1
     - 45 uA nominal, 43.2 uA predicted at tt
   * - input pair XM1A, XM1B, XM2A, XM2B
     - 4.565 each
     - 0.36
     - each input device split in two
   * - loads XR1, XR2 (rppd)
     - 0.5
     - 25.98
     - 13.3 kOhm at tt
   * - load capacitors XC1, XC2 (cap_cmim)
     - 3.405
     - 3.405
     - 17.9 fF at tt
   * - latch tail XL0
     - 14.09, two fingers
     - 0.13
     -
   * - latch input pair XL1A, XL1B, XL2A, XL2B
     - 7.045 each
     - 0.13
     - each latch input device split in two
   * - latch cross-coupled pairs XL3 to XL6
     - 7.045
     - 0.13
     - no capacitor on the latch outputs was needed
   * - latch reset switches XL7 to XL10
     - 3.52
     - 0.13
     -
   * - buffers XB1 to XB16
     - 1, 2, 3 and 4 along each chain
     - 0.13
     - n and p of equal width
   * - SR latch XS1 to XS14
     - 1.5
     - 0.13
     -

Layout
------

The layout is drawn in rows from the kit's SG13_dev PCells, with gate contacts
and taps drawn by the generator. From the bottom up the rows hold the bias
mirror, the preamplifier's input pair, the latch's input pair, the load
resistors and capacitors, the latch's nmos devices with the first buffers, the
latch's pmos devices with the first buffers, and the nmos and pmos logic.

Each input pair is placed as dummy, A, B, B, A, dummy, so both halves share a
centroid, and the devices right of the middle are mirrored with their drains on
the left. The dummies have every terminal on avss, so LVS drops them. Both
pairs sit inside one closed p+ substrate ring with contacts all round. The
latch rows are mirrored about the latch's tail, and the other rows carry their
own substrate ties and, in the pmos rows, NWell ties.

Every row has a channel of Metal2 tracks below it for sources and drains and one
above it for gates. Every net runs on its track to a Metal3 line of its own in a
spine on the right. The rows end together next to the spine, so the matched
devices at their right ends have short tracks. The nets of the matched pairs
(vip and vin, prep and pren, xn and xp, outn and outp, dp and dn) are nested
about the middle of each channel and of the spine with an empty track on each
side, and both nets of a pair run equally far. The ports are labelled on their
spine lines.

``tests/test_comparator_layout.py`` measures the centroid of the channel areas
(GatPoly over Activ) of each half of both pairs in the generated layout and
fails when they differ by more than one grid step (5 nm); a finger moved by
three grid steps is caught and one moved by two is not. The drawn halves share
their centroids exactly.

.. list-table:: Layout figures (build and ``signoff run signoff/sar10.toml`` at commit 1684e87, whose layout commit 8c2ee0e keeps)
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - outline
     - 58.06 um by 172.41 um, comparator.area_um2 = 10010
   * - drc, lvs, pex in sign-off
     - pass; netgen matches 57 devices and 29 nets uniquely
   * - LU.b (``rules/latchup.py``)
     - 32 N+ areas, the farthest point 10.765 um from a substrate tie
   * - centroid of each half of both pairs
     - equal to the 5 nm grid

Noise
-----

The cmp bench (``wetcap.cmp``, a command bench of ``signoff/sar10.toml``) runs
``.noise`` of the preamplifier with clk low, which is its amplifying phase, and
integrates the differential output noise from 5 kHz (the lowest bin of a
1024-point record at 5 MS/s) to 100 GHz. Divided by the gain at 5 kHz, this is
the preamplifier's input-referred share. The latch's share is the kT/C noise of
its two regeneration nodes, 2 kT / C differential, referred to the input
through the preamplifier's gain at the latching instant, which a transient with
inputs 1 mV above and below the offset gives just before the clk edge. C is the
node capacitance from the admittance between the two latch outputs at 3 GHz,
with clk high and the latch at its balanced point. The node's noise spreads up
to its own bandwidth of several GHz, above the pole of the buffer that it
drives, so the buffer's Miller multiplication is left out of this capacitance.
The two shares add in power to noise_mv.

The prediction uses the same two shares from the tables. The preamplifier's
share is the channel noise of the input pair with gamma from the table and the
thermal noise of the loads, over the single-pole noise bandwidth 1 / (4 R C),
plus the flicker noise from the table's corner frequency. Its current comes
from the bias mirror with the tail at its own drain voltage. The bench adds to
the prediction the wiring of prep and pren and of outp and outn from the
netlist that it simulates, each net's capacitance to every other net, with the
capacitance between the two nets of a pair counted twice. A schematic has no
wiring.

.. list-table:: Noise on the extracted netlist (sign-off run of ``.ci/run`` on a clean clone of commit 1d04bb6, restricted to two cores)
   :header-rows: 1
   :widths: 12 14 14 14 14 14 14

   * - Corner
     - Preamplifier simulated, mV
     - Latch simulated, mV
     - noise_mv simulated
     - noise_mv predicted with wiring
     - noise_pred_err_pct
     - noise_mv predicted on the schematic
   * - tt
     - 0.183
     - 0.086
     - 0.202
     - 0.187
     - 8.1
     - 0.225
   * - ss_hot
     - 0.232
     - 0.119
     - 0.260
     - 0.240
     - 8.3
     - 0.288
   * - ff_cold
     - 0.152
     - 0.067
     - 0.166
     - 0.154
     - 8.0
     - 0.186
   * - ss_cold
     - 0.142
     - 0.062
     - 0.155
     - 0.145
     - 7.0
     - 0.173
   * - ff_hot
     - 0.253
     - 0.131
     - 0.285
     - 0.260
     - 9.4
     - 0.313

Every corner holds cmp_noise (at most 0.7 mV) and cmp_noise_pred (at most
15 %). The worst corner is ff_hot, at 0.285 mV. The extracted wiring adds
21.0 fF to each preamplifier output and 22.4 fF to each latch output, so the
extracted comparator is quieter than the schematic that the sizing aimed at
0.35 mV, and its preamplifier slower: the prediction with the wiring gives a
time constant of 0.812 ns at ss_cold (0.732 ns at tt), past the 0.6 ns that the
sizing holds without it. The sizing does not yet take the extracted wiring
back, as the bridge correction of the split array does. The preamplifier's gain at the latching
instant agrees with its gain at 5 kHz within 0.1 % at every corner
(4.185 against 4.183 at tt).

Second method
-------------

``tests/test_comparator.py`` compares both shares at tt with a hand
calculation on the schematic (``make second-method``). The preamplifier's
share is sqrt(S / (2 T)), where S = 2 x 4kT (gamma / gm + 1 / (gm^2 R)) with
the textbook gamma of 2/3, and T = 2 R_out C_L is the integration time whose
noise bandwidth 1 / (2 T) equals that of the single pole. gm, gds and the load
current come from an operating point, and C_L is the load capacitor from the
kit's density plus the capacitances that the operating point reports for the
input devices' drains and the latch input devices' gates. The latch's share
takes the node capacitance as the sum of the capacitances that the operating
point at the balanced latch reports for each device on one output, with the
overlaps between the two outputs counted twice, and the gain as gm R_out.

.. list-table:: Second method at tt on the schematic (the functions of the test, run at commit 8c2ee0e)
   :header-rows: 1
   :widths: 30 20 20 20

   * - Share
     - Hand calculation, mV
     - Bench, mV
     - Prediction, mV
   * - preamplifier
     - 0.198
     - 0.215
     - 0.206
   * - latch
     - 0.092
     - 0.092
     - 0.091

The hand calculation used gm = 380.4 uS and gds = 15.95 uS for the two halves
together, R = 13.33 kOhm, R_out = 11.0 kOhm and C_L = 43.78 fF (17.94 fF of it
the capacitor), so T = 0.963 ns and the gain gm R_out = 4.18, and a latch node
of 55.5 fF against 55.9 fF from the bench's admittance and 54.1 fF from the
tables.

The test allows 25 % between the hand calculation and either the bench or the
prediction. The deliberate test bug ``tests/faults/noise_prediction_doubled.patch``
doubles the predicted preamplifier share, and the test then fails with the
prediction at 0.4115 mV against 0.1977 mV from the hand calculation (run on a
patched copy of commit 8c2ee0e). Sign-off plants the same patch as the fault
noise_prediction_doubled against this test. The doubled prediction would also
fail the row cmp_noise_pred, but a fault on that row reruns the cmp bench at
five corners, so it is not listed, to keep CI within its time.

Regeneration and the fixed direction
------------------------------------

Every transient input of the bench is taken about the comparator's own offset,
which a bisection of the input finds to 0.06 uV in one ngspice run. The
regeneration time constant is predicted as C / (gm_n + gm_p) at the switching
point of the cross-coupled inverters, with C including the buffer's Miller
multiplication and the wiring, and fitted to the exponential growth of the
difference of the latch outputs, from the last time it is below 2 mV to the
first time it passes 50 mV, in a transient 3 uV from the offset. Eq. (15) of
the split-capacitor 65 nm paper gives the smallest latch input that reaches
half the supply within Tcompare_max = 4.05 ns, and its margin is printed in
decades below 1 LSB (2 vdd / 1024, which leaves out the attenuation g of the
array).

.. list-table:: Regeneration on the extracted netlist (sign-off run of ``.ci/run`` on a clean clone of commit 1d04bb6, restricted to two cores)
   :header-rows: 1
   :widths: 12 12 12 12 12 12 12 12

   * - Corner
     - tau predicted, ps
     - tau fitted, ps
     - tau from the admittance, ps
     - Decision at 1 mV, ps
     - Decision at 3 uV, ps
     - At the SR latch, ps
     - Eq. (15) margin, decades
   * - tt
     - 40.2
     - 34.4
     - 32.1
     - 321
     - 497
     - 848
     - 48.7
   * - ss_hot
     - 57.4
     - 50.7
     - 47.7
     - 489
     - 748
     - 1258
     - 32.3
   * - ff_cold
     - 26.9
     - 23.0
     - 21.5
     - 218
     - 337
     - 580
     - 73.9
   * - ss_cold
     - 104.5
     - 76.7
     - 73.9
     - 540
     - 950
     - 1465
     - 20.5
   * - ff_hot
     - 29.4
     - 28.2
     - 26.5
     - 286
     - 434
     - 735
     - 60.0

At ss_cold, the slowest corner, the margin of Eq. (15) is 20.5 decades, and the
slowest decision of the run, 3 uV at ss_cold, reached the SR latch
1.46 ns after the edge, within the 4.05 ns of Tcompare_max. Most of that
time is the buffer chain driving the wiring of the logic rows. unresolved_wrong
was 0 at every corner.

The bench then cuts the comparison window halfway between the latch's
decisions at 1 mV and at 3 uV from the offset. The 3 uV comparisons have not
resolved when clk falls and must end with q low, a resolved decision must not
leave q between the rails, and q must hold the decisions of full windows. The
count of failures is the figure unresolved_wrong, held at 0 by the project's
row cmp_fixed_direction.

Offset
------

The converter has one comparator, so its offset only shifts the transfer curve
and no row of the specification bounds it. The bench prints the offset at every
corner, and on 40 mismatch samples at tt with the kit's mismatch models, where
a bisection of 12 steps finds it to 15 uV. The stretch row cmp_offset records
the samples against 10 mV either way.

.. list-table:: Offset (sign-off run of ``.ci/run`` on a clean clone of commit 1d04bb6, restricted to two cores)
   :header-rows: 1
   :widths: 40 20

   * - Where
     - Offset, mV
   * - tt
     - +2.163
   * - ss_hot
     - +2.363
   * - ff_cold
     - +2.069
   * - ss_cold
     - +1.511
   * - ff_hot
     - +2.907
   * - 40 mismatch samples at tt, mean
     - +2.601
   * - standard deviation
     - 3.209
   * - smallest and largest
     - -2.996 and +12.620

Sample 3 lies outside the stretch bound at +12.62 mV; a stretch row gates
nothing. The systematic offset of the extracted netlist, against about
0.001 mV on the schematic, is put down to wiring that is not mirrored. In the
netlist of ``signoff extract signoff/sar10.toml comparator`` of this layout,
the two nets of each pair couple differently to their neighbours: outn couples
5.07 fF to xn where outp couples 3.89 fF to xp, xn 3.93 fF to lt where xp
couples 1.86 fF, and pren 2.52 fF to xn where prep couples 1.92 fF to xp. The
second comes from the order A, B, B, A of the latch's input pair, which puts
the drains of the outer halves (xn) beside the shared sources (lt) and those of
the inner halves (xp) beside each other. No run isolated the share of each difference, and a
layout mirrored about a spine in its middle has not been tried.

Input capacitance
-----------------

The comparator's inputs are the array's high-side top plates, so its input
capacitance enters the gain g and the full scale, and loads the switch banks
and the sampler. The build takes it from the comparator as sized and drawn:
after the layout, step ``extract comparator`` runs ``signoff extract`` on the
comparator in a scratch folder, as for the array, and writes
``build/comparator/extracted.spice`` beside the record, where no bench takes it
in place of the schematic. Step ``comparator input`` then writes the figures of
every corner under ``input`` in ``build/comparator/design.json``. It refuses an
extraction whose input devices do not have the gate width of the sizes, and the
sizing step writes the record afresh without them, so every user fails until the
comparator has been extracted again.

Each figure is a side's capacitance for a differential input, the tail an AC
ground. The gate part is the tables' cgg with both overlaps at the current
density, length and drain voltage of the noise prediction, times the width.
The preamplifier is never reset (clk resets only the latch), so it amplifies
while the top plates track and while each decision is made:

- ``input_ff``, near a decision: the drain of each input device swings the
  preamplifier's gain A times the input the other way, so the gate-drain
  overlap is taken A times more (``miller_ff``), and the extracted wiring of
  vip and vin counts the capacitance to the opposing output 1 + A times, to the
  other output 1 - A times and between the inputs twice. The switch banks'
  loads (at tt), the sampler's settling, its kT/C and its droop take this one.
- ``full_scale_ff``, at the full-scale input: the charge that the comparator
  holds when the switches open sets the input at which the codes end, and there
  the preamplifier has steered its whole tail current to one side, so each drain
  moves by the tail current times the load (0.26 to 0.33 V) while the gate moves
  by up to half the supply. The overlap and the wiring to the outputs take that
  ratio (0.41 to 0.57) in place of A. g and the full scale (``wetcap.fullscale``,
  the sampler's record and the dnl bench) take this one.

.. list-table:: Input capacitance a side, fF (build of this page's change)
   :header-rows: 1

   * - Corner
     - gate
     - A
     - input_ff
     - .ac, schematic / extracted
     - full_scale_ff
     - charge at full scale, extracted
   * - tt
     - 22.6
     - 4.29
     - 51.1
     - 44.5 / 42.5
     - 29.5
     - 25.0
   * - ss_hot
     - 22.3
     - 3.62
     - 46.6
     - 40.2 / 38.9
     - 29.6
     - 29.9
   * - ff_cold
     - 23.8
     - 4.82
     - 55.7
     - 48.9 / 46.3
     - 30.4
     - 21.8
   * - ss_cold
     - 22.8
     - 5.21
     - 56.3
     - 49.6 / 47.1
     - 29.8
     - 24.2
   * - ff_hot
     - 23.7
     - 3.27
     - 46.7
     - 40.2 / 38.8
     - 30.9
     - 30.9

The .ac column is the current that a 1 MHz differential input draws from vip;
the gate and Miller parts agree with the schematic's to 2 to 3 %. The extracted
netlist draws 15 to 20 % less than the figure with its wiring, because its
devices carry the kit's post-layout overlaps (pre_layout=0, lov 20.4 nm against
29.4 nm in the tables' devices), which the tables cannot see. The charge column
is the charge taken by vip of the extracted comparator as the inputs move
slowly from balance to the full scale that the settle bench measures, over the
input's swing. The intrinsic charge of a pair driven that far off balance is
not in the tables, so full_scale_ff lies 0 to 40 % above it. The settle bench's
own measured gain with the comparator (a full-scale step of every branch) is
0.9115, 0.9172, 0.9039, 0.9194 and 0.9003 at tt, ss_hot, ff_cold, ss_cold and
ff_hot on the extracted comparator; g from full_scale_ff is 0.9072, 0.9145,
0.8975, 0.9144 and 0.8970, 0.3 to 0.7 % below, where 20.2 fF left out of g gave
0.9357 to 0.9410, 2.4 to 3.2 % above. ``tests/test_comparator_input.py`` holds
both figures against a hand calculation from the tables, the gate and Miller
parts against the schematic's .ac and its charge at full scale.

Because the capacitance falls from about 45 fF near balance to 22 to 31 fF at
full scale, the charge sampled on the top plates is not linear in the input.
From the charge of the extracted comparator over the input range and the
array's capacitance of the sampler's record, the transfer bends by -1.0 to
-1.5 LSB and +0.4 to +1.1 LSB of endpoint INL at the five corners. No bench
measures it yet: the dnl bench reads the array alone, whose weights the
comparator scales without changing their ratios.

Not covered yet
---------------

The bias current comes from an ideal source in the bench until the bias block
exists. The INL that the comparator's input capacitance adds (see Input
capacitance) is estimated and not measured. The trrandom sources of the
transient benches do not exist yet.
