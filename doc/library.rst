Layout library
==============

The package ``rapid_reset`` draws layout primitives for 3.3 V analog front ends on IHP SG13G2. Every generator takes its sizes in micrometres, draws with klayout.db into a cell of the given layout, and returns the cell together with the list of devices it drew. The devices come from the kit's SG13_dev PCells (nmosHV and pmosHV, which are sg13_hv_nmos and sg13_hv_pmos in the models), and the wiring, taps and implants are drawn by the generators on the 5 nm grid. Rule values such as contact size, enclosures and the device limits are read from the kit's technology files, so no rule value is written into the generators.

This release contains the guard ring, the differential pair, the common-centroid mirror, the cap_cmim unit array and the rppd string, and the project's own guard-ring rule. Each generator has a test cell that ``signoff/primitives.toml`` signs off with a testbench.

Kit access
----------

``rapid_reset.kit`` finds the kit at ``$PDK_ROOT/ihp-sg13g2`` and loads SG13_dev from ``libs.tech/klayout/python``. A missing ``PDK_ROOT``, a missing kit folder, a missing PCell library or an unknown kit name stops with ``KitError`` and a message that names what is missing.

The kit's loader writes each preprocessed PCell module to one fixed file name in the temp folder and deletes it after loading, so two processes that load the library at the same moment can delete each other's file. ``kit.library()`` therefore points the temp folder at a private folder while the kit loads and removes it afterwards. A unit test starts six loads at once.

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
   * - ``drc_rule(name)``
     - a value of the kit's DRC deck, such as ``LU_a`` (um) or ``Mim_gR`` (um2), merged from its two rule files in the order the deck merges them, where the defaults of the deck win over the PCell library's values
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

An ntap ring is the only n-well tie of the pmos devices inside it, so it is held to the kit's latch-up rule LU.a, which allows at most 20 um (``LU_a``) from any P+ diffusion in an n-well to an n-well tie. Before the ring is drawn, ``guard_ring.tie_reach`` takes every P+ diffusion (Activ under pSD) inside the box and finds how far its farthest point lies from the nearest side of the box, where the ring's diffusion begins. A ring whose reach exceeds the kit's value raises ``ValueError`` naming LU.a and the reach. The measure counts this ring as the only tie, so an inner tie drawn by the caller is not credited. The mirror, the pair in one row or several and the device rows draw their ntap rings this way, and a refused ring removes the generator's cell and the PCell variants that only it used. On a 1:4 pmos mirror of 10 um fingers and a four-row pmos pair the refusal falls within one 5 nm step of the kit's DRC, which passes the largest drawn size and reports LU.a on the next one (``tests/test_mirror.py`` and ``tests/test_diff_pair.py``, with the check taken out for the second run). A ptap ring is held to the kit's latch-up rule LU.b, which allows at most 20 um (``LU_b``) from any part of an N+ diffusion outside an n-well to a substrate tie (P+ diffusion outside an n-well). Before the ring is drawn, ``guard_ring.untied`` grows every substrate tie of the cell, the ring's own sides included, by 20 um in the DRC deck's steps of 0.5 um octagons, and returns the N+ diffusion left outside. A ring that leaves any raises ``ValueError`` naming LU.b and the box around the untied diffusion. Unlike the LU.a measure, every tie in the cell counts, so the tie rows of a mirror and the rings of the blocks inside an outer ring are credited. The kit's own LU.b check passes a diffusion when some part of it lies within reach, and it passed the 1:4 nmos mirror of 20/10 um units without ties, whose central units lie 28.3 um from the ring (``run_drc.py`` on that cell alone, 2026-12-23). The unit tests hold N+ boxes 19.995 and 20.005 um from the ring, and every cell that ``rapid_reset build`` draws leaves no N+ diffusion untied.

A width under the minimum raises ``ValueError`` naming ``width``. A box with a side under 0.70 um raises ``ValueError`` naming ``box`` and that smallest side. The side columns of contacts sit one contact space clear of the corner rows, so the inner side must hold one contact, two contact spaces and two diffusion enclosures (``Cnt_a + 2 (Cnt_c + Cnt_b1)`` in the kit's rules). The hole must also be no narrower than the Activ and Metal1 spaces, which are smaller in SG13G2. Rings of 0.7 um and 1.3 um a side, 0.3, 0.6 and 1.0 um wide, of both kinds, passed the kit's DRC in a probe run outside CI on 2026-12-22 (``signoff run --only drc`` on 18 ring cells). The ring cells are not in CI because a ring alone has no devices to compare in LVS.

Differential pair
-----------------

``diff_pair.diff_pair(layout, kind, w, l, fingers=4, dummies=True, name=None, ring_net=None, rows=1)`` draws an sg13_hv pair with ``w`` and ``l`` given per side. Each side is built from units of two fingers that share their source diffusion with the next unit, placed in one row in the order ABBA, repeated. A wide pair can be split into several rows, as described under Multi-row pair below. The row ends with a one-finger dummy at each side whose gate, drain and source are tied to the tail, so the outer fingers of A and B see the same neighbours. The wiring is the same on both sides:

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
   * - ``rows``
     - 
     - number of rows, 1 or an even number

The finger width ``w/fingers`` is snapped once to the nearest 5 nm step, and every finger of the pair, units and dummies alike, is drawn at exactly that width. A width that is not a whole number of grid steps a finger is therefore drawn slightly off and reported, not refused. The device list gives the drawn widths, so 20 um in 12 fingers is returned as six units of 3.33 um a side (19.98 um), and the schematic must carry the same. The generator reads the channel widths back from the PCell cells and raises ``KitError`` if the kit drew any other width.

The limits apply to the drawn finger width. It must hold the three Metal2 stripes with their spaces, which is 1.47 um in SG13G2, and it must lie within the kit's ``minW`` and ``maxW`` (0.30 and 10 um for both hv devices). The kit's width limits are per finger. Its PCell divides the total width by the gate count and draws each finger at that width, and it allows up to 100 gates, which a 10 um limit on the whole device could not fill at the 0.30 um minimum. The process specification also extracts the hv channel width from single gates of 0.3 to 10 um. A size outside these limits raises ``ValueError`` that names ``w=``, ``l=`` or ``fingers=``.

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

Multi-row pair
--------------

With ``rows`` greater than 1, the units are spread over ``rows`` rows stacked in y, and each row holds ``k = fingers / rows`` units of both sides. Row 0 takes the first ``k`` units of the ABBA sequence and row 1 the same units with A and B exchanged. Row 2 is drawn like row 1 and row 3 like row 0, and the pattern repeats as ABBA over BAAB. Every row holds as many A units as B units, and every pair of rows places one unit of each side at every position, which gives the gate areas of A and B a common centroid in both axes. Each row has its own end dummies, and every unit is placed by translation alone.

Each row has its own three Metal2 stripes and its own two gate straps, drawn as in the single row. In a stacked row each stripe spans only the contact columns of its own net, which keeps the drain stripes away from the gate stubs at the row ends. The row pitch is the finger width plus 1.32 um, which leaves 0.3 um between the gate straps and via pads of neighbouring rows. The rows are joined by vertical Metal3 trunks inside the ring, 0.29 um wide and 0.3 um apart, each spanning all rows:

- ``G1`` and ``G2`` lie left of the array with ``G1`` outermost. Every gate strap has a Via1 pad at its left end, on the side away from its row, and a Metal2 stub from that pad to a Via2 on its trunk.
- ``D1``, ``D2`` and ``S`` lie right of the array in that order. Every stripe is extended on Metal2 to its trunk and joined to it by Via2.

Only the G1 stubs pass under the G2 trunk, and no metal of another net crosses the G1 trunk on Metal2, Metal3 or Metal4. This matters because G1 becomes the amplifier input (``IN``). The thick oxide, the pSD of the pmos pair and the ring enclose the whole array with its trunks, and the pmos pair sits in one n-well.

A pmos pair in rows is held to the latch-up reach of its ntap ring (section Guard ring), which limits how many rows of wide fingers one ring can hold. Four rows of 16 units and 1 um length are drawn up to 550.4 um a side (8.6 um fingers, 19.98 um of reach) and refused at 553.6 um (20.08 um). The amplifier's input pair reaches 11.46 um. An nmos pair is held to LU.b by its ptap ring in the same way, and the pair draws no tie rows.

``rows`` must be 1 or an even number, and ``fingers`` must be a multiple of ``2 * rows``, so that ``k`` is even and at least 2. Any other value raises ``ValueError`` naming ``rows`` and the multiple of fingers that would fit. The single row keeps its rule of a multiple of 4 fingers, and its geometry, pins and device list are the same as before ``rows`` was added. The device list holds the same two-finger units and shorted dummies in row order, two dummies a row.

.. list-table:: Ports with rows greater than 1
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Net
   * - ``G1``, ``G2``
     - Metal3
     - gates of side A and side B, on the left trunks
   * - ``D1``, ``D2``
     - Metal3
     - drains of side A and side B, on the right trunks
   * - ``S``
     - Metal3
     - the common sources, on the right trunk
   * - ``VSS``, ``W`` or ``ring_net``
     - Metal1
     - the ring, as in the single row

``tests/test_diff_pair.py`` traces each net from its Metal3 label through the vias, stripes and straps with KLayout's ``LayoutToNetlist``, with diffusion left out. The five nets must be separate, and each must reach the channels or contact columns of every row. The same helpers find a trunk cut between rows, two trunks shorted, a missing label and a Metal2 or Metal4 shape over the G1 trunk. The tests also hold the A and B centroids within one grid step for 1, 2 and 4 rows, check that the ring is closed around every gate, and compare the merged device list of 2 and 4 rows with that of one row.

The charge amplifier draws its input pair as ``diff_pair(layout, "p", w=840.0, l=0.5, fingers=84, ring_net="TAIL", rows=2)``, and ``tests/test_diff_pair.py`` compares its merged device list with ``XM1`` and ``XM2`` of the amplifier's schematic. The first sizing result asked for fingers of 14.5 um, over the 10 um ``maxW`` of the kit, which the pair refuses, so the search range was cut to 10 um (the study "Sizing").

.. list-table:: Kit DRC of multi-row pairs, probe run outside CI on 2026-12-22
   :header-rows: 1
   :widths: 40 10 20 30

   * - Pair
     - Rows
     - Outer size (um)
     - Violations
   * - p, 638/0.5 um, 64 fingers
     - 2
     - 64.68 x 25.86
     - 0
   * - p, 638/0.5 um, 44 fingers, ``maxW`` check bypassed for the probe
     - 2
     - 47.08 x 34.92
     - 0
   * - p, 96/1 um, 16 fingers
     - 2
     - 31.44 x 17.92
     - 0
   * - p, 11.76/0.4 um, 8 fingers (1.47 um fingers)
     - 2
     - 14.40 x 8.86
     - 0
   * - n, 40/0.45 um, 16 fingers
     - 2
     - 21.12 x 10.30
     - 0
   * - n, 32/1 um, 16 fingers
     - 4
     - 19.98 x 15.94
     - 0

The probe ran the kit's main deck (``ihp-sg13g2.drc``) and its maximal deck (``sg13g2_maximal.drc``) in KLayout in flat mode, without the density rules. The outer size is the cell extent, including the n-well or pSD around the ring. A Metal2 shape seeded 0.1 um from a stripe was reported (M2.a, M2.b and M2.e), which shows that the decks checked the wiring. The multi-row pairs are not yet cells of the sign-off list.

Common-centroid mirror
----------------------

``mirror.mirror(layout, kind, ratios, w, l, dummies=True, name=None, ring_net=None)`` draws an sg13_hv current mirror from identical units of ``w`` and ``l``. ``ratios`` lists the unit count of each branch, such as ``[1, 4]`` or ``[1, 2, 2]``, and the first branch is the input, whose drains are tied to the common gate in the cell. A unit is one PCell of two fingers with its drain in the middle, as in the pair, and neighbouring units in a row share their source diffusion.

The units fill a grid of rows and columns in a point-symmetric pattern. A unit at (row, column) has a unit of the same branch at its point image about the array centre, so every branch has its centroid at the centre in both axes. A branch with an odd count takes the centre cell, so at most one branch may be odd and both sides of the grid are then odd. The generator takes the grid with the fewest cells that has at least two rows and two columns (three each with a centre cell), the squarest in count and then in drawn outline. The pairs of cells nearest the centre are filled first, and each pair goes to a branch that has no unit next to it, or else to the branch furthest behind its count. Cells left over are spare units with their drain on the source net and their gate on the common gate. The 1:4 mirror is therefore a 3 x 3 grid with the input in the centre, the outputs in a cross and spares in the corners.

Every unit is placed by translation alone, so all units have the same orientation. A one-finger dummy closes each row, and a full row of dummies lies above and below the grid, all with gate, drain and source on the source net. Each row carries a Metal2 stripe for the source and for each drain net present in that row, with a via pad on every contact column. A poly strap above each row is contacted to a Metal1 band, and the bands reach the input net through Via1 and Metal2. Metal3 trunks on the right join the stripes of all rows, one per net, all of the same length. The thick oxide, the pSD of the pmos mirror and a guard ring of twice the minimum width are drawn as in the pair.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Parameter
     - Unit
     - Meaning
   * - ``kind``
     - 
     - ``"n"`` (sg13_hv_nmos) or ``"p"`` (sg13_hv_pmos)
   * - ``ratios``
     - 
     - unit count of each branch, input first, at least two positive integers
   * - ``w``
     - um
     - channel width of one unit, drawn as two fingers of ``w/2`` on the nearest 5 nm step
   * - ``l``
     - um
     - channel length, within the PCell range
   * - ``dummies``
     - 
     - draws the dummy rows and the row-end dummies, on by default
   * - ``ring_net``
     - 
     - label of the ring, ``VSS`` or ``W`` by default

The pmos mirror is held to the latch-up reach of its ntap ring (section Guard ring). Its rows are stacked inside one ring, so the reach grows by 1.25 um per um of ``w`` in the 1:4 mirror, whose five rows include the two dummy rows. The 1:4 pmos mirror is drawn up to ``w = 13.3`` um (19.995 um of reach) at any length, and the 1:4 of 20/10 um units, which would need 28.37 um, is refused. The pmos mirror draws no ties inside the array.

An nmos mirror whose rows lie too far from the top and bottom of its ptap ring gets substrate tie rows between its rows. ``mirror.tie_gaps`` takes the fewest gaps, spread evenly and placed point-symmetrically, that bring every row within the LU.b reach in y of a tie or of the ring, so one tie goes into the middle gap of an even row count and two into the gaps about the middle row of an odd count. A tie is a 0.30 um P+ strip across the array with a row of contacts under its Metal1, clear of the gate band below it and 0.4 um of pSD space from the gates on both sides, and it widens its gap by 0.545 um in the amplifier's load. A Metal2 link ties its left end to the ring, because a Metal1 link would split the ring's strap. The plan does not count the ring's left and right sides, so a narrow tall array may get a tie it could do without. In the 2:2 mirror at ``l = 6`` um the first tie comes at ``w = 17.61`` um, and without it the ring alone still holds at 17.61 um and falls short at 17.62 um (``tests/test_mirror.py``). The amplifier's load (2:2 of 20/6 um units) has one tie and the 1:4 of 20/10 um units two, and both pass the kit's DRC.

A ratio list with two or more odd counts, such as ``[1, 3]``, cannot be placed point-symmetrically and raises ``ValueError`` naming ``ratios``. Doubling every count places it. A finger outside the kit's ``minW`` and ``maxW``, or too narrow for the stripes of the busiest row (1.47 um for three stripes), raises ``ValueError`` naming ``w=``, and a length outside the PCell range names ``l=``.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Net
   * - ``D1``
     - Metal3
     - input drain and common gate
   * - ``D2``, ``D3``, ...
     - Metal3
     - output drains, in the order of ``ratios``
   * - ``S``
     - Metal3
     - the common sources
   * - ``VSS`` or ``W``
     - Metal1
     - the ring, the bulk of the nmos mirror and the n-well of the pmos mirror

``tests/test_mirror.py`` finds the gate areas of each branch from the drawn shapes, by tracing each Metal3 label down through the vias and stripes to its drain columns and the channels beside them, and holds the centroid of each branch within one grid step of the centroid of all gates, for 1:4 in both kinds and for 1:2:2, 2:6, 6:2 and 3:4:6. It also checks that every PCell instance is a plain translation, that the ring is closed and labelled, and that the device list equals the schematic.

Cap_cmim unit array
-------------------

``cap_array.cap_array(layout, side, groups, dummy_ring=True, bottom="BOT", dummy_net=None, name=None)`` draws square cap_cmim units of ``side`` by ``side`` um with the kit's cmim PCell. ``groups`` lists each top-plate net with its unit count, such as ``[("A", 4), ("B", 4)]``. The units fill a grid of as many cells as units, as square as the count allows, in point-symmetric pairs walked as a snake from the corner, so the group centroids coincide in both axes. At most one group may have an odd count, and it takes the centre cell. Four and four units give a checkerboard of two rows.

Every unit has the same plate wiring. Its top plate is contacted by one TopVia2 onto the TopMetal2 track of its group, and its bottom plate by a Via4 stack onto a Metal4 track. One track of each group crosses every row over the plates, and the units of the groups differ only in which track their via lands on. The tracks end in TopMetal1 buses (top nets) and Metal5 buses (bottom nets) outside the array. With ``bottom`` set, every bottom plate is on that net, and with ``bottom=None`` each group gets its own bottom net ``NET_BOT``. A ring of dummy units surrounds the array (``dummy_ring``). Their bottom plates form one Metal5 band and each top plate is shorted to it by a TopMetal1 stub, so LVS drops them. The band is on ``dummy_net``, which defaults to the common bottom net, or to ``VSS`` when the bottom nets are separate.

The side is snapped to the nearest 5 nm and the device list gives the drawn size. An array whose MIM area, dummies included, exceeds the kit's recommended total for a chip (MIM.gR, 174,800 um2 from ``Mim_gR``) raises ``ValueError`` with both areas. Sixteen units and twenty dummies of 69.68 um hold 174,793 um2 and pass the kit's DRC, and 69.685 um is refused. The same array drawn with the check taken out fails MIM.gR in the kit's DRC (``tests/test_cap_array.py``). Note that the check sees one array, while the rule counts every MIM on the chip. Signoff's DRC merges the cells of a configuration into one layout, so the arrays of all cells that a configuration lists must stay under the total together. A side under the kit's ``cmim_minLW`` (1.14 um), a unit over ``cmim_maxC`` (8 pF, about 72.97 um a side) or a top plate too small to hold the track contacts of all groups (2.4, 6.18 and 9.96 um for one, two and three groups) raises ``ValueError`` naming ``side``. A malformed group list or more than one odd count names ``groups``. The generator reads the MIM back from the PCell and raises ``KitError`` if the kit drew another size.

Note that each group's track crosses every row, so its wiring capacitance does not scale with its unit count. Groups of equal count see equal wiring, and the 4 + 4 test cell is exact. For 2 + 6 the wiring to the bottom plate moves the ratio by about -0.6 % with the dummies on the bottom net and by about -0.16 % with them on ``VSS``. These two figures were calculated from the capacitances in extracted netlists of probe cells outside CI, and no testbench ran them. An array of unequal groups that must hold 0.5 % needs wiring that scales with the count, which this release does not draw.

``tests/test_cap_array.py`` traces the nets of the drawn shapes and holds the group centroids within one grid step for seven group lists, compares the wiring shapes and via counts of every unit, and compares the device list with the schematic.

Rppd string
-----------

``res_string.res_string(layout, w, l, units, taps, dummies=True, name=None, bulk="VSS")`` draws ``units`` straight rppd units of ``w`` by ``l`` um (the kit's rppd PCell with ``b=0``) side by side in one row, joined in series by Metal1 links that alternate between the top and bottom ends. Node ``k`` lies between unit ``k`` and unit ``k + 1``, and every node in ``taps`` is brought out as a Metal2 pin ``Tk`` from a via at the middle of its link. The ends are the Metal2 pins ``A`` and ``B``. The units are 0.36 um apart, where the pSD and salicide block of neighbours merge into one region with no notch.

Every head, the dummies included, carries the same Metal1 stub, 0.3 um long and as wide as the head metal, so every unit sees the same head and wiring resistance. A dummy unit closes each end of the row with both heads on ``bulk``. A ptap ring on ``bulk`` surrounds the string, and Magic extracts the third terminal of every rppd onto that net. Without the ring it extracts as an unconnected substrate node, and LVS fails.

A ``w`` or ``l`` under the kit's ``rppd_minW`` or ``rppd_minL`` (0.5 um) or over its maximum raises ``ValueError`` naming ``w`` or ``l``. Fewer than two units name ``units``, and a tap that is not an integer, lies outside 1 to ``units - 1`` or is repeated names ``taps``.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Net
   * - ``A``, ``B``
     - Metal2
     - the ends of the string, at unit 1 and unit ``units``
   * - ``Tk``
     - Metal2
     - the node between unit ``k`` and unit ``k + 1``
   * - ``VSS`` (``bulk``)
     - Metal1
     - the ring, the rppd bulk terminals and the dummies

``tests/test_res_string.py`` traces each pin through Metal2, the via and Metal1 to the unit heads, compares every head and stub, checks the unit orientation and the drawn body against the device list, and compares the device list with the schematic. LVS merges series resistors, so it cannot see a swapped unit inside a segment, and the trace test covers the tap positions.

Routes
------

``rapid_reset.route`` joins pins with straight wires on one metal and via stacks between the levels. A route runs on six levels, from Metal1 to TopMetal1, with one cut between each neighbouring pair. All coordinates are in database units and must lie on the 5 nm grid, and an off-grid point, box or width raises ``ValueError``. The minimum width and space of each level come from the kit's technology parameters, and a missing rule raises ``KitError``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 14 40

   * - Level
     - Cut above
     - Width (um)
     - Space (um)
     - Stack metal
   * - Metal1
     - Via1
     - 0.16
     - 0.18
     - at least 0.30 um square (area ``M1_d``, 0.09 um²)
   * - Metal2 to Metal4
     - Via2 to Via4
     - 0.20
     - 0.21
     - at least 0.38 um square (area ``Mn_d``, 0.144 um²)
   * - Metal5
     - TopVia1
     - 0.20
     - 0.21
     - at least 0.38 um square, enclosing TopVia1 by 0.10 um
   * - TopMetal1
     -
     - 1.64
     - 1.64
     - at least 1.64 um square, enclosing TopVia1 by 0.42 um

``stack(cell, lower, upper, box)`` draws the cuts between every pair of levels from ``lower`` up to ``upper`` and the metal of every level over ``box``. Via1 to Via4 are 0.19 um cuts at a 0.48 um pitch, enclosed by 0.05 um on every side by both metals. TopVia1 is a 0.42 um cut at a 0.84 um pitch. Each cut array is centred in the box shrunk by the smaller of its two enclosures, so the box must hold one cut with that enclosure (0.29 um for Via1 to Via4, 0.62 um for TopVia1). Each metal then grows symmetrically, in whole grid steps, until it holds its cuts with its own enclosure and reaches the side given in the table. The side of 0.30 um or 0.38 um is set by the minimum area, because a metal in the middle of a stack is an island. With ``lower`` equal to ``upper`` only the metal is drawn. The function returns the box of the largest metal.

``wire(cell, metal, start, end, width)`` draws a horizontal or vertical segment between two points and extends it by ``width / 2`` beyond each end, so a corner is covered by both legs. The width must be at least the level's minimum and a multiple of 10 nm, so that the edges stay on the grid.

``connect(cell, start, end, width, shape="L", vertical="Metal3", horizontal="Metal4", bend=None, first="vertical")`` joins two pins, each given as ``(metal, point)``. Vertical legs are drawn on ``vertical`` and horizontal legs on ``horizontal``. A stack is placed at the start pin from its metal to the first leg, at every corner between the two leg levels, and at the end pin from the last leg to the end's metal, whether that lies below or above. Each stack is a square centred on its point, with a side of ``width`` or of what its cuts need, whichever is larger.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Shape
     - Legs
   * - ``"straight"``
     - one vertical leg when the points share x, one horizontal leg when they share y
   * - ``"L"``
     - with ``first="vertical"``, a vertical leg from the start to the end's y and a horizontal leg to the end; with ``first="horizontal"``, the other way round
   * - ``"U"``
     - with ``first="vertical"``, vertical legs from the start and from the end to ``y = bend``, joined by a horizontal leg at ``bend``; with ``first="horizontal"``, the same turned by 90 degrees, with the vertical leg at ``x = bend``

``connect`` returns a plain list of boxes in order from the start: the start stack, the first leg, each corner stack and the following leg, and the end stack. A stack's box is its largest metal. Every argument is checked before anything is drawn, so a refused route leaves the cell unchanged. ``ValueError`` is raised for an unknown level or shape, a straight route whose points share neither coordinate, a U without ``bend``, a stack whose lower level lies above its upper level, a width under the minimum of a leg level, and an odd width.

The route functions do not check spacing to other shapes. Note that a stack is wider than a minimum wire (0.38 um against 0.20 um on Metal3), and that two stacks of a U whose middle leg is shorter than the metal space form a notch. Both must be allowed for when routes are placed.

``tests/test_route.py`` draws every shape with pins on Metal1, Metal2, Metal5 and TopMetal1 against a pin on another level and extracts the drawn cell with ``klayout.db.LayoutToNetlist``, Metal1 to TopMetal1 joined through Via1 to TopVia1. Both pins must lie on one net. It also checks the grid, the width and area of every metal and the enclosure of every cut, finds a route with its Via3 cuts deleted to be open, and finds two overlapping wires of different labels to be shorted. The helpers ``metal_nets``, ``connected`` and ``shorted_labels`` in ``tests/layout.py`` are shared with the amplifier's tests.

The same test runs the kit's DRC (``run_drc.py`` beside ``ihp-sg13g2.drc``, main and extra rule decks, with ``--no_density``) on a cell with one route of each shape. On 2026-12-22 it reported no violation. With the stack metals held at the minimum width instead of the area side, the run reports ``M1.d`` to ``M5.d``, and the test holds that it does.

Guard-ring rule
---------------

``rapid_reset.ringcheck`` is the project's own layout rule for guard rings, written in KLayout Python. The kit's DRC deck does not ask for rings, and signoff does not check them. Every MOS gate of the listed kinds must lie inside a closed ptap ring (nmos) or a closed ntap ring inside the gate's own n-well (pmos), and the ring must carry a labelled net. The rule reads the flattened top cell of a GDS file.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Taken from the layout as
   * - gate
     - each polygon of GatPoly and Activ, of kind hv where ThickGateOx covers it, pmos where pSD overlaps it
   * - ptap ring
     - an Activ polygon with a hole, wholly under pSD and clear of every n-well
   * - ntap ring
     - an Activ polygon with a hole, clear of pSD and wholly inside an n-well, which must be the n-well polygon that holds the gate
   * - closed
     - the diffusion hole holds the gate, and a Metal1 polygon with a hole around the diffusion hole is joined to the ring by contacts
   * - labelled
     - exactly one net name among the texts on ``Metal1.pin`` and ``Metal1.text`` that lie on that Metal1 polygon

A gate passes when any one ring of its polarity passes, so a second, open ring around a good one does no harm. ``python -m rapid_reset.ringcheck GDS ...`` prints one line per gate with its kind, its place and the ring net, or the reason it failed, and a last line with the count. It exits non-zero when a gate has no ring, when a file is missing or cannot be read, when a cell holds no gate of the listed kinds, or when no file is given. ``--kinds`` takes a comma-separated list of ``sg13_hv_nmos``, ``sg13_hv_pmos``, ``sg13_lv_nmos`` and ``sg13_lv_pmos``, and the hv pair is the default. Gates of kinds not listed are not checked.

``make ringcheck`` runs the rule on the layouts that ``make gds`` wrote to ``build/gds``, for every cell whose generator draws MOS gates (``python -m rapid_reset list --gates``). A layout that is not built fails as a missing file. The cap_cmim array and the rppd string hold no gate and are not given to it, because the rule fails a cell with none. CI runs ``make ringcheck`` before sign-off.

The rule does not check that contacts run all around the ring, how wide the ring is, or whether its net is the right one for the bulk. LVS covers the net through the device bulk terminals. The planted fault ``pair_ring_removed`` deletes the ring from the pair generator, and ``signoff run signoff/primitives.toml`` holds that ``make ringcheck`` fails on it (and, in ``pair_ring_removed_lvs``, that LVS does too, because the ring is the pair's only bulk tie).

Device rows
-----------

``mos_row.mos_row(layout, kind, devices, ring_net, name, up=(), ring_side="down")`` draws single devices that need no matching partner, side by side in one row inside one guard ring on ``ring_net``. Each entry of ``devices`` is a ``Device`` with its own width, length, finger count and nets, all of one polarity, and is drawn by the kit's PCell with that finger count. A contacted poly strap joins the gates above the diffusion on a Metal1 bar. The source columns run down to a Metal1 bar below the row, and the drain columns rise through Via1 to a Metal2 bar across the middle of the fingers. Where a finger is too narrow for a Via1 pad on its own (0.3 um), the drain pad is drawn taller to meet the Metal1 area rule, and the gate's via stack is lifted clear of the drain bar.

Every terminal leaves the ring on a 0.3 um Metal3 line at a fixed x: the source left of the device, the drain right of it and the gate at the middle of its strap. The lines end 1 um beyond the ring, at the bottom edge, or at the top edge for the nets listed in ``up``. A source on ``ring_net`` leaves on a 1 um line instead, so the supply current never runs through the ring's thin strap, and a Metal2 strap also ties it down to the ring (a Metal1 strap would join the ring's own Metal1 inside the ring, which the ring rule reads as a strap that is not closed). The ring itself leaves from its left side towards ``ring_side``. Devices of four fingers or more get a 1 um source bar. The function returns the cell, the device list and the exits, each a net with its x, its edge and the direction it leaves in. Devices are placed 2.5 um apart past their bars. A pmos row is held to the latch-up reach of its ntap ring (section Guard ring). A single row of fingers at most 10 um wide lies far inside it, and a unit test lowers the kit's value to show that the row is checked.

Charge amplifier layout
-----------------------

``csa.csa(layout)`` draws the cell ``csa`` of ``cells/csa.spice`` from the primitives, in two rows of blocks about one horizontal routing channel, inside a ptap ring on VSS. The devices of the upper row leave downwards into the channel and those of the lower row upwards.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Block
     - Primitive
     - Devices
   * - upper row, left to right
     -
     -
   * - ``csa_filter``
     - device row, ntap ring on VDD
     - the tail gate filter XMR1 to XMR8
   * - ``csa_bias``
     - device row, ntap ring on VDD
     - XMB, XM6, XMT, XMK1, XMK4, XMK5, XMKA, XMKB
   * - ``csa_cf``
     - cap_cmim array, mirrored in x
     - Cf, four units with their top plates on IN
   * - ``csa_sink``
     - device row, ptap ring on VSS
     - XMKE and XMKD, the two devices on IN
   * - ``csa_pair``
     - multi-row pair, ntap ring on TAIL
     - XM1 and XM2, with the sources tied to the ring
   * - lower row, left to right
     -
     -
   * - ``csa_ck``
     - cap_cmim array
     - XCK on KA, bottom plate on VSS
   * - ``csa_ct``
     - cap_cmim array
     - XCT1 to XCT8 on PT and XCP on KP, bottom plates on VDD
   * - ``csa_cc``
     - cap_cmim array
     - Cc, top plates on N2
   * - ``csa_rz``
     - rppd PCell
     - XRZ, both heads leaving upwards on Metal3
   * - ``csa_driver``
     - device row, ptap ring on VSS
     - XM5, XMK2, XMK3, XMKC
   * - ``csa_load``
     - common-centroid mirror, ptap ring on VSS
     - XM3 and XM4 as two units each, a substrate tie row across the middle

The mirror load and the driver sit under the pair, so N1 and N2 stay short. XMT and XM6 are each drawn as two halves that flank the reference diode XMB in ``csa_bias``, so a gradient along the row cancels to first order.

The channel holds one Metal4 track per net, 0.5 um wide (2 um for VDD and VSS) and 0.5 um apart, between two 3 um bands. From the bottom, VSS, N1, VDD, N2, VREF, OUT, VBASE and Z come first, so N1, N2, OUT and Z each run between quiet tracks, and the other nets follow. Each exit of the upper row drops on Metal3 to its track and each exit of the lower row rises on Metal5, through a via stack in the lower band that is staggered over three heights, so neighbouring stacks of the mirror's close trunks keep their spacing. The two rows therefore never meet on one level, and no net needs a second track. The tracks of the ports run to the left edge of the channel, where they carry the port labels on Metal4.pin. The VSS track is tied to the outer ring on its left side.

IN never enters the channel. The Cf array is mirrored so that its top-plate bar faces ``csa_sink`` and the pair, and the three blocks send their IN exits upwards to one Metal4 line above the upper row. Nothing else is routed there, so IN is crossed by no wire of another net, only by the rings of the pair and of ``csa_sink`` where its lines leave them.

The blocks' own labels are removed once they are placed, so only the top cell names nets: the seven ports on pin layers, and the inner nets and ring nets as Metal4 and Metal1 text, which Magic reads as names but not as ports. ``tests/test_csa_layout.py`` compares the merged device list with the schematic, checks that only the ports are pins, that no two labels short and no net is split, and that no other net's metal lies over or under the IN wiring apart from the rings.

Comparator layout
-----------------

``comparator.comparator(layout)`` draws the cell ``comparator`` of ``cells/comparator.spice``, the Schmitt trigger of the range booster, with the floorplan of the charge amplifier. The placement in two rows, the channel, the outer ptap ring on VSS and the port pins are drawn by ``rapid_reset.floorplan``, which both cells share together with its wrappers that turn a multi-row pair, a mirror or a device row into a block with its exits. The pmos blocks form the upper row and the nmos blocks the lower row, so every block has one ring of its own polarity. The cell measures 233.43 x 80.21 um.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Block
     - Primitive
     - Devices
   * - upper row, left to right
     -
     -
   * - ``comparator_start``
     - pmos pair of 12/2 um, 4 fingers in two rows, ntap ring on VDD
     - XA1 (SENSE) and XA2 (VSTART)
   * - ``comparator_end_load``
     - pmos mirror 2:2 of 3/10 um units, mirrored in x, ntap ring on VDD
     - XBL1 and XBL2
   * - ``comparator_prow``
     - device row, ntap ring on VDD
     - XBS, XPSA, XISP, the pmos of the three gates and XIP
   * - ``comparator_pbias``
     - pmos mirror 2:4:2 of 4.4/10 um units, ntap ring on VDD
     - XPB, XPTA and XPNB
   * - lower row, left to right
     -
     -
   * - ``comparator_end``
     - nmos pair of 12/2.5 um, 4 fingers in two rows, ptap ring on VSS
     - XB1 (SENSE) and XB2 (VEND)
   * - ``comparator_start_load``
     - nmos mirror 2:2 of 3/10 um units, mirrored in x, ptap ring on VSS
     - XAL1 and XAL2
   * - ``comparator_nrow``
     - device row, ptap ring on VSS
     - XAS, XNRB, XISN, the nmos of the three gates and XIN
   * - ``comparator_nbias``
     - nmos mirror 2:4 of 4.4/10 um units, ptap ring on VSS
     - XNB and XNTB

Each pair is drawn in two rows of two units (AB over BA), which gives both sides one centroid in both axes and brings the gates out on the Metal3 trunks that the amplifier's input pair uses. The tails TA and TB are not tied to the rings, which leave from their own corners to VDD and VSS. The load mirrors are mirrored in x so that their trunks face the pairs, and the blocks of a row are 3 um apart instead of the amplifier's 6 um.

The first-stage outputs A1 and B1 and the second-stage outputs SA and RBN set the comparator's delay, so the device rows stand next to the load mirrors and the bias mirrors at the right end, whose nets carry only DC. The second-stage current sources XPSA and XNRB are short single devices in the rows rather than outputs of the bias mirrors. As outputs of the 10 um mirrors, SA and RBN carried 104 and 90 fF of wiring and the extracted delays were 75 and 73 ns (``signoff extract`` and an ngspice run of the delay testbench, 2026-12-23, 04:45 UTC). As drawn they carry 12 and 16 fF. A1 and B1 keep about 65 fF, most of it between the mirror's output stripes and the source stripes beside them.

The two pairs stand at the left end of their rows, one above the other, and SENSE crosses the channel between them on a level of its own, with VEND below it and VSTART above. The tracks of SENSE, VSTART and VEND are less than 3.5 um long, and no drop or riser of another net crosses the SENSE track. The channel of the comparator lets short nets share a level. An entry of the track order may be a tuple of nets that lie side by side on one level, and the channel raises ``ValueError`` when two of them come closer than the track space. The short latch nets share the levels of VEND, AD and BD, whose tracks end at the pairs and loads, so 25 nets take 19 levels.

.. list-table:: Ports
   :header-rows: 1
   :widths: 30 15 55

   * - Port
     - Layer
     - Place
   * - ``VDD``, ``SENSE``, ``VSTART``, ``VEND``, ``IBIAS``
     - Metal4
     - left end of the port's track
   * - ``EN``, ``RST``
     - Metal4
     - right end of the port's track
   * - ``VSS``
     - Metal1
     - the outer ring

``tests/test_comparator_layout.py`` holds the schematic to kit devices, the eight ports in order and no ``m=`` parameter. On the drawn cell it compares the merged device list with the schematic, checks that only the ports are pins and that no two labels short, and runs the kit's DRC and the ring rule. It also extracts the MOS gates from the drawn layers, as the pair size check does, and holds the gate width and the source and drain width on every port to the schematic.

In ``signoff run signoff/frontend.toml`` of 2026-12-23 (06:45 UTC) the comparator passed DRC, LVS (35 devices after merging, 8 ports) and extraction, with an area of 18723 um2. Its extracted netlist (``signoff extract``, capacitance only) gives SENSE 30 fF of wiring capacitance, most of it to VSS, VSTART, VEND and VDD, and none to a latch net.

Reset sink layout
-----------------

``sink.sink(layout)`` draws the cell ``sink`` of ``cells/sink.spice``, the constant-current reset sink of the range booster, on the floorplan of the amplifier and the comparator. The pmos blocks and the rppd string form the upper row and the nmos blocks the lower row. The cell measures 312.13 x 64.55 um.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Block
     - Primitive
     - Devices
   * - upper row, left to right
     -
     -
   * - ``sink_prow``
     - device row, ntap ring on VDD
     - XI2P, XI1P and the pmos bias devices XPCB, XPNB, XPB and XPTR
   * - ``sink_regulator``
     - pmos pair of 8/2 um, 4 fingers in two rows, ntap ring on VDD
     - XRA1 (VSET) and XRA2 (S)
   * - ``sink_rs``
     - rppd string of eight 1/28 um units, turned by 90 degrees, ptap ring on VSS
     - XRS1 to XRS8
   * - ``sink_cr``
     - cap_cmim array of one unit, no dummy ring
     - XCR
   * - ``sink_dump_load``
     - pmos mirror 2:2 of 3/10 um units, ntap ring on VDD
     - XDL1 and XDL2
   * - lower row, left to right
     -
     -
   * - ``sink_switches``
     - device row, mirrored in x, ptap ring on VSS
     - XSI, XSD, the inverter nmos, XMC, XMR and XMCB
   * - ``sink_regulator_load``
     - nmos mirror 2:2 of 3/10 um units, ptap ring on VSS
     - XRL1 and XRL2
   * - ``sink_cd``
     - cap_cmim array of one unit, no dummy ring
     - XCD
   * - ``sink_dump``
     - nmos pair of 8/2 um, 4 fingers in two rows, ptap ring on VSS
     - XDA1 (VREF) and XDA2 (DUMP)
   * - ``sink_nbias``
     - device row, ptap ring on VSS
     - XMF and the nmos bias devices XNBL, XNB and XNTD

The bias devices are 4.4/10 um units, as in the comparator, but they stand in the device rows and are not common-centroid mirrors. The mirror primitive refuses the ratios 2:1:1:1 and 1:1:1, because its point-symmetric grid takes one group with an odd unit count at most, and halving the unit to 2.2 um would leave fingers too narrow for its Metal2 stripes. The same rule keeps XCR and XCD out of one array, so each is an array of its own. The compensation units need no match, and they are drawn without the dummy ring, which would double their width. The bias currents set the tails of the two loops and the cascode's gate, and their mismatch moves IRES by a share of the regulator's offset only, which does not change the width's linearity.

The rppd string is turned on its side so that the upper row stays low, and its grounded end also ties its own ring to VSS. XSI is the first device of the mirrored switch row, at the left edge of the cell, so the IN track is about 2.6 um long and only VSS lies beside it. The switch drive (RST, RSTB and RSTI) takes the top three levels of the channel, above DUMP. S, GR and GD lie between quiet levels and away from DUMP and the drive, and only single drops and risers cross them.

.. list-table:: Ports
   :header-rows: 1
   :widths: 30 15 55

   * - Port
     - Layer
     - Place
   * - ``VDD``, ``IN``, ``VSET``, ``IBIAS``, ``RST``, ``DUMP``
     - Metal4
     - left end of the port's track
   * - ``VREF``
     - Metal4
     - right end of the port's track
   * - ``VSS``
     - Metal1
     - the outer ring

``tests/test_sink_layout.py`` holds the schematic to kit devices, the eight ports in order and no ``m=`` parameter, compares the merged device list of the drawn cell with the schematic, checks that only the ports are pins, that no two labels short, that every gate lies in a ring of its polarity and that every port reaches its devices, and runs the kit's DRC. It also checks that no contact on the IN net lands in pSD, since IN rises to 3.3 V in a reset. In ``signoff run signoff/frontend.toml`` of 2026-12-23 (08:30 UTC) the sink passed DRC, LVS (35 devices after merging, 8 ports) and extraction, with an area of 20146 um2.

Pair size check
---------------

``rapid_reset.sizecheck`` holds the input pair drawn in a layout to the sizing result in ``sizing/result.toml``. The MOS devices are extracted from the drawn layers with KLayout's ``LayoutToNetlist``, one device per gate, and the netlist is flattened. Nets are named only by the texts of the top cell, so a label inside a sub-cell (such as the pair's own ``G1``) names nothing.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Taken from the layout as
   * - gate
     - GatPoly over Activ, of kind hv where ThickGateOx covers it and pmos where pSD or NWell does
   * - connectivity
     - GatPoly, Cont, Metal1, Via1 to Via4 with Metal2 to Metal5, TopVia1 and TopMetal1, and Activ through Cont to Metal1
   * - labels
     - texts on the ``.pin`` and ``.text`` layers of GatPoly, Metal1 to Metal5 and TopMetal1 in the top cell
   * - side A, side B
     - the sg13_hv_pmos gates whose gate net is labelled ``IN`` and ``VREF``, less dummies (gate on the source or drain net)

Each side must consist of fingers of one width and one length. Both sides are compared with the ``[sizes]`` table of the result:

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Quantity
     - Result key
     - Passes when
   * - fingers
     - ``pair_fingers``
     - the gate count is equal
   * - finger_um
     - ``pair_finger_um``
     - both round to the same 5 nm grid step
   * - length_um
     - ``pair_length_um``
     - both round to the same 5 nm grid step
   * - width_um
     - ``pair_width_um``
     - the sum of the finger widths is within 0.001 um

``python -m rapid_reset.sizecheck GDS RESULT [--cell NAME]`` checks the cell named like the file by default, or the only top cell. It prints one line per side and quantity, then ``sizecheck: PASS`` or ``sizecheck: FAIL``, and exits 1 on a failure. The check also fails, with one line that names the file, when the result is missing, is not valid TOML or lacks one of the four keys or a number for it, when the GDS is missing or cannot be read, when the cell has no net labelled ``IN`` or ``VREF`` or no sg13_hv_pmos gate on one of them, when ``IN`` and ``VREF`` are one net, and when the two sides differ.

``make sizecheck`` runs the check on ``build/gds/csa.gds`` against ``sizing/result.toml``. It does not build the layout, so ``make gds`` must run first, and a layout that was not built fails as a missing file.

The tests draw their pairs in one row at the committed sizes (84 fingers of 10/0.5 um a side), and ``tests/test_csa_layout.py`` runs the check on the amplifier's own layout. A multi-row pair keeps its fingers whole, so the check counts the same fingers in any number of rows.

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
   * - ``mirror_n``
     - ``mirror``, kind n, 1:4, units of W 4 um, L 2 um
     - 24.32 x 17.88
     - ``cells/mirror_n.spice``
   * - ``mirror_p``
     - ``mirror``, kind p, 1:4, units of W 4 um, L 2 um
     - 25.09 x 18.42
     - ``cells/mirror_p.spice``
   * - ``cap_array``
     - ``cap_array``, 4 + 4 units of 12.855 um (A and B), common bottom plate BOT
     - 111.21 x 61.10
     - ``cells/cap_array.spice``
   * - ``res_string``
     - ``res_string``, 8 units of W 2 um, L 10 um, tap T4
     - 25.90 x 14.72
     - ``cells/res_string.spice``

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

The mirrors are sized for bias currents near 10 uA a unit. In a schematic probe with 40 samples at tt (``signoff sim`` on the mirrors testbench, 2026-12-22, outside CI), a 4/2 um unit had a diode voltage of 0.92 V (nmos) and 1.24 V (pmos) and a ratio spread of 1.59 % and 0.56 % (one sigma). A 4/4 um unit halved the spread but raised the diode voltages to 1.06 V and 1.50 V, which costs headroom at 3.3 V. The cap unit of 12.855 um gives 249.93 fF in the kit's cap_cmim model at tt (an ngspice run of 2026-12-22). The rppd unit of 2/10 um is about 1.33 kohm. From the kit's mismatch model its spread is about 0.37 % (one sigma), and the mid-tap error has a spread of the unit's divided by the square root of 8, about 0.13 %, or 0.39 % at three sigma against the limit of 1 %. At 1 um width the same estimate gives about 0.6 %.

The testbenches of the mirror, cap and string cells run on the extracted netlists:

- ``benches/mirrors.sp`` forces 10 uA into the input of each 1:4 mirror and holds the output drain at the input drain's voltage with an ideal voltage follower. It prints the output current against four times the input as ``error_n_pct`` and ``error_p_pct``.
  In a probe with one output unit taken out of the schematic, the nmos figure read -25 %, as a 1:3 mirror should.
- ``benches/caps.sp`` drives the common bottom plate with 1 V of AC and holds each top plate at AC ground through its own 0 V source. It prints the two capacitances from the currents at 1 MHz and their ratio error ``ratio_error_pct``. The figure counts the MIM units and the extracted wiring between each top net and the bottom net. Capacitance from the bottom plate to the substrate, and from a top net to the substrate or the other top net, does not reach the meters.
  At tt the bench read 1015.14 fF for group A in the sign-off run below, which is four units of 249.93 fF and the 15.40 fF of extracted wiring from A to BOT, within 0.02 fF.
- ``benches/resistors.sp`` drives end A from the supply and holds end B at 0 V, and prints the mid-tap voltage against half the end voltage as ``tap_error_pct``.

The run ``signoff run signoff/primitives.toml`` of 2026-12-22 on all fifteen cells passed DRC, LVS, extraction, the specification rows and both faults in about 15 s. The worst figure of each row over tt, slow_hot and fast_cold, or over 40 samples at tt, was:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Row
     - Worst
     - Where
     - Limit
   * - ``mirror_n_ratio``
     - 2.8e-10 %
     - slow_hot
     - -2 to 2 %
   * - ``mirror_p_ratio``
     - -1.3e-9 %
     - fast_cold
     - -2 to 2 %
   * - ``cap_ratio``
     - -8.7e-5 %
     - fast_cold
     - -0.5 to 0.5 %
   * - ``tap_ratio``
     - -2.6e-4 %
     - slow_hot
     - -0.5 to 0.5 %
   * - ``tap_ratio_spread``
     - 0.37 %
     - tt, 3 sigma of 40 samples
     - 1 %

The ratio figures are this small because the units are identical and the default extraction gives wiring capacitance but no wire resistance. They show that the branches are connected as drawn, and they do not measure gradients or mismatch, which no locked row asks of the mirror or the array. With wire resistance extracted (``parasitics = "rc"``, a probe outside CI), the mirror errors were 0.14 to 0.19 % (nmos) and 0.09 to 0.12 % (pmos) over the three corners, from the source drop along the middle row. In a probe extraction of the same cap array on 2026-12-22 (``signoff extract``), there was 15.40 fF of wiring from A to BOT and 15.40 fF from B to BOT, and 26 fF between A and B, which the bench does not see but a circuit with A and B on different nodes does.
