Layout library
==============

The package ``rapid_reset`` draws layout primitives for 3.3 V analog front ends on IHP SG13G2. Every generator takes its sizes in micrometres, draws with klayout.db into a cell of the given layout, and returns the cell together with the list of devices it drew. The devices come from the kit's SG13_dev PCells (nmosHV and pmosHV, which are sg13_hv_nmos and sg13_hv_pmos in the models), and the wiring, taps and implants are drawn by the generators on the 5 nm grid. Rule values such as contact size, enclosures and the device limits are read from the kit's technology files, so no rule value is written into the generators.

This release contains the guard ring and the differential pair. The mirror, the cap_cmim unit array, the rppd string and the guard-ring rule are not built yet and are listed in ``signoff/pending``.

Kit access
----------

``rapid_reset.kit`` finds the kit at ``$PDK_ROOT/ihp-sg13g2`` and loads SG13_dev from ``libs.tech/klayout/python``. A missing ``PDK_ROOT``, a missing kit folder, a missing PCell library or an unknown kit name stops with ``KitError`` and a message that names what is missing.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Function
     - Returns
   * - ``new_layout()``
     - a layout with the kit's database unit (1 nm)
   * - ``pcell(layout, name, **params)``
     - an SG13_dev PCell variant, parameters passed as strings
   * - ``layer(layout, name)``
     - the layer index of a name from the kit's layer table, such as ``Metal1.drawing``
   * - ``rule(name)``, ``length(name)``
     - a rule value from the kit's technology parameters, and a device limit such as ``nmosHV_minL`` in micrometres
   * - ``dbu(um)``
     - micrometres in database units, rounded up to the 5 nm grid

Guard ring
----------

``guard_ring.draw(cell, kind, inner, width, net)`` draws a closed ring of tap diffusion around the box ``inner`` (database units). The ring is one Activ frame with a Metal1 strap of the same outline and rows of contacts along all four sides. A ptap ring (``kind="p"``) gets a pSD frame that overlaps the diffusion by the kit's pSD enclosure on both edges. An ntap ring (``kind="n"``) gets an n-well that covers the ring and the whole box inside it, enlarged by the kit's n-well enclosure of the tap, so everything inside the ring sits in that well. One pin on the top-left corner of the strap, on ``Metal1.pin`` with its text, carries the net. ``guard_ring.guard_ring(layout, kind, box, width, net)`` draws the same ring into a cell of its own, with the box in micrometres, and returns the cell and an empty device list.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Parameter
     - Unit
     - Meaning
   * - ``kind``
     - 
     - ``"p"`` for a ptap ring in the substrate, ``"n"`` for an ntap ring in an n-well
   * - ``box``
     - um
     - the inner edge of the ring (left, bottom, right, top)
   * - ``width``
     - um
     - width of the diffusion and of the strap, at least one contact plus its enclosure on both sides (0.30 um in SG13G2)
   * - ``net``
     - 
     - the label of the ring

A width under the minimum raises ``ValueError`` naming ``width``. A box with a side under 0.70 um raises ``ValueError`` naming ``box`` and that smallest side. The side columns of contacts sit one contact space clear of the corner rows, so the inner side must hold one contact, two contact spaces and two diffusion enclosures (``Cnt_a + 2 (Cnt_c + Cnt_b1)`` in the kit's rules). The hole must also be no narrower than the Activ and Metal1 spaces, which are smaller in SG13G2. Rings of 0.7 um and 1.3 um a side, 0.3, 0.6 and 1.0 um wide, of both kinds, passed the kit's DRC in a probe run outside CI on 2026-12-22 (``signoff run --only drc`` on 18 ring cells). The ring cells are not in CI because a ring alone has no devices to compare in LVS.

Differential pair
-----------------

``diff_pair.diff_pair(layout, kind, w, l, fingers=4, dummies=True, name=None, ring_net=None)`` draws an sg13_hv pair with ``w`` and ``l`` given per side. Each side is built from units of two fingers that share their source diffusion with the next unit, placed in one row in the order ABBA, repeated. The row ends with a one-finger dummy at each side whose gate, drain and source are tied to the tail, so the outer fingers of A and B see the same neighbours. The wiring is the same on both sides:

- Three Metal2 stripes run over the row, drain A on top, the tail in the middle and drain B below, with a via pad on every contact column of their net.
- The A gates are contacted above the row and strapped by a Metal1 bus, the B gates below, and both buses have the same length.
- One thick-oxide box covers the row. The pmos pair also gets one pSD box over the row.
- A guard ring of twice the minimum width encloses the row 0.5 um outside the thick oxide. The nmos pair gets a ptap ring on net ``VSS``, and the pmos pair gets an ntap ring whose n-well is the pair's own well, on net ``W``.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Parameter
     - Unit
     - Meaning
   * - ``kind``
     - 
     - ``"n"`` (sg13_hv_nmos) or ``"p"`` (sg13_hv_pmos)
   * - ``w``
     - um
     - channel width of one side, drawn as ``fingers`` fingers of ``w/fingers`` on the nearest 5 nm step
   * - ``l``
     - um
     - channel length, within the PCell range (0.45 to 10 um nmos, 0.40 to 10 um pmos)
   * - ``fingers``
     - 
     - fingers per side, a multiple of 4 so that the units fill ABBA
   * - ``dummies``
     - 
     - draws the end dummies, on by default
   * - ``name``
     - 
     - cell name, ``pair_n`` or ``pair_p`` by default
   * - ``ring_net``
     - 
     - label of the ring, ``VSS`` or ``W`` by default

The finger width ``w/fingers`` is snapped once to the nearest 5 nm step, and every finger of the pair, units and dummies alike, is drawn at exactly that width. A width that is not a whole number of grid steps a finger is therefore drawn slightly off and reported, not refused. The device list gives the drawn widths, so 20 um in 12 fingers is returned as six units of 3.33 um a side (19.98 um), and the schematic must carry the same. The generator reads the channel widths back from the PCell cells and raises ``KitError`` if the kit drew any other width.

The limits apply to the drawn finger width. It must hold the three Metal2 stripes with their spaces, which is 1.47 um in SG13G2, and it must lie within the kit's ``minW`` and ``maxW`` (0.30 and 10 um for both hv devices). The kit's width limits are per finger. Its PCell divides the total width by the gate count and draws each finger at that width, and it allows up to 100 gates, which a 10 um limit on the whole device could not fill at the 0.30 um minimum. The process specification also extracts the hv channel width from single gates of 0.3 to 10 um. A size outside these limits raises ``ValueError`` that names ``w=``, ``l=`` or ``fingers=``. Only a single row is drawn, so a wide pair grows in length, and a two-row placement is not provided in this release.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Net
   * - ``D1``, ``D2``
     - Metal2
     - drains of side A and side B
   * - ``G1``, ``G2``
     - Metal1
     - gates of side A and side B
   * - ``S``
     - Metal2
     - the common sources (tail)
   * - ``VSS`` or ``W``
     - Metal1
     - the ring, which is the bulk of the nmos pair and the n-well of the pmos pair

Note that the n-well of the pmos pair is a port and is tied nowhere inside the cell. The front end ties it to the sources. The p substrate under the pmos pair has no tap of its own, so the level above must place a ptap near it.

The layout gives these properties, and each is tested on the drawn shapes in ``tests/test_diff_pair.py``:

- The ring is one closed shape around every gate and carries one labelled net. The same test helper detects a ring with one grid step cut out.
- The gate areas of A and B have the same centroid within one grid step, for 4, 8 and 12 fingers.
- The devices drawn equal the devices of the schematic in kind, width, length and finger count.
- Every finger of the units and the dummies has the same drawn width, for each (w, fingers) accepted on a 0.1 um grid up to 200 um with 4 to 40 fingers, for both kinds. The total width of a side is within half a grid step a finger of ``w``.

Test cells
----------

.. list-table::
   :header-rows: 1
   :widths: 15 40 15 30

   * - Cell
     - Generator and sizes
     - Outline (um)
     - Schematic
   * - ``pair_n``
     - ``diff_pair``, kind n, W 10 um, L 2 um, 4 fingers a side
     - 27.58 x 6.48
     - ``cells/pair_n.spice``
   * - ``pair_p``
     - ``diff_pair``, kind p, W 10 um, L 2 um, 4 fingers a side
     - 28.70 x 7.10
     - ``cells/pair_p.spice``

Nine more pair cells in ``signoff/primitives.toml`` cover the accepted range. They hold the off-grid finger widths that failed DRC at the seams between a dummy and its neighbouring unit before the finger width was snapped once, the widest and narrowest fingers, the longest L and the most fingers. Their schematics are written by ``cells/write_pairs.py`` from the size table in ``rapid_reset/cells.py``, and a unit test holds the committed files equal to its output. The writer takes the cell names and sizes from that table, rounds each finger to the grid with its own code, and shares no code with the layout generator.

.. list-table::
   :header-rows: 1
   :widths: 30 30 10 15 15

   * - Cell
     - Sizes asked
     - W drawn a side
     - Outline (um)
     - Case
   * - ``pair_n_w20_l0p45_f12``
     - kind n, W 20 um, L 0.45 um, 12 fingers a side
     - 19.98 um
     - 25.36 x 5.64
     - off-grid finger (1.665 um)
   * - ``pair_n_w50_l1_f12``
     - kind n, W 50 um, L 1 um, 12 fingers a side
     - 49.98 um
     - 39.66 x 8.14
     - off-grid finger (4.165 um)
   * - ``pair_p_w20_l0p4_f12``
     - kind p, W 20 um, L 0.4 um, 12 fingers a side
     - 19.98 um
     - 25.18 x 6.26
     - off-grid finger, shortest pmos L
   * - ``pair_p_w50_l2_f12``
     - kind p, W 50 um, L 2 um, 12 fingers a side
     - 49.98 um
     - 66.78 x 8.77
     - off-grid finger (4.165 um)
   * - ``pair_n_w96_l1_f16``
     - kind n, W 96 um, L 1 um, 16 fingers a side
     - 96 um
     - 50.70 x 9.98
     - wide finger (6 um)
   * - ``pair_p_w96_l1_f16``
     - kind p, W 96 um, L 1 um, 16 fingers a side
     - 96 um
     - 51.82 x 10.60
     - wide finger (6 um)
   * - ``pair_n_w5p88_l0p45_f4``
     - kind n, W 5.88 um, L 0.45 um, 4 fingers a side
     - 5.88 um
     - 12.08 x 5.45
     - narrowest finger (1.47 um)
   * - ``pair_p_w48_l10_f12``
     - kind p, W 48 um, L 10 um, 12 fingers a side
     - 48 um
     - 274.78 x 8.60
     - longest L
   * - ``pair_n_w60_l0p45_f40``
     - kind n, W 60 um, L 0.45 um, 40 fingers a side
     - 60 um
     - 71.84 x 5.48
     - most fingers

The run ``signoff run signoff/primitives.toml`` of 2026-12-22, on all eleven cells, passed DRC, LVS and extraction on every cell in about 9 s. No testbench measures the nine range cells.

``python -m rapid_reset build [CELL ...]`` writes ``build/gds/CELL.gds`` for the named cells, or for all of them. Each schematic holds the two-finger devices of a side in the order of the layout, and the dummies are left out because they are shorted.

The testbench ``benches/pairs.sp`` measures the input offset of each extracted pair at a 20 uA tail with 50 kohm loads, nulled by an ideal loop, at 40 samples. The run ``signoff run signoff/primitives.toml`` of 2026-12-22 gave these figures at tt. The band is the mean minus and plus three standard deviations of the 40 samples, and the result is its upper end, which signoff compares with the limit. The lower ends are also inside the limit in magnitude.

.. list-table::
   :header-rows: 1
   :widths: 25 20 30 20

   * - Figure
     - Result
     - Band
     - Limit
   * - ``offset_n_mv``
     - 7.27 mV
     - -7.97 to 7.27 mV
     - 10 mV
   * - ``offset_p_mv``
     - 3.92 mV
     - -4.00 to 3.92 mV
     - 10 mV

In the same run DRC and LVS passed on both cells.
