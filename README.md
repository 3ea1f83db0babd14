# Wetcap

Wetcap turns a converter specification into device sizes, SPICE netlists and layout for a 10-bit differential split-capacitor SAR ADC with top-plate sampling on IHP SG13G2, and takes the result through sign-off. The method follows the split-capacitor 65 nm paper (A 1-V 10-bit 80-MS/s 1.6-mW SAR ADC in 65-nm GP CMOS). The first product is the converter at 5 MS/s and 1.2 V, described by `specs/sar10.toml`.

## Set-up

```
make
make test
```

`make` creates a virtual environment under `build/venv`, installs the package with its Python dependencies (numpy, scipy, sympy, optuna, klayout) and builds the converter from `specs/sar10.toml`: gm/ID and on-resistance tables go to `build/tables/`, netlists to `build/netlist/` and layouts to `build/gds/`. The switches are sized from the split array as extracted, and the array's gain and the switches' loads take the comparator's input capacitance from its devices and its extracted wiring, so the build runs `signoff extract` on both (the comparator's extraction stays in `build/comparator/`, beside its record), and sizes, draws and extracts the comparator again with the wiring of its preamplifier outputs until its sizes stay. The self-clock is sized, drawn and extracted in the same way until its timing capacitor stays, with the gm/ID tables swept a second time in the devices' drawn form (`build/tables/*_drawn.npz`). `make test` expects a build, as `.ci/run` makes one first. The tables are swept in ngspice with two runs at once by default (`make WORKERS=4` for more). `make test` runs the tests, with the seven files whose benches and layouts take longest in six pytest runs beside the main one.

The machine must provide ngspice, Magic, Netgen, KLayout, Icarus Verilog (iverilog), Python 3.11 or newer, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).

## Sign-off

The project needs the command `signoff`, which is installed on the machine (`signoff help`). It runs the kit's DRC, LVS with Magic and Netgen, extraction, and the project's benches at the corners of the specification table in `signoff/sar10.limits.toml`.

```
make signoff
```

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each row with its reason. No release is cut while that list holds a row.

## Commands

| command | result |
|---|---|
| `wetcap build specs/sar10.toml` | gm/ID and on-resistance tables, the extractions of the comparator, the array and the self-clock, every netlist and layout, one line a step with its time |
| `wetcap array specs/cdac_100ff.toml` | the netlist, layout and extraction of an array specification alone, under its cell name (`make` builds the three in `specs/`) |
| `wetcap tables --workers 2` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the five corners, as drawn in a schematic and as an extraction gives them, in `build/tables/` |
| `wetcap comparator` | comparator sizes from the tables and their predicted figures at every corner |
| `wetcap parasitic build/extracted/cdac.spice lowtop_p` | wiring capacitance of a net to ground in an extracted netlist |
| `wetcap weights build/extracted/cdac.spice` | the bit split, capacitance per unit of each branch, bus coupling, bottom-plate capacitance, the exact bridge and the DNL and INL of the nodal solve; the split is read from the bottom-plate ports and the ones that reach lowtop, and `--spec` makes it agree with a specification |
| `wetcap unit specs/sar10.toml` | unit capacitor from a fixed-seed Monte Carlo of the kit's cap_cmim mismatch |
| `wetcap bridge specs/sar10.toml --write` | bridge set from at most three extractions at tt of the array with the held sampler on its low-side top plates, written into the specification |
| `wetcap carries build/extracted/cdac.spice build/extracted/sampler.spice build/extracted/comparator.spice` | DNL at every code where the low array carries (xxxxx1111 at 4 + 5) of an extracted array, loaded by the sampler and the comparator as the converter loads it, in ngspice at tt; fails past 0.5 LSB |
| `make second-method` | the comparator's noise from .noise and from the tables against a hand calculation at tt |
| `make array`, `make shield` | the split array alone, and the shield check on it |
| `python -m wetcap.walk` | the register walked at logic level in iverilog from every start state of its control flip-flops, with the kit's cell models (the walk bench of sign-off) |
| `python -m wetcap.conv` | the conv bench, transistor-level conversions of the top cell; a command bench that signoff runs, not yet listed in `signoff/sar10.toml` (see doc/flow.rst) |
| `python -m wetcap.frame` | the frame bench, a command bench that signoff runs at tt: the top cell at 5 MS/s on the blocks as signoff hands them (extracted where drawn), with the sample edge to eoc, the tracking left before the next edge, the code against the loop and the edges taken |
| `python -m wetcap.timing tt` | one conversion at transistor level with the SAR sequence from the bench, at several maximum steps, timed |
| `python -m wetcap.voltages NETLIST RAWFILE [--top xsampler]` | VGS, VGD, VDS, gate to bulk and junctions of every kit device (or of one instance) against the kit's stated maxima |
| `make rules` | the project's shield check on every array (`rules/shield.py`), and the LU.b measurement (`rules/latchup.py`), the wide-metal spacing (`rules/wide_metal.py`) and the via landing (`rules/via_landing.py`) on every drawn cell, on the build as it is |
| `python -m wetcap.crossings` | the osc bench at the crossings of the self-clock's transistors and passives, outside CI |
| `signoff extract signoff/sar10.toml cdac` | the extracted netlist `build/extracted/cdac.spice` |
| `.ci/run` | installation, tests, build and the whole sign-off run, as CI runs them |

## Known issues

Found in the kit's DRC deck, which sign-off's drc runs and this project does not change. Each stays listed while the deck is as it is.

| name | issue | what stands in |
|---|---|---|
| sar10:drc:*/TV1.c and every other enclosure rule of a contact or via | the deck measures only the edges of a cut that lie inside its metal, so a cut partly or wholly off its metal passes | `rules/via_landing.py` in `make rules`; no drawn cell fails (doc/flow.rst, Via landing) |

## Documents

| document | contents |
|---|---|
| `doc/flow.rst` | run times and the figures of the current build, each with its command |
| `doc/design_review.rst` | findings of the plan's design review and the tests or runs that show them |
| `doc/unit_capacitor.rst` | the unit capacitor from the kit's mismatch |
| `doc/comparator.rst` | the comparator, its sizes from the gm/ID tables, and its predicted and simulated figures |
| `doc/switches.rst` | the sampler and the switch banks, their sizes, and the settle, ktc and hold figures at each corner |
| `doc/sarlogic.rst` | the SAR register, its ports, stages and timing, and its logic-level walk |
| `doc/selfclk.rst` | the self-clock, its sizes, and its predicted and simulated frequency, bias current and ripple figure at each corner |
| `doc/crossings.rst` | runs with the transistors and the passives at opposite extremes, outside CI |
