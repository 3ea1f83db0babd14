Unit capacitor
==============

The unit capacitor Cu of the split array is set by the mismatch of cap_cmim. Each side of ``cdac`` holds 15 low units, 31 high units and one bridge, every one drawn as its own cap_cmim instance, and the converter uses the mean of the two sides' weights. Cu is the smallest unit for which a Monte Carlo of the kit's mismatch model keeps the worst of 40 fixed seeds at or under 0.35 LSB of DNL, against the limit of 0.5 LSB.

The figures on this page come from ``wetcap unit specs/sar10.toml`` at commit 426587f. The command runs in about 1.5 s. No simulation was run for any figure.

Mismatch model
--------------

The kit's mismatch sections (``cap_typ_mismatch`` and the other ``_mismatch`` sections of cornerCAP.lib) draw one factor ``cap_carea_mm = agauss(1, 0.01, 1)`` (with the subcircuit's default mm_ok = 1) for every cap_cmim instance and scale the whole device, area and perimeter capacitance alike, by 1 + (cap_carea_mm - 1) / sqrt(A), with A the plate area in um2. The relative sigma of one device is therefore 1 % / sqrt(A). ``wetcap.mismatch`` reads the spread, the sigma count of agauss and the area law from the cap_cmim subcircuit of the kit's mismatch model, and fails when the file or the form is missing.

The unit is drawn square, with the side that ``wetcap.kit.mim_side_um`` gives for Cu on the 0.005 um layout grid. The bridge keeps the unit's length and is wider, so its sigma is slightly smaller than the unit's.

Monte Carlo
-----------

Every unit of both sides and each bridge gets its own relative error, sigma x N(0, 1), from ``numpy.random.default_rng(seed)`` for seeds 1 to 40. The same standard-normal draws are used at every Cu, so the curve against Cu is smooth and its steps come only from the grid of the drawn side.

The low-side and high-side top plates carry 39.9 fF and 79.8 fF of wiring to ground, which are the values of the current extraction at Cu = 60 fF. The bridge is the exact one of the nominal array, Cbridge = Cu + 39.9 fF / 15 for the drawn Cu (Eq. (9) of the split-capacitor 65 nm paper, A 1-V 10-bit 80-MS/s 1.6-mW SAR ADC in 65-nm GP CMOS). The weights of each side come from the nodal solve of its two floating top plates (``wetcap.paper.network_weights``, the network of Eqs. (3) to (5) with each branch's own capacitance), and the DNL and INL of the mean weights at every code come from ``wetcap.nodal.linearity``, with the endpoint LSB.

Two tests in ``tests/test_mismatch.py`` hold the method to a second calculation. With every sigma set to zero the largest DNL and INL stay below 1e-9 LSB, so the exact bridge removes the parasitic (``test_exact_bridge_leaves_no_dnl_without_mismatch``). At 40 fF the standard deviation of the DNL at code 511, the carry of branch 8, over the 40 seeds is within 30 % of sqrt(31) x 16 x sigma_u / sqrt(2) LSB, which counts 31 high units of 16 LSB on each of two independent sides (``test_carry_spread_matches_hand_estimate``).

DNL against Cu
--------------

The DNL columns give, over the 40 seeds, the median, the 90th percentile (linear between the 36th and 37th of the sorted seeds) and the largest of each seed's largest abs(DNL). The last column is the largest abs(INL) of any seed.

.. list-table:: Largest abs(DNL) and abs(INL) of 40 seeds (LSB)
   :header-rows: 1

   * - Cu target
     - side
     - drawn unit
     - sigma per unit
     - DNL median
     - DNL 90th percentile
     - DNL worst
     - INL worst
   * - 20 fF
     - 3.600 um
     - 20.016 fF
     - 0.2778 %
     - 0.157
     - 0.277
     - 0.400
     - 0.461
   * - 27 fF
     - 4.190 um
     - 27.005 fF
     - 0.2387 %
     - 0.135
     - 0.239
     - 0.344
     - 0.396
   * - 30 fF
     - 4.420 um
     - 30.012 fF
     - 0.2262 %
     - 0.128
     - 0.226
     - 0.326
     - 0.376
   * - 40 fF
     - 5.110 um
     - 39.986 fF
     - 0.1957 %
     - 0.110
     - 0.196
     - 0.283
     - 0.325
   * - 50 fF
     - 5.720 um
     - 49.993 fF
     - 0.1748 %
     - 0.099
     - 0.175
     - 0.253
     - 0.291
   * - 60 fF
     - 6.270 um
     - 59.973 fF
     - 0.1595 %
     - 0.090
     - 0.160
     - 0.230
     - 0.265
   * - 70 fF
     - 6.780 um
     - 70.037 fF
     - 0.1475 %
     - 0.083
     - 0.148
     - 0.213
     - 0.245
   * - 80 fF
     - 7.250 um
     - 80.004 fF
     - 0.1379 %
     - 0.078
     - 0.138
     - 0.199
     - 0.230

Chosen unit
-----------

Every Cu from 20 fF to 100 fF in 1 fF steps is tried from the bottom up, and the first whose worst seed has abs(DNL) of at most 0.35 LSB is taken. That is Cu = 27 fF, a 4.19 um square of 27.005 fF, whose worst seed gives 0.3443 LSB (seed 39, code 511). The grid point below it, 26 fF, gives 0.3509 LSB. In the Monte Carlo the bridge at this unit is 29.665 fF (27.005 fF + 39.9 fF / 15). The drawn array is smaller, and its bridge, set from its own extraction with the sampler's reset switches on the low-side top plates, is 29.5187 fF (see Flow figures).

``specs/sar10.toml`` sets ``unit_cap_ff = 27.0`` and the layout follows it. The next grid point down is so close to the target (0.3509 LSB) that the choice rests on one seed. With seeds 41 to 80, or 81 to 120, in place of 1 to 40, the same rule chooses 21 fF, so the 40-seed worst is a noisy statistic and the margin to the 0.5 LSB limit, not the 0.35 LSB target, is what the sign-off samples test.

Sampling noise
--------------

The sampling capacitance of a side is about 32 Cu, which is 864 fF at the chosen unit. At 125 C the differential kT/C noise, sqrt(2 kT / (32 Cu)), is 0.113 mV rms, against 0.076 mV at Cu = 60 fF, where the noise budget of the 58 dB design allows 0.08 mV. Added in power with the budget's quantization share of 0.63 mV and comparator share of 0.35 mV, the chosen unit leaves 0.577 mV of the 0.93 mV for settling, droop and distortion, against 0.583 mV at 60 fF.

Split-array parasitic
---------------------

Without the bridge correction, Eq. (8) of the paper, 480 Cparasitic / (511 Cu + 31 Cparasitic), gives 1.274 LSB at the xxxxx1111 codes with 39.9 fF on the low-side top plate and the drawn 27.005 fF unit. The exact bridge of the Monte Carlo removes this in the nominal array. The drawn bridge is rounded to the grid and the wiring does not follow the MIM at the capacitance corners, so a residue remains in the layout, and it grows as Cparasitic / Cu grows.

Limits of the method
--------------------

The Monte Carlo leaves out the following, and its worst seed is therefore not a sign-off figure.

* The top-plate wiring is that of the current extraction at 60 fF. It does not scale with Cu here, although a smaller array has shorter top-plate wiring.
* The wiring is taken as exact. Only the cap_cmim devices vary, and the wiring share of each unit and the coupling between buses are left out.
* The capacitance corners are not run. They scale every device by about 10 % while the wiring stays, which leaves the parasitic residue above.
* The seeds are numpy's, not ngspice's, so the worst seed of the dnl bench differs from the worst seed here.

The check that follows is the dnl bench of sign-off, which measures the weights of the extracted ``cdac``, loaded by the extracted sampler and comparator as in ``sar10``, with the kit's own ``_mismatch`` sections on 40 seeds and converts every code by the behavioural SAR loop. At commit 806f671, with the 27 fF unit, its worst sample gave 0.294 LSB of DNL (tt sample 6) and 0.358 LSB of INL (tt sample 21), and the corners without mismatch gave up to 0.125 LSB of DNL (ff_hot). The ngspice draws follow the order of the devices in the extracted netlist, so a change of the layout that renumbers the devices draws a new set. An earlier floor plan at the same unit gave 0.332 LSB on its worst sample.
