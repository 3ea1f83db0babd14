Switches
========

The top plates of the split array are sampled through one bootstrapped switch a
side (cell ``sampler``), and every bottom plate is driven to vcm, avdd or avss
by a switch bank (cell ``dacsw``). Both cells are sized from the on-resistance
tables of ``wetcap.ron`` at the five corners of the specification table and
from the array as extracted, so the build extracts ``cdac`` with signoff before
it sizes them. ``wetcap.sampler`` and ``wetcap.dacsw`` write
``build/netlist/sampler.spice`` and ``build/netlist/dacsw.spice`` and record
their sizes and predictions in ``build/sampler/design.json`` and
``build/dacsw/design.json``. The sampler is laid out
(``wetcap.layout.sampler``); the switch banks are not yet, so sign-off holds
their rows on the schematic.

Every figure on this page comes from the build and the sign-off run of commit
0ecc8e9 (``make build``, then ``signoff run signoff/sar10.toml`` on 8 cores,
verdict SIGNOFF OPEN), unless a paragraph names another run.

On-resistance tables
--------------------

The gm/ID tables hold wide devices in saturation. A switch works near
vds = 0 with its source lifted off its bulk, and narrow devices are much more
resistive per width than wide ones (0.53 um of sg13_lv_nmos at 1.08 V of gate
drive and 1.13 V of source lift has 1283 ohm um against 972 ohm um at 5 um).
``wetcap.ron`` therefore sweeps both models at every corner at vds = 10 mV
against gate drive (0 to 1.3 V), source lift (0 to 1.2 V), length (0.13 to
0.5 um) and width (0.15 to 5 um), and a second set held off (gate at the
bulk's rail) at drain voltages of 0.3 to 0.9 V with the source lifted 0 to
0.3 V. Lookups interpolate width in its logarithm and the off current in its
logarithm. One point of each set is held to a direct operating point in
``tests/test_ron.py`` (within 3 % and 15 %).

Sampler
-------

.. list-table:: Ports of ``sampler``
   :header-rows: 1
   :widths: 15 10 60

   * - Port
     - Direction
     - Description
   * - vip, vin
     - in
     - differential input
   * - top_p, top_n
     - out
     - high-side top plates of the array, also the comparator's inputs
   * - lowtop_p, lowtop_n
     - out
     - low-side top plates, reset to vcm while tracking
   * - vcm
     - in
     - 0.6 V
   * - trk
     - in
     - high: the top plates track the input; the falling edge samples
   * - avdd, avss
     - supply
     - analog supply and ground

Each side is a T switch, two sg13_lv_nmos in series whose shared gate is
bootstrapped by a cap_cmim, with the middle node held at vcm while the switch
is off. The bootstrap network charges the capacitor to avdd while the switch is
off, and on the rising edge of trk puts it between the input and the gate, so
the gate drive stays near the supply over the input range. The discharge path
of the gate has its source node pulled to avdd while the switch is on, so no
drain-source voltage in it exceeds the supply. The middle node is released
when trk rises and held again through a transmission gate, driven by a delayed
copy of the inverted trk, once the gate has fallen, so the top plate is never
joined to vcm. A transmission gate on
each low-side top plate resets it to vcm while trk is high and opens with trk,
before the sampling switch.

The T switch answers the hold leakage at ff_hot. With a single switch the worst
held plate sees the whole input range across an off device. With the middle at
vcm, only the inner half leaks, and only while its plate sits below vcm, where
the plate is its source and its gate drive is minus the plate voltage.

Sizing runs over the five corners with the array's capacitance at each
corner's MIM corner and the comparator's input near a decision (``input_ff`` of
the comparator's record, 46.6 to 56.3 fF a side) on the top plate, and with g
from the comparator's input at full scale (``full_scale_ff``, 29.5 to 30.9 fF),
both at the corner (see Comparator):

- the boost capacitor is the smallest that leaves a gate drive of 0.85 vdd at
  the top of the input range, where the boost is lowest because the charge
  on the nodes that follow the input is taken from it;
- the switch is the narrowest whose full-scale step settles to 0.25 LSB in
  80 % of the 50 ns tracking time at every corner by Eq. (10), the time
  constant of the slower, rising side;
- the droop that its inner half's leakage gives over 150 ns must then stay
  within 80 % of 0.25 LSB at every corner;
- the reset gate brings the low-side plate to vcm with ten time constants in
  the tracking time.

The boost prediction counts the gates that are on, the overlaps and junctions
that reach outside the boosted nodes, and their wiring, 12.5 fF on the gate and
7.7 fF on the capacitor's top plate, as extracted from the layout of 0797239.
The layout of 0ecc8e9 has 13.5 fF and 7.6 fF, and the bench's prediction reads
the extraction that it runs on.
At the first sizes (a 10.75 um boost capacitor), the prediction without the
wiring was 1.14 V against 1.00 V simulated at tt at the bottom of the input
range.
The pmos that holds the node between the two pull-downs of the gate high while
the switch is off is 0.3 um by 0.5 um, because it fights the pull-down for a
moment at turn-on and drains the boost capacitor through it.

.. list-table:: Sizes of ``sampler``
   :header-rows: 1

   * - Device
     - Size
   * - each half of the T switch
     - 0.99 um / 0.13 um
   * - boost capacitor
     - cap_cmim 14.45 um square
   * - reset gate
     - 3.55 um nmos and 7.1 um pmos, 0.13 um
   * - bootstrap network
     - 0.3 to 1 um, 0.13 um (one pmos at 0.5 um)
   * - middle-node gate
     - 1 um nmos and 1 um pmos, 0.13 um

The layout is 4932 um2 (sign-off's figure). The two sides mirror each other
about a Metal3 spine in the middle, the three pmos whose bulk is the boosted
node sit in an NWell of their own on each side, and the extracted wiring is
2.0 fF on each top plate.

Switch banks
------------

.. list-table:: Ports of ``dacsw``
   :header-rows: 1
   :widths: 25 10 60

   * - Port
     - Direction
     - Description
   * - conv
     - in
     - converting state; low returns every bottom plate to vcm
   * - hi0 to hi8
     - in
     - branch k: bot_pk to avdd and bot_nk to avss
   * - lo0 to lo8
     - in
     - branch k: bot_pk to avss and bot_nk to avdd
   * - vcm
     - in
     - 0.6 V
   * - bot_p0 to bot_p8, bot_n0 to bot_n8
     - out
     - bottom plates of the array
   * - avdd, avss
     - supply
     - rails of the switches and of their drivers

A branch goes to a rail only while conv is high and exactly one of hi and lo
is high, and stays at vcm otherwise. conv gates the drive, so the bottom plates
return to vcm after eoc while the register that drives hi and lo keeps its
code. Each rail switch waits until the other rail's switch is off, so the
rails are never joined. The rail switches are an nmos and a pmos, and the vcm
switch is a transmission gate of equal nmos and pmos widths.

Every branch is sized for the same time constant at its slowest corner, 0.5 ns
for the rail switches (ss_hot is slowest) and 0.5 ns for the vcm gates (ss_cold,
where both devices of a gate at mid-supply are near threshold). The load is
the capacitance that the bottom plate drives with the other plates at AC ground
and both top plates floating, from the extracted array with the comparator's
input near a decision at tt (51.1 fF) on the high-side top plate, plus the
junctions and gate overlaps of its four switches. A rail nmos that would be narrower than
0.15 um is lengthened instead (branches 0, 1 and 4).

.. list-table:: Sizes of ``dacsw``, the same on both sides (W / L in um)
   :header-rows: 1

   * - Branch
     - Load fF
     - Rail nmos
     - Rail pmos
     - vcm gate, each device
   * - 0
     - 42.3
     - 0.15 / 0.26
     - 0.225 / 0.13
     - 6.925 / 0.13
   * - 1
     - 78.5
     - 0.15 / 0.155
     - 0.5 / 0.13
     - 12.885 / 0.13
   * - 2
     - 125.2
     - 0.335 / 0.13
     - 0.825 / 0.13
     - 20.37 / 0.13
   * - 3
     - 167.7
     - 0.445 / 0.13
     - 1.115 / 0.13
     - 26.73 / 0.13
   * - 4
     - 53.8
     - 0.15 / 0.215
     - 0.33 / 0.13
     - 8.785 / 0.13
   * - 5
     - 99.6
     - 0.18 / 0.13
     - 0.65 / 0.13
     - 16.14 / 0.13
   * - 6
     - 158.4
     - 0.42 / 0.13
     - 1.055 / 0.13
     - 25.555 / 0.13
   * - 7
     - 256.6
     - 0.665 / 0.13
     - 1.73 / 0.13
     - 40.93 / 0.13
   * - 8
     - 353.6
     - 0.89 / 0.13
     - 2.41 / 0.13
     - 56.16 / 0.13

The vcm gates are large, 112 um of gate on branch 8, because at ss_cold each
device of the gate has only 0.54 V to 0.6 V of drive. With the vcm gates at
1.0 ns instead, a branch step settled on the top plate with about 1.5 ns at
ss_cold in a linear model of the array, because the branches that do not move
are held by their vcm gates while the top plate moves.

Each switch gate is driven through a chain of inverters tapered by 4 from the
0.3 um logic, an odd number of stages so that the chain inverts, rather than
by one inverter sized for the gate behind a 0.3 um logic gate as first drawn.
The netlist holds 682 transistors.

Benches
-------

Three benches in ``benches/`` run at every corner in sign-off. Each first
steps every bottom plate from vcm to the rails to read the gain g of the array,
then drives the corner's full scale 0.5 dB below 2 g vdd.

- settle (``benches/settle.sp``, post ``wetcap.post settle``): a full-scale
  step while tracking, then the switches open and branch 8 steps towards vcm,
  as a conversion of that input would. Each side is fitted on its own, over the
  tail from 1 % to 0.01 % of the step while tracking and from 30 % to 1 % of the
  branch step, because the rising side settles through the weaker switch and
  the two sides of the branch step go through the rail pmos and nmos. The
  figure is the worse side. The low-side plates start 0.3 V apart.
- ktc (``benches/ktc.sp``, post ``wetcap.post ktc``): .noise of the tracking
  network from 1 kHz to 100 GHz at the differential top plate, with the bottom
  plates on quiet sources at vcm. The charge that the top plates hold when the
  switches open is kT Ctotal whatever the bottom-plate switches do, so their
  noise is left out of the sampled figure.
- hold (``benches/hold.sp``): the negative full scale is sampled for 50 ns,
  the switches open and the inputs swing at once to the other extreme, and the
  differential top plate is read from 5 ns to 155 ns after the opening, then
  the same from the positive full scale. droop_lsb is the worse of the two in
  LSB of 2 g vdd / 1024. The low-side plates start 0.3 V apart, and
  lowtop_offset_mv is their difference after the 50 ns of tracking.

The sampling prediction takes the switch's resistance from the tables at the
boost that the prediction gives at the step's final input, with the wiring of
the boosted nodes and of the top plates read from the sampler's extraction in
the run. The sum of Eq. (10), Rsample Ctotal + Ru Cu, overestimates the tail
where the vcm gates are slow (4.82 ns against 4.05 ns simulated at ss_cold,
19 %), because the two time constants overlap in the network. The prediction
is therefore the dominant tail of the linear network of the drawn array, the
switch, the vcm gates of every branch and the reset gate, fitted over the same
part of the tail as the bench. The branch prediction is Eq. (11) for branch 8,
Ron from the tables at the corner times the load of the sizing table.

.. list-table:: settle, ktc and hold at each corner (run of 0ecc8e9)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - rising sampling tail, simulated ns
     - 2.617
     - 4.029
     - 1.824
     - 4.143
     - 2.781
   * - predicted ns (Eq. (10) sum)
     - 2.730 (2.768)
     - 4.289 (4.350)
     - 1.897 (1.917)
     - 4.662 (4.928)
     - 2.666 (2.690)
   * - falling sampling tail, simulated / predicted ns
     - 1.733 / 1.620
     - 2.661 / 2.528
     - 1.284 / 1.177
     - 2.627 / 2.586
     - 1.950 / 1.799
   * - tau_sample_err_pct (limit 15)
     - 6.97
     - 6.08
     - 9.09
     - 11.13
     - 8.38
   * - branch 8 down, simulated / predicted ns
     - 0.365 / 0.356
     - 0.537 / 0.498
     - 0.288 / 0.294
     - 0.357 / 0.386
     - 0.422 / 0.448
   * - branch 8 up, simulated / predicted ns
     - 0.360 / 0.368
     - 0.519 / 0.500
     - 0.236 / 0.257
     - 0.403 / 0.422
     - 0.307 / 0.336
   * - tau_conv_err_pct (limit 15)
     - 2.65
     - 7.70
     - 8.17
     - 7.33
     - 8.64
   * - kT/C noise, simulated / kT/Ctotal uV
     - 93.58 / 92.87
     - 103.12 / 102.55
     - 86.19 / 85.70
     - 76.06 / 78.47
     - 113.83 / 111.99
   * - ktc noise_pred_err_pct (limit 15)
     - 0.77
     - 0.56
     - 0.58
     - 3.07
     - 1.65
   * - droop_lsb (limit 0.25)
     - 0.0023
     - 0.0013
     - 0.0045
     - 0.0027
     - 0.0391
   * - lowtop_offset_mv (limit 0.1)
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0103
     - 0.0000

The settle rows run on the schematic of ``dacsw`` and the extracted sampler,
array and comparator, and stay in ``signoff/pending`` until the switch banks
are laid out. The ktc and hold rows run on extracted netlists only. Ctotal is
961 fF a side at tt (876.7 fF at the bcs MIM corner, 1045.4 fF at wcs), and the
step left after the 50 ns tracking time is under 0.0011 LSB at every corner.

The droop at ff_hot is 0.039 LSB. Leakage of the inner half alone predicts
0.027 LSB. A run of the hold bench at ff_hot without the comparator, at the
switch sizes before commit 0797239, read 0.021 LSB against 0.035 LSB with it, so the
comparator's input leaks about a third of the total. ``tests/test_hold.py``
holds the bench to a hand calculation at ff_hot: the currents into the two
plates from one operating point of the sampler and the comparator, with the
plates held at the bench's voltages, times 150 ns over the plate's capacitance.
At ss_cold, where nothing leaks, the bench read 0.028 LSB while the middle
node was held by an nmos alone (run of a6b1bcd). A rerun of the hold bench at
ss_cold on the same netlists, writing its waveform, showed
the middle node settling to vcm for 40 ns after the opening, from 29 mV above
it, through the nmos with 0.54 V of gate drive, and the held plate following
it by 46 uV through the inner half's off capacitance. With the transmission
gate the figure is 0.0027 LSB.

Voltages across the devices
---------------------------

``wetcap.voltages`` reads the settle bench's waveform (a sample, a hold and a
branch step) and judges every kit device of the bench's four cells (sampler,
array, switch banks and comparator) against the kit's stated maxima. The
settle post prints the largest ratio of voltage to limit as
``device_voltage``, which the row ``device_voltage`` holds to 1 at every
corner, with the device, pair, voltage and time of the worst.

- VGS, VGD and VDS of sg13_lv_nmos and sg13_lv_pmos are held to 1.5 V at
  every node and time: the maximum drain-source voltage that the SG13G2_dev
  Spice model library states under Low Voltage (lv) MOS Transistors, below the
  VGS of up to 1.65 V at 125 C of the SG13G2 Process Specification, sections
  2.1 and 2.2.
- Gate to bulk is accepted at any moment where VGS and VGD both stay within
  1.5 V and the gate is on the side of the bulk where the channel inverts
  (above it for an nmos, below it for a pmos), because VGS and VGD then bound
  the oxide voltage in inversion and in depletion (design review, P3). At
  every other moment a gate-to-bulk voltage past 1.5 V fails. The accepted
  ones are printed with their largest value.
- Drain and source to bulk are held to the junction breakdown of the SG13G2
  Process Specification, BVNPW 12 V (section 2.1, NMOS) and BVPNW -12 V
  (section 2.2, PMOS), measured as in section 4, A.f3 (1 mA/cm2 through the
  source or drain to body diode surrounded by STI). Sections 2.1 and 2.2 are
  the thin-oxide devices of the lv models (their test devices are 0.13 um
  long); the thick-oxide ones have BVNPWhv and BVPNWhv of the same 12 V in
  sections 2.4 and 2.5. The figure stands in the target column with no
  minimum, and the check holds a forward bias to the same magnitude.
- The thick-oxide devices take the same structure with 3.3 V (sections 2.4
  and 2.5 and the model library's High Voltage (hv) MOS Transistors), and
  cap_cmim 15 V (BVMIM, section 2.12).
- The poly resistors (rsil, rppd, rhigh; sections 2.7 to 2.9) have no stated
  voltage maximum. Their largest voltage between two terminals is printed as
  not judged and counted in ``device_voltage_unjudged``, and the pending list
  keeps them as ``wetcap:rule:device_voltage``. The largest junction voltage
  is printed as ``device_junction_v``.

The row fails at every corner, with ratios of 1.36 (ff_hot) to 1.46
(ff_cold), each time gate to bulk of the upper half of the T switch on the
positive side (2.03 to 2.19 V) at a moment where its VGD is past 1.5 V. When
the bench steps the input by the full scale during the track, the boosted gate
rises with the input in under half a nanosecond while the top plate follows it
with the sampling time constant, so VGD reaches 1.70 V (ss_cold) to 1.90 V
(ff_cold) for about a nanosecond. At ff_cold the negative side's upper half
also sees 1.51 V gate to source when tracking starts with its top plate at vcm
and the input near the top of its range, as a track after a conversion that
leaves the top plate near vcm would with an input near full scale. The upper device of the gate's discharge path sees 1.53 to 1.60 V
drain to source at the opening at tt, ss_hot, ff_cold and ss_cold. Apart from
these, the sampler's boosted gates stand 2.04 to 2.21 V above the grounded
bulk with VGS and VGD within 1.5 V, which the rule accepts, and the largest
junction voltage is that of the discharge device's drain, 2.04 to 2.21 V
against 12 V. The switch banks reach 1.33 V drain to source at tt and the
comparator 1.20 V; its two rppd are not judged.

The kit's model cards also carry a safe-operating-area check (SWSOA, off by
default) with VGS, VGD, VGB, VDS, VDB and VSB maxima of 1.6 V for the lv MOS,
and VDB and VSB maxima of 1.6 V for the hv MOS. Switched on, it flags the
accepted 2.2 V gate-to-bulk voltage of a boosted switch. The project's rule
does not follow these figures.
