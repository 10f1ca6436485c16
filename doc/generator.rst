Cell generator
==============

A cell is generated from three inputs: its symbolic source ``cells/NAME.sym``, its template netlist ``cells/NAME.sp`` and its boundary shift in ``cells/deltaw.toml``. The rule table ``tech/sg13g2.rds`` and the library file ``tech/library.toml`` are shared by every cell. ``span build`` writes ``build/gds/NAME.gds``, ``build/cdl/NAME.cdl`` and ``build/lef/NAME.lef``, and ``make`` copies the CDL and LEF into the committed ``cdl/`` and ``lef/``.

All lengths are kept in integer nanometres inside the generator and every drawn edge lies on the kit's 5 nm grid.

The rule table holds each rule's number, layers, kind and value, and a message that starts with the kit's rule name. The reader refuses a table that lacks one of the rules from which the generator takes the size of a shape it draws or the contact pitch across a gate, and names the rule and the table: Act.a, Gat.a, Gat.c, Cnt.a, Cnt.c, Cnt.d, Cnt.f, M1.a, M1.c1, M1.d and NW.a (``DRAWN`` in ``span/rules.py``). Without Gat.a, for example, the gates would be drawn 0 um long, and without Cnt.f the metal columns would close to 0.29 um. In both cases the build would stop at a line end that names no rule. Every other rule limits a space, and an absent one reads as 0: the cells then build, and the kit's DRC in ``signoff`` reports the rule. The planted fault ``rule_entry_deleted`` deletes pSD.j this way. ``tests/test_rules.py`` deletes each drawn-size rule in turn and expects its named error, and ``tests/test_faults.py`` builds every cell from the table without pSD.j.

Symbolic source
---------------

The source follows section 2.1 of "Layout Generation Tool for Standard Cell Library with Flexible P/N Well Boundaries for Low Voltage VLSI Design". SPAN reads the levels of the Y axis as follows.

.. list-table::
   :header-rows: 1

   * - level
     - meaning
   * - 0
     - VSS rail
   * - 1 to 3
     - NMOS tracks, 1 next to the rail
   * - between 3 and 6
     - middle channel, with the gate-contact track at 4.5
   * - 6 to 8
     - PMOS tracks, 8 next to the rail
   * - 9
     - VDD rail

Nets are not named in the source. Metal1 wires that meet or cross form one net, contacts join the wires they lie on, and poly contacts join the gate poly to Metal1. A pin label names the net of the metal it lies on. Rail contacts (``*_MIPOWERL``, ``*_MIPOWERR``) belong to VSS in the NMOS row and to VDD in the PMOS row. A label on no metal, or two labels on one net, is an error.

Template and rows
-----------------

The cell is 3.78 um high on the 0.48 um CoreSite. The rails are Metal1, 0.44 um wide, on y = 0 and y = 3.78 um. The ties lie under the rails as in the kit's cells.

The device rows are anchored at the rails. The NMOS Activ starts at the highest of the limits below and the PMOS Activ ends at the lowest.

.. list-table::
   :header-rows: 1

   * - rule
     - NMOS bottom (um)
     - PMOS top (um)
   * - Act.b to the tie Activ
     - 0.36
     - 3.42
   * - pSD.d or pSD.c to the tie pSD or the PMOS pSD edge
     - 0.36
     - 3.42
   * - pSD.j or pSD.i on the gate
     - 0.48
     - 3.30
   * - Gat.c plus Gat.d from the end cap to the tie Activ
     - 0.40
     - 3.38
   * - Cnt.f from the end cap to the tie contacts
     - 0.37
     - 3.41

Every finger of a row starts at its anchor. The boundary shift ΔW adds to every NMOS width and takes from every PMOS width, so the NMOS top, the PMOS bottom and the middle channel all move up by ΔW, and the channel keeps its height (0.96 um with the kit's widths).

Each finger has its own width variable, so the fingers of one row may differ. The contact tracks of a row are set by its narrowest finger, so that every track has diffusion under it, and the middle channel by the widest. Where a finger is wider than its neighbour on the same diffusion, its extra Activ stops Gat.d (0.07 um) short of the neighbour's gate end cap, and the contacts of the shared column stay within the narrower finger. A template width must lie on the 5 nm grid, and since ΔW moves in 10 nm steps the drawn widths then do too. A width off the grid is refused with the line of its ``.param``. A finger is also refused when it reaches the inner NWell or pSD edge, which move with ΔW as the fingers do. That limit is 0.96 um for NMOS (NW.d, pSD.j) and 1.24 um for PMOS (NW.c, pSD.i).

NWell and pSD keep the kit's edges (1.75 um and 1.76 um) over a strip of 0.38 um at each side, which is NW.a less the 0.24 um NWell overhang. Between the strips both edges move by ΔW, except that the NWell edge stops at 2.28 um (reached at ΔW = +0.53 um). The kit's DRC deck draws nBuLay under NWell that is at least 2.99 um across, and two rows that share a VDD rail must keep more than that across the rail, or the nBuLay splits into pieces closer than NBL.b. The range of ΔW runs from the contacted NMOS minimum width to the contacted PMOS minimum width (0.30 um each), which is -0.44 um to +0.82 um for 0.74 um and 1.12 um fingers, in 10 nm steps. Above +0.75 um such a cell is refused, because NW.d from its NMOS Activ would need the NWell edge above 2.28 um. Inside the window from -0.12 um to +0.22 um no diffusion comes near a strip corner. Outside it, the outer Activ is kept from the strip corner by NW.c, NW.d, pSD.c, pSD.d, pSD.i and pSD.j, measured as Euclidean distances, and the cell width grows to the next whole site.

Grids
-----

Metal columns are 0.51 um apart (Cnt.a + 2 Cnt.f + Gat.a), and each poly column lies halfway between two metal columns. The cell width is the least multiple of 0.48 um that holds every column with half of Act.b, Gat.b or M1.b to each side, and the columns are centred in it. Exception 1 can widen the pitch locally in front of one column, which moves every column beyond it.

Contact tracks in a row run from GridY00, the lowest centre at which a contact keeps Cnt.c inside the Activ and M1.b from the rail, to GridYTOP, the highest, at a pitch of 0.34 um. At ΔW = 0 the NMOS row has two tracks (0.63 um and 1.07 um) and the PMOS row three. The middle channel holds tracks spaced by the height of a poly-contact pad plus M1.b, and has one track at 1.70 um.

Compaction
----------

Each row and the channel are routed as a channel. Horizontal Metal1 runs, contacts and the ends of vertical wires become segments on their symbolic levels, and vertical wires and rail straps become columns. Where two nets meet in x (closer than one metal pitch, so a poly column collides with the metal columns beside it), their symbolic order must hold on the real tracks. The constrained left-edge algorithm then fills the tracks from the rail side inward. When the tracks do not hold every segment, the generator stops and names the segments, the row and ΔW.

A flagged poly contact and any vertical wire that lands on it lean toward the flag, because exception 1 moves them that way. A leaning item does not block the metal column on its other side. The end of a vertical wire inside a device row that meets no contact and no other wire of its net is free. It only lengthens a pin, so no track is kept for it. It is drawn on the symbolic level's nominal track and pulled back later from other metal.

A diffusion contact column gets as many cuts as fit between GridY00 and GridYTOP, leaving out the stretch within M1.b of another net's track in the same column. The Metal1 over a column is 0.26 um wide, so its sides serve as the M1.c1 endcaps and its ends may stop at the outer cuts.

Exceptions
----------

The three exceptions of section 2.3 of the same paper are applied after routing.

1. A poly contact flagged ``_OFFSETL`` or ``_OFFSETR`` leaves its poly column toward that side, together with every vertical wire that lands on it, until all of that metal keeps M1.b (or M1.e) from the metal on the side it leaves, over the whole length of the wire. A pad with no wire is 0.26 um by 0.35 um, the least size that meets M1.c1 and M1.d. Metal over a poly column has no contact below it and is drawn at M1.a (0.16 um), and a pad that such a wire lands on takes the wire's width. The moved pad is then checked on the side it approaches for M1.b, Gat.b and Cnt.b. Metal of another net there that is not a poly contact stops the build, with the source lines of both. A gate column, or a pad that is itself flagged, cannot give way, so the real x grid is widened by the shortfall between the flagged column and the metal column on its flagged side. An unflagged pad is pushed away by the shortfall when nothing behind it comes too close, and the grid is widened otherwise. The cell is drawn again after each widening.
2. A vertical wire whose end faces other metal closer than M1.b, or M1.e beside metal wider than 0.3 um over more than 1 um, is shortened, no further than the tracks it joins. A free end is pulled back until the Euclidean space to every other net holds, at most to the wire's other end. A wire left shorter than M1.d needs grows at its other end.
3. A rail contact column gets a strap to its rail. Two straps closer than M1.b become one.

A final check measures the space between the Metal1 of different nets and stops the build on any value under M1.b or M1.e.

Reference case
--------------

The NAND2 of Figure 3 of the paper is built unchanged from ``tests/fixtures/nand2_1x.sym`` with its template netlist ``tests/cases/nand2_1x.sp``. Its input A runs on poly column 2.5, flagged ``_OFFSETL``, beside the output YB on metal column 3.0, and input B runs on poly column 1.5. The table gives the input geometry at ΔW = 0 in cell coordinates, from ``span build --shift 0`` on the fixture (``make cases``).

.. list-table::
   :header-rows: 1

   * - shape
     - x (um)
     - y (um)
   * - B gate column (GatPoly)
     - 0.585 to 0.715
     - 0.30 to 3.48
   * - B pad and pin wire (Metal1)
     - 0.57 to 0.73
     - 1.325 to 1.89
   * - B pad (GatPoly)
     - 0.50 to 0.80
     - 1.55 to 1.85
   * - A pad and bar to its gate (GatPoly)
     - 0.98 to 1.33
     - 1.55 to 1.85
   * - A pad and pin wire (Metal1)
     - 1.05 to 1.21
     - 0.99 to 1.875
   * - A gate column (GatPoly)
     - 1.20 to 1.33
     - 0.30 to 3.48
   * - YB column (Metal1)
     - 1.39 to 1.65
     - 0.55 to 2.82

A leaves its column by 0.135 um, which puts its wire exactly M1.b from YB. Its poly pad then comes within 0.16 um of the channel part of B's gate column, so the grid is widened by 0.02 um in front of column 2.5. B's pad is still 0.085 um short of Gat.b, and it cannot be pushed, because its pin wire would come within M1.b of the VSS contact column at 1.0. The grid is widened again, by 0.105 um in all, and A's poly pad ends exactly Gat.b from B's. B's pin wire is pulled back to 1.325 um to clear the VSS contact column. The cell keeps the kit's NAND2 width of 1.92 um. A probe outside CI built the NAND2 and its mirror image at every 10 nm step of the range. Both build from ΔW = -0.44 um to +0.48 um, 1.92 um wide inside the free window, 2.40 um at -0.13 and +0.23 um and 2.88 um beyond. From +0.49 um the PMOS row has one track, which cannot hold the output wire under the VDD contact at column 3.0, and the build stops with the router's message.

A copy mirrored about column 2.0 (``tests/mirror.py``) tests ``_OFFSETR`` in the same way. Both are built at ΔW = -0.12, 0 and +0.22 um, and two copies of spx_inv_4 with one wider finger (``tests/cases/inv4_wide_pmos`` at 1.23 um and ``inv4_wide_nmos`` at 0.84 um) at ΔW = 0. ``make signoff-cases`` signs them off with ``--only drc,lvs`` in a configuration of their own, ``signoff/cases.toml``, and ``make klvs-cases`` runs the kit's KLayout LVS on them.

Views
-----

The CDL is written from the template netlist with each width moved by ΔW, and it never reads the layout or the grid code. The LEF is written from the drawn Metal1. Each port lists every Metal1 shape of its net, the metal of inner nets is an obstruction, and each input carries its gate area and each output its drain diffusion area for antenna checks.

Boundary-shift range
--------------------

The inner NWell edge between the strips follows ΔW up to a ceiling of 2.28 um, 1.50 um below the centre of the VDD rail. The kit's DRC deck (``ihp-sg13g2.drc``) generates nBuLay from NWell by sizing it by -1.495 um and back by 0.495 um, so only NWell at least 2.99 um across carries it. Two rows that share a VDD rail merge their NWell across the rail. Where a cell whose NWell ends high meets, in the other row, a neighbour whose NWell also ends high, the merged NWell is too narrow over a short stretch, and the generated nBuLay breaks into pieces closer than NBL.b (1.50 um). The kit's cells keep their NWell edge at or below 2.215 um (sg13g2_dfrbpq_1). With the ceiling, any two rows of kit and spx cells keep at least 3.00 um of NWell across the rail, and the nBuLay stays in one piece. Without it, spx_inv_4 at ΔW = +0.82 um has its NWell edge at 2.57 um, and the kit's DRC reports NBL.b where it sits diagonally beside sg13g2_dfrbpq_1 or beside another copy of itself.

The ceiling must also keep NW.d (0.31 um) from the widest NMOS finger. With 0.74 um fingers that holds up to ΔW = +0.75 um. Above it NW.d alone puts the edge over the ceiling, and two such cells placed diagonally in rows that share VDD split the nBuLay whatever the well shape, so the generator refuses the shift with a message that names NW.d and NBL.b.

``make signoff-range`` signs off the central cells and the cells built after them at the following points of their range. Each point is a cell of its own, named for its shift: spx_inv_1 at ΔW = -0.44 um is ``spx_inv_1_dwm0p44`` and spx_buf_2 at +0.21 um is ``spx_buf_2_dwp0p21`` (``m`` for a negative shift, ``p`` for zero or a positive one, and ``p`` again for the decimal point). All points are signed off in a few runs of ``signoff run signoff/range.toml --only drc,lvs,abutment -D run=runN``, as many at once as the machine has cores (``make -j``), each with its own ``--out`` folder.

* Both ends of the range.
* Each edge of the free window and 10 nm to either side of it. The window is computed for the widest finger of each row, because the side setback is set by the widest finger.
* The highest shift under the well ceiling, where the ceiling cuts the range short.
* spx_buf_2 at ΔW = -0.10 um, the variant on which the geometry sign fault is judged.

``python -m span.range`` computes the points from the template netlists with the generator's own range, window and ceiling functions, so they move when a width changes. It writes the includes ``signoff/range/runN.toml``, which list the cells of each run by their variant names, ``signoff/range/variants.toml`` with the fixed variants alone, and the refused points in ``signoff/range/refused``. The target checks that each refused point is refused with the rule named there. The includes are committed because ``signoff`` reads them. ``make range-points`` writes them again, and a unit test fails when the committed files differ from what it writes. The cells and the variant are ``RANGE_CELLS`` and ``RANGE_VARIANTS`` in the Makefile.

``python -m span.variants`` builds the variants of the includes (``make range-cells``). It parses the cell and the shift from each name, builds the cell at that shift as ``span build --shift`` does, and renames it in all three views: the GDS top cell and every cell name that carries the cell's name, the CDL subcircuit and the LEF macro with its FOREIGN and END lines. LVS then matches each variant against its own schematic. A view that is missing, or in which the cell's name is not found exactly once, fails the variant, and the other variants are still built. The variants of the range are placed in ``build/range``. The fixed variant is built into ``build/range-fault`` by ``make range-faults``, which runs ``signoff run signoff/range.toml --only lvs,faults -D run=variants -D build=build/range-fault --out build/signoff/range-fault``, so the planted fault shares no folder with the range runs and both can run at once.

The table gives the cell width at each point, from ``python -m span.range --table --variant spx_buf_2=-0.10 spx_inv_1 spx_inv_4 spx_buf_2 spx_clkbuf_4 spx_inv_2 spx_inv_8 spx_inv_16``. A blank entry is not a point of that cell.

.. list-table::
   :header-rows: 1

   * - ΔW (um)
     - point
     - spx_inv_1 (um)
     - spx_inv_4 (um)
     - spx_buf_2 (um)
     - spx_clkbuf_4 (um)
     - spx_inv_2 (um)
     - spx_inv_8 (um)
     - spx_inv_16 (um)
   * - -0.44
     - range low end
     - 2.40
     - 3.84
     -
     -
     - 2.88
     - 5.76
     - 10.08
   * - -0.34
     - range low end
     -
     -
     - 3.84
     -
     -
     -
     -
   * - -0.20
     - range low end
     -
     -
     -
     - 4.80
     -
     -
     -
   * - -0.13
     - window low edge -10 nm
     - 1.92
     - 3.36
     - 3.36
     -
     - 2.40
     - 5.76
     - 9.60
   * - -0.12
     - window low edge
     - 1.44
     - 2.88
     - 2.88
     -
     - 1.92
     - 4.80
     - 9.12
   * - -0.11
     - window low edge +10 nm
     - 1.44
     - 2.88
     - 2.88
     -
     - 1.92
     - 4.80
     - 9.12
   * - -0.10
     - fixed variant
     -
     -
     - 2.88
     -
     -
     -
     -
   * - -0.07
     - window low edge -10 nm
     -
     -
     -
     - 4.80
     -
     -
     -
   * - -0.06
     - window low edge
     -
     -
     -
     - 3.84
     -
     -
     -
   * - -0.05
     - window low edge +10 nm
     -
     -
     -
     - 3.84
     -
     -
     -
   * - +0.21
     - window high edge -10 nm
     - 1.44
     - 2.88
     - 2.88
     -
     - 1.92
     - 4.80
     - 9.12
   * - +0.22
     - window high edge
     - 1.44
     - 2.88
     - 2.88
     -
     - 1.92
     - 4.80
     - 9.12
   * - +0.23
     - window high edge +10 nm
     - 1.92
     - 3.36
     - 3.36
     -
     - 2.40
     - 5.76
     - 9.60
   * - +0.27
     - window high edge -10 nm
     -
     -
     -
     - 3.84
     -
     -
     -
   * - +0.28
     - window high edge
     -
     -
     -
     - 3.84
     -
     -
     -
   * - +0.29
     - window high edge +10 nm
     -
     -
     -
     - 4.80
     -
     -
     -
   * - +0.56
     - range high end
     -
     -
     -
     - 5.28
     -
     -
     -
   * - +0.70
     - range high end
     -
     -
     - 3.84
     -
     -
     -
     -
   * - +0.75
     - highest shift under the well ceiling
     - 2.40
     - 3.84
     -
     -
     - 2.88
     - 5.76
     - 10.08
   * - +0.82
     - range high end
     - refused (NBL.b)
     - refused (NBL.b)
     -
     -
     - refused (NBL.b)
     - refused (NBL.b)
     - refused (NBL.b)

.. list-table::
   :header-rows: 1

   * - ΔW (um)
     - point
     - spx_inv_1 (um)
     - spx_inv_4 (um)
     - spx_buf_2 (um)
     - spx_clkbuf_4 (um)
   * - -0.44
     - range low end
     - 2.40
     - 3.84
     -
     -
   * - -0.34
     - range low end
     -
     -
     - 3.84
     -
   * - -0.20
     - range low end
     -
     -
     -
     - 4.80
   * - -0.13
     - window low edge -10 nm
     - 1.92
     - 3.36
     - 3.36
     -
   * - -0.12
     - window low edge
     - 1.44
     - 2.88
     - 2.88
     -
   * - -0.11
     - window low edge +10 nm
     - 1.44
     - 2.88
     - 2.88
     -
   * - -0.10
     - fixed variant
     -
     -
     - 2.88
     -
   * - -0.07
     - window low edge -10 nm
     -
     -
     -
     - 4.80
   * - -0.06
     - window low edge
     -
     -
     -
     - 3.84
   * - -0.05
     - window low edge +10 nm
     -
     -
     -
     - 3.84
   * - +0.21
     - window high edge -10 nm
     - 1.44
     - 2.88
     - 2.88
     -
   * - +0.22
     - window high edge
     - 1.44
     - 2.88
     - 2.88
     -
   * - +0.23
     - window high edge +10 nm
     - 1.92
     - 3.36
     - 3.36
     -
   * - +0.27
     - window high edge -10 nm
     -
     -
     -
     - 3.84
   * - +0.28
     - window high edge
     -
     -
     -
     - 3.84
   * - +0.29
     - window high edge +10 nm
     -
     -
     -
     - 4.80
   * - +0.56
     - range high end
     -
     -
     -
     - 5.28
   * - +0.70
     - range high end
     -
     -
     - 3.84
     -
   * - +0.75
     - highest shift under the well ceiling
     - 2.40
     - 3.84
     -
     -
   * - +0.82
     - range high end
     - refused (NBL.b)
     - refused (NBL.b)
     -
     -

Runs and abutment
~~~~~~~~~~~~~~~~~

The abutment check of ``signoff`` lays each side of every row cell of a run against itself and against every later side, the three kit cells beside a CoreSite cell included. A run of N row cells therefore holds 4N(N + 3) − N(2N − 1) side-by-side junctions (150 for six cells). Above 500 junctions (5,000 with ``--release``) the check lays a seeded sample of them and only notes how many were laid, so a run may hold at most 12 cells (444 junctions) if every junction is to be checked. The cells of one shift always share a run, so every pair of cells at the same shift still meets, as it did when each shift had a run of its own. The shifts are packed into runs by first fit in order of falling cell count, which gives the following runs for the 57 points that are built.

.. list-table::
   :header-rows: 1

   * - run
     - shifts (um)
     - cells
     - junctions
   * - run1
     - -0.13, -0.12
     - 12
     - 444
   * - run2
     - -0.11, +0.21
     - 12
     - 444
   * - run3
     - +0.22, +0.23
     - 12
     - 444
   * - run4
     - -0.44, -0.34, -0.20, +0.75
     - 12
     - 444
   * - run5
     - -0.10, -0.07, -0.06, -0.05, +0.27, +0.28, +0.29, +0.56, +0.70
     - 9
     - 279

Pairs of cells at different shifts of one run are checked as well. Each cell also meets itself above and below across both rails, which the check does in every run.
