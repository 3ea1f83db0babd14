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
``build/dacsw/design.json``. Both are laid out (``wetcap.layout.sampler`` and
``wetcap.layout.dacsw``), and sign-off runs their benches on the extracted
cells.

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

Each side is a T switch of two sg13_lv_nmos in series, and each half has a
gate of its own, bootstrapped by a cap_cmim of its own. The input half's
capacitor is put between the input and its gate, and the top half's capacitor
between the top plate and its gate. Each gate therefore stands one boost above
the outer end of its half, whichever way the input moves. When the input
steps up by the full scale while the switch tracks, the input half's gate
rises with the input within half a nanosecond and the top half's gate rises
only as the top plate follows. When the input steps down, the input half's
gate falls with it and the top half's gate stays one boost above the plate.
In both cases the middle node sits within a few hundred millivolts of the end
that moved, because the half whose gate stands higher above it conducts more.
A single gate shared by both halves, as first drawn, stood 1.70 V (ss_cold) to
1.90 V (ff_cold) above the lagging top plate for about a nanosecond after a
full-scale rise.

Each network charges its capacitor to avdd while the switch is off and puts
it between its reference and its gate on the rising edge of trk. The top
network follows its plate through a 0.3 um nmos, the narrowest that the row
generator draws, because that device leaks from the held plate into x, which
sits at avss. Its x is held at avss by hd while tracking starts and again once
both gates have fallen, since the follower joins x to the plate for as long
as the gate is high. At the opening the gate's discharge drags the capacitor
down with it, and x dips below the plate while the follower is still on. The
pmos that joins the top network's gate to its capacitor is therefore 0.4 um,
so the gate falls ahead of the capacitor and the follower turns off early.
With 1 um there, each plate lost 12 mV at the opening in a schematic run at
ff_cold, against 6 mV with 0.4 um. The extracted cell loses 5.7 to 6.9 mV a
side at tt and ff_cold, the two sides within 0.8 mV of each other, against
3.1 and 1.6 mV for the shared gate at ff_cold.

The input network's x is held at avss until hd falls as well as while trkb
is high, so its gate and capacitor share their charge before x moves and x
does not dip below avss at the start of tracking. Its follower is 4 um,
because the gate follows a falling input through x and the full-scale step of
the settle bench falls in 0.1 ns. With 2 um the gate stood 1.51 V above the
falling input at ss_hot.

The discharge path of each gate has its middle node pulled to avdd while the
switch is on. Its upper device holds a gate of up to 2.2 V against a source
that falls to avss at the opening, and as an lv nmos it saw 1.53 to 1.60 V
drain to source. It is an sg13_hv_nmos of 0.45 um in two fingers, whose stated
maximum is 3.3 V, 4 um wide for the input network and 6 um for the top
network. The kit merges thick-oxide regions closer than 0.86 um, so the two of
a side stand in one row with a substrate tap between them. The on-resistance
tables hold lv devices only, and a transient of the kit's models puts 0.53 of
an lv drain of the same width on the thick-oxide drain with 1.2 to 2.2 V on
it, at tt, ss_cold and ff_cold alike, so the boost counts it so.

The middle node is held at vcm through two transmission gates in series. The
one next to vcm is driven by trk and trkb, so the node is released as soon as
trk rises. The one next to the middle node is driven by hd and hdb, so the node
returns to vcm only once both gates have fallen, and the node between the two
gates stays at vcm. hd follows trk through an inverter of 1 um long devices
and one of 0.5 um devices. The first design held the middle node until hd
fell at the start of tracking, and its negative side saw 1.49 V between the
input half's gate and the middle node at ff_cold in a schematic run. With two
inverters of 1 um devices, the middle node reached vcm only about 6 ns after
the opening at ss_hot and moved the held plate by 0.2 mV through 1.3 fF of
wiring, inside the hold bench's window (droop_lsb 0.103 against 0.004 now).

A transmission gate on each low-side top plate resets it to vcm while trk is
high and opens with trk, before the sampling switch.

The T switch answers the hold leakage at ff_hot. With a single switch the worst
held plate sees the whole input range across an off device. With the middle at
vcm, only the inner half leaks, and only while its plate sits below vcm, where
the plate is its source and its gate drive is minus the plate voltage. The top
network's follower adds a leak from a plate near the top of the range into
its x, which moves the held difference the same way.

Sizing runs over the five corners with the array's capacitance at each
corner's MIM corner and the comparator's input near a decision (``input_ff`` of
the comparator's record, 46.6 to 56.3 fF a side) on the top plate, and with g
from the comparator's input at full scale (``full_scale_ff``, 29.5 to 30.9 fF),
both at the corner (see Comparator):

- each boost capacitor is the smallest that leaves its half a gate drive of
  0.85 vdd at the top of the input range, where the boost is lowest because
  the charge on the nodes that follow the input is taken from it;
- the switch is the narrowest whose full-scale step settles to 0.25 LSB in
  80 % of the 50 ns tracking time at every corner by Eq. (10), each half at
  its own boost, the time constant of the slower, rising side;
- the droop that the inner half's and the follower's leakage give over 150 ns
  must then stay within 80 % of 0.25 LSB at every corner, the follower's
  drain taken at the table's highest point of 0.9 V;
- the reset gate brings the low-side plate to vcm with ten time constants in
  the tracking time.

The prediction of Eq. (10) takes each half at its settled gate drive. It
leaves out the start of a rising step, where the top half's gate follows the
plate and the plate slews, so the settling is taken from the bench
(``sample_error_lsb``). The boost prediction counts the gates that are on, the
overlaps and junctions that reach outside the boosted nodes, and their wiring,
20.8 fF on the input network's gate and 12.1 fF on its capacitor's top plate,
17.8 fF and 13.6 fF for the top network, as extracted from the first layout
with two networks a side. The layout of 4c28aab has 19.7, 12.1, 17.0 and
13.4 fF (the mean of the two sides), and the bench's prediction reads the
extraction that it runs on.
The pmos that holds z at y while the switch is off is 0.3 um by 0.5 um,
because it fights the pull-down of z for a moment at turn-on and drains the
boost capacitor through it.

.. list-table:: Sizes of ``sampler`` (build of 4c28aab)
   :header-rows: 1

   * - Device
     - Size
   * - each half of the T switch
     - 1.01 um / 0.13 um
   * - boost capacitors
     - cap_cmim 18.2 um square (input), 15.95 um square (top)
   * - reset gate
     - 3.55 um nmos and 7.1 um pmos, 0.13 um
   * - followers
     - 4 um (input) and 0.3 um (top), 0.13 um
   * - gate discharge
     - sg13_hv_nmos 4 um (input) and 6 um (top), 0.45 um, two fingers
   * - rest of the bootstrap networks
     - 0.3 to 1 um, 0.13 um (one pmos at 0.5 um)
   * - middle-node gates
     - two of 2 um nmos and 2 um pmos in series, 0.13 um

The layout is 14187 um2 (sign-off's figure), against 4932 um2 with one network
a side. The two sides mirror each other
about a Metal3 spine in the middle, the three pmos of each network whose bulk
is its boosted node sit in an NWell of their own, with an nmos row between
the two wells of a side, and the extracted wiring is 3.4 fF on each top
plate.

.. list-table:: Sampler figures at each corner (run of 4c28aab, extracted
   sampler, array and comparator, schematic of ``dacsw``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - device_voltage of the bench (limit 1)
     - 0.949
     - 0.953
     - 0.975
     - 0.934
     - 0.890
   * - largest ratio in the sampler
     - 0.949
     - 0.953
     - 0.964
     - 0.934
     - 0.890
   * - its pair
     - XMXIn gate to vin
     - XMXIn gate to vin
     - XMS1p gate to middle node
     - XMXIn gate to vin
     - XMXIn gate to vin
   * - tau_sample_err_pct (limit 15)
     - 10.31
     - 7.35
     - 13.55
     - 12.33
     - 11.79
   * - sample_error_lsb (limit 0.25)
     - 0.000003
     - 0.0019
     - 0.000006
     - 0.0024
     - 0.000054
   * - droop_lsb (limit 0.25)
     - 0.0024
     - 0.0039
     - 0.0059
     - 0.0158
     - 0.1317
   * - ktc noise_pred_err_pct (limit 15)
     - 2.39
     - 1.80
     - 2.65
     - 0.96
     - 3.24

At ff_cold the bench's largest ratio is in the switch banks (drain to source
of a pull-down of branch 8 at the branch step, 1.46 V). The sampler's worst
pairs are the input network's follower while the gate catches up with a
falling input, and the input half while the middle node catches up with a
rising one. A track that starts with the top plate at one end of the range and
the input at the other, as after a conversion of a full-scale sample, gave
0.924 at ff_cold, 0.865 at ss_cold and 0.866 at ss_hot in the sampler, the
settle deck run with its initial top plates moved there. That case is not part
of the settle bench. The droop at ff_hot is 0.132 LSB, mostly the follower's
leak, against 0.039 LSB with one network a side.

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

Every branch is sized for the same time constant at its slowest corner, 0.15 ns
for the rail switches (ss_hot is slowest) and 0.5 ns for the vcm gates (ss_cold,
where both devices of a gate at mid-supply are near threshold). A branch moves
on the falling clk edge and must be settled on the top plates by the next
rising edge, so the register, the decode and the rail switch share the
self-clock's low phase, 2.29 ns at ff_hot and 3.1 ns at tt (see Self-clock). The load is
the capacitance that the bottom plate drives with the other plates at AC ground
and both top plates floating, from the extracted array with the comparator's
input near a decision at tt (46.9 fF in the build of fdbfe4f) on the high-side
top plate, plus the junctions and gate overlaps of its four switches and the
bottom plate's wiring in the switch banks' layout. That wiring, and the wiring
of each switch gate, which its driver sees, were extracted from the layout
drawn at the sizes taken before and are constants of the sizing (see
Switch-bank layout). A rail nmos that would be narrower than 0.15 um is
lengthened instead, which no branch needs. A width under 0.3 um is rounded up to the 10 nm
grid and a lengthened gate is rounded to it. The kit's PCells draw a finger
under 0.3 um off that grid without contacts, and a gate length off it put the
row generator's gate contact off the 5 nm grid, 0.155 um wide in Metal1.

.. list-table:: Sizes of ``dacsw``, the same on both sides (W / L in um, build
   of commit bbeca4c)
   :header-rows: 1

   * - Branch
     - Array load fF
     - Wiring fF
     - Rail nmos
     - Rail pmos
     - vcm gate, each device
   * - 0
     - 42.3
     - 60.2
     - 0.88 / 0.13
     - 2.39 / 0.13
     - 16.775 / 0.13
   * - 1
     - 78.5
     - 58.1
     - 1.135 / 0.13
     - 3.115 / 0.13
     - 22.085 / 0.13
   * - 2
     - 125.3
     - 57.7
     - 1.475 / 0.13
     - 4.19 / 0.13
     - 29.435 / 0.13
   * - 3
     - 168.0
     - 58.2
     - 1.8 / 0.13
     - 5.175 / 0.13
     - 36.585 / 0.13
   * - 4
     - 53.8
     - 42.3
     - 0.835 / 0.13
     - 2.245 / 0.13
     - 15.945 / 0.13
   * - 5
     - 99.7
     - 42.1
     - 1.175 / 0.13
     - 3.23 / 0.13
     - 23.175 / 0.13
   * - 6
     - 158.8
     - 42.9
     - 1.615 / 0.13
     - 4.645 / 0.13
     - 32.83 / 0.13
   * - 7
     - 258.2
     - 47.4
     - 2.365 / 0.13
     - 7.035 / 0.13
     - 49.16 / 0.13
   * - 8
     - 360.3
     - 52.4
     - 3.295 / 0.13
     - 9.5 / 0.13
     - 66.37 / 0.13

The vcm gates are large, 132.7 um of gate on branch 8, because at ss_cold each
device of the gate has only 0.54 V to 0.6 V of drive. With the vcm gates at
1.0 ns instead, a branch step settled on the top plate with about 1.5 ns at
ss_cold in a linear model of the array, because the branches that do not move
are held by their vcm gates while the top plate moves.

The decode and the gates before the drivers have 1.2 um nmos and 2.4 um pmos.
Each switch gate is driven through a chain of inverters from them, with the
count of stages whose step is nearest 4: an odd count where the chain inverts
as one inverter does (the rail gates and the vcm nmos), and an even count for
the vcm pmos, which takes the same rail net as the vcm nmos and so turns off
with it. The netlist holds 612 transistors.

Switch-bank layout
------------------

Each branch is a cell of its own, drawn by the row generator
(``wetcap.layout.dacsw`` on ``wetcap.layout.rows``) with its Metal3 spine in the
middle. From the bottom up it has four rows: the nmos of both bottom plates,
the pmos of both bottom plates, and the pmos and nmos of the branch's decode.
In the two plate rows the p plate is drawn left of the spine and the n plate
right of it as its mirror image. The switches stand at the outer ends of these
rows, so their nets take the tracks next to the row and the risers from the
many fingers of a vcm gate stay short, and the drivers and their logic follow
towards the spine. The decode, which both plates share, lies across the
middle. A tie stands at each end of every row and after every five devices. A
device of an even number of fingers is not flipped on the n side, because it
has sources at both ends and is already its own mirror image.

The nine branch cells are stacked with branch 8 at the top, next to the array,
and branch 0 at the bottom, their spines on one axis. conv runs in one Metal3
column through all nine, which the build checks that no other line takes. vcm,
avdd and avss run on Metal5 trunks 3 um wide over the spines and are tied to
their lines in every branch at each of the lines' vias. Each bottom plate is
led from its line to the top edge on a 0.3 um Metal5 line at a 3 um pitch. The
top edge carries them in the order of the array's bus pins, bot_p0 to bot_p8
from the left edge towards the axis and bot_n8 to bot_n0 from the axis to the
right edge, so that the buses of ``cdac`` can continue into them without
crossing. The top cell is not drawn yet, so that join is not checked.

.. list-table:: Pins of the ``dacsw`` layout
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - bot_p0 to bot_p8, bot_n0 to bot_n8
     - Metal5
     - top edge, p side left of the axis, branch 8 innermost
   * - vcm, avdd, avss
     - Metal5
     - trunks over the axis, avdd left, vcm in the middle, avss right
   * - conv
     - Metal3
     - column beside the trunks, through every branch
   * - hi0 to hi8, lo0 to lo8
     - Metal3
     - spine line of their branch

The cell is 119.3 um by 673.1 um, 80301 um2 (sign-off's figure), more than
three times the area of ``cdac``. Most of it is the channels of Metal2 tracks
above and below each row, one track a net, and the spine, one line a net. It
is clean in the kit's DRC deck and in LVS, and its farthest n+ area is 12.10 um
from a substrate tie (LU.b, ``rules/latchup.py``), on the layout of commit
bbeca4c (``signoff run signoff/sar10.toml --only drc,lvs,pex``, 2026-12-26).

The wiring of the bottom plates and of the switch gates was extracted with
``signoff extract`` from the layout drawn at the present targets with the
wiring of the earlier layout, and the sizing took it back as the constants
``BOTTOM_WIRING_FF`` and ``GATE_WIRING_FF`` of ``wetcap.dacsw``. The layout
drawn at the sizes that follow differs from them by at most 0.5 fF on a bottom
plate and 1.2 fF on a switch gate. On branch 8 the bottom plate's wiring is
mostly its coupling to vcm through the interleaved fingers of the vcm gate.
The two sides of a branch differ by at most 0.04 fF.

.. list-table:: Wiring of ``dacsw`` in fF, worse side (taken: the constants of
   the sizing; drawn: the extraction of the build of commit bbeca4c)
   :header-rows: 1

   * - Branch
     - Bottom plate, taken
     - Bottom plate, drawn
     - vcm pmos gate, taken
     - vcm pmos gate, drawn
   * - 0
     - 60.22
     - 60.53
     - 24.29
     - 24.64
   * - 1
     - 58.07
     - 58.56
     - 25.54
     - 26.44
   * - 2
     - 57.72
     - 57.73
     - 27.28
     - 27.24
   * - 3
     - 58.25
     - 58.34
     - 28.42
     - 28.40
   * - 4
     - 42.27
     - 42.50
     - 24.35
     - 24.69
   * - 5
     - 42.13
     - 42.19
     - 26.70
     - 26.73
   * - 6
     - 42.86
     - 42.91
     - 28.07
     - 28.00
   * - 7
     - 47.40
     - 47.21
     - 31.33
     - 30.17
   * - 8
     - 52.43
     - 52.56
     - 33.84
     - 33.84

With the extracted switch banks beside the extracted sampler, array and
comparator, the settle bench holds tau_sample_pred, tau_conv_pred and
device_voltage at every corner. The largest voltage ratio is in the sampler at
every corner, so no device of the switch banks comes nearer its limit.

.. list-table:: settle on the extracted switch banks at each corner
   (``signoff sim signoff/sar10.toml settle`` on the build of commit bbeca4c)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - rising sampling tail, simulated / predicted ns
     - 2.674 / 2.691
     - 3.961 / 4.203
     - 1.996 / 1.894
     - 3.889 / 4.465
     - 2.810 / 2.661
   * - falling sampling tail, simulated / predicted ns
     - 1.790 / 1.643
     - 2.715 / 2.541
     - 1.343 / 1.210
     - 2.689 / 2.532
     - 2.028 / 1.841
   * - tau_sample_err_pct (limit 15)
     - 8.97
     - 6.82
     - 10.98
     - 12.89
     - 10.16
   * - branch 8 down, simulated / predicted (Eq. (11)) ns
     - 0.110 / 0.114 (0.108)
     - 0.164 / 0.169 (0.150)
     - 0.085 / 0.089 (0.090)
     - 0.148 / 0.170 (0.115)
     - 0.130 / 0.134 (0.137)
   * - branch 8 up, simulated / predicted (Eq. (11)) ns
     - 0.112 / 0.116 (0.110)
     - 0.163 / 0.169 (0.150)
     - 0.073 / 0.076 (0.077)
     - 0.169 / 0.187 (0.127)
     - 0.095 / 0.099 (0.101)
   * - tau_conv_err_pct (limit 15)
     - 3.79
     - 3.40
     - 4.89
     - 12.58
     - 4.63
   * - device_voltage (limit 1)
     - 0.949
     - 0.953
     - 0.964
     - 0.935
     - 0.889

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
part of the tail as the bench.

The branch step is fitted on branch 8's bottom plates, from 30 % to 1 % of the
step, bot_p8 falling through the rail nmos and bot_n8 rising through the rail
pmos. Eq. (11), Ron from the tables at the corner times the load of the sizing
table, takes the other bottom plates as held at once. With rails of 0.15 ns
the vcm gates are slower than the rail switches at ss_cold (0.5 ns), so the
plate first drives the array with the other plates not yet held, and Eq. (11)
was 22 % and 25 % faster than the simulated tails there (table above). The
prediction is therefore the tail of the linear network of the drawn array at
the corner's capacitance, the moving plate driven through its rail switch, the
other plates held through their vcm gates, every plate with its junctions and
its wiring in the switch banks, and the top plates floating with the
comparator's input and the sampler's wiring (``wetcap.dacsw.network_prediction``),
fitted over the same part of the tail. The top plates are not fitted, because
their tails also carry the floating low-side plates: at ff_hot the low-side
plate still moves by 0.3 % of the step from 10 ns to 60 ns after it, and top_p
passes its final value by 0.2 % of the step 1.6 ns after it. Fitted on top_p and top_n with Eq. (11) as the prediction, as
before, the error was 17.5 % at ff_hot on the same build. The bench puts a time
point every 20 ps on the branch step's tail through a source of no effect,
because at its 50 ps step the tail at ff_cold holds about five points.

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

In that run the settle rows ran on the schematic of ``dacsw`` of its time and
the extracted sampler, array and comparator, and the branch was fitted on the
top plates. They now run on the extracted switch banks too, with the figures
under Switch-bank layout. The ktc and hold rows run on extracted netlists
only, and were not run again after the switch banks of commit bbeca4c. Ctotal is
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

With the sampler as first drawn the row failed at every corner, with ratios of 1.36 (ff_hot) to 1.46 (ff_cold), each time gate to bulk of the upper half of the T switch on the positive side (2.03 to 2.19 V) at a moment where its VGD was past 1.5 V (commit bb1f10a). When the bench steps the input by the full scale during the track, the boosted gate rose with the input in under half a nanosecond while the top plate followed it with the sampling time constant, so VGD reached 1.70 V (ss_cold) to 1.90 V (ff_cold) for about a nanosecond. The gate's discharge device also saw 1.53 to 1.60 V drain to source at the opening. The old check held every pair to 1.5 V and so reported gate to bulk only, which hid these. The sampler now gives each half of the T switch a gate and a boost capacitor of its own, the top half boosted from its top plate, and a thick-oxide discharge device (see Sampler). The row is then met at every corner, 0.890 (ff_hot) to 0.975 (ff_cold) (``signoff sim signoff/sar10.toml settle`` at each corner, commit 4c28aab). At ff_cold the worst is a switch bank's pull-down of branch 8, 1.46 V drain to source at the branch step, and at the other corners the input follower of the sampler's gate network as the input falls by the full scale. With the switch banks laid out and extracted the row is met at every corner, 0.890 (ff_hot) to 0.965 (ff_cold), the worst device each time in the sampler (see Switch-bank layout).

The kit's model cards also carry a safe-operating-area check (SWSOA, off by
default) with VGS, VGD, VGB, VDS, VDB and VSB maxima of 1.6 V for the lv MOS,
and VDB and VSB maxima of 1.6 V for the hv MOS. Switched on, it flags the
accepted 2.2 V gate-to-bulk voltage of a boosted switch. The project's rule
does not follow these figures.
