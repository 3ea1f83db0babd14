SAR register
============

The SAR register (cell ``sarlogic``) is a structural netlist of sg13g2_stdcell
cells. It holds a one-hot sequence of eleven stages, the code register and the
control that starts and stops the self-clock. ``wetcap.sarlogic`` writes it as
Verilog (``build/netlist/sarlogic.v``) and, from the same list of instances, as
SPICE (``build/netlist/sarlogic.spice``), and records its cells and loads in
``build/sarlogic/design.json``. The build runs it as step ``sarlogic``, after
the switch banks, the sampler and the oscillator, whose gates set the loads of
its outputs. The register is not laid out yet.

A figure on this page that names no run comes from the build of commit bbeca4c
and the walk of commit 8a3a9e2.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 60

   * - Port
     - Direction
     - Description
   * - sample
     - in
     - sampling clock, of which only the rising edge is used, and only while
       the oscillator is stopped
   * - clk
     - in
     - selfclk, whose rising edge strobes the comparator and whose falling
       edge takes the decision
   * - q, qb
     - in
     - comparator decision, q high when vip is above vin
   * - en
     - out
     - oscillator enable, high from an accepted sample edge to the falling
       clk edge after the tenth decision
   * - trk
     - out
     - high while the top plates track, falling with an accepted sample edge
       and rising after eoc
   * - conv
     - out
     - converting state to the switch banks, whose low level returns every
       bottom plate to vcm while d holds
   * - hi0 to hi8, lo0 to lo8
     - out
     - drive of branch k to the switch banks, both low until the branch is
       decided, then lo for a decision of 1 and hi for a decision of 0
   * - d0 to d9
     - out
     - output code with d9 decided first, stable before eoc rises and held
       until the next accepted sample edge
   * - eoc
     - out
     - end of conversion, high while the oscillator is stopped
   * - dvdd, dvss
     - supply
     - logic supply, in the SPICE netlist only

Conversion
----------

A rising edge of sample clocks the capture flip-flop, whose data input is the
stopped state of the oscillator, so the edge is taken only while the
oscillator is stopped. The capture clears every flip-flop of the register
through one buffered reset net. That starts the oscillator (en high), opens
the sampling switches (trk low), raises conv, clears the code and makes stage 0
the active stage, because stage 0 is held inverted. The capture itself is held
clear while clk is high, so the reset ends at the first rising clk edge, half
a period before the first capture.

The sequence moves on the falling clk edge. Stage k is active for the phase
that decides bit 9 - k. Its capture clock is the inverted clk ORed with the
stage's active-low output, so it rises only on the falling edge that ends the
stage's own phase, one OR gate and one flip-flop deep as in Fig. 10 of the
split-capacitor 65 nm paper. That edge takes q into the code flip-flop of the
bit and qb into a second flip-flop of the branch below. The branch therefore
moves half a phase before the next strobe (finding P1 of the design review),
and it stays at vcm until its own decision, because both of its flip-flops are
clear until then. The first comparison decides bit 9 with no step, and bit 0
moves no branch.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Edge of clk
     - Event
   * - rising edge n (n = 1 to 10)
     - strobes the comparison of bit 10 - n
   * - falling edge n (n = 1 to 10)
     - takes bit 10 - n and, up to n = 9, moves branch 9 - n
   * - falling edge 10
     - stage 10 becomes active and conv falls, so the bottom plates return to
       vcm
   * - rising edge 11
     - a strobe that no capture follows
   * - falling edge 11
     - the enable flip-flop stops the oscillator, eoc rises and trk rises a
       buffer later

eoc rises a full period after the tenth decision, with the oscillator stop.
The code is then settled a period before eoc, and the bottom plates have had a
period to return to vcm before trk closes the sampling switches. On the drawn
blocks at 5 MS/s, eoc comes 86.9 ns after the sample edge at tt and 127.6 ns
at ss_cold, which leaves 113.0 ns and 72.2 ns of tracking in the 200 ns frame
(frame bench, below). The code flip-flops are clocked only in their own stage,
so d holds from eoc until the reset of the next accepted edge (finding C3).

Each branch moves on the falling clk edge that takes the bit above it and must
settle on the top plates before the next rising edge, within the clock's low
phase: 2.29 ns at ff_hot, 3.10 ns to 3.16 ns at tt, ss_hot and ff_cold, and
4.16 ns at ss_cold (see Self-clock). In a step deck of the extracted switch
banks, array, sampler and comparator (``ngspice -b`` outside sign-off, build
of commit bbeca4c), with lo8 driven by an sg13g2_buf_8, the top plates were
within half an LSB of branch 8's step 1.37 ns after lo8 at tt, 1.94 ns at
ss_hot, 1.03 ns at ff_cold, 2.65 ns at ss_cold and 1.95 ns at ff_hot. The
register adds its OR gate, flip-flop and driver before lo8 (0.53 ns at tt in
the frame deck of the earlier build). Without the comparator on the top
plates the same deck settled 1.33 ns after lo8 at tt and 1.39 ns at ff_hot:
the comparator's input gives charge back to the floating top plates as its
preamplifier follows the step, 1.5 mV (0.6 LSB) 1.5 ns after lo8 at ff_hot,
falling to 0.45 mV by 3 ns. At ff_hot, where the low phase is shortest, this
leaves the least margin (the ff_hot column below).

Stage 10 holds itself through an OR gate once it is active. conv is the NOR of
stage 10 and the stopped state, so it cannot pulse high at falling edge 11,
where stage 10 would otherwise clear while the enable flip-flop sets.

The frame bench of sign-off converts on the drawn blocks at 5 MS/s. It runs
the top cell with the sampler, array, switch banks, comparator and self-clock
extracted and the register as its netlist of kit cells. sample comes from an
sg13g2_buf_2, the inputs through 50 ohm a side and vcm through 10 ohm, with
20 fF on each d and on eoc. Sign-off runs it at tt; the other corners were run
with ``--corner``. Its rows are stretch rows, because the lock holds no
pending key for them.

.. list-table:: Frame bench, the conversion of -0.4211 V after one of +0.3137 V (``signoff sim signoff/sar10.toml frame --corner NAME`` on the build of commit bbeca4c)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - sample edge to eoc, ns
     - 86.90
     - 88.85
     - 81.36
     - 127.62
     - 61.95
   * - tracking left before the next edge, ns (row frame_tracking, at least 50)
     - 112.98
     - 110.98
     - 118.56
     - 72.22
     - 137.94
   * - code against the loop on the extracted array (row frame_code, at most 1 LSB)
     - 314 against 313
     - 305 against 305
     - 321 against 321
     - 306 against 305
     - 299 against 300
   * - the conversion before it
     - 659 against 659
     - 666 against 665
     - 653 against 654
     - 665 against 665
     - 671 against 669
   * - sample edges missed (row frame_edges, at most 0)
     - 0
     - 0
     - 0
     - 0
     - 0

Start-up
--------

The register has no reset port. A state with the oscillator stopped already
shows eoc, because eoc is the stopped state, and the next sample edge is
taken and clears everything (finding P2). A state with the oscillator running
stops it at the first falling edge at which no stage from 0 to 9 is active,
which the enable flip-flop takes from a NOR of stages 1 to 8 and the
active-low outputs of stages 0 and 9. No clock edge makes stage 0 active, so
every token has left stages 0 to 9 after ten falling edges, and a state that
lost its token stops at the first edge. A state with the capture set runs as a
conversion. The slowest start is a whole conversion from stage 0, 126.4 ns at
the walk's clock of 11.6 ns, inside the twelve periods (139.2 ns) that finding
C1 allows.

Cells
-----

The register has 83 instances, which are 32 flip-flops, 17 gates, inverters
and ties, and 34 buffers. The flip-flops are the capture, the enable, eleven stages, ten code
flip-flops and nine flip-flops for the high side of the branches. The plan
names ten code flip-flops. A branch has three states (vcm, high, low), so one
more flip-flop a branch holds the high side, and the walk treats all nineteen
as code flip-flops.

.. list-table::
   :header-rows: 1
   :widths: 25 10 50

   * - Cell
     - Count
     - Use
   * - sg13g2_dfrbp_1
     - 12
     - capture, enable, stages 0 to 9
   * - sg13g2_dfrbpq_1
     - 20
     - stage 10, code and high-side flip-flops
   * - sg13g2_or2_1
     - 11
     - ten capture clocks and the hold of stage 10
   * - sg13g2_nor4_1, sg13g2_and4_1, sg13g2_nor2_1
     - 2, 1, 1
     - idle detection and conv
   * - sg13g2_tiehi
     - 1
     - data of stage 0
   * - sg13g2_inv_2, sg13g2_buf_8
     - 1, 1
     - clk receiver and the inverted clock
   * - sg13g2_buf_16
     - 1
     - reset net of 31 flip-flops
   * - sg13g2_buf_1, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8
     - 19, 10, 2, 1
     - outputs

Each driver is the smallest cell of its family whose load stays within a
fan-out of four a stage, 16 times its input capacitance for a buffer and 4
times for an inverter. Input capacitances come from the kit's typical Liberty
file. The gates on hi, lo and conv, trk and en are taken from the built
netlists of the switch banks, the sampler and the oscillator with the
on-resistance tables at tt and the gate on. Until the register is placed, a
net inside it carries 1.5 fF of wiring for each pin, and each output carries a
20 fF route. d and eoc carry another 20 fF where they leave the converter.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Net
     - Outside load (fF)
     - Total load (fF)
     - Driver
   * - hi and lo
     - 12.7
     - 34.2
     - sg13g2_buf_1
   * - conv
     - 114.4
     - 135.9
     - sg13g2_buf_8
   * - trk
     - 28.2
     - 49.7
     - sg13g2_buf_4
   * - en
     - 3.7
     - 25.2
     - sg13g2_buf_1
   * - d and eoc
     - 20.0
     - 41.5 and 46.7
     - sg13g2_buf_2 and sg13g2_buf_4
   * - clock_n
     -
     - 99.3
     - sg13g2_buf_8
   * - clear_n
     -
     - 206.2
     - sg13g2_buf_16

The register presents 7.2 fF on clk, 29.2 fF on q and 26.3 fF on qb, wiring
included.

SPICE netlist
-------------

The SPICE netlist instances the kit's cell subcircuits by name and holds no
copy of them. Sign-off supplies the cells itself. A deck run outside sign-off
loads the MOS models of its corner and then the kit's cell library:

.. code-block:: text

   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
   .include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Start-state walk
----------------

``python -m wetcap.walk`` compiles the register once with iverilog against the
kit's own Verilog models (``sg13g2_stdcell.v`` and ``sg13g2_udp.v``) and walks
every start state in one loop of the testbench, split over two vvp runs. The
testbench holds a behavioural self-clock of 11.6 ns, whose first rising edge
comes 4.6 ns after en rises and which stops low as soon as en falls, as
selfclk's output gate holds it. Its comparator strobes on the rising clk edge,
compares a code of the bench against the steps that hi, lo and conv apply,
pulls q low 0.1 ns later and gives the decision 2 ns after the strobe. A
strobe that comes less than a quarter period after hi, lo or conv moved
decides x.

The kit's models hold a flip-flop's state in a primitive whose clock and data
are the cell's pins, so no single flip-flop can be set through its own pins.
The walk forces every data net high, gives every clock net a rising edge with
the reset held off inside each model, resets inside the model the flip-flops
that start at zero, checks each state and releases everything. The control
flip-flops are those that do not take q or qb. Each of their 8192 states is
walked with the code flip-flops at all zeros and at all ones. From each start
state the walk

* waits twelve periods (139.2 ns) with sample low, and counts the state as
  late unless eoc is high and en low at the end, and as hung if it also saw no
  clk edge,
* converts a code of its own at 20 % duty cycle and counts a wrong code, then
  the same code at 80 % and counts a difference,
* converts the complement of that code, then converts it twice more with an
  early rising edge of sample, at 55 % of the plain conversion's time to eoc
  and 3 ns before eoc, and counts an early edge as taken if that conversion
  ends at another time or with another code,
* counts every change of d from eoc to the next sample edge, and a change in
  the same time step as eoc,
* counts strobes while trk is high, trk rising while conv is high or eoc low,
  and a conversion that leaves trk low or conv high at the end of its frame.

The codes step by 613 from 693 modulo 1024, so the walk passes every code. The
walk fails to run, and exits with 1, when the netlist is missing or cannot be
read, a tool or the kit's models are missing, iverilog or vvp fails or times
out, a state cannot be set, an early edge finds no room before eoc, or the
output lacks a figure.

.. list-table::
   :header-rows: 1
   :widths: 25 45 10

   * - Figure
     - Meaning
     - Value
   * - states_walked
     - runs, control states times two code patterns
     - 16384
   * - startup_fail
     - startup_late plus startup_wrong_code
     - 0
   * - startup_late
     - states without eoc and a stopped clock after twelve periods
     - 0
   * - startup_hang
     - late states that saw no clk edge
     - 0
   * - startup_wrong_code
     - first conversions after start-up with a wrong code
     - 0
   * - startup_ns
     - slowest time to eoc with the clock stopped
     - 126.4
   * - d_hold_changes
     - changes of d between eoc and the next sample edge
     - 0
   * - duty_code_differences
     - codes that differ between 20 % and 80 % duty cycle
     - 0
   * - early_edges_taken
     - sample edges before eoc that changed the conversion
     - 0
   * - hold_fail
     - d_hold_changes plus duty_code_differences plus early_edges_taken
     - 0
   * - tracking_errors
     - strobes while tracking and trk out of order with conv and eoc
     - 0

The walk takes 11 to 14 s on two cores. Sign-off runs it as bench ``walk`` on
cell ``sarlogic`` and judges rows ``startup_eoc`` (walk.startup_fail) and
``d_hold`` (walk.hold_fail), both at most 0. Under sign-off the walk reads the
SPICE netlist that sign-off hands it and runs on one core. The kit's Verilog
models carry no delay, so no corner bears on the walk, and sign-off runs it at
each corner with the same result.

``tests/test_walk.py`` walks two planted faults, an OR gate of stage 4 fed from
the wrong output of its stage and eoc taken from stage 10, and finds wrong
codes and hung states. It shows each count on a small register of a start
flip-flop and a chain of six wait flip-flops with one fault at a time.

Limits
------

The walk checks the logic with zero-delay models. Hazards that depend on gate
delays, such as the reset of the capture against a sample edge that arrives
while the oscillator stops, are left to the conversion bench at transistor
level. Once the register is laid out, sign-off will hand the walk its
extracted netlist of devices, which the walk cannot read.
