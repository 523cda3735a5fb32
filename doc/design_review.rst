Design review
=============

The plan of Plaxel was reviewed once before any design work, from the requirements and the plan
alone, and a second time by reading the plan and the specification. The change of floorplan that
the stage cores brought was reviewed a third time before they were drawn, and the extracted stage
cores a fourth time, against the residue gain that the tile must hold. Each finding below
gives the case that fails, the change that the design carries for it, and the test or run that
covers it. A finding whose part is not built yet says so, and its item stays in
``signoff/pending``.

First review
------------

The figures of the first review (the gain errors of 13 % and +1.90 %, the memory of -0.125 %,
the Monte Carlo 3σ of 0.126 % and 0.045 %, and the run times of R7) come from schematic runs of
the plan's review, which are not in this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The x2 residue bench with a pure voltage-controlled source of gain 1e5 does not run: the
       loop through the flip and share switches has two poles near 4 to 5e10 rad/s and almost
       no phase margin, so the time step collapses at the first phase-2 edge. Without a hold on
       the amplifier inputs during phase 1 the open-loop output runs to -6.1 V and the gain error
       reads 13 %.
     - The bench amplifier has a DC gain of 1e5 and one pole at 1 GHz gain-bandwidth, and bench
       switches hold the amplifier inputs at vcm during phase 1. The datasheet states both.
     - The residue bench at TT (gain_error) and its run time. Not built yet.
   * - R2
     - high
     - With one inverting driver per side, the complement of phase 1 rises 1.2 ns before phase 1
       falls at TT, so the sampling pfets open before the top switch although the true rails show
       a positive advance. The gain error reads +1.90 %.
     - The fall of each delayed phase is released only after the early phase and its complement
       have both switched at the switch gates. The advance is measured across the true and
       complement rails and holds at every corner and temperature.
     - The clocks bench (advance) and the residue bench (gain_error). Not built yet.
   * - R3
     - high
     - A level-shifter channel with one inverting driver per side misses 3 ns at SS and 125 °C.
     - The channel is a latch with a two-stage buffer on each side. Its last stage is sized for
       its edge into 200 fF, and its latch for the least energy at no extra area, which leaves
       42 % of the delay limit at ss and 125 °C.
     - The shifter bench on the extracted ``ls_channel`` in ``signoff run signoff/mdac.toml``,
       ls_delay 1.45 ns at ss and -40 °C and 1.75 ns at 125 °C, and ls_delay_corners at the
       other corners. The sizing runs of ``make size-shifter``.
   * - R4
     - high
     - With 2 µm pull-downs the halved-pull-down fault still meets 3 ns, so it cannot be caught,
       and an output that never switches would void the run rather than fail it.
     - The channel is sized for itself, never for the fault, and the locked pending list keeps a
       row for a fault that stays uncaught. The pull-downs are 1.5 µm (layout finding L4). The
       shifter bench reports an output that does not cross within its window as the window
       length, which fails the row.
     - The fault half_pulldown, caught by ls_delay in ``signoff run signoff/mdac.toml`` with
       3.023 ns at ss and -40 °C, and ``tests/test_shifter.py``.
   * - R5
     - high
     - The flip switch's turn-off charge reaches the amplifier input through the share switch,
       which opens on the same edge, and returns in the next conversion as a memory of -0.125 %
       of the previous output.
     - The flip switch is clocked by the delayed phase 2, so the share switch opens first. The
       residue bench starts with a conversion at zero input.
     - The residue bench with the preceding conversion at +0.4 V and at -0.4 V. Not built yet.
   * - R6
     - high
     - Magic's rule capm.8 flags a via2 under a unit. The kit's KLayout deck with its front-end
       rules on also flags met2 closer than 1.2 µm under a top plate, which the sign-off's run
       does not.
     - Each bottom plate carries its via2 on a tab outside the top plate, and ordinary met2 rules
       apply under the array. The bottom-plate wires are spread to 1.2 µm where a column has
       room.
     - DRC of ``caparray_4`` to ``caparray_32``, clean in the sign-off. The first-stage tile is
       not built yet.
   * - R7
     - high
     - At a 10 ps step the 51 transients of the tile would take about 60 minutes on two cores.
     - A maximum step of 50 ps with breakpoints at the clock edges, short benches, and a CI
       budget of 45 minutes, to be replaced by measured run times of the extracted tile.
     - CI wall time on two cores. The tile benches are not built yet.
   * - R8
     - medium
     - Decisions dp = dn = 1 close the vrefp and vrefn switches onto one Cs, and with vddh up and
       vdd down every shifter latch holds a random state.
     - The decision is decoded in the vdd logic so that both high select vcm, and the datasheet
       states that vdd comes up before vddh.
     - A residue bench case with dp = dn = 1 and its supply current. Not built yet.
   * - R9
     - medium
     - The next-release rows on the locked pending list mean that no first release can be cut.
     - Kept on purpose. The list holds every item that is not built.
     - The pending list printed by CI.
   * - R10
     - medium
     - A capacitor written as one device with m = 8 makes the kit's mismatch term divide by one
       unit's area, and the Monte Carlo 3σ reads 0.126 % instead of about 0.045 %.
     - The netlister writes every unit as its own instance.
     - The netlister test ``every_unit_is_its_own_instance``. The Monte Carlo row gain_mc is not
       built yet.
   * - R11
     - medium
     - A clock generator in line with the switch row stretches the tile to about 118 µm by
       136 µm, over the 15,000 µm² limit.
     - The clock generator stands beside the array, to its left.
     - The area row from the GDS of the tile. Not built yet.
   * - R12
     - low
     - The ungated φ2d channel carried the load of one DAC switch while each gated copy drives
       two.
     - The dummy load of the φ2d channel equals two DAC switches.
     - phases_phi2d_delay against phases_gated_delay of ``clkgen_phases`` in ``signoff run
       signoff/mdac.toml``. The dummy is left out since the flip switches moved to φ2d (G4 below).

Second review
-------------

The second review read the plan and the specification and simulated nothing. Cases 1, 3 and 4
concern the clock generator and the tile, which are not built, so each rule below is part of the
description of that block and the case has its own row in ``signoff/pending``. Case 2 is shown by
the deck ``tests/cases/review/sense_well.sp``, which ``make review-sense-well`` runs with the
kit's tt models at 27 °C. In that run a pfet_g5v0d10v5 of 1 µm by 0.5 µm with its source at
1.8 V draws 2.99 mA into an n-well held at 0 V, 0.21 mA with the well at 0.9 V and 48 pA with
the well at 1.5 V.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R13
     - high
     - The nonoverlap loop senses the three gated φ2d nets but not the ungated φ2d of the flip
       switches, which carries twice their load and more once the later stage is attached. Phase
       1 can then rise while a flip switch is still on, and sample_f joins vin to vout.
     - φ2d and its complement are also sensed at the far end of their route, and phase 1 rises
       only after both have switched. The clocks bench loads φ2d with the later stage and the
       comparators.
     - ``clkgen_core`` senses φ2d and its complement (see below). The clocks bench (gap) with
       the later-stage load is pending with the tile.
   * - R14
     - high
     - The sense inverters are thick-oxide devices supplied from vdd. In the vddh n-well ring,
       the required power-up order (vdd before vddh) forward-biases each pfet's source junction,
       feeds vddh from vdd and injects into the substrate.
     - The sense inverters' pfets stand in their own n-well tied to vdd, apart from the vddh
       well, and the rings check knows both wells.
     - The deck above shows the current. ``clkgen_core`` puts the sense pfets in a vdd well
       (see below).
   * - R15
     - medium
     - The decisions are gated in the vdd logic ahead of the level shifters, so they must be valid
       one channel delay (about 2.2 ns at SS) earlier than the switch gates suggest. A decision
       that uses its whole budget lets dac_z open as dac_p closes, with no gap between them.
     - The setup and hold of dp and dn are specified at the tile pins against φ2d at the gating
       logic, and the channel delay is taken from the comparator budget. The RC delay grows if
       too little remains.
     - A clocks bench case with a late decision. Pending as
       ``unbuilt:cell:stage1_tile:decision_timing``.
   * - R16
     - medium
     - The tile has no phase outputs, so a second stage that shares the amplifier can only be
       timed from clk. It then closes its share switch while the tile's share switch is still
       on, which joins the two summing nodes.
     - The four phases and their complements become output ports with a stated maximum load.
       The clocks bench applies that load, and the residue bench times its amplifier-input
       switches from these ports.
     - ``clkgen_phases`` in ``signoff run signoff/mdac.toml`` drives the gates of
       ``stage1_core`` from the phase ports of ``clkgen``. The tile's ports, their stated load and
       the residue bench are pending as ``unbuilt:cell:stage1_tile:phase_ports``.

Findings in layout
------------------

Rules that the plan did not foresee changed the cells while they were drawn. L1 and L2 are
covered by the DRC and LVS of the four arrays in ``signoff run signoff/mdac.toml``, L3 by
the DRC of ``inv_lv`` in the same run, and L4 by the shifter bench of the same run. The case of
L1 is kept as the patch ``tests/cases/review/tab_037.patch``. Applied to a copy and followed by
``make build`` and ``signoff run signoff/mdac.toml --only drc``, it gave 64 capm.8 errors in
``caparray_32``, two at each of its 32 active units, and 8, 16 and 32 in the smaller arrays. The
case of L2 comes from LVS runs while the array was drawn, which are not in this repository. The
case of L3 comes from the first DRC run of ``inv_lv`` while it was drawn, which is not in this
repository either. It gave one m1.6 error in KLayout's deck and three met1.6 errors in Magic's.
The case of L4 is kept as the patch ``tests/cases/review/first_latch.patch``. Applied to a copy
and followed by ``make views`` and ``signoff run signoff/mdac.toml --only spec``, it gave 2.40 ns
at ss and -40 °C and 2.87 ns at ss and 125 °C.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - ID
     - Case
     - Change
   * - L1
     - Magic measures capm.8 from its via2 contact, which it reads as the cut grown by 40 nm, so a
       cut 0.1 µm from a top plate fails. Every active unit failed with a tab of 0.37 µm.
     - The cut stands 0.14 µm clear of the top plate and the tab reaches 0.41 µm below it. The
       unit pitch across the tabs is 7.19 µm instead of 7.15 µm.
   * - L2
     - Magic does not stack a via4 on a top-plate via3. A via4 over a unit's contact left that
       unit's top plate unconnected in LVS.
     - The summing-node trunks stand over the gaps beside the outer columns, and every row's met4
       strip reaches both of them.
   * - L3
     - A single-finger gate of 0.15 µm takes one contact, and the met1 over it (0.29 µm by 0.26
       µm) falls under the least met1 area of 0.083 µm² (m1.6). By the same rule the met1 of a
       source or drain of the least finger width of 0.42 µm would fail, which no cell drew.
     - The gate strip of a transistor grows along the bar, and a source or drain column grows
       downwards, until each holds the least area. The unit tests of ``Mos`` hold both at finger
       widths of 0.42, 1 and 5 µm.
   * - L4
     - The plan's latch, pull-downs of 0.84 µm and latch pfets of 0.5 µm by 1 µm, meets 3 ns at ss
       and 125 °C with 4 % to spare on the extracted channel, where the plan's schematic runs gave
       1.74 to 2.16 ns. A source or drain of a narrow device holds one contact, which Magic
       extracts at 585 Ω on p diffusion and 185 Ω on n diffusion, and the junctions and the
       wiring of 3.4 to 3.6 fF roughly double the capacitance of a latch node.
     - The pull-downs are 1.5 µm, the height of the last stage's fingers, and the latch pfets
       0.42 µm by 0.5 µm, which pull up faster and keep the fight short at fs and -40 °C. The drops
       are 0.2 µm wide between their pads. The sizing deck of ``make size-shifter`` carries the
       junction areas and the extracted wiring capacitance of each node.

Third review, the stage cores
-----------------------------

The plan stands the sixteen switches of the first stage in one row under the array. Sixteen
``tg_s1`` in a row are about 190 µm wide against an array of 69 µm, so the stage cores stack each
half's switches in a block of columns and rows under the array, wire them with met3 tracks over
the block, make every switch gate a port, scale the later stages' fingers and compute the unit
count from the noise budget. A review with no part in the design worked failing cases through
this change from the plan, the specification and the change alone, before the cores were drawn.
It checked fragments with the kit's KLayout deck and Magic's full rules, extracted fragments and
the four arrays with Magic, and ran schematic decks of the switches. Those runs are not in this
repository. The case of D1 is kept as the patch ``tests/cases/review/rows_shared.patch``. Applied
to a copy and followed by ``make build`` and ``signoff run signoff/mdac.toml --only drc``, it
gave 10 nwell.2a errors in KLayout's deck, 10 nwell.2a errors and 20 nwell.8 errors in Magic's
rules in ``stage1_core``. The unit test ``tests/test_patches.py`` fails when a kept case or
fault no longer applies exactly to a clean copy of the source.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - Rows of switches that share their p+ ring stand 8.65 µm apart in stage 1, and the n-wells
       of two rows come 1.15 µm apart. Both decks flag nwell.2a (1.27 µm) and Magic nwell.8, the
       2.0 µm between thick-oxide wells. Two halves whose pfets face the centre fail the same way
       at the seam.
     - Rows stand apart by the well space, 0.31 µm for ``tg_s1``, with psdm, hvi, tap and met1
       across the gap. The p half's switches are mirrored, so the halves meet nfet to nfet.
     - DRC of the four stage cores in ``signoff run signoff/mdac.toml``, the unit test
       ``thick_oxide_wells_of_two_switches_touch_or_keep_their_space`` and the case above.
   * - D2
     - medium
     - Wiring the n half as a pure mirror of the p half joins its dac_p switch to vrefp. Layout and
       netlist would agree, LVS would pass, and the residue bench at d = 0 would not see it.
     - Each half takes its nets from the switch table, with the n half's references swapped.
       Only the track positions are mirrored.
     - The unit tests ``switch_set_follows_the_switch_table`` and
       ``first_core_binds_every_switch_to_its_nets``, and LVS. A residue case at d = +1 and -1 is
       not built yet, with the gain_error row.
   * - D3
     - medium
     - The change left open which tracks run beside a summing-node track. A met3 track 0.3 µm
       away couples 0.106 fF/µm. With bottom-plate tracks on both sides of both summing-node
       tracks, the gain error of stage 1 reads 0.213 to 0.230 %, over the limit of 0.2 %.
     - Column 0 of each half holds the top and share switches alone, so no bottom-plate track
       runs there. No bottom-plate, vin or vout track comes within 1.2 µm of a summing-node
       track. The summing node reaches met5 over the top switch and turns in the channel, with
       no met4 bar.
     - The unit test ``summing_node_tracks_keep_their_clearance_from_signals_only`` and the
       extracted coupling in "Compiled cells", section "Stage cores", 0.026 fF to csp and 0.040 fF
       to cfp added in stage 1.
       The gain_error row of the tile is not built yet.
   * - D4
     - medium
     - The first stage kept ``tg_s1`` whatever N the budget gave. At ss and -40 °C a 1 V step on
       the bottom plates settles within 9.5 µV in 23 ns for N = 16, but only within 2.85 mV for
       N = 32 and 49.7 mV for N = 64.
     - Every stage's switch is ``tg_s1`` scaled by its units over eight, so every stage samples
       with the time constant of the first.
     - The unit test ``switches_scale_with_their_units``. Only ``tg_s1``
       has an on-resistance bench.
   * - D5
     - low
     - A via2 in a met3 track of 0.3 µm has 0.05 µm of enclosure, under the 0.065 µm of m3.4. A
       via2 centred on a via1 row near the strap edge has 0.03 µm of met2 enclosure, under the
       0.04 µm of via2.4.
     - Tracks are 0.33 µm wide, and each via2 stands at the middle of its strap.
     - DRC of the four stage cores.
   * - D6
     - low
     - The gate strips lie inside the met1 rings, so a phase net can reach one only through a
       via1 and a met3 jog over it, and the tracks may take every such place.
     - Each gate strip keeps a place for a via stack of met2 and met3 clear of every track. With
       these places, blocks of two columns of stages 3 and 4 cannot be wired, and those cores
       take three and four columns. The first build of the cores, before the places were kept,
       gave 3,015.63 µm² and 2,418.68 µm², and the cores now measure 3,421.81 µm² and 2,887.88
       µm².
     - The unit test ``every_gate_strip_keeps_room_for_a_via_stack``. The tile's phase routing
       is not built yet.
   * - D7
     - low
     - The last gates of φ1d, φ2d and the gated φ2d nets lie inside the block, where no sense
       inverter fits, and a vdd well must keep 2.0 µm from the vddh wells.
     - Left to the tile. Each sensed route runs on past its last gate to a sense column at the
       edge of the block.
     - The clocks bench of the tile, pending with the tile. The sense inverters of
       ``clkgen_core`` sit in their own vdd well and sense φ2d too (see the runs of the clock
       generator core).
   * - D8
     - low
     - The change gave the least finger as about 1.3 µm, the height of the two straps alone. With
       the enclosure of via1 in the column's met1 it is 1.43 µm with one via1 for each strap.
     - The compiler derives the least finger from the strap and via geometry, 1.43 µm, and
       refuses a narrower one.
     - The unit test ``widths_off_the_grid_or_too_short_for_the_straps_are_refused``. No cell
       draws a switch of that width, so no DRC or LVS run covers it.
   * - D9
     - low
     - The budget holds at 300 K. At 125 °C, 2kT/C of 500 fF is 10.7 % over Δ²/12, and a budget
       at 398 K gives N = 16.
     - Kept at 300 K, as the plan states. The temperature is a key of ``stages.toml``, and the
       user guide says at which temperature the budget holds.
     - The noise tests, and ``make check-noise`` at the budget's temperature.
   * - D10
     - low
     - ``stages.toml`` had no budget keys, its first_stage_units competed with the computed N, and
       at 10 bits N = 1 would be raised to 8 without a word.
     - The budget keys are in ``stages.toml``, first_stage_units is refused as an unknown key, and
       the build says when the stage count set N.
     - The tests of the configuration and the noise module.
   * - D11
     - low
     - The change named no ports for the summing nodes, which are ports of the tile.
     - sump and sumn are ports on the met5 trunks.
     - LVS of the four stage cores.

The review found no failure in these cases. The met3 tracks over the thick-oxide switches, a
via2 over the via1 pair at the middle of a strap, a met4 pad with via4 onto the met5 trunk and
a landing on a bottom-plate bus between two wires passed both decks. The halved switches settle
alike, with a worst on-resistance at ss and -40 °C of 880 Ω, 1,791 Ω, 3,601 Ω and 7,416 Ω for
stages 1 to 4 and 3RC of 1.32 to 1.39 ns. Fourteen bits need 128 units, which the build
refuses. The review did not simulate charge injection, clock feedthrough or the settling of the
amplifying phase, and did not route the phase nets or their shields.

Fourth review, the extracted stage cores
----------------------------------------

The fourth review ran the ×2 residue bench of "Testbenches" on the extracted stage cores, before
the first-stage tile is drawn. S1 to S5 are the findings of the review of the stage cores that
started it, under the same names. S6 and S7 came up while
they were repaired. A review with no part in the design then worked failing cases through the
change (the ampin class and bus order, the doubled top switch and the switches sized by
capacitance) from the requirements and the change alone, with builds at other unit sides, its own
ngspice decks and the extracted cores. Its runs are not in this repository, and its findings are
S8 to S13. Each case below names the run that shows it. The case of S1 is kept as the
patch ``tests/cases/review/ampin_buses.patch``, which puts the bus rows back in the order of the
previous version. Applied to a copy and followed by ``make views``, ``signoff run
signoff/mdac.toml --only pex``, ``signoff sim signoff/mdac.toml core_residue --corner tt`` and
``make coupling``, it gave the figures of S1. The case of S5 is the deck
``tests/cases/review/powerup.sp``, which ``make review-powerup`` runs with the kit's tt models.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - The ampin and vout bus rows run side by side 0.4 µm apart under the switch block, and
       ampin is not in the summing-node class of the track rules. The extraction puts 2.588 fF,
       1.920 fF, 1.575 fF and 1.869 fF from ampinp to voutp in stages 1 to 4, a parasitic
       feedback capacitor across the amplifier. The residue bench gives -0.494 %, -0.738 %,
       -1.210 % and -2.790 % at tt.
     - ampin joins the summing node as a sensitive net, which keeps 1.2 µm from every
       bottom-plate, vin, vout and reference track, across columns too. The bus rows run ampin,
       vcm, vin, vout, vrefp, vrefn, vddh and vss from the top, and the ampin rows reach only
       under column 0, which holds no signal track. The extraction finds no capacitor between
       ampin and vout, and the residue gain error is at most 0.011 % in stages 1 to 3.
     - ``core_residue`` and its goals in ``signoff run signoff/mdac.toml``, ``make coupling`` and
       ``make check-residue``
   * - S2
     - medium
     - The switch of a stage follows its unit count, so a 30 µm unit side puts ``tg_s1`` on
       14.5 pF for each capacitor, 29 times its time constant, and a 2 µm side puts ``tg_x8`` on
       592 fF.
     - The switch follows the capacitance of one capacitor over the 499.97 fF that ``tg_s1``
       serves, rounded up to fingers on the 10 nm grid. A 2 µm side gives ``tg_n17p76`` for
       592 fF and a 30 µm side an nfet of 436.48 µm.
     - The unit test ``every_unit_side_keeps_the_first_stage_time_constant`` at sides of 2, 5.44
       and 30 µm
   * - S3
     - medium-low
     - The top switch carries Cs and Cf of its half at vcm, where a transmission gate conducts
       least. On the extracted ``stage1_core`` at ss and -40 °C the sampling time constant is
       1.32 ns and the 13-bit settling time 11.80 ns, against 0.46 ns and 4.21 ns with an ideal
       top switch.
     - Two copies of the stage's switch in parallel as the top switch, so the on-resistance bench
       of one switch covers it. The time constant falls to 0.86 ns and the settling time to
       7.81 ns. The charge left on the summing nodes rises from 5.96 fC to 11.26 fC, nearly all of
       it common mode, with a differential step of 0.094 mV.
     - ``settling`` in ``signoff run signoff/mdac.toml`` and the hand calculation in
       ``tests/test_settling.py``
   * - S4
     - medium
     - The noise budget holds at 300 K. At 125 °C, 2kT/C of 500 fF is 1.107 times Δ²/12, which
       leaves 70.77 dB and 11.46 bits from sampling and quantization noise alone.
     - The specification fixes Cs = Cf = 500 fF, so the capacitors stay. Every build prints the
       budget at the configured temperature and at 398.15 K, and the user guide states both.
     - The unit test ``hottest_corner_leaves_eleven_and_a_half_bits`` and
       ``build/report/noise_temperatures.csv``
   * - S5
     - medium
     - With vddh at 1.0 V while the references and a full-scale input are up, every switch
       n-well on vddh is forward biased from vrefp and vin, and 70.3 mA flows into vddh at tt.
       The review of the stage cores reported 14.5 mA from a deck of its own, whose input and
       gate levels are not recorded.
     - vddh comes up before, and goes down after, the references, the input and the amplifier,
       as "Compiled cells" states for the stage cores. The datasheet of the tile must say the
       same.
     - ``make review-powerup``. The tile's power-up bench is not built, and its row
       ``unbuilt:cell:stage1_tile:powerup`` stays in ``signoff/pending``.
   * - S6
     - high
     - In stages 2 to 4 the block is wider than the array, so the vss track of column 0 stands
       outside the array and its met4 stub misses the dummy ring's line. Every dummy unit of
       those cores floats on one met3 net, which couples 2.1 fF to each summing node of
       ``stage4_core``. LVS passes because a capacitor with both plates on one net is dropped,
       and the rings check reads the dummy ring's label inside the array.
     - The vss tie runs along the channel in met4 to below the dummy ring's line and up into it.
       The extraction puts every dummy of every core on vss. The rings check names the dummy
       plates by the labels of the cell's top alone, so a ring that joins no vss of the cell
       fails, as the cores of the previous version do.
     - The unit test ``every_core_ties_its_dummy_ring_to_the_vss_track``, ``make check-rings``
       and ``Rings.test_ring_apart_from_the_cells_vss_fails`` in ``tests/test_checks.py``
   * - S7
     - high
     - With one unit each, ``caparray_4`` put Cs and Cf crossed between the rows, so each trunk
       coupled to a Cs of its own half and a Cf of the other. Both raise the gain, and
       ``stage4_core`` gave +0.32 % at tt once S1 and S6 were repaired.
     - Both Cs units stand in the column beside the sump trunk and both Cf units beside the sumn
       trunk, so each trunk's coupling cancels in the differential gain. ``stage4_core`` gives
       +0.051 % at tt, +0.046 % at ss and +0.059 % at ff.
     - ``core_residue`` and its goals in ``signoff run signoff/mdac.toml``, and the unit test
       ``one_unit_puts_each_kind_in_one_column``

   * - S8
     - medium
     - With switches sized by capacitance, unit sides of 2 µm, 2.5 µm and 3 µm stop the build,
       because the narrower switches of the later stages leave a column too little room for its
       bottom-plate tracks to land between the array's wires.
     - The compiler spreads the columns by 1, 2 or 4 µm where no block wires without, and joins
       the rings over the gap.
     - The unit test ``every_unit_side_builds_every_core`` at sides from 2 µm to 30 µm
   * - S9
     - medium
     - A unit side of 3.5 µm or 5.0 µm scales the nfet of stage 4 to 1.60 µm, which cannot hold
       both straps, and the build stops. Fingers of 1.57 µm to 1.63 µm fail while 1.43 µm holds,
       against the statement that no switch is drawn narrower than 1.43 µm.
     - A finger is widened to the next width that holds both straps.
     - The unit test ``a_finger_that_cannot_hold_its_straps_is_widened``
   * - S10
     - low
     - A first-stage capacitor under 499.97 fF, at a unit side of 5.08 µm for example, gives stage 1
       a switch smaller than ``tg_s1`` with 1,014 Ω at ss, -40 °C and 3.0 V, over the 1,000 Ω of
       the specification, which the bench ``ron`` does not see because it measures ``tg_s1``.
     - The first stage never takes a switch smaller than ``tg_s1``.
     - The unit test ``switches_scale_with_their_capacitance``
   * - S11
     - low
     - The switch of stage 4 rounds 1.875 µm up to 1.88 µm and carries its contacts alone, so its
       R·C at ss and -40 °C is 463.0 ps against 439.9 ps for ``tg_s1``, 5.2 % over, past the 5 %
       that the third review stated.
     - None. Stage 4 samples 63 fF, its 13-bit settling takes 9 R·C, and the 5 % is no limit.
     - Not covered by a bench. It stays open as a finding.
   * - S12
     - low
     - At a 30 µm unit side the first stage's top switches have nfets of 436.48 µm, and the
       charge that the φ1 rail delivers to the nfet gates of the four top switches in one rise is
       that of 1,832 fF at vddh, where the channel is sized for 200 fF. The schematic channel
       gives up to 5.53 ns of delay and edges up to 8.32 ns at ss and 125 °C
       (``make review-thirty``). The build accepts the side without a word.
     - Not repaired. ``clkgen`` is built and sized for the committed unit side of 5.44 µm, and
       a unit side whose gate load passes the channel's rating must be refused or the channels
       sized with it.
     - The listed miss ``test_side_whose_gate_load_passes_the_channel_is_refused`` in
       ``tests/test_build.py``, which fails while the build accepts the side.
   * - S13
     - low
     - The ampin rows end at the outer sides of the core, where vout also leaves, so a tile route
       of ampin beside vout would bring back S1.
     - "Compiled cells" states that the tile's ampin route keeps a vss or vcm wire between it and
       vout. The coupling of the extracted tile is checked when the tile is built.
     - Not covered until the tile is built, under ``unbuilt:cell:stage1_tile``.

The independent review found no failure in the following cases. ampin to vout is 0.000 fF in all
four cores, and no vin, vout or reference net couples more than 0.023 fF to a summing node or an
amplifier input. Its own ×2 deck gave +0.0097 %, +0.0083 %, +0.0079 % and +0.0510 % for stages 1
to 4 at tt, and stage 4 stays between 0.050 % and 0.053 % at ss, ff, sf and fs. With d = ±1 the
stage-4 output moves by under 0.2 mV from its ideal. The twin adds 18.8 fF to each summing node,
so the feedback factor falls from 0.454 to 0.447. The opening top switches raise the summing
nodes' common mode by 15.1 mV at tt against 10.3 mV with one switch, and the differential offset
is -31 µV, or -43 µV with 0.1 ns of skew between the halves' gates. vout beside vrefp couples
2.6 fF to 2.8 fF, which moves the output by under 0.1 µV through a 1 kΩ reference.

The residue bench of the cores holds ampin at vcm during phase 1, as "Testbenches" asks, and also
returns the amplifier output to vcm. Without the reset the bench amplifier keeps the last residue
through phase 1, since its pole lies at 10 kHz, and a capacitor between ampin and vout carries it
into the next conversion. With the 2.5 fF of ``make check-residue`` the change of gain was then
49 % off the hand calculation, and the extracted ``stage1_core`` of the previous version gave
-0.744 % instead of -0.499 %. The tile's residue bench takes the same reset.

Runs of the clock generator core
--------------------------------

``clkgen_core`` carries the fixes of R2, R8, R13, R14 and R15 that lie in the vdd logic. The runs
below cover them. The tile's clocks bench, with real channels and the switch gates' loads, stays
pending under ``mdac:spec:gap*``, ``mdac:spec:advance*`` and the tile's rows.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - ID
     - What the core does
     - Covered by
   * - R2
     - φ1d falls only after φ1 and its complement are both sensed off, and φ2d after φ2 and its
       complement.
     - ``a_delayed_phase_falls_only_once_its_early_phase_is_off_at_both_rails`` in
       ``src/clock/nonoverlap.rs``, and the goals on advance_ns of ``clkgen_loop`` in ``signoff run
       signoff/mdac.toml``, whose slow case delays every complement 1 ns behind its true rail.
   * - R8
     - dp and dn are decoded at vdd as dp·¬dn, ¬(dp ⊕ dn) and dn·¬dp, so dp = dn = 1 selects vcm.
     - ``decision_selects_one_dac_drive_and_vcm_for_both_high`` in ``src/clock/nonoverlap.rs``.
   * - R13
     - φ1 rises only after φ2d, the three gated φ2d and all their complements are sensed off.
     - ``a_phase_rises_only_once_the_other_group_is_off_at_its_gates`` in
       ``src/clock/nonoverlap.rs``, and the goals on gap_ns of ``clkgen_loop``.
   * - R14
     - The sense pfets stand in an n-well on vdd, 2.4 µm from every thin-oxide well.
     - The part vddwell of ``make check-rings`` and the drc of ``clkgen_core`` in ``signoff run
       signoff/mdac.toml``.
   * - R15
     - The decisions' setup and hold against φ2d at the gating logic are printed.
     - setup_ns and hold_ns of ``clkgen_decision`` in ``signoff run signoff/mdac.toml``. The
       timing at the tile pins stays pending as ``unbuilt:cell:stage1_tile:decision_timing``.

Review of the clock generator's floorplan
-----------------------------------------

Before the whole clock generator ``clkgen`` is drawn, a review with no part in the design worked
its floorplan through from the requirements, the architecture's floorplan and the sizes of the
built cells in their LEF and GDS views. It placed test cells through Magic's DRC in the drc(full)
style, which alone checks nwell.8, and ran one ngspice gate-charge deck of ``tg_s1`` at tt. Those
runs are not in this repository. ``clkgen`` acts on G1, G2, G4 and G5, as the table after the
findings shows. The others stand for the tile.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - high
     - ``clkgen_core`` is 149.63 µm by 32.73 µm. Standing left of ``stage1_core`` it makes the
       tile at least 221.45 µm by 82.63 µm, 18,298 µm² without channels or ring, over the
       15,000 µm² limit, and on end it passes the core's 82.63 µm height.
     - Refold the core into three rows about 57.6 µm wide with the resistors laid flat, over a 3
       by 3 block of channels, which gives a tile of about 11,310 µm².
     - spec:area of the tile. Not built.
   * - G2
     - high
     - The floorplan gives 800 µm² to the clock logic, the RC sections and the sense inverters.
       Their cells alone take 867.6 µm², and a routed block 2,118 µm² to 2,394 µm².
     - A budget of about 2,200 µm², stated as a column of at most 57.7 µm.
     - The architecture's area table against the LEF sizes. Not built.
   * - G3
     - medium
     - The tile's target of 10,000 µm² leaves a column of 42.36 µm, 1,490 µm² for the core over
       a 2 by 4 block of channels, which the core with its RC sections cannot meet.
     - Drop the RC sections only where a clocks run shows the loop alone meets the gap and the
       advance, or record the target as missed.
     - The tile's clocks bench with the RC sections bypassed. Not built.
   * - G4
     - medium
     - Since the flip switches moved to φ2d, the ungated φ2d already drives two ``tg_s1`` gates,
       as each gated copy does. The dummy of two DAC switches that R12 adds would double its
       load, about 148 fF on outb against 74 fF at tt.
     - Drop the dummy, or keep it only where the clocks bench shows φ2d and the gated nets
       alike.
     - The tile's clocks bench, φ2d against the gated nets. Not built.
   * - G5
     - medium
     - Cells placed edge to edge at their LEF sizes fail DRC. Two ``ls_channel`` side by side put
       a vdd well 1.89 µm from a vddh well, and mirrored two vddh wells 1.69 µm apart, both under
       nwell.8's 2.0 µm, and ring taps 0.25 µm apart fail diff/tap.3.
     - A channel pitch of 19.23 µm across and 11.725 µm up with the rings overlapped, which the
       review's test cells passed.
     - The DRC of ``clkgen``. Not built.
   * - G6
     - medium
     - Every gate net's far end lies in the n half, so 28 wires cross the p half, and the met4
       band clear of the summing-node stacks holds 39 tracks, too few for a shield beside each.
     - Route the phase nets on met4 below the stacks with shields on met5, and rewrite the
       architecture's routing rule.
     - The coupling script on phase nets, and LVS of the tile. Not built.
   * - G7
     - medium
     - ampinp and the bus rows end at the core's left side, where the generator stands, so
       ampinp would run 57.7 µm further than ampinn.
     - Bring the bus pins out at the tile's bottom edge in mirror-image places.
     - The coupling script, ampinp against ampinn. Not built.
   * - G8
     - low
     - The LEF of ``stage1_core`` blocks every gate pin under its met1 blockage, so a router that
       reads the LEF reaches none.
     - Write the blockages shape by shape, clear of the gate strips.
     - A pin-access test of the LEF. Not built.
   * - G9
     - low
     - The architecture lists the sensed nets as φ1d and the three gated φ2d, without the
       ungated φ2d that ``clkgen_core`` senses as R13 asks.
     - Correct the text of the architecture.
     - Review of the documents.

The review found no failure in these cases. Seven channels take 1,641.55 µm² of their 1,800 µm².
The worst channel load, the outb of φ1 or φ1d on four pfets, is at most 148 fF at tt and about
25 fF of estimated wiring, under the 200 fF of the shifter bench. ``clkgen_core`` above a channel
with a 0.02 µm gap, and beside ``stage1_core`` with its sense side towards it, passed DRC.

The whole clock generator
^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - ID
     - What ``clkgen`` does
     - Covered by
   * - G1, G2
     - ``clkgen_core`` stands in three rows 63.5 µm wide over a block of three rows of channels,
       with its resistors laid flat. The core measures 2,319.0 µm² and ``clkgen`` 72.42 µm by
       81.475 µm, 5,900.4 µm², against the floorplan's 2,600 µm² for the clock logic and the
       channels. Beside the 71.82 µm of ``stage1_core`` the tile is at least 144.24 µm by
       82.63 µm, 11,919 µm² before its rings, phase band and routing.
     - The areas of ``clkgen_core`` and ``clkgen`` in ``signoff run signoff/mdac.toml``, and
       ``the_generator_is_no_taller_than_the_first_stage_core`` in ``tests/instances.rs``. The
       tile's area row stays pending.
   * - G4, R12
     - ``clkgen`` carries no dummy load on the φ2d channel. φ2d drives the two flip switches, as
       each gated copy drives two DAC switches.
     - phases_phi2d_delay against phases_gated_delay of ``clkgen_phases`` in ``signoff run
       signoff/mdac.toml``. φ2d, which carries the rated 75 fF, rises 0.07 to 0.15 ns after the
       gated copies, which carry none.
   * - G5
     - The channels stand 19.23 µm apart across and 11.725 µm apart up, and one psdm fills the gap
       between two columns.
     - The drc of ``clkgen`` in ``signoff run signoff/mdac.toml``.
   * - R15
     - The decisions' setup and hold against φ2d are printed at the ``clkgen`` pins.
     - pin_decision_setup and pin_decision_hold of ``clkgen_pin_decision`` in ``signoff run
       signoff/mdac.toml``. The timing at the tile pins stays pending as
       ``unbuilt:cell:stage1_tile:decision_timing``.
   * - R16
     - The four phases, the three gated copies and all their complements are output ports of
       ``clkgen``, and the phases bench loads each with the gates of ``stage1_core``.
     - ``clkgen_phases`` in ``signoff run signoff/mdac.toml``. The tile's phase ports and their
       stated load stay pending as ``unbuilt:cell:stage1_tile:phase_ports``.

Review of the tile plan and probe of the clock generator
--------------------------------------------------------

Before the tile is drawn, its plan was reviewed by working cases on the extracted ``clkgen`` and
``stage1_core`` with decks written apart from the project's benches, and the built generator was
probed with the resistance of its wires and with clk edges at other times during start-up. Those
decks are not in this repository, except the skew sweep of T1, which ``make review-skew`` runs. The
generator acts on T1, P1, T4 and T5. The other findings wait for the tile or for the next
release.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - The extracted generator driving the extracted core gave -0.204 % of gain error at tt, over
       the 0.2 % limit, against +0.0105 % with ideal phases. The complement of φ1 rose 0.38 ns
       after φ1 fell, so the pfet of the top switch turned off alone.
     - The φ1 channel aligns its two outputs within ±0.1 ns at the top-switch gates at every
       corner and temperature, the phases bench prints the skew of every phase, and a residue
       bench runs the core with the generator's own phases.
     - phases_skew_phi1 of ``clkgen_phases`` and clkgen_gain_error of ``clkgen_residue`` in
       ``signoff run signoff/mdac.toml``, covered here. The tile's residue bench waits for the
       tile.
   * - T2
     - medium
     - A record of 92 s a phases run put the tile's benches at 60 to 62 minutes of CI on two
       cores.
     - Measured run times stand in the plan's budget, and only decks may be shortened.
     - The step times of a clean clone on two cores in the user guide. Waits for the tile.
   * - T3
     - medium
     - The phase band must cross the sump and ampinp tracks of column 0, about 84 aF a crossing
       and 0.55 mV of offset for an unbalanced one.
     - Phase nets cross sum and ampin only at right angles, each with its complement, the same in
       both halves, and the coupling script reports each phase net's capacitance.
     - The coupling table of the tile. Waits for the tile.
   * - T4
     - medium
     - The generator's phase pins stand 0.63 µm apart, where a shield between two needs
       1.23 µm, and the sense joins would need a shielded channel of about 17 µm.
     - The generator joins each sense input inside itself and spreads its outputs to the shielded
       pitch before its edge.
     - ``clkgen`` joins every sense input in a column at its right edge and runs its outputs at
       1.23 µm between vss shields, checked by the drc, lvs and pex of ``clkgen`` in ``signoff run
       signoff/mdac.toml``. The shields check of the tile and fault no_shield wait for the tile.
   * - T5
     - low
     - With 100 fF and 25 to 40 fF of route on each phase port, the slowest edge is 0.97 to
       1.01 ns at ss and 125 °C.
     - The ports are rated for the load, route included, at which the edge stays under 1 ns.
     - The exported ports are rated for 75 fF, and ``clkgen_phases`` carries it in ``signoff run
       signoff/mdac.toml``. The tile's clocks bench at the rated load waits for the tile.
   * - N1
     - medium
     - Releasing ampin with φ1d instead of φ1 moved the gain error from +0.011 % to +0.071 %.
     - The stage that shares the amplifier opens its share switch with φ1, and the residue
       bench releases ampin with the generator's own φ1.
     - ``clkgen_residue`` holds ampin with the generator's φ1, covered here. The two-stage
       block's bench waits for the next release.
   * - P1
     - medium
     - With every latch wrong and clk rising near the first release, φ2 ran to 0.27 V while its
       complement fell fully, and the groups overlapped by 0.5 to 0.9 ns at tt and up to 3.7 ns
       at ss.
     - A group whose drive has risen is not lowered before it is sensed on, and the other group
       waits for it to be sensed off.
     - startup_sweep_overlap, startup_sweep_runts, short_pulse_overlap and short_pulse_runts in
       ``signoff run signoff/mdac.toml``, covered here.
   * - P2
     - none
     - Extraction with wire resistance gave every phases row held, and a run of 146 to 156 s with
       ngspice's KLU solver against 21 minutes with the default one.
     - A make target runs the tile's clocks bench on an rc extraction with the KLU solver.
     - The rc characterisation target. Waits for the tile.

The skew sweep of T1 is kept as ``tests/cases/review/skew_phi1.sp``. ``make review-skew`` runs it
at tt and 27 °C on the extracted ``stage1_core`` of the last sign-off, with ideal phases whose
complement of φ1 is moved as a whole, and reads the gain error with ``benches/residue.py``.

.. list-table:: Gain error of stage1_core with the complement of φ1 moved, from ``make review-skew``
   :header-rows: 1

   * - Complement of φ1
     - Gain error
     - Review's figure
   * - on time
     - +0.0105 %
     - +0.0105 %
   * - 0.1 ns late
     - -0.0459 %
     - -0.059 %
   * - 0.2 ns late
     - -0.1144 %
     -
   * - 0.38 ns late
     - -0.1715 %
     - -0.17 %
   * - 0.2 ns early
     - +0.1905 %
     - +0.269 %

The on-time and 0.38 ns cases agree with the review. The 0.1 ns late and 0.2 ns early cases read
0.01 to 0.08 % smaller in magnitude than the review's, and a time step of 10 ps instead of 50 ps and
moving only the complement's rise changed them by under 0.002 %. The review's decks are not here,
so the cause of the difference is not known. An early complement costs more gain than a late one of
the same size, and 0.2 ns early already comes within 0.01 % of the limit.

Review of the aligned channel and the held phases
-------------------------------------------------

Before the generator was changed for T1 and P1, a review with no part in the change worked its
failing cases through it, from the issue, the architecture's "Clock generator" and the proposed
change. The change skewed the buffer stages of every channel, and held the early phase of each group
in an SR latch of two nand2 gates, set once the other group and its own delayed phase are off and
reset once the phase is on at both rails. The review ran schematic decks of the proposed logic and
channel with the extracted ``stage1_core`` as load. Those decks are not in this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - The delayed drive is the latch or the inverse of the early phase's RC section. Where the
       latch resets as soon as its phase is on, the section has not yet passed that on, so the
       delayed drive falls with the latch and rises again, and the other group is released. The
       start-up sweep gave 1.58 to 1.60 ns of overlap at tt and 1.90 to 2.30 ns at ss, and short
       clk pulses of 3 to 5 ns gave the same.
     - Reset the latch only once its RC section reads the phase on, and let one inverter read the
       section for both the reset and the delayed drive, so that the two share one threshold.
     - The start-up sweep and the short-pulse bench, overlap and runts.
   * - C2
     - medium
     - Both latches can come up set, since no set or reset acts while vddh is low, and nothing then
       forces both groups low. With q1 = q2 = 1 through a vddh ramp, φ1 and φ2 both reached
       about 1.65 V, and with both supplies up the groups overlapped by 2.7 to 3.0 ns.
     - Phase 1 wins: the latch of phase 2 is held reset while that of phase 1 is set.
     - The start-up cases for each latch state.
   * - C3
     - medium
     - The proposed sizes (first stage 0.9 µm and 1.2 µm, last stage 4.2 µm and 10.8 µm) left
       φ1's complement 0.101 to 0.155 ns late at ss, and a common offset of about 0.04 to
       0.07 ns that an equal skew of both sides cannot remove.
     - Make the complement's side stronger and tune on extracted runs at all 15 corners and
       temperatures.
     - phases_skew_phi1 at 15 corners and temperatures.
   * - C4
     - medium
     - The skew shortens the delay of the halved pull-downs by 2.2 to 4.2 %, which would bring the
       extracted figure of half_pulldown to about 3.02 ns against the 3 ns limit.
     - Run half_pulldown on the extracted final channel, and keep it as a listed miss if it
       passes, without weakening the design.
     - Fault half_pulldown at ss and -40 °C.
   * - C5
     - low
     - The shortest clk high and low times must come from the changed logic. In the review's
       decks the phases followed clk for 4 ns at tt and 5 ns at ss.
     - State them from the extracted generator at ss and 125 °C.
     - The short-pulse bench on the extracted generator.
   * - O1
     - low
     - While vddh is below the sense inverters' trip, every RC section reads its phase on, so every
       delayed drive is high and φ1d and φ2d rise with vddh. The logic of the delayed drives is
       that of the generator before the change.
     - State it beside the supply order in the datasheet.
     - The tile's power-up bench.

The review found no failure in these cases. At 20 MHz the proposed logic gave gaps of 0.77 to
1.33 ns and advances of 0.71 to 1.20 ns on the schematic. The start-up sweep outside the window of
C1, 82 runs, gave no overlap, runt or lock-up, and the two latches were never set together. Clk
pulses of 2.5 ns or less at tt and 4 ns or less at ss were ignored cleanly. With both fixes, clk
edges at 0.02 ns steps across the race with a release set both latches for 20 ps at most, and no
rail moved.

The generator after the review
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - ID
     - What ``clkgen`` does
     - Covered by
   * - C1, P1
     - The latch of an early phase resets only once its phase is on at both rails and the RC
       section of its release reads it on. One ``inv_x1`` reads that section for both the reset
       and the delayed drive.
     - startup_sweep_overlap and startup_sweep_runts, 0 in all 72 runs of ``clkgen_startup_sweep``
       at tt and ss, and short_pulse_overlap and short_pulse_runts, 0 at tt and ss, in ``signoff
       run signoff/mdac.toml``. The unit test
       ``a_held_phase_waits_for_its_rc_section_to_pass_it_on`` holds the logic.
   * - C2
     - The latch of φ2 holds reset while that of φ1 is set.
     - The unit test ``phase_1_wins_where_both_latches_come_up_set``. The start-up benches start
       from both latches reset with every channel on. The other latch states and the vddh ramp
       that the review ran are not benches here.
   * - C3, T1
     - Side A's first stage of 1.22 µm and 1.04 µm and side B's of 1.13 µm and 0.87 µm, chosen on
       extracted runs at all 15 corners and temperatures with the rated 75 fF on each exported
       phase port.
     - phases_skew_phi1, -0.060 to +0.063 ns, and clkgen_gain_error, 0.001 to 0.055 % at tt, ss
       and ff, in ``signoff run signoff/mdac.toml``.
   * - C4
     - The fault half_pulldown is kept as it is.
     - Caught by ls_delay with 3.023 ns at ss and -40 °C in ``signoff run signoff/mdac.toml``,
       0.023 ns over the limit.
   * - C5
     - "Compiled cells", under clkgen, states the shortest clk high and low times from the extracted
       generator.
     - short_pulse_missed of ``clkgen_short_pulse`` at the widths of ``signoff sim
       signoff/mdac.toml clkgen_short_pulse --at pulse=...``.
   * - O1
     - The delayed drives follow the RC sections while vddh is low, as before the change.
     - The tile's power-up bench and the datasheet, pending as
       ``unbuilt:cell:stage1_tile:powerup`` and ``unbuilt:view:datasheet``.
