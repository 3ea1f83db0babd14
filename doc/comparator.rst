Comparator
==========

The comparator is a resistively loaded preamplifier ahead of a StrongARM latch,
followed by four inverters on each latch output and an SR latch. The
preamplifier keeps the latch's kickback off the top plates of the split array
and sets most of the noise. Every device is a kit device (sg13_lv_nmos,
sg13_lv_pmos, rppd and cap_cmim), and the netlist
``build/netlist/comparator.spice`` is written by ``wetcap.comparator`` from the
sizes that it derives from the gm/ID tables. The layout is not drawn yet, so
sign-off judges the cmp rows on this schematic.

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
     - decision, high when vip is above vin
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
65 nm paper. The SR latch holds one state while the latch decides, and with
only two inverters between them its input load reached back to the latch as a
systematic offset of about 4.5 uV (a transient at tt decided -3 uV as high and
-6 uV as low). With four inverters, inputs of +1 uV and -1 uV were decided
correctly in the same run.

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
   * - share of the noise power taken by the latch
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
until the sizes no longer change, so a rebuild gives the same netlist.

.. list-table:: Sizes (L in um, W in um)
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
     - 45 uA nominal
   * - input pair XM1, XM2
     - 9.125, two fingers
     - 0.36
     -
   * - loads XR1, XR2 (rppd)
     - 0.5
     - 25.98
     - 13.3 kOhm at tt
   * - load capacitors XC1, XC2 (cap_cmim)
     - 4.375
     - 4.375
     - 29.4 fF at tt
   * - latch tail and input pair XL0 to XL2
     - 7.05
     - 0.13
     -
   * - latch cross-coupled pairs XL3 to XL6
     - 3.525
     - 0.13
     - no capacitor on the latch outputs was needed
   * - latch reset switches XL7 to XL10
     - 1.76
     - 0.13
     -
   * - buffers and SR latch
     - 0.5
     - 0.13
     -

Noise
-----

The cmp bench (``wetcap.cmp``, a command bench of ``signoff/sar10.toml``) runs
``.noise`` of the preamplifier with clk low, which is its amplifying phase, and
integrates the differential output noise from 5 kHz (the lowest bin of a
1024-point record at 5 MS/s) to 100 GHz. Divided by the gain at 5 kHz, this is
the preamplifier's input-referred share. The latch's share is the kT/C noise of
its two regeneration nodes, 2 kT / C differential, referred to the input
through the preamplifier's gain at the latching instant, which a transient with
inputs of +1 mV and -1 mV gives just before the clk edge. C is the node
capacitance from the admittance between the two latch outputs at 3 GHz, with
clk high and the latch at its balanced point. The node's noise spreads up to
its own bandwidth of several GHz, above the pole of the buffer that it drives,
so the buffer's Miller multiplication is left out of this capacitance. The
admittance at 100 MHz, with that multiplication, was 36.8 fF at tt against
28.1 fF at 3 GHz. The two shares add in power to noise_mv.

The prediction uses the same two shares from the tables. The preamplifier's
share is the channel noise of the input pair with gamma from the table and the
thermal noise of the loads, over the single-pole noise bandwidth 1 / (4 R C),
plus the flicker noise from the table's corner frequency. Its current comes
from the bias mirror with the tail at its own drain voltage.

.. list-table:: Noise, predicted from the tables and simulated by the cmp bench (sign-off run of ``.ci/run`` on a clean clone of commit c647881)
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Preamplifier predicted, mV
     - Preamplifier simulated, mV
     - Latch predicted, mV
     - Latch simulated, mV
     - noise_mv predicted
     - noise_mv simulated
     - noise_pred_err_pct
   * - tt
     - 0.203
     - 0.212
     - 0.129
     - 0.130
     - 0.241
     - 0.249
     - 3.4
   * - ss_hot
     - 0.252
     - 0.264
     - 0.179
     - 0.181
     - 0.309
     - 0.320
     - 3.7
   * - ff_cold
     - 0.172
     - 0.179
     - 0.099
     - 0.099
     - 0.198
     - 0.205
     - 3.2
   * - ss_cold
     - 0.155
     - 0.161
     - 0.095
     - 0.096
     - 0.182
     - 0.187
     - 2.9
   * - ff_hot
     - 0.282
     - 0.299
     - 0.193
     - 0.195
     - 0.342
     - 0.357
     - 4.2

Every corner holds cmp_noise (at most 0.7 mV) and cmp_noise_pred (at most
15 %) on the schematic. The worst corner is ff_hot, at 0.357 mV, which is 2 %
above the 0.35 mV that the sizing aimed at, because the prediction is 4 % low
there. The preamplifier's gain at the latching instant agrees with its gain at
5 kHz within 0.2 % at every corner (4.187 against 4.182 at tt, 3.172 against
3.168 at ff_hot).

Second method
-------------

``tests/test_comparator.py`` compares both shares at tt with a hand
calculation (``make second-method``). The preamplifier's share is
sqrt(S / (2 T)), where S = 2 x 4kT (gamma / gm + 1 / (gm^2 R)) with the
textbook gamma of 2/3, and T = 2 R_out C_L is the integration time whose noise
bandwidth 1 / (2 T) equals that of the single pole. gm, gds and the load
current come from an operating point, and C_L is the load capacitor from the
kit's density plus the capacitances that the operating point reports for the
input device's drain and the latch input's gate. The latch's share takes the
node capacitance as the sum of the capacitances that the operating point at
the balanced latch reports for each device on one output, with the overlaps
between the two outputs counted twice, and the gain as gm R_out.

.. list-table:: Second method at tt (``make second-method`` at commit c647881)
   :header-rows: 1
   :widths: 30 20 20 20

   * - Share
     - Hand calculation, mV
     - Bench, mV
     - Prediction, mV
   * - preamplifier
     - 0.197
     - 0.212
     - 0.203
   * - latch
     - 0.131
     - 0.130
     - 0.129

The hand calculation used gm = 380.4 uS, gds = 15.95 uS, R = 13.33 kOhm,
R_out = 11.0 kOhm, C_L = 44.25 fF (29.41 fF of it the capacitor), so T =
0.973 ns and the gain gm R_out = 4.18, and a latch node of 27.8 fF against
28.1 fF from the bench's admittance and 27.1 fF from the tables.

The test allows 25 % between the hand calculation and either the bench or the
prediction. The deliberate test bug ``tests/faults/noise_prediction_doubled.patch``
doubles the predicted preamplifier share, and the test then fails with the
prediction at 0.4060 mV against 0.1967 mV by hand (run on a patched copy of
commit c647881). Sign-off plants the same patch twice, once against this test
and once against the row cmp_noise_pred.

Regeneration
------------

The regeneration time constant is predicted as C / (gm_n + gm_p) at the
switching point of the cross-coupled inverters, with C including the buffer's
Miller multiplication, and fitted to the exponential growth of the difference
of the latch outputs between 2 mV and 50 mV in a transient with an input of
3 uV. Eq. (15) of the split-capacitor 65 nm paper gives the smallest latch
input that reaches half the supply within Tcompare_max = 4.05 ns, and its
margin is printed in decades below 1 LSB (2 vdd / 1024, which leaves out the
attenuation g of the array).

.. list-table:: Regeneration (sign-off run of ``.ci/run`` at commit c647881)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - tau predicted, ps
     - tau fitted, ps
     - tau from the admittance, ps
     - Decision at 1 mV, ps
     - Decision at 3 uV, ps
     - Eq. (15) margin, decades
   * - tt
     - 30.7
     - 30.9
     - 30.0
     - 183
     - 345
     - 54.5
   * - ss_hot
     - 43.2
     - 45.1
     - 43.6
     - 271
     - 503
     - 36.6
   * - ff_cold
     - 20.8
     - 21.0
     - 20.4
     - 129
     - 241
     - 81.5
   * - ss_cold
     - 80.0
     - 71.1
     - 69.9
     - 330
     - 722
     - 22.3
   * - ff_hot
     - 22.2
     - 25.5
     - 24.9
     - 166
     - 305
     - 66.5

At ss_cold, the slowest corner, the latch needs about 1e-25 V at its input to
reach half the supply within 4.05 ns, 22 decades below 1 LSB, and the slowest
decision of the run, 3 uV at ss_cold, took 0.72 ns of the 4.05 ns. The
prediction is 12 % above the fit at ss_cold and 13 % below it at ff_hot.

The bench also cuts the comparison window halfway between the decision times at
1 mV and at 3 uV. At every corner the inputs of +3 uV and -3 uV then ended with
q low, and +1 mV and -1 mV with q high and low (unresolved_wrong = 0). The
specification has no row for this figure and a row of the project's own for
the comparator would have to stand pending until the layout exists, which the
locked pending list does not allow, so it is held by
``test_unresolved_comparison_ends_low`` at tt until the layout is drawn.

Not covered yet
---------------

The layout, the offset Monte Carlo and the judgement of the cmp rows on the
extracted netlist belong to the comparator's layout. The bias current comes
from an ideal source in the bench until the bias block exists. The input
capacitance of the comparator, 20.2 fF on each top plate at tt (cgg, cgsol and
cgdol of the input device at its operating point with clk low), is not yet in
the attenuation g and the full scale of the split array. The trrandom sources of the
transient benches do not exist yet.
