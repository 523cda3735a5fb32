Compiled cells
==============

Besides the capacitor arrays of the user guide, ``plaxel build`` compiles the first-stage switch
``tg_s1`` and two small cells of the clock generator, ``inv_lv`` and ``rpoly_s1``. They are drawn
from the leaves ``Mos``, ``GuardRing`` and ``HighPoResistor``, which draw every shape from the
crate's own table of the kit's rules and list their devices with the kit's model names. No cell
of the kit is copied or placed.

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
hvi covers the same area. Its one port is the tap.

``HighPoResistor`` draws res_high_po of one of the widths that the kit models (0.35, 0.69, 1.41,
2.85 and 5.73 µm) with its body under the poly-resistor marker. A head of 2.08 µm beyond each
end holds contact slots of 0.19 µm by 2 µm, li and met1. Rpm and psdm reach 0.2 µm beyond the poly
and at least 1.27 µm across it, and npc 0.095 µm beyond it. The device is written with its
length only, since the width is in the model's name. Its ports are r0, r1 and the substrate b.

tg_s1
-----

``tg_s1`` is the transmission gate that the plan uses at every switch position of the first
stage. Its gates swing between vss and vddh. The nfet stands left of the pfet with their
diffusions side by side. The pfet lies in an n-well ring on vddh, and a p+ ring on vss encloses
both. Two met2 straps across all the source and drain columns join the sources to ``a`` and the
drains to ``b``.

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
     - 114.14 µm² (12.42 µm by 9.19 µm)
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

In the extraction of ``signoff run signoff/mdac.toml`` the wiring adds 9.23 fF to ``a`` and 8.27 fF to ``b``. Of these, 5.15 fF
join ``a`` to ``b``, because each strap crosses the other terminal's columns. The junctions of the
diffusions come on top of this in the device models.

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
the ring. The cell measures 2.14 µm by 15.95 µm, 34.13 µm².

``tests/test_rpoly.py`` runs ``benches/rpoly.sp`` on the committed netlist with the kit's tt
models at 27 °C and 0.1 V across the resistor. The run gives 10.91 kΩ, and the sum of the body
and head terms of the kit's model, which the test computes, agrees within 1 %. Each 10 fF of gate load then adds 0.075 ns (0.69
RC) to a section. The length of 10 µm is a first value, and the sizing of the clock generator
sets the final length and load.
