Compiled cells
==============

Besides the capacitor arrays of the user guide, ``plaxel build`` compiles the first-stage switch
``tg_s1``, the cells of the clock generator (``inv_lv``, ``rpoly_s1``, the gate cells, the
level-shifter channel ``ls_channel``, the nonoverlap core ``clkgen_core`` and the whole generator
``clkgen``), and the stage cores ``stage1_core`` to ``stage4_core``, each an array with its
switches. They are drawn from the leaves
``Mos``, ``Stack``, ``GuardRing`` and ``HighPoResistor``, which
draw every shape from the crate's own table of the kit's rules and list their devices with the
kit's model names. No cell of the kit is copied or placed.

Leaves
------

``Mos`` draws a transistor of fingers side by side. Each source and drain is a column of
diffusion contacts under li and met1, 0.29 µm wide between two gates, and the sources lie at the
even columns from the left. The gates run up into a poly bar whose contacts stand 0.235 µm above
the diffusion, under an npc patch, li and a met1 strip. Where the leaf has a tap, it runs along
the bottom, and the two implants meet halfway between the diffusion and the tap. A pfet sits in
its own n-well, and a thick-oxide transistor puts hvi over all it draws. Each finger is listed as
its own device with the finger's width and the length.

.. list-table:: Mos
   :header-rows: 1

   * - Rule
     - Thin oxide
     - Thick oxide
   * - models
     - nfet_01v8, pfet_01v8
     - nfet_g5v0d10v5, pfet_g5v0d10v5
   * - least length
     - 0.15 µm
     - 0.5 µm
   * - least finger width
     - 0.42 µm
     - 0.42 µm
   * - diffusion to its tap
     - 0.27 µm
     - 0.38 µm
   * - n-well beyond a p diffusion or an n tap
     - 0.18 µm
     - 0.33 µm

A width or length off the 10 nm grid or under the least value, and a transistor without a
finger, stop the build. A column holds a via1 from a finger width of 1 µm up.

``GuardRing`` draws a closed tap ring of 0.29 µm around a given inner rectangle, with li and met1
over the whole ring and its implant 0.125 µm beyond both edges. An n ring lies in an n-well that
covers the ring and all it encloses, 0.18 µm beyond the tap, or 0.33 µm for thick oxide, where
hvi covers the same area. Hvi over a thick-oxide p ring reaches 0.18 µm beyond the tap, the
enclosure of diff/tap.22. Its one port is the tap.

``HighPoResistor`` draws res_high_po of one of the widths that the kit models (0.35, 0.69, 1.41,
2.85 and 5.73 µm) with its body under the poly-resistor marker. A head of 2.08 µm beyond each
end holds contact slots of 0.19 µm by 2 µm, li and met1. Rpm and psdm reach 0.2 µm beyond the poly
and at least 1.27 µm across it, and npc 0.095 µm beyond it. The device is written with its
length only, since the width is in the model's name. Its ports are r0, r1 and the substrate b.

tg_s1
-----

``tg_s1`` is the transmission gate at every switch position of the first stage. Its gates swing
between vss and vddh. The nfet stands left of the pfet with their diffusions side by side. The
pfet lies in an n-well ring on vddh, and a p+ ring on vss encloses both. Two met2 straps across
all the source and drain columns join the sources to ``a`` and the drains to ``b``.

.. list-table:: Ports of tg_s1
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - a, b
     - met2
     - the two sides of the switch
   * - g
     - met1
     - nfet gate, on at vddh
   * - gb
     - met1
     - pfet gate, on at vss
   * - vddh
     - met1
     - the n-well ring and the pfet's body
   * - vss
     - met1
     - the p+ ring and the nfet's body

.. list-table:: Sizes of tg_s1
   :header-rows: 1

   * - Device
     - Model
     - Fingers
     - Finger width
     - Length
   * - nfet
     - nfet_g5v0d10v5
     - 3
     - 5 µm
     - 0.5 µm
   * - pfet
     - pfet_g5v0d10v5
     - 6
     - 5 µm
     - 0.5 µm

A diffusion keeps 0.63 µm from a ring of the other implant, so that the two implants stay 0.38 µm
apart. The n diffusion keeps 0.67 µm from the n-well ring's tap, which is the n-well space of
0.34 µm and the n-well's reach of 0.33 µm, and the two rings stand 0.76 µm apart.

The bench ``benches/ron.sp`` holds the gates at vddh and vss, puts 1 mV across the switch and
sweeps the input from 0.3 V to 3.0 V in 5 mV steps. ``benches/ron.py`` reports max_ohm, the
largest on-resistance of the sweep. The sign-off runs it on the extracted netlist at ss, where
vddh is 3.0 V.

.. list-table:: Figures of tg_s1 from ``signoff run signoff/mdac.toml``
   :header-rows: 1

   * - Figure
     - Corner
     - Value
     - Limit
   * - max_ohm
     - ss, -40 °C
     - 879.65 Ω
     - at most 1,000 Ω
   * - max_ohm
     - ss, 125 °C
     - 711.96 Ω
     - at most 1,000 Ω
   * - area
     - layout
     - 116.53 µm² (12.53 µm by 9.3 µm)
     -

The same bench at the other extreme and the typical corner, run by ``signoff sim
signoff/mdac.toml ron --corner tt`` and ``--corner ff`` on the extracted netlist, gives the
figures below for the datasheet. The limit holds at ss alone.

.. list-table:: max_ohm of tg_s1 from ``signoff sim``
   :header-rows: 1

   * - Corner
     - -40 °C
     - 125 °C
   * - tt, vddh 3.3 V
     - 441.45 Ω
     - 503.46 Ω
   * - ff, vddh 3.6 V
     - 301.63 Ω
     - 390.09 Ω

In the extraction of ``signoff run signoff/mdac.toml`` the wiring adds 9.23 fF to ``a`` and 8.27 fF
to ``b``. Of these, 5.15 fF join ``a`` to ``b``, because each strap crosses the other terminal's
columns. The junctions of the diffusions come on top of this in the device models.

inv_lv
------

``inv_lv`` is a thin-oxide inverter of an nfet_01v8 of 1 µm and a pfet_01v8 of 2 µm, both 0.15
µm long, for the vdd logic of the clock generator. The pfet stands mirrored above the nfet, so
that the two gate bars and their one contact coincide. Each transistor has its own tap, and its
source reaches the tap on met1. The drains join on met2 over the gate strip. The cell measures
1.09 µm by 5.065 µm, 5.52 µm².

.. list-table:: Ports of inv_lv
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - in
     - met1
     - the joined gates
   * - out
     - met2
     - the joined drains
   * - vdd
     - met1
     - the pfet's source and tap
   * - vss
     - met1
     - the nfet's source and tap

rpoly_s1
--------

``rpoly_s1`` is the series resistor of an RC section of the clock generator, a res_high_po of
0.35 µm by 10 µm in a p+ ring on vss that stands 0.48 µm from the poly. One psdm covers the ring
and all it encloses. Its ports are ``a`` and ``b`` on the met1 of the two heads and ``vss`` on
the ring. The resistor lies along x, so that several stack under a row of gates. The cell measures
15.95 µm by 2.14 µm, 34.13 µm².

``tests/test_rpoly.py`` runs ``benches/rpoly.sp`` on the committed netlist with the kit's tt models
at 27 °C and 0.1 V across the resistor. The run gives 10.91 kΩ, and the sum of the body and head
terms of the kit's model, which the test computes, agrees within 1 %. Each 10 fF of gate load then
adds 0.075 ns (0.69 RC) to a section. The length of 10 µm is a first value, and the sizing of the
clock generator sets the final length and load.

Gate cells
----------

The gate cells are the logic of the clock generator core ``clkgen_core``, which places them side
by side in rows. ``inv_x1``, ``inv_x2``, ``nand2_x1``, ``nand3_x1``, ``nand4_x1``, ``nor2_x1`` and
``nor3_x1`` are static gates of nfet_01v8 and pfet_01v8 devices, 0.15 µm long, on vdd and vss.
``rc_load`` is the gate load of an RC section, an nfet_01v8 whose gate is ``node`` and whose
source, drain and body are on vss. ``sense_inv`` is the thick-oxide inverter that senses a switch
gate, described below.

The cells are drawn from the leaf ``Stack``, which places fingers on one diffusion at a fixed pitch,
each gate with a contact of its own at least 0.27 µm above the diffusion, and draws each source or
drain column with met1, with li alone, or bare. The nfets stand in one stack at the bottom and the
pfets in one stack above, mirrored, so that each input is one poly line with one contact between
the two. A series stack has bare columns between its gates. In a parallel stack the outputs and the
rail alternate, a met1 strap joins the outputs along the diffusion's edge beside the tap, and a rail
column under the strap reaches its tap on li. Other rail columns reach their rail on met1.

Every cell of a row has the same height. A vss rail of met1 over a p+ tap runs along the bottom and
a vdd rail of met1 over an n+ tap along the top, both rails across the whole cell. The implants, the
n-well over the pfets and the npc over the gate contacts also cross the whole cell, and every
diffusion keeps the n-well's reach from the cell's sides. The cells of a row therefore abut in any
order and either way round, with their rails, implants and wells joined, and each passes DRC on its
own. Both taps stop the n-well's reach short of each side, so that at the end of a row the well
still encloses the n+ tap and the p+ implant encloses the p+ tap by psd.5b's 0.125 µm. The p+
implant reaches 0.18 µm below the p+ tap, which is also the enclosure of diff/tap.22 that hvi
needs around the tap of the thick-oxide row.

A cell is a whole number of sites of 0.48 µm wide, and each signal pin stands at the middle of a
site, so the pins of a row stay at least 0.48 µm apart however its cells abut. An input is a met1
pad of 0.26 µm by 0.32 µm on its gate contact, which holds a via1 under a met2 pad. The output is a
met2 strip 0.26 µm wide at the site after the last input, joined by a via1 to the nfets' and to the
pfets' outputs. A router can thus drop a met2 wire onto every pin from a met3 track above the row.
``gates::SITE``, ``Row::height`` and the pins of each cell give the core these positions.

.. list-table:: Rows of gate cells, heights from the cell's lower edge
   :header-rows: 1

   * - Row
     - Cells
     - Room for an nfet and a pfet
     - vss rail
     - vdd rail
     - Height
   * - thin oxide
     - the gates and ``rc_load``
     - 1.3 µm and 2.6 µm
     - 0.18 to 0.47 µm
     - 5.62 to 5.91 µm
     - 6.09 µm
   * - thick oxide
     - ``sense_inv``
     - 0.75 µm and 1.5 µm
     - 0.18 to 0.47 µm
     - 4.19 to 4.48 µm
     - 4.81 µm

.. list-table:: Ports of the gate cells
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - a, b, c, d
     - met1
     - the inputs, as many as the gate has
   * - node
     - met1
     - the gate of ``rc_load``
   * - out
     - met2
     - the output
   * - vdd
     - met1
     - the top rail, the n-well and the pfets' sources
   * - vss
     - met1
     - the bottom rail and the nfets' sources and bodies

In the inverters each pfet is twice as wide as the nfet. A device in a series stack of n is n
times as wide as that of ``inv_x1``, up to the room of the row, so ``nand2_x1``
and ``nor2_x1`` drive as ``inv_x1`` does. ``nand3_x1`` pulls down with two thirds and ``nand4_x1``
with half of the current of ``inv_x1``, and ``nor3_x1`` pulls up with two thirds of it. The areas
come from ``signoff run signoff/mdac.toml``.

.. list-table:: Sizes of the gate cells, the width of each device
   :header-rows: 1

   * - Cell
     - Output
     - nfet
     - pfet
     - Size
     - Area
   * - inv_x1
     - not a
     - 0.65 µm
     - 1.3 µm
     - 1.44 µm by 6.09 µm
     - 8.77 µm²
   * - inv_x2
     - not a
     - 1 µm
     - 2 µm
     - 1.44 µm by 6.09 µm
     - 8.77 µm²
   * - nand2_x1
     - not (a and b)
     - 1.3 µm in series
     - 1.3 µm
     - 1.92 µm by 6.09 µm
     - 11.69 µm²
   * - nand3_x1
     - not (a and b and c)
     - 1.3 µm in series
     - 1.3 µm
     - 2.40 µm by 6.09 µm
     - 14.62 µm²
   * - nand4_x1
     - not (a and b and c and d)
     - 1.3 µm in series
     - 1.3 µm
     - 2.88 µm by 6.09 µm
     - 17.54 µm²
   * - nor2_x1
     - not (a or b)
     - 0.65 µm
     - 2.6 µm in series
     - 1.92 µm by 6.09 µm
     - 11.69 µm²
   * - nor3_x1
     - not (a or b or c)
     - 0.65 µm
     - 2.6 µm in series
     - 2.40 µm by 6.09 µm
     - 14.62 µm²
   * - sense_inv
     - not a
     - 0.75 µm, 0.5 µm long
     - 1.5 µm, 0.5 µm long
     - 2.40 µm by 4.81 µm
     - 11.54 µm²
   * - rc_load
     - none
     - 1.3 µm, 4.62 µm long
     -
     - 6.24 µm by 6.09 µm
     - 38.00 µm²

``inv_x2`` has the sizes of ``inv_lv``, which ``ls_channel`` keeps. ``rc_load`` holds 6.01 µm² of
gate, 50.0 fF at the Cox of nfet_01v8, which is 8.32 fF/µm² from its toxe of 4.148 nm. The kit's tt
model gives 47.5 fF at 1.8 V, 44.9 fF at 0.9 V and 13.2 fF at 0 V in small signal at 27 °C
(``tests/cases/rc_load_cv.sp`` on the committed netlist, which ``tests/test_rc_section.py`` runs).
The cell's width holds a gate up to 5.3 µm long without growing.

``sense_inv`` takes the swing of a switch gate, up to vddh, on the thick gates of an
nfet_g5v0d10v5 and a pfet_g5v0d10v5 and returns it at vdd to the logic. Its pfet lies in the cell's
n-well on vdd, and hvi covers the whole cell. That well keeps 2.0 µm from any thin-oxide n-well,
the space of nwell.8 in Magic's full rules, and hvi keeps 0.7 µm from it, so the sense inverters
stand in a row of their own. The deck ``tests/cases/sense_trip.sp`` sweeps the input of the
committed netlist from 0 V to 3.3 V in 1 mV steps with the kit's ss models and vdd at 1.62 V, and
``tests/test_sense_trip.py`` runs it. The output crosses vdd/2 at an input of 0.724 V at -40 °C,
0.747 V at 27 °C and 0.777 V at 125 °C, inside the 0.54 V to 0.78 V of the second design review.
The trip lies just above the nfet's threshold, so the size hardly moves it. An nfet of 1 µm with a
pfet of 1.2 µm gives 0.763 V at 125 °C in the same deck.

The unit test ``row_cells_abut_in_either_order_and_mirrored`` places every pair of cells of a row
side by side in both orders and every mirroring. It holds the shapes of each layer that meet at the
common side to the same spans, and the other shapes of the two cells to the spaces of the kit. The
rows of ``clkgen_core``, which abut the cells as they are placed there, pass drc and lvs in
``signoff run signoff/mdac.toml``.

ls_channel
----------

``ls_channel`` carries one clock phase from the 1.8 V logic to the 3.3 V switch gates. The
inverter ``inv_lv`` on vdd makes the inverse of ``in``. Two nfet_g5v0d10v5 pull-downs, driven by
``in`` and by its inverse, flip a latch of two cross-coupled pfet_g5v0d10v5 loads on vddh. Each
latch node drives a buffer of two thick-oxide inverters, and the two buffers drive ``out``, which
follows ``in``, and ``outb``, its complement. Once the latch has switched, no path joins vddh or
vdd to vss.

.. list-table:: Ports of ls_channel
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - in
     - met3
     - the phase at vdd, to the pull-down of latch_a and the inverter
   * - out, outb
     - met3
     - the phase and its complement at vddh, for the switch gates
   * - vdd
     - met1
     - the inverter's supply and the tap of its n-well
   * - vddh
     - met1
     - the n-well ring, the latch and the buffers
   * - vss
     - met1
     - the p+ ring around the channel

.. list-table:: Sizes of ls_channel, each device 0.5 µm long unless stated
   :header-rows: 1

   * - Devices
     - Model
     - Size
   * - inverter
     - nfet_01v8 and pfet_01v8
     - 1 µm and 2 µm, 0.15 µm long (``inv_lv``)
   * - pull_a, pull_b
     - nfet_g5v0d10v5
     - 1.5 µm
   * - load_a, load_b
     - pfet_g5v0d10v5
     - 0.42 µm
   * - first stage of side B, towards ``out``
     - nfet_g5v0d10v5 and pfet_g5v0d10v5
     - 1.13 µm and 0.87 µm
   * - first stage of side A, towards ``outb``
     - nfet_g5v0d10v5 and pfet_g5v0d10v5
     - 1.22 µm and 1.04 µm
   * - last stage of each buffer
     - nfet_g5v0d10v5 and pfet_g5v0d10v5
     - three fingers of 1.5 µm and of 3.5 µm

The thick-oxide devices stand in two rows, the nfets below and the pfets above in an n-well ring
on vddh. Each row holds the latch devices at its middle and the first and the last buffer stage
outwards on either side, and side A is the mirror image of side B. The gate of an nfet and the
gate of the pfet above it meet on a met2 drop, and so do their drains. Five met3 tracks in the
channel between the rows carry ``in``, its inverse, the two buffer nodes and the two latch nodes,
and the outputs run on met3 over the pfets. The drops are 0.2 µm wide between pads of 0.37 µm,
which keeps the latch and buffer nodes light. The inverter stands to the right, its n-well on
vdd 2.0 µm from the vddh well, the space of nwell.8 in Magic's full rules. Hvi covers the
thick-oxide rows and keeps 0.7 µm from that well. The p+ ring on vss is of thin oxide, since a
ring under hvi would turn the inverter's devices into thick-oxide ones, and hvi keeps the 0.18 µm
of diff/tap.23 from it. The cell measures
19.12 µm by 12.265 µm, 234.51 µm², and seven channels take 1,641.55 µm² of the 1,800 µm² that
the floorplan gives them.

The sizes come from ``make size-shifter``, which runs ``benches/shifter_sizing.sp`` at ss and at
fs with 1.62 V in, 3.0 V out and 200 fF on each output. The deck carries the channel's
topology with the junction areas of the layout and, on each node, the wiring capacitance of the
extracted channel. It leaves out the contacts' resistance, so it reads low. For the former
design, with equal first stages, at ss and 125 °C it gives a delay of 1.76 ns and an edge of
0.78 ns, where the extracted channel gave 1.93 ns and 0.85 ns. At fs the pull-downs are weakest
against the latch pfets. Energy is that of one 50 ns period from the supplies and the input, and
the edge is the slower 10 to 90 % edge of ``out``.

.. list-table:: Sizing runs of ``make size-shifter``, delay and edge in ns, energy in pJ
   :header-rows: 1

   * - Candidate
     - Delay, ss -40 °C
     - Delay, ss 125 °C
     - Edge, ss 125 °C
     - Energy, ss 125 °C
     - Delay, fs -40 °C
   * - chosen
     - 1.33
     - 1.62
     - 0.88
     - 4.91
     - 1.30
   * - pull-downs of 2 µm
     - 1.24
     - 1.52
     - 0.87
     - 4.91
     - 1.16
   * - pull-downs of 1 µm
     - 1.66
     - 1.92
     - 0.88
     - 4.95
     - 1.91
   * - pull-downs of 0.75 µm
     - 2.45
     - 2.43
     - 0.88
     - 5.04
     - 5.01
   * - latch pfets of 0.5 µm by 1 µm
     - 1.58
     - 2.00
     - 0.88
     - 4.94
     - 1.46
   * - equal first stages of 0.75 µm and 1.5 µm, the former design
     - 1.44
     - 1.76
     - 0.78
     - 4.90
     - 1.36
   * - last stage of 4.5 µm and 9 µm
     - 1.32
     - 1.59
     - 0.86
     - 4.84
     - 1.26
   * - last stage of 1.5 µm and 3 µm
     - 1.80
     - 2.15
     - 2.35
     - 4.38
     - 1.62
   * - last stage of 6 µm and 12 µm
     - 1.34
     - 1.62
     - 0.78
     - 5.11
     - 1.30
   * - the first latch, 0.84 µm and 0.5 µm by 1 µm
     - 1.94
     - 2.33
     - 0.88
     - 4.97
     - 2.03

At ss every candidate meets the delay limit of 3 ns, so the edge, the energy and the delay at fs
choose. Every candidate but the former design carries the chosen first stages, which favour their
nfets to align the outputs at the top switch (finding T1). The former design, with equal first
stages of 0.75 µm and 1.5 µm, shows what that alignment costs or gains. The chosen first stages
shorten the delay at ss and 125 °C from 1.76 ns to 1.62 ns and add 0.01 pJ, but they slow the edge
from 0.78 ns to 0.88 ns. The switch gates need edges of at most 1 ns, and the former design held
its own edge into 200 fF 15 % under that after extraction, where the deck read it 8 % low. The
chosen channel's 0.88 ns is 0.94 ns after extraction (``signoff run signoff/mdac.toml``, ss at
125 °C), which leaves 6 %.

The last stage of 1.5 µm and 3 µm would meet the delay with the least energy, but its edge is
2.35 ns. With the chosen first stages, the last stage of 4.5 µm and 9 µm gives a shorter delay, an
edge of 0.86 ns and less energy than the chosen 4.5 µm and 10.5 µm, and that of 6 µm and 12 µm
gives 0.78 ns for 0.20 pJ more. The last stage was chosen with the former first stages, and a
change of it would move the alignment that the chosen first stages were tuned for. The pull-downs
of 2 µm shorten the delay but take as much energy as the chosen ones and a taller row, and narrower
ones take more delay and more energy. The last stage's fingers of 1.5 µm set the height of the nfet
row, so pull-downs up to that width cost no area, and the widest of them gives the latch the
shortest fight and the least energy. Wider ones would raise the row. The latch pfets of 0.42 µm by
0.5 µm are the least that the kit draws. They pull the latch nodes up faster than the first latch's
pfets of 0.5 µm by 1 µm, which also carry more gate on the other node.

The latch node that is pulled down moves first, and the one that rises through its pfet load
follows about 0.2 ns later at tt. With equal buffers, the output that follows the rising node
came 0.38 ns late at the top-switch gates at tt, and the pfet of the top switch turned off alone
(finding T1). The first stages therefore favour their nfets, which pass a rising latch node on, over
their pfets, which pass a falling one, and side A, whose ``outb`` drives the wider pfet gates of the
switches, is the stronger. Since the latch and the buffers are thick-oxide devices on the same
supply, the skew that this adds tracks the latch's own across corners and temperatures. The sizes
were chosen on the extracted generator driving the extracted ``stage1_core`` with the rated 75 fF
on each exported phase port, where the channel's wiring doubles the skew that a schematic shows.
The first choice, made without that load, was 1.2 µm and 0.8 µm on side B and 1.25 µm and 1.0 µm
on side A. Once the load was added, its skew of φ1 reached -0.108 ns at ff and 125 °C, over the
goal of ±0.1 ns. The sizes replace a first stage of 0.75 µm and 1.5 µm on both sides, whose skew
is given under ``clkgen`` and which the sizing runs above carry as one candidate.

The sign-off runs two benches on the extracted channel, with the wires' resistance extracted
too. ``benches/shifter.sp`` drives ``in`` with the high half of a 20 MHz clock and 0.2 ns edges
and loads each output with 200 fF. ``benches/shifter.py`` reports delay_ns, the slowest of the
four delays of ``out`` and ``outb`` from ``in`` crossing vdd/2 to the output crossing vddh/2,
and edge_ns, the slowest of their 10 to 90 % edges, which no row bounds. It searches each
crossing within half a period, 25 ns, and reports an output that does not cross as 25 ns.
``benches/leak.sp`` solves the operating point of three channels at once, with ``in`` low, with
``in`` high, and with vdd and ``in`` held at 0 V. ``benches/leak.py`` reports static_na, the
larger total of \|I(vdd)\| and \|I(vddh)\| of the two input states, and vddh_off_na, the vddh
current of the third channel, which no row bounds. ``make figures`` prints them all.

.. list-table:: Figures of ls_channel from ``signoff run signoff/mdac.toml``
   :header-rows: 1

   * - Figure
     - Corner
     - Value
     - Limit
   * - delay_ns
     - ss, -40 °C
     - 1.45 ns
     - at most 3 ns
   * - delay_ns
     - ss, 125 °C
     - 1.75 ns
     - at most 3 ns
   * - delay_ns
     - tt, sf, fs and ff at their own temperatures
     - 1.21, 1.17, 1.29 and 0.90 ns
     - at most 3 ns, stretch
   * - edge_ns
     - ss at -40 °C and 125 °C
     - 0.65 and 0.94 ns
     -
   * - edge_ns
     - tt, sf, fs and ff at their own temperatures
     - 0.65, 0.65, 0.67 and 0.50 ns
     -
   * - static_na
     - tt, ss, ff, sf and fs at 27 °C
     - 0.48, 0.054, 8.10, 0.27 and 1.96 nA
     - at most 100 nA
   * - vddh_off_na
     - tt, ss, ff, sf and fs at 27 °C
     - 7,851, 25,663, 19.7, 0.23 and 41,548 nA
     -
   * - wiring
     - extraction
     - 38.82 fF
     -

With vdd at 0 V both pull-downs are off, and the latch nodes settle where the leakage of the
devices on them balances. The operating point that ngspice finds then differs from corner to
corner. In the extracted channel at tt, ss and fs it holds latch_b at vddh and leaves latch_a
between the rails, so the first stage of side A conducts. At ff and sf latch_a rests under the
threshold of that stage, and the channel draws less than 20 nA. The schematic netlist at tt, whose
latch is exactly alike on both sides, finds a point where its two nodes stay alike and draws about
0.1 nA (``tests/test_leak.py``), but such a point is not stable. The whole generator draws up to
0.36 mA from vddh at ff and -40 °C until vdd comes up (``clkgen_powerup``, under ``clkgen``), and
vdd must come up before vddh.

The fault ``half_pulldown`` (``tests/faults/half_pulldown.patch``) halves the pull-downs to
0.75 µm. The sign-off catches it by ls_delay, with 3.023 ns at ss and -40 °C on the extracted
channel. The sizing deck, which reads low, gives 2.45 ns for the same channel.

clkgen_core
-----------

``clkgen_core`` is the vdd part of the clock generator. It turns the 1.8 V clock ``clk`` and the
decisions ``dp`` and ``dn`` into the seven drives of the level-shifter channels, and it releases
every phase only after the other group is sensed off at the switch gates. The channels belong to
``clkgen``, which joins each sense input to its phase net at the channel's output.

A sense inverter ``sense_inv`` takes each of the fourteen gate nets, a true rail and its
complement for each of the seven phases, and returns it at vdd. A pair is off when its true rail is
low and its complement high. Four releases follow from the sensed pairs.

.. list-table:: Releases of clkgen_core
   :header-rows: 1

   * - Release
     - High when
     - Lets
   * - release_2
     - φ2d and the three gated φ2d are off
     - φ1 rise
   * - release_1
     - φ1d is off
     - φ2 rise
   * - release_1a
     - φ1 is off at the top-switch gates
     - φ1d fall
   * - release_2a
     - φ2 is off at the share-switch gates
     - φ2d fall

Each release passes an RC section of ``rpoly_s1`` into ``rc_load`` before it reaches its gate, so
that a fixed part of the gap and of the advance tracks the poly's sheet resistance. The sections of
release_1a and release_2a are read by one ``inv_x1`` each, whose output and its inverse serve every
gate that reads them.

The early phase of each group is held in an SR latch of two nand gates. The latch of φ1 is set
when clk is high, release_2 has passed its section, release_1 is high and the latch of φ2 is
reset. It is reset when clk is low, φ1 is on at both rails (``phi1_on``, a nor2 of the two sensed
rails) and release_1a's section reads φ1 on. The latch of φ2 is the mirror image with the inverse
of clk. A drive that has risen is therefore not lowered before its phase is on, and a drive that has
fallen is not raised again before its delayed phase is off, however short clk's high or low time
(finding P1). The other group waits for the latch as well as for the sensed rails, so a drive still
inside its channel is never taken for off. Where both latches come up set, phase 1 wins, since the
latch of φ2 holds reset while that of φ1 is set (finding C2). The reset waits for the section of
the early phase, so that the delayed phase, which is the latch or the inverse of that section, never
falls and rises again (finding C1).

φ1d is φ1's latch or the inverse of release_1a's section, and φ2d is φ2's latch or the inverse of
release_2a's section, so a delayed phase rises with its phase and falls after the early phase is off
at both rails. The decisions are decoded at vdd as dp·¬dn, ¬(dp ⊕ dn) and dn·¬dp, and each gates
φ2d into one drive, so dp = dn = 1 selects vcm. Every drive leaves through an ``inv_x2``.

.. list-table:: Ports of clkgen_core
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - clk, dp, dn
     - met3
     - clock and decisions at vdd
   * - phi1, phi1d, phi2, phi2d
     - met4
     - drives of the four phase channels at vdd
   * - phi2d_p, phi2d_z, phi2d_n
     - met4
     - drives of the three gated φ2d channels at vdd
   * - sense_PHASE, sense_PHASE_b
     - met3
     - true rail and complement of each of the seven phases, joined to the channel's output in
       ``clkgen`` and swinging to vddh, for example ``sense_phi2d_z_b``
   * - vdd
     - met2
     - rails of the logic and the sense inverters, and their n-wells
   * - vss
     - met1
     - p+ ring and rails

The core stands in three rows of gates, each with a channel of met3 tracks above it. The rows hold
the parts in a fixed floorplan, the first two the phase-1 and phase-2 logic with their sense
inverters at the right end behind 2.4 µm of well space, and the third the four resistors, the
decoder, the four gate loads and the two inverters that read the RC section of release_1a. The
resistors lie flat and stack on their shared ring sides at a pitch of 1.60 µm, under one rpm,
since their own implants would stand closer than rpm.2 allows. In each channel the tracks are
packed by the left-edge rule, and a met2 wire drops from each track onto each pin at the middle of
its site. Because met3 crosses the gates freely, a channel starts
0.3 µm above the highest pin of its row. A net with pins in two rows joins its tracks on a met4
wire. The drives leave at the bottom edge on met4, the sense inputs at the right edge and clk, dp and
dn at the left edge on met3, where ``clkgen`` takes them. A met2 wire at the right joins the vdd
rails of the three rows. A p+ ring on vss encloses the whole, 1 µm from it. The sense inverters'
n-well is on vdd and keeps 2.4 µm from the thin-oxide wells, over the 2.0 µm of nwell.8. ``make
check-rings`` holds the p+ ring around every transistor and the vdd well's space from every n-well
on another net. The core measures 63.5 µm by 36.62 µm, 2,325.4 µm² in ``signoff run
signoff/mdac.toml``. Drawn in one row it measured 149.63 µm by 32.73 µm, which made the tile too
wide (finding G1).

The RC section's delay at tt and 27 °C is 0.353 ns falling and 0.238 ns rising into ``rc_load``
alone (``tests/test_rc_section.py``, ngspice on the committed netlists). 0.69 RC of the 10.91 kΩ
of ``rpoly_s1`` into the 50.0 fF of the load's gate oxide is 0.377 ns. The gate is inverted at the
start of a fall, so the fall lies 6 % under the hand value, and the test fails beyond 10 %. A rise
starts from a depleted gate, which holds about a quarter of the oxide's capacitance, and is faster.
Each edge therefore also has a hand value of its own, the sum of R·C(V)·dV over the resistor's
voltage, with the gate's small-signal capacitance C(V) from ``tests/cases/rc_load_cv.sp`` in steps
of 50 mV. It gives 0.237 ns rising and 0.352 ns falling, and the test fails beyond 3 % on either
edge.

The bench ``clkgen_loop`` closes the loop on the extracted core through bench stand-ins for the
channels. Each turns a drive into a rail from vss to vddh, which starts its edge a fixed delay after
the drive crosses vdd/2 and rises or falls 10 to 90 % in 0.5 ns, and makes the complement the same
way. The stand-ins belong to the bench. Three periods of 50 ns follow half a period of start-up,
with d at +1, 0 and -1. ``benches/clocks.py`` measures gap_ns, advance_ns and edge_ns on the
rails as "Testbenches" defines them, at 10 and 90 % of vddh. Goals hold the gap at 0.5 ns and the
advance at 0.1 ns at least, at every corner and at -40, 27 and 125 °C, with channels of 0.5 ns and
with channels of 3 ns whose complements come 1 ns later.

.. list-table:: Least gap and advance of clkgen_loop over -40, 27 and 125 °C, from ``signoff run signoff/mdac.toml``
   :header-rows: 1

   * - Corner
     - Gap, 0.5 ns channels
     - Advance, 0.5 ns channels
     - Gap, 3 ns channels
     - Advance, 3 ns channels
   * - tt
     - 2.06 ns at 27 °C
     - 2.29 ns at 27 °C
     - 4.05 ns at -40 °C
     - 4.16 ns at -40 °C
   * - ss
     - 2.71 ns at 125 °C
     - 3.00 ns at 125 °C
     - 4.66 ns at 125 °C
     - 4.85 ns at 125 °C
   * - ff
     - 1.61 ns at -40 °C
     - 1.76 ns at -40 °C
     - 3.69 ns at -40 °C
     - 3.73 ns at -40 °C
   * - sf
     - 2.11 ns at 125 °C
     - 2.31 ns at 125 °C
     - 4.05 ns at -40 °C
     - 4.16 ns at 27 °C
   * - fs
     - 2.01 ns at -40 °C
     - 2.26 ns at -40 °C
     - 4.08 ns at -40 °C
     - 4.17 ns at -40 °C

The least gap is 1.61 ns and the least advance 1.76 ns, both at ff and -40 °C with channels of
0.5 ns. The slowest 10 to 90 % edge on a rail is 0.50 ns in every run with channels of 0.5 ns and
0.53 ns in every run with channels of 3 ns, the stand-ins' own. A channel of 3 ns adds about 2 ns
to each figure, since every release waits for a rail to switch.

The bench ``clkgen_decision`` holds clk low, so that φ2d stays high, and steps dp and dn through
+1, 0, -1 and 0. setup_ns is the slowest delay from a decision input to a gated drive that it
moves, which a decision must lead φ2d's rise by, and hold_ns is minus the fastest, the time by
which a decision may change before φ2d falls.

A negative hold_ns means that the decision may change that long before φ2d falls without moving a
gated drive during phase 2. A positive hold_ns means that the decision must stay that long after φ2d
falls, as it must when a gated net moves before the decision edge that triggers it. The tests
``Decision.test_drive_that_moves_before_its_decision_gives_a_positive_hold`` and
``PinDecision.test_rail_that_moves_before_its_decision_gives_a_positive_hold`` in
``tests/test_deck_measures.py`` run the control blocks of both decision benches on stand-ins in
which a gated net moves 0.15 ns before its decision edge, and hold hold_ns at 0.15 ns.

.. list-table:: Decision timing of clkgen_core at each corner's temperature, from ``signoff run signoff/mdac.toml``
   :header-rows: 1

   * - Corner
     - setup_ns
     - hold_ns
   * - tt, 27 °C
     - 0.36 ns
     - -0.27 ns
   * - ss, 125 °C
     - 0.50 ns
     - -0.38 ns
   * - ff, -40 °C
     - 0.27 ns
     - -0.19 ns
   * - sf, 27 °C
     - 0.38 ns
     - -0.27 ns
   * - fs, 27 °C
     - 0.36 ns
     - -0.27 ns

The unit tests of ``clkgen_core`` evaluate its gates as logic from a given state of the two
latches. They hold a phase low while any net of the other group or its complement is on, hold a
delayed phase high while either rail of its early phase is on, and select one gated drive for each
decision, vcm for dp = dn = 1. They also hold a set latch high while its phase is not yet on at both
rails or its section still reads it off, hold a reset latch low while its delayed phase is on, keep
phase 2 low while phase 1's latch is set, and let phase 1 win where both latches are set.

clkgen
------

``clkgen`` is the whole clock generator: ``clkgen_core`` over a block of the seven level-shifter
channels ``ls_channel``, one for each drive of the core. Each channel turns its drive into the phase
and its complement at vddh, and both leave the cell as ports. The cell joins each of the fourteen
sense inputs of the core to its phase net at the channel's output, through 1 to 10 Ω of met4, so
the sense inputs are not ports. The generator stands left of the first stage's core in the tile, so
it is drawn as a column no taller than ``stage1_core``, with the phase ports at its right edge,
which faces the core.

.. list-table:: Ports of clkgen
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - clk, dp, dn
     - met3, left edge
     - clock and decisions at vdd
   * - phi1, phi1d, phi2, phi2d, phi2d_p, phi2d_z, phi2d_n
     - met4, right edge
     - phases at vddh, the out of each channel
   * - PHASE_b, for example ``phi2d_z_b``
     - met4, right edge
     - complements at vddh, the outb of each channel
   * - vdd
     - met2
     - the core and the input inverter of each channel
   * - vddh
     - met2
     - the channels' latches, buffers and n-well rings
   * - vss
     - met1
     - the outer p+ ring, joined to the rings of the core and the channels

The channels stand in three rows of at most three, 19.23 µm apart across and 11.725 µm apart up.
Across, that keeps each channel's vdd well 2.0 µm from its neighbour's vddh well, and up the
channels share the sides of their rings. One psdm fills the 0.11 µm between two columns, where the
rings' implants would otherwise stand closer than psdm.1 allows. The drives leave the core at its
bottom edge on met4, turn along the gap between the core and the block at one level each, and run
down on met3 in the lanes between the columns, where no channel draws met3, into each channel's
input. Each output drops on met4 from its pin to a level of its own, the leftmost pin of a row
lowest, and runs to the right edge over the channels, which draw no met4. The outputs of a row stand
1.23 µm apart, and from the right edge of its channel's column each runs between two vss shields of
0.3 µm on met4, 0.3 µm from it on each side, which the tile's phase band continues. A shield between
two outputs starts at the column of the lower one. A p+ ring on vss encloses the whole, 1 µm from
the core and the block at the left, top and bottom. Each shield is tied to the ring's right side by
a stack of via1, via2 and via3, and the outputs narrow to met4's least width of 0.3 µm over the
0.93 µm beside the ties, which leaves room for the met4 around each via3.

Between the block and the ring stands the join column, one place every 0.63 µm for each of the
fourteen phase nets, the net of the highest output leftmost. Each sense track of the core runs into
the column on met3, turns down on met4 to 0.5 µm above the block, and goes on down on met3, under the
outputs and shields of the rows above, to the level of its output, where a via3 joins the two. The
met4 verticals stay above the block, where no output runs, and the met3 verticals stay below the
core's tracks, so no wire crosses another on its own layer. A met2 strap across each row of channels
takes vddh from a wire at the left, and another takes vdd from the core's vdd wire at the right. The
slots are chosen so that the drive wires leave the core in the order of their lanes. The build stops
if two drive wires would cross twice or if two wires of different nets that it draws on met3 or met4
stand closer than the layer's space, and ``tests/instances.rs`` holds the generator no taller than
``stage1_core``.

``clkgen`` measures 72.42 µm by 81.575 µm, 5,907.7 µm² in ``signoff run signoff/mdac.toml``,
against the 2,600 µm² that the floorplan gives the clock logic and the seven channels. The core
takes 2,325.4 µm² of it and the block of channels 2,056 µm², of which the channels themselves fill
1,641.6 µm². The join column, the ties and the shields' ends widen the cell by 6.09 µm, 496.8 µm².
Before the latches of the early phases and the join column, and with gate rows 0.05 µm lower, it
measured 63.45 µm by 80.845 µm, 5,129.6 µm², so the two added 770.8 µm², 15 %.
Standing beside the 71.93 µm of ``stage1_core``, it makes the tile at least 144.35 µm by 82.74 µm,
11,943 µm² before the tile's rings, phase band and routing, which leaves 3,057 µm², 26 % of that,
under the 15,000 µm² limit.

The architecture gives the φ2d channel a dummy load of two DAC switches (finding R12), so that its
timing matches the gated copies. Since the flip switches moved to φ2d, φ2d already drives two
switches, one in each half, as each gated copy does, and the dummy would double its load (finding
G4). ``clkgen`` therefore carries no dummy, and the phases bench prints the delay of φ2d beside
that of the gated copy that each period selects.

The exported phase ports, φ1, φ1d, φ2 and φ2d and their complements, are rated for 75 fF each on top
of the gates of ``stage1_core``, the route in the tile included, for the later stage and the
comparators. At ss and 125 °C, where the edges are slowest, ``signoff sim signoff/mdac.toml
clkgen_phases --corner ss --at temp=125 --at rated=50f,75f,100f`` gave the slowest 10 to 90 % edge
as 0.86 ns with 50 fF, 0.93 ns with 75 fF and 1.00 ns with 100 fF, and the gap as 3.34 to 3.40 ns,
with the channels' first choice of first stages. The phases bench carries 75 fF as an ideal
capacitor on each exported port, and with the chosen first stages the edge is 0.92 ns there, 8 %
under the architecture's 1 ns. The gated copies of φ2d drive only the DAC switches of the tile and
are not rated.

The bench ``clkgen_phases`` drives the extracted ``stage1_core`` from the extracted ``clkgen``.
Each channel's out and outb join the gate ports of the switches that it drives in both halves, and
the generator joins each sense input to its phase net at the channel's output. The sign-off
extracts ``stage1_core`` with capacitance only, so every gate port of a net is one node, and the
farthest port is the same node as the nearest.
The other ports of the core sit at vcm and the references. The clock and the decisions are those
of ``clkgen_loop``, three periods of 50 ns with d at +1, 0 and -1, and ``benches/clocks.py``
measures gap_ns, advance_ns and edge_ns at 10 and 90 % of vddh. The bench also prints the 50 % rise
of φ2d and of the selected gated copy after clk falls, the slowest of the three periods. Goals hold
the gap at 0.5 ns and the advance at 0.1 ns at least, at every corner and at -40, 27 and 125 °C.

.. list-table:: Phases of clkgen at the gates of stage1_core, from ``signoff run signoff/mdac.toml``
   :header-rows: 1

   * - Corner
     - Temperature
     - gap_ns
     - advance_ns
     - edge_ns
     - φ2d delay
     - gated delay
   * - tt
     - -40 °C
     - 2.21 ns
     - 2.51 ns
     - 0.52 ns
     - 7.65 ns
     - 7.57 ns
   * - tt
     - 27 °C
     - 2.27 ns
     - 2.57 ns
     - 0.61 ns
     - 8.07 ns
     - 7.96 ns
   * - tt
     - 125 °C
     - 2.41 ns
     - 2.71 ns
     - 0.78 ns
     - 8.77 ns
     - 8.65 ns
   * - ss
     - -40 °C
     - 3.31 ns
     - 3.75 ns
     - 0.59 ns
     - 11.05 ns
     - 10.94 ns
   * - ss
     - 27 °C
     - 3.26 ns
     - 3.67 ns
     - 0.71 ns
     - 11.22 ns
     - 11.10 ns
   * - ss
     - 125 °C
     - 3.26 ns
     - 3.65 ns
     - 0.92 ns
     - 11.62 ns
     - 11.48 ns
   * - ff
     - -40 °C
     - 1.70 ns
     - 1.89 ns
     - 0.46 ns
     - 5.87 ns
     - 5.81 ns
   * - ff
     - 27 °C
     - 1.78 ns
     - 1.99 ns
     - 0.54 ns
     - 6.33 ns
     - 6.24 ns
   * - ff
     - 125 °C
     - 1.95 ns
     - 2.16 ns
     - 0.69 ns
     - 7.04 ns
     - 6.95 ns
   * - sf
     - -40 °C
     - 2.20 ns
     - 2.50 ns
     - 0.51 ns
     - 7.73 ns
     - 7.64 ns
   * - sf
     - 27 °C
     - 2.23 ns
     - 2.52 ns
     - 0.60 ns
     - 8.06 ns
     - 7.96 ns
   * - sf
     - 125 °C
     - 2.32 ns
     - 2.60 ns
     - 0.76 ns
     - 8.64 ns
     - 8.51 ns
   * - fs
     - -40 °C
     - 2.29 ns
     - 2.59 ns
     - 0.53 ns
     - 7.76 ns
     - 7.68 ns
   * - fs
     - 27 °C
     - 2.39 ns
     - 2.69 ns
     - 0.64 ns
     - 8.27 ns
     - 8.17 ns
   * - fs
     - 125 °C
     - 2.57 ns
     - 2.87 ns
     - 0.82 ns
     - 9.06 ns
     - 8.95 ns

The least gap is 1.70 ns and the least advance 1.89 ns, both at ff and -40 °C. The slowest 10 to
90 % edge is 0.92 ns, at ss and 125 °C, under the architecture's stretch bound of 1 ns. φ2d, which
carries the rated 75 fF, rises 0.07 to 0.15 ns after the gated copies, which carry none. The gaps
exceed those of ``clkgen_loop`` with 0.5 ns channels at every corner and temperature, by 0.03 ns at
sf and -40 °C up to 0.55 ns at ss and 125 °C. The sign-off extracts ``clkgen`` with capacitance
only, so the wire resistance that the shifter bench gives ``ls_channel`` is left out here. One
phases run takes 77 s on one thread at ff and -40 °C, and the fifteen runs of the bench take
11 min 32 s on two cores (``signoff sim signoff/mdac.toml clkgen_phases``).
``tests/test_deck_measures.py`` runs the meas lines of ``clkgen_phases``, ``clkgen_powerup`` and
both decision benches on stand-ins of known delays and currents, with the figure on either side of
zero and a missing node, which must leave the figure unprinted.

benches/clocks.py also prints skew_PHASE_ns for every phase, the crossing of vddh/2 by the
complement less that by the true rail, the largest in magnitude over the run. The top switch opens
at the sampling instant, so the skew of φ1 has a goal of ±0.1 ns at every corner and temperature
(finding T1). With equal first stages in the channels, the complement of φ1 rose up to 0.63 ns late.
With the rated 75 fF on each exported port, the skewed first stages of ``ls_channel`` bring it
within 0.07 ns everywhere, from 0.060 ns early at ss and 27 °C to 0.063 ns late at ss and 125 °C. A
lighter load moves the skew at the fall of φ1 positive, by about 0.03 to 0.05 ns at no added load.
With the channels' first choice of first stages, 1.2 µm and 0.8 µm on side B and 1.25 µm and 1.0 µm
on side A, that skew was +0.022 ns at no load against -0.024 ns with 75 fF at ss and 125 °C
(``signoff sim signoff/mdac.toml clkgen_phases``). At ff and 125 °C it was -0.079 ns at no load, on
the generator before the join column, against -0.108 ns with 75 fF. No goal holds the skews of the
other phases, and ``make figures`` lists them.

.. list-table:: Skew of φ1 at the gates of stage1_core, before and after the skewed first stages, from ``signoff sim signoff/mdac.toml clkgen_phases`` on the generator before the change without the rated load and ``signoff run signoff/mdac.toml`` after it with the rated 75 fF on each exported port
   :header-rows: 1

   * - Corner
     - -40 °C, before
     - -40 °C, after
     - 27 °C, before
     - 27 °C, after
     - 125 °C, before
     - 125 °C, after
   * - tt
     - +0.327 ns
     - -0.006 ns
     - +0.379 ns
     - -0.014 ns
     - +0.455 ns
     - -0.011 ns
   * - ss
     - +0.461 ns
     - -0.046 ns
     - +0.533 ns
     - -0.060 ns
     - +0.631 ns
     - +0.063 ns
   * - ff
     - +0.226 ns
     - -0.055 ns
     - +0.261 ns
     - -0.053 ns
     - +0.316 ns
     - -0.056 ns
   * - sf
     - +0.334 ns
     - -0.028 ns
     - +0.388 ns
     - -0.034 ns
     - +0.461 ns
     - -0.038 ns
   * - fs
     - +0.319 ns
     - -0.022 ns
     - +0.372 ns
     - -0.017 ns
     - +0.448 ns
     - +0.023 ns

The bench ``clkgen_residue`` runs the ×2 residue of the extracted ``stage1_core`` with the phases of
the extracted ``clkgen``, wired as in ``clkgen_phases`` but without the rated load on the exported
ports, at 20 MHz and d = 0. The amplifier is the VCVS of ``core_residue``, with a DC gain of 1e5 and
one pole at 1 GHz gain-bandwidth, and the bench switches that hold ampinp and ampinn at vcm and
return the amplifier output to vcm run on the generator's own φ1 (finding N1). The input steps to
0 V, +0.4 V and -0.4 V differential in the gap before each phase 1, the first conversion clearing
the flip switch's memory, and ``benches/residue.py`` reads the gain error from the last two. A goal
holds it within 0.2 % at tt, ss and ff.

.. list-table:: Gain error of stage1_core with the phases of clkgen, before the change from the bench's first runs with ``signoff sim``, after it from ``signoff run signoff/mdac.toml``
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt, 27 °C
     - -0.205 %
     - -0.043 %
   * - ss, 125 °C
     - -0.200 %
     - -0.055 %
   * - ff, -40 °C
     - -0.074 %
     - -0.0005 %

The largest error, 0.055 % at ss, lies 0.045 % under 0.1 %, where the core with ideal phases gives
0.010 to 0.011 %. One run takes about 2 min 15 s on one thread.

The bench ``clkgen_startup`` starts every channel latch in the wrong state with ``.ic``, each
holding its phase high, and both latches of the early phases reset, with clk low and d = +1. ``benches/startup.py`` counts a switch on while its
true rail is above 10 % of vddh or its complement below 90 %. overlap_ns is the time after the
first 0.2 ns during which a switch of each group is on, low_ns the time during which every switch
is off before the first one turns on again, and release_ns the time at which it does.

.. list-table:: Start-up of clkgen from every latch wrong, from ``signoff run signoff/mdac.toml``
   :header-rows: 1

   * - Corner
     - overlap_ns
     - low_ns
     - release_ns
   * - tt, 27 °C
     - 3.85 ns
     - 2.18 ns
     - 6.34 ns
   * - ss, 125 °C
     - 5.70 ns
     - 3.12 ns
     - 9.17 ns

Both groups are off for at least 2.18 ns before the first phase is released. The overlap lasts while
the core pulls the wrong phases down in turn, the early phases and then the delayed ones, and it
stays under the 8 ns that two channel delays at their 3 ns limit and 2 ns of sensing and release
logic allow.

The bench ``clkgen_startup_sweep`` starts as ``clkgen_startup`` and moves clk's first rise from
4 ns to 11 ns in steps of 0.2 ns, across the first release. ``benches/transition.py`` counts from
the first release on. overlap_after_ns is the time during which a switch of each group conducts,
and runts counts the rails that leave their level by more than 5 % of vddh and return without
reaching 90 % of the other, and the rails that swing fully and back while their complement holds.
The bench ``clkgen_short_pulse`` runs at 20 MHz and gives clk one low pulse and one high pulse of
1 ns, shorter than a channel's delay, and the same script counts over the whole written run. It
also prints missed, the clk half periods whose early phase makes no full turn-on of its own. Goals
hold the overlap and the runts of both benches at zero at tt and ss (finding P1).

.. list-table:: Overlap and runts after the first release, before the held latches from ``signoff sim signoff/mdac.toml clkgen_startup_sweep clkgen_short_pulse`` with the first rise from 3 to 9 ns, after them from ``signoff run signoff/mdac.toml``
   :header-rows: 1

   * - Bench
     - Corner
     - Before
     - After
   * - clkgen_startup_sweep
     - tt
     - overlap in 8 of 31 runs, up to 2.71 ns, and 33 runts in 8 runs
     - none in 36 runs
   * - clkgen_startup_sweep
     - ss
     - overlap in 10 of 31 runs, up to 4.52 ns, and 55 runts in 11 runs
     - none in 36 runs
   * - clkgen_short_pulse
     - tt
     - no overlap, 2 runts
     - none
   * - clkgen_short_pulse
     - ss
     - no overlap, 2 runts
     - none

The 1 ns pulses are ignored. Where clk falls for that long during phase 1, φ1 still turns off,
turns on again once its delayed phase is off, and phase 2 does not rise, so missed counts the pulse
and the rest of the half period that it cut. The phases follow a single clk high or low time from 6.5 ns at tt
and 27 °C and from 9 ns at ss and 125 °C, each after settled phases (``signoff sim
signoff/mdac.toml clkgen_short_pulse --at pulse=...`` from 1 ns to 12 ns, in steps of 0.5 ns near
the edge). These are the shortest clk high and low times of the generator. The half period after a
short one was not run at these widths, so two short times in a row are not covered. Before the
latches, the review of the change found 4 ns at tt and 5 ns at ss on the schematic. The 20 MHz
clock gives 25 ns.

With vdd at 0 V the pull-downs of every channel are off, and each latch can rest in a latched state
whose low node settles where the leakages balance, near 0 V at ss and about half of vddh at ff. Its
inverters then conduct. The bench ``clkgen_powerup`` steers every latch into that state with
``.nodeset`` and prints the vddh current of the whole generator. The leak bench of ``ls_channel``
runs at 27 °C and leaves its operating point unsteered. It finds a latched state at every corner,
whose low node lets the first stage of side A conduct at tt, ss and fs. At tt and fs seven channels
draw 55.0 µA and 290.8 µA against the 55.4 µA and 297.0 µA of ``clkgen``.

.. list-table:: vddh current with vdd at 0 V, from ``signoff run signoff/mdac.toml``
   :header-rows: 1

   * - Corner
     - clkgen, vddh_off_ua, at the corner's temperature
     - ls_channel, vddh_off_na, at 27 °C
   * - tt
     - 55.39 µA at 27 °C
     - 7,851 nA
   * - ss
     - 0.0072 µA at 125 °C
     - 25,663 nA
   * - ff
     - 359.4 µA at -40 °C
     - 19.7 nA
   * - sf
     - 0.0016 µA at 27 °C
     - 0.23 nA
   * - fs
     - 297.0 µA at 27 °C
     - 41,548 nA

vdd must therefore come up before vddh, and go down after it. With vdd up, the core drives every
channel and no static path remains.

The bench ``clkgen_pin_decision`` holds clk low, so that φ2d stays high, steps dp and dn through
+1, 0, -1 and 0, and measures from each step at vdd/2 to each rail of each gated net that it moves
at vddh/2, at the ``clkgen`` pins with the gates of ``stage1_core`` as load. setup_ns is the slowest
of these delays and hold_ns minus the fastest, as in ``clkgen_decision``.

.. list-table:: Decision timing at the clkgen pins, from ``signoff run signoff/mdac.toml``
   :header-rows: 1

   * - Corner
     - setup_ns
     - hold_ns
   * - tt, 27 °C
     - 1.41 ns
     - -1.24 ns
   * - ss, 125 °C
     - 2.11 ns
     - -1.80 ns
   * - ff, -40 °C
     - 1.02 ns
     - -0.91 ns
   * - sf, 27 °C
     - 1.39 ns
     - -1.20 ns
   * - fs, 27 °C
     - 1.48 ns
     - -1.32 ns

Stage cores
-----------

A stage core is the array of one stage with the switches of its 1.5-bit MDAC, the eight of the
switch table in each half, the top switch drawn twice. Stage k has N/2\ :sup:`k-1` units per
capacitor. Its switch is ``tg_s1`` scaled by the capacitance of one of its capacitors over the
499.97 fF that ``tg_s1`` serves in the first stage, so that every stage samples with the time
constant of the first whatever the unit side. A width is rounded up until its fingers of at most 5
µm lie on the 10 nm grid. With the committed unit side the widths halve at each later stage, and
stage 1 uses ``tg_s1`` while the later stages use ``tg_s2`` to ``tg_s4``, which are drawn like
``tg_s1`` and placed only inside their cores. A switch twice or four times ``tg_s1`` is named
``tg_x2`` or ``tg_x4``, and any other size after its nfet width, such as ``tg_n17p76`` for 17.76
µm. The switch gates are ports of the core until the tile routes the phase nets to them.

The top switch carries both capacitors of its half at vcm, where a transmission gate conducts
least, so each core places two copies of its switch in parallel as the top switch. The copies
share the gate ports ``top_p_g`` and ``top_p_gb`` (and those of the n half), and a met3 track joins
their gate strips. The on-resistance bench of one switch therefore covers the top switch too.

.. list-table:: Switches of a stage core, for each half
   :header-rows: 1

   * - Switch
     - Strap b
     - Strap a, p half
     - Strap a, n half
   * - top
     - sum
     - vcm
     - vcm
   * - share
     - sum
     - ampinp
     - ampinn
   * - sample_s
     - Cs bottom
     - vinp
     - vinn
   * - sample_f
     - Cf bottom
     - vinp
     - vinn
   * - flip
     - Cf bottom
     - voutp
     - voutn
   * - dac_p
     - Cs bottom
     - vrefp
     - vrefn
   * - dac_z
     - Cs bottom
     - vcm
     - vcm
   * - dac_n
     - Cs bottom
     - vrefn
     - vrefp

The array stands at the top. The switches of each half stand under it in a block of columns and
rows, the p half under the sump trunk on the left and the n half as its mirror image on the
right. The p half's switches are mirrored so that their pfets face outwards, and the two halves
meet nfet to nfet. Column 0 of a half, beside its trunk, holds the two copies of the top switch
and the share switch alone, so the block has three rows at least. The other six fill the
remaining columns row by row from the array downwards in the order sample_f, flip, sample_s,
dac_z, dac_p and dac_n. The compiler takes the number of columns, from two to seven, that gives
the least area and can be wired.

Neighbouring switches of a row share their outer p+ ring. The n-wells of two rows must keep the
2.0 µm space of thick-oxide wells (nwell.8 in Magic's full rules), so the rows stand 0.31 µm
apart. Where switches stand above and below the gap, psdm and hvi fill it, and tap and met1 join
the two rings, so that the p+ rings of the whole block form one mesh.

Every switch has its capacitor side on strap b and its outside net on strap a. Vertical met3 tracks
run over each column, one track for each net, and drop a via2 onto the straps of that net. A
bottom-plate track rises to its met1 bus under the array and lands through a met2 pad and via1
where no bottom-plate wire of the array passes. Where the block is wider than the array, the buses
reach across it. The summing-node track of column 0 joins the top and share switches and reaches
met5 through a via3 and via4 over the top switch. The met5 turns in the channel between the array
and the block and rises to the array's trunk, so it crosses the bottom-plate tracks there and runs
along none. The outside nets fall to met2 buses under the block, which carry the ports. Each column
has a vddh track onto the n-well rings. The vss track of column 0 joins the p+ mesh to the vss bus
and, through a met4 tie, to the dummy ring's vss line. Where the block is wider than the array,
column 0 stands outside it, and the tie runs along the channel to below the line before it rises
into it. Each gate strip keeps a place for a via stack of met2 and met3 clear of every track, where
the tile's phase nets will reach it. The n half's wiring is the mirror image of the p half's, apart
from the bus rows that the swapped references reach.

The summing node and the amplifier input are the core's sensitive nets. A capacitance from
either to vout is a parasitic feedback capacitor, and one femtofarad of it costs 0.2 % of gain
in stage 1. The sensitive tracks keep 1.2 µm from every bottom-plate, vin, vout and reference
track, in their own column and across the ring to the next, and column 0 holds none of those.
The bus rows under the block run from the top in the order ampin, vcm, vin, vout, vrefp, vrefn,
vddh and vss. The ampin rows reach only under column 0, whose tracks are the summing node, vcm,
ampin, vddh and vss, so no signal track crosses them, and the vcm row parts them from every other
signal row. The amplifier reaches ampinp and ampinn from the outer sides of the core, where the
vout rows also end 2.4 µm lower, so the tile's route of ampin must keep a vss or vcm wire between
it and vout in the same way.

.. list-table:: Ports of a stage core
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - vinp, vinn
     - met2
     - differential input, to sample_s and sample_f
   * - vrefp, vrefn, vcm
     - met2
     - DAC references and common mode, to the DAC switches and top
   * - sump, sumn
     - met5
     - summing nodes on the array's trunks
   * - ampinp, ampinn
     - met2
     - amplifier inputs, to share, at the outer edges under column 0
   * - voutp, voutn
     - met2
     - amplifier outputs, to flip
   * - SWITCH_HALF_g, SWITCH_HALF_gb
     - met1
     - nfet and pfet gate of each switch, for example ``dac_p_n_g``
   * - vddh
     - met2
     - n-well rings of the switches
   * - vss
     - met2
     - p+ rings and the dummy ring

.. list-table:: Stage cores as built from the committed stages.toml
   :header-rows: 1

   * - Core
     - Units
     - C
     - nfet
     - pfet
     - Columns by rows of a half
     - Size
   * - stage1_core
     - 8
     - 499.97 fF
     - 3 × 5 µm
     - 6 × 5 µm
     - 3 by 3
     - 71.93 µm by 82.74 µm
   * - stage2_core
     - 4
     - 249.98 fF
     - 2 × 3.75 µm
     - 3 × 5 µm
     - 3 by 3
     - 52.97 µm by 82.74 µm
   * - stage3_core
     - 2
     - 124.99 fF
     - 1 × 3.75 µm
     - 2 × 3.75 µm
     - 3 by 3
     - 43.49 µm by 78.99 µm
   * - stage4_core
     - 1
     - 62.50 fF
     - 1 × 1.88 µm
     - 1 × 3.75 µm
     - 4 by 3
     - 51.45 µm by 64.61 µm

Each device of a switch takes the fewest fingers of at most 5 µm. The two straps need a finger of
1.43 µm at least, and the fingers from 1.57 µm to 1.63 µm cannot hold them either, because their
via1 cuts do not fit both straps. The compiler widens a finger to the next width that holds both,
so 1.60 µm, which units of 5 µm give stage 4, becomes 1.65 µm. The nfet of stage 4 is 1.875 µm
scaled and 1.88 µm on the 10 nm grid. The first stage never takes a switch smaller than
``tg_s1``, whose on-resistance the specification bounds, so a unit side that gives less than
499.97 fF keeps ``tg_s1`` in stage 1 and scales the later stages from their own capacitance.

A switch narrower than those of the committed arrays leaves its column too little room for its
tracks to land between the array's bottom-plate wires, as with unit sides of 2 µm to 3 µm. The
compiler then spreads the columns by 1, 2 or 4 µm, takes the block of least area that can be
wired, and joins the rings of neighbouring switches over the gap in tap and met1, with psdm and
hvi over the whole gap. The tap and met1 span the rings' height only, inside their implant and
hvi. With the committed unit side every core is wired without a spread. A copy built with a 2 µm
unit side (``tests/cases/stages_two.toml``), whose cores all take a spread, passed drc and lvs in
``signoff run signoff/mdac.toml --only drc,lvs`` with the cell list of that build, and the unit
tests hold its cores to the implants check.

The figures below come from ``signoff run signoff/mdac.toml``, which extracts each core with
Magic and runs the bench ``core_residue`` on the four extracted cores at tt, ss and ff. The
bench is a ×2 conversion of each core with a differential VCVS amplifier of gain 1e5 and one pole
at 1 GHz gain-bandwidth, bench switches that hold ampin at vcm and return the amplifier output to
vcm during phase 1, bench phase sources with 0.5 ns edges and a 50 ns period, and three
conversions at d = 0 with a differential input of 0, +0.4 V and -0.4 V. The output reset stands in
for the stage that shares the amplifier during phase 1. Without it the bench amplifier, whose pole
lies at 10 kHz, keeps the last residue through phase 1, and a capacitor between ampin and vout
carries it into the next conversion. A ``[[goal]]`` holds each core at 0.2 % at every corner.
``benches/residue.py`` prints gain_error_pct, \|G/2 - 1\| × 100 with G the slope between the two
last conversions, and gain_dev_pct, its signed value.

.. list-table:: Residue gain error of the extracted stage cores from ``signoff run signoff/mdac.toml``
   :header-rows: 1

   * - Core
     - Area
     - Wiring
     - tt
     - ss
     - ff
   * - stage1_core
     - 5,951.49 µm²
     - 761.68 fF
     - 0.0103 %
     - 0.0097 %
     - 0.0111 %
   * - stage2_core
     - 4,382.74 µm²
     - 502.56 fF
     - 0.0087 %
     - 0.0084 %
     - 0.0096 %
   * - stage3_core
     - 3,435.28 µm²
     - 359.45 fF
     - 0.0082 %
     - 0.0082 %
     - 0.0094 %
   * - stage4_core
     - 3,324.18 µm²
     - 303.41 fF
     - 0.0515 %
     - 0.0459 %
     - 0.0596 %

Every gain deviation is positive. The schematic netlists give +0.0142 %, +0.0135 %, +0.0149 % and
+0.0138 % at tt (``signoff sim signoff/mdac.toml core_residue --corner tt --schematic``), so the
wiring of stages 1 to 3 adds nothing that the bench resolves. Stage 4 has the least Cf, 62.50 fF,
and its array's own coupling from each summing node to the bottom plates moves it most.

``make check-residue`` holds the bench against a hand calculation. It runs the bench on the
schematic netlist of ``stage1_core`` with the kit's tt models at 27 °C, once as it is and once
with 2.5 fF from ampinp to voutp and from ampinn to voutn. A parasitic feedback capacitor Cx
makes the gain (Cs + Cf)/(Cf + Cx), so G should fall by 0.009951, and ngspice gave 0.009953. The
check fails beyond 10 % of the predicted change.

``make coupling`` reads the extracted netlists of the last sign-off with ``checks/coupling.py`` and
prints the capacitance between the named nets of each core in fF. A row marked added gives the
core's figure less that of its array alone, and a row marked array the array's own. Before the
change of the bus rows the same script gave 2.588 fF, 1.920 fF, 1.575 fF and 1.869 fF from ampinp
to voutp in stages 1 to 4.

.. list-table:: Extracted coupling of the stage cores in fF from ``make coupling``
   :header-rows: 1

   * - Pair
     - stage1_core
     - stage2_core
     - stage3_core
     - stage4_core
   * - array
     - caparray_32
     - caparray_16
     - caparray_8
     - caparray_4
   * - ampinp to voutp
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - ampinn to voutn
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - sump to voutp
     - 0.000
     - 0.000
     - 0.000
     - 0.010
   * - sumn to voutn
     - 0.000
     - 0.000
     - 0.000
     - 0.010
   * - sump to csp
     - 11.050
     - 5.806
     - 3.122
     - 1.866
   * - sump to cfp
     - 10.933
     - 5.717
     - 3.061
     - 1.578
   * - sumn to csn
     - 11.142
     - 5.815
     - 3.120
     - 1.557
   * - sumn to cfn
     - 11.165
     - 5.876
     - 3.199
     - 1.779
   * - sump to vinp
     - 0.005
     - 0.023
     - 0.023
     - 0.018
   * - sumn to vinn
     - 0.005
     - 0.023
     - 0.023
     - 0.018
   * - ampinp to vinp
     - 0.002
     - 0.002
     - 0.002
     - 0.002
   * - ampinn to vinn
     - 0.002
     - 0.002
     - 0.002
     - 0.002
   * - sump to csn
     - 0.490
     - 0.405
     - 0.374
     - 0.254
   * - sump to cfn
     - 0.512
     - 0.432
     - 0.410
     - 0.127
   * - sumn to csp
     - 0.501
     - 0.394
     - 0.348
     - 0.093
   * - sumn to cfp
     - 0.519
     - 0.415
     - 0.370
     - 0.333
   * - sump to csp, added
     - 0.036
     - 0.141
     - 0.132
     - 0.227
   * - sump to cfp, added
     - 0.040
     - 0.174
     - 0.192
     - 0.206
   * - sumn to csn, added
     - 0.034
     - 0.115
     - 0.123
     - 0.190
   * - sumn to cfn, added
     - 0.044
     - 0.162
     - 0.188
     - 0.227
   * - sump to csp, array
     - 11.014
     - 5.665
     - 2.990
     - 1.639
   * - sump to cfp, array
     - 10.893
     - 5.543
     - 2.869
     - 1.371
   * - sumn to csn, array
     - 11.107
     - 5.700
     - 2.997
     - 1.367
   * - sumn to cfn, array
     - 11.121
     - 5.714
     - 3.010
     - 1.553
   * - sump to csn, array
     - 0.483
     - 0.394
     - 0.349
     - 0.220
   * - sump to cfn, array
     - 0.497
     - 0.407
     - 0.363
     - 0.063
   * - sumn to csp, array
     - 0.493
     - 0.381
     - 0.325
     - 0.061
   * - sumn to cfp, array
     - 0.512
     - 0.400
     - 0.344
     - 0.297

``make check-coupling`` compares one pair with a hand estimate from its drawn run length and
spacing. It takes the two facing met2 bus rows of ``stage1_core`` with the longest common run,
vrefn and vrefp, 71.93 µm side by side 0.4 µm apart. Magic's sidewall rule for met2 gives
50/(s + 0.3) aF/µm, 71.4 aF/µm at 0.4 µm, so 5.138 fF, and the two crossings of a met3 track over
the other row add 0.193 fF. The extraction gives 5.325 fF, 0.1 % below the estimate of 5.331 fF.
The check fails beyond 30 %.

The bench ``settling`` samples a 1 V differential step on the extracted ``stage1_core`` at ss and
-40 °C, where the switches conduct least. The top and sampling switches are on, the step comes
after they have settled, and then φ1 falls and φ1d 1 ns later with 0.5 ns edges.
``benches/settling.py`` prints settle_ns, the time from the middle of the step until the
differential voltage across Cs and across Cf stays within 2\ :sup:`-13` of the step, tau_ns, the
time between the error's last falls through 10 % and 0.1 % of the step over ln 100, and the step
of the summing nodes' common mode and difference when the top switch opens. top_charge_fc is the
common-mode step times the nominal 1 pF of Cs and Cf. At ss the kit makes each capacitor 576.6 fF,
so the charge is up to about 20 % more than this figure.

.. list-table:: Sampling of the extracted stage1_core at ss and -40 °C
   :header-rows: 1

   * - Top switch
     - settle_ns
     - tau_ns
     - Common-mode step
     - Differential step
   * - one ``tg_s1``
     - 11.80 ns
     - 1.32 ns
     - 5.96 mV
     - 0.037 mV
   * - two ``tg_s1`` in parallel, as built
     - 7.81 ns
     - 0.86 ns
     - 11.26 mV
     - 0.094 mV
   * - an ideal switch
     - 4.21 ns
     - 0.46 ns
     - 0.000 mV
     - 0.000 mV

The row of two switches comes from ``signoff run signoff/mdac.toml``. The other rows come from
``signoff sim signoff/mdac.toml settling --corner ss --at temp=-40`` on the cores of the previous
version, with one top switch, and on the same core with both top switches held open and
``tests/cases/settling_ideal_top.sp`` closing an ideal switch of 1 Ω in their place. Both cores
settle within the 23 ns of phase 1 at 20 MHz. The second copy cuts the settling time by a third and
doubles the charge that the opening top switch leaves on the summing nodes. That charge is nearly
the same on both halves, since the summing nodes stand at vcm and not at the signal, so it moves
the amplifier's common-mode input by 11 mV and the differential output by 0.094 mV, an offset
that the stage's redundancy absorbs. The cores keep the two copies. The sampling time constant
through the bottom switch, its capacitor and the top switch on two capacitors is
R\ :sub:`bottom`\ C + R\ :sub:`top`\ 2C, and ``tests/test_settling.py`` holds it against the
extracted ``tg_s1``'s on-resistance from the bench ``ron`` within 5 %.

Supplies and power-up
~~~~~~~~~~~~~~~~~~~~~

Every switch has its pfet in an n-well on vddh. While vddh lies more than a diode drop below
vrefp, vin or vout, those wells are forward biased. With vddh at 1.0 V, the references and vin at
their full-scale values and the gates off, the kit's models give 70.3 mA out of the wells into the
vddh supply of ``stage1_core`` at tt (``make review-powerup``). The current falls below 2 µA once
vddh reaches 1.6 V. vddh must therefore come up before, and go down after, the references, the
input and the amplifier.

