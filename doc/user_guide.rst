User guide
==========

Capacitor arrays
----------------

A capacitor array holds the four capacitors of one fully differential flip-around MDAC stage:
Cs and Cf of the p half (``csp``, ``cfp``) and of the n half (``csn``, ``cfn``), N units each.
The unit is a cap_mim_m3_1 with a top plate of 5.44 µm by 5.44 µm. The kit's model gives
2.0 fF/µm² over the drawn sides grown by 0.15 µm each, so one unit is
2.0 × (5.44 + 0.15)² = 62.50 fF and eight units are 499.97 fF.

The top plate (capm) is the summing-node side and reaches met4 through a 2 by 2 via3 array at
its centre. The met3 bottom plate reaches 0.14 µm beyond the top plate on three sides and 0.41 µm
on the fourth, where a via2 tab stands 0.14 µm clear of the top plate. The unit pitch is 6.92 µm
along the tabs and 7.19 µm across them.

The active units stand on a grid of 4 rows by N columns (2 by 2 for N = 1). The p half takes the
outer rows and the n half the inner ones, and Cs and Cf alternate in a checkerboard, so the
centroid of every capacitor is the array centre. With one unit each, the p half takes the bottom
row and the n half the top one, and both Cs units stand in the column beside the sump trunk and
both Cf units beside the sumn trunk. Each trunk then couples alike to a capacitor of its own half
and to the same kind in the other half, which cancels in the differential gain. With Cs and Cf
crossed between the rows, the extracted ``stage4_core`` gave a residue gain error of 0.32 % at tt,
and with this order 0.05 % (``signoff sim signoff/mdac.toml core_residue --corner tt``). A ring
of dummy units surrounds the grid with both plates on vss. A met4 line over the centres of the ring takes the dummies' top plates, and a
met4 stub reaches a via3 on each dummy's bottom plate, which is widened on the side away from the
array.

Each row of active units shares one summing node, so a 1.2 µm met4 strip over the row joins its
top plates, and every unit's connection is the same via3 array straight under the strip. The
strips reach two met5 trunks, ``sump`` over the gap left of the first column and ``sumn`` over
the gap right of the last, so each trunk crosses the strips of the other half equally. Each
bottom plate runs on its own met2 wire under the units below it to four met1 buses beneath the
array. The wires under one column are 1.5 µm apart, which leaves 1.2 µm between them.

The netlist writes every unit as its own instance, so the kit's mismatch term sees the area of
one unit.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - sump, sumn
     - met5
     - top plates of the p and n halves, the summing nodes
   * - csp, cfp, csn, cfn
     - met1
     - bottom plates of Cs and Cf of each half
   * - vss
     - met4
     - both plates of every dummy unit

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - N
     - Active grid
     - Size (µm)
     - Area (µm²)
     - Capacitor (fF)
     - Worst centroid (pitch)
   * - caparray_4
     - 1
     - 2 by 2
     - 27.10 by 32.46
     - 879.67
     - 62.50
     - 0.721
   * - caparray_8
     - 2
     - 2 by 4
     - 27.10 by 46.84
     - 1,269.4
     - 124.99
     - 0.000
   * - caparray_16
     - 4
     - 4 by 4
     - 40.94 by 46.84
     - 1,917.6
     - 249.98
     - 0.000
   * - caparray_32
     - 8
     - 8 by 4
     - 68.62 by 46.84
     - 3,214.2
     - 499.97
     - 0.000

The areas come from ``signoff run signoff/mdac.toml``, the sizes and capacitances from
``plaxel build``, and the centroids from ``make check-centroid``. The centroid of ``caparray_4``
lies half a diagonal pitch from the centre because each capacitor has one unit.

The capacitance of ``csp`` in ``caparray_32`` is also measured by ngspice on the committed
netlist with the kit's tt models (``make check-capacitance``). An AC source of 1 MHz on csp with
every other port grounded gave 499.97 fF, equal to the compiler's figure, and the check fails
beyond 1 %.

In the extraction of ``caparray_32`` by ``signoff run signoff/mdac.toml``, the summing nodes
couple to the bottom plates of their own half as follows, as ``make coupling`` prints them in the
rows marked array. The difference between Cs and Cf is what moves the gain, by about 0.1 % for
each femtofarad. "Compiled cells" gives these couplings for every array and stage core.

.. list-table:: Summing-node coupling in caparray_32
   :header-rows: 1

   * - Summing node
     - To Cs (fF)
     - To Cf (fF)
     - Difference (fF)
   * - sump
     - 11.014
     - 10.893
     - 0.121
   * - sumn
     - 11.107
     - 11.121
     - -0.014

Building
--------

``plaxel build`` reads ``stages.toml`` and writes, for every cell, ``build/gds/CELL.gds``,
``build/lef/CELL.lef``, ``build/netlist/CELL.spice`` and ``build/placed/CELL.txt``, the list of
placed shapes that the read-back check compares with the GDS. It also writes
``build/report/capacitors.csv`` with the units, capacitance and area of every capacitor,
``build/report/cells.csv`` with the size, area and device count of every cell, and
``build/report/noise.csv`` with the noise budget and the sizing it gives, and
``build/report/noise_temperatures.csv`` with the budget at two temperatures. A
missing file, a missing or unknown key and a value out of range stop it with the file, the key
and the reason, before anything is written. A syntax error gives the file, the line and the
text of that line.

The out folder, ``build`` unless ``--out`` names another, holds the five view folders ``gds``,
``lef``, ``netlist``, ``placed`` and ``report`` and the list ``.plaxel-files``, which names every
file of the last build, one a line. The list marks a folder that a build made. A build takes a new
out folder, one that holds no view folder, and one whose view folders hold only files that its
list names. It refuses any other out folder before it writes anything, and the message gives the
view folder or the file that the build would have replaced. ``--out .`` in a checkout therefore
stops at the committed ``lef`` folder, and a file of one's own in ``build/gds`` stays. Other
folders of the out folder, such as the crate's ``build/target`` and the sign-off's
``build/signoff``, are not touched. A checkout whose ``build`` holds views from a build that wrote
no list is refused once, and building again after removing its five view folders clears it.

The build writes every file and the new list into ``.plaxel-new`` inside the out folder. Once all
were written, it moves the view folders and the list of the last build into ``.plaxel-old``,
moves the new ones into place and renames ``.plaxel-old`` to ``.plaxel-done``, which it then
removes. That rename ends the swap, so the out folder holds the cells of one whole build and none
of an earlier one. Every build first finishes what a stopped build left, before it reads
``stages.toml``, and says so when it undid a build. After a build killed at any point, the next
build therefore recovers the earlier build or the new one, whole. ``cargo test`` checks this on a
copy of the crate patched with ``tests/cases/stopped_swap.patch``, which stops after each rename
of the swap in turn.

.. list-table:: Recovery at the start of a build
   :header-rows: 1

   * - Left in the out folder
     - Meaning
     - Recovery
   * - ``.plaxel-new`` alone
     - the build stopped while it wrote its files
     - ``.plaxel-new`` is removed, and the earlier build stays
   * - ``.plaxel-old``
     - the build stopped during the swap
     - each entry whose copy in ``.plaxel-new`` is gone goes back there, each entry of
       ``.plaxel-old`` returns, and both folders are removed, which restores the earlier build
   * - ``.plaxel-done``
     - the build stopped after the swap
     - ``.plaxel-done`` and ``.plaxel-new`` are removed, and the new build stays

An out folder named by an empty string is refused. An unknown option, an option without a value
and an option given twice stop the build with the usage line. Every GDS carries the fixed date
of 1 January 2000, so the same source gives the same bytes.

.. list-table:: stages.toml
   :header-rows: 1

   * - Key
     - Range
     - Meaning
   * - budget.resolution_bits
     - an integer from 4 to 16
     - resolution of the converter
   * - budget.full_scale_v
     - 0.2 to 6.6
     - differential full scale in V
   * - budget.temperature_k
     - 233.15 to 398.15
     - temperature of the noise budget in K, -40 to 125 °C
   * - unit.side_um
     - 2 to 30, on a 0.01 µm grid
     - drawn side of the unit top plate
   * - stages.count
     - 1 to 6
     - number of stages, one array each

The compiler sizes the first stage from the budget. The whole pipeline adds at most 2kT/C of
noise, which the budget holds at the quantization noise Δ²/12 with Δ the full scale over
2\ :sup:`bits`, so each capacitor needs C = 24kT/Δ² at least. N, the units of each capacitor
of the first stage, is the least power of two whose units reach this C, so that every later
stage halves exactly. Where the noise asks for fewer than 2\ :sup:`count − 1` units, N is
raised to that number so that the last stage keeps one unit, and the build says that the stage
count set N. A budget that needs more than the 64 units of the largest array stops the build
with the capacitance needed and the capacitance of 64 units.

The budget holds at budget.temperature_k, and the committed value is 300 K. The specification
fixes Cs = Cf = 500 fF, so the capacitors stay as the budget at 300 K sizes them, and at 125 °C
the sampling noise passes the quantization noise. Every build prints the budget of the built
capacitors at the configured temperature and at 398.15 K and writes both rows to
``build/report/noise_temperatures.csv``. The signal-to-noise ratio takes a full-scale sine
against 2kT/C and Δ²/12 together, and the bits are (SNR - 1.76 dB)/6.02 dB.

.. list-table:: Noise budget of the committed stages.toml from ``plaxel build``
   :header-rows: 1

   * - Temperature
     - Least C
     - 2kT/C over Δ²/12
     - SNR
     - Bits
   * - 300 K
     - 416.94 fF
     - 0.834
     - 71.37 dB
     - 11.56
   * - 398.15 K
     - 553.35 fF
     - 1.107
     - 70.77 dB
     - 11.46

At 125 °C the capacitors of 499.97 fF are 10 % under the least C of the budget, and a budget at
398.15 K would give N = 16.

With the committed values (12 bits, 2 V, 300 K, 5.44 µm and four stages) C is at least
416.94 fF, so N is 8 with 499.97 fF and the arrays are ``caparray_32``, ``caparray_16``,
``caparray_8`` and ``caparray_4``. Every build also compiles the switch ``tg_s1``, the inverter
``inv_lv``, the resistor ``rpoly_s1`` and the level-shifter channel ``ls_channel``, whose sizes
are fixed in the crate, and the stage cores ``stage1_core`` to ``stage4_core``, each an array
with its switches scaled to the capacitance of one of its capacitors.
"Compiled cells" describes them with the leaves they are drawn from.

``make check-noise`` holds the compiler's kT/(Cs + Cf) against ngspice. It runs
``benches/ktc_noise.sp``, a 1 kΩ resistor into Cs + Cf at the budget's temperature, and
integrates the output noise from 1 Hz to 100 GHz. The resistor stands in for the switch because
the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. With the committed values
ngspice gave 4.138 × 10⁻⁹ V² and the compiler 4.142 × 10⁻⁹ V², a ratio of 0.999. The check
fails when the two differ by more than 5 % or when ngspice, its figure or ``noise.csv`` is
missing.

Cells, leaves and instances
---------------------------

A cell holds its shapes, labels, pins, devices and instances, and every writer reads the cell
and nothing else. A leaf draws its shapes and lists its devices with the kit's model names. It
names its ports, which the placing cell binds to its own nets, and may name inner nets, which
the placing cell makes unique as ``NAME_NET`` for a leaf placed under the name ``NAME``. A leaf's
single device takes the placed name, and each of several devices takes ``NAME_DEVICE``. A port
left unbound, a port bound twice, a binding to a name that is no port and a name used twice in
one cell stop the build.

A cell can place another cell whole as an instance. The GDS then holds a reference to the placed
cell and the netlist a subcircuit line, and the placed cell is written once, ahead of the cells
that place it. A mirror about the y axis is written as a GDS reflection turned by 180 degrees.
Where a flat view is needed, such as for LVS of a cell whose devices must be compared one by
one, the flattened cell draws every instance's shapes and devices in place, with the instance
name ahead of its inner nets and device names.

Each pin has a use (signal, power or ground), which the LEF carries.

Layout checks
-------------

The sign-off does not judge centroids, rings or the writers, so the project checks them on the GDS
with the klayout module. Each check takes the cells that ``signoff/mdac.toml`` lists and fails when
it cannot read its input, so a listed cell that was not built fails. The centroid check takes the
arrays, the rings check every cell with rings, the implants check every cell but the arrays, which
hold no diffusion, and the read-back check every cell.

The rings check takes each cell with the parts that it must hold, as
``build/gds/CELL.gds:PART,...``. The Makefile names them in ``RINGS`` by cell pattern, and a cell
of ``signoff/mdac.toml`` without an entry reaches the check with no part list and fails.
``inv_lv`` stands inside the rings of ``ls_channel``, the gate cells and ``rpoly_s1`` inside the
ring of ``clkgen_core``, so none of them is checked alone. A part is named exactly when the cell holds what it
guards, so a stage core whose transistors were not recognised fails for its missing p+ ring, and
an array that gained a transistor fails too.

A ring is closed when its tap and implant merge into a shape with a hole, and each transistor must
lie in that hole. The check names the net of a guard ring, of the taps of an n-well and of each
plate of a dummy unit by the labels of the top cell alone that the drawn contacts, met1 to met5 and
their vias join it to, so the rings of a stage core take their names from its met2 buses. A ring
that a placed cell labels vss but that no drawn wire joins to the vss of the checked cell fails,
as does a dummy ring apart from the vss of its stage core (finding S6 of the fourth review). The
unit tests build ``stage1_core`` with the case patches ``tests/cases/cut_ring_tie.patch``, which
takes the via1s from under the vss track on the switches' p+ ring, and
``tests/cases/cut_well_tie.patch``, which does the same to the vddh track on their n-well rings,
and hold the check's refusal of each. A check that took net names from the labels of the placed
switches passed the second case.

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Fails when
   * - centroid
     - ``make check-centroid``
     - a capacitor's centroid lies more than one unit pitch (the smaller pitch) from the array
       centre, a grid position holds no unit, a unit is off the grid, or a plate is on a net with
       no name. Where every capacitor has two or more units, the project also holds each centroid
       at 0.000 pitch as printed, which the compiled pattern meets exactly
   * - rings
     - ``make check-rings``
     - a cell has no part list, its list names an unknown part or one part twice, a named part
       guards nothing, or the cell holds what an unnamed part guards
   * - rings, part dummy
     - ``make check-rings``
     - in an array or a stage core, an edge position of the capacitor grid holds no unit or a
       unit with a plate off the top cell's vss
   * - rings, part pring
     - ``make check-rings``
     - in a switch, the channel, a stage core or the clock generator, a transistor lies in no
       closed p+ ring, or a p+ ring is not joined to the cell's own vss
   * - rings, part nwell
     - ``make check-rings``
     - in a switch, the channel, a stage core or the clock generator, a thick-oxide pfet whose
       n-well is not on vdd lies in no closed n+ ring of its own n-well, or that ring is not
       joined to the cell's own vddh
   * - rings, part vddwell
     - ``make check-rings``
     - in ``clkgen_core`` and ``clkgen``, a thick-oxide pfet on vdd lies in an n-well that stands
       nearer than 2.0 µm (nwell.8) to an n-well on another net. In a cell held to vdd wells but
       not to n-well rings, a thick-oxide pfet whose n-well reaches no labelled net of the cell
       also fails
   * - implants
     - ``make check-implants``
     - a rule of the implants table below fails
   * - readback
     - ``make check-readback``
     - the shapes and labels read back from the GDS differ from those placed, or a LEF pin has
       no label of its name on its layer inside its shape

The implants check holds the rules of the kit's periphery list on the source and drain implants
and on hvi that the kit's KLayout deck does not run. Magic's rules do not see them as drawn either,
as Magic reads its device layers from diffusion, implant and hvi together and writes the implants
and hvi anew. The check takes the merged layers of the flattened cell, and each rule that fails
gives its name, the number of places and the first three. The rules named diff/tap carry Magic's
names, which the periphery list gives as hvdifftap.21 to .23.

.. list-table::
   :header-rows: 1

   * - Rule
     - Holds
     - Value
   * - nsd.5a, psd.5a
     - enclosure of a diffusion by its implant, except on an edge that butts a tap
     - 0.125 µm
   * - nsd.5b, psd.5b
     - enclosure of a tap by its implant, except on an edge that butts a diffusion
     - 0.125 µm
   * - nsd.7, psd.7
     - space of an implant to a diffusion or tap of the other doping, except at a butting edge
     - 0.13 µm
   * - n/psd.9
     - every diffusion and tap lies under an implant
     -
   * - diff/tap.21
     - no diffusion or tap straddles hvi
     -
   * - diff/tap.22
     - enclosure by hvi of a diffusion or tap under it
     - 0.18 µm
   * - diff/tap.23
     - space of hvi to a diffusion or tap outside it
     - 0.18 µm

The unit tests hold each rule that has a value at that value and one grid step short, and build the cells with the
case patch ``tests/cases/implants_short.patch``, which runs the p tap of the gate rows to the
cell's sides, gives a thick-oxide p+ ring hvi only as far as its implant and brings the hvi of a
channel's nfets to 0.125 µm from the channel's p+ ring. The check must refuse ``inv_x1`` by
psd.5b, ``tg_s1`` by diff/tap.22 and ``ls_channel`` by diff/tap.23.

The function ``tip`` of the same script holds hvntm.3, the tip implant that must enclose an n
diffusion under hvi by 0.185 µm. No cell draws hvntm yet, so ``make check-implants`` does not run
it. The unit test that holds the built ``tg_s1``, ``ls_channel`` and ``sense_inv`` to it fails and
is a listed miss, and the README names it under known issues.
