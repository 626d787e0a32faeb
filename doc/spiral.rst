Spiral inductor model
=====================

Design
------

Each core's tank inductor is a symmetric octagonal spiral between the two
outputs. The windings are TopMetal2 shunted by TopMetal1 wherever they do not
cross. At each crossing one path stays on TopMetal2 and the other drops to a
TopMetal1 underpass. Two leads run from the outer turn to the edge of the
inductor marker. The model is a pi network of the kind that Yue and Wong use,
built from closed forms, because no field solver is installed. Its lengths,
crossings and via blocks are those of the drawn cell described under Layout.

The geometry has the four parameters of the kit's inductor symbol. ``d`` is
the inner diameter across the flats, which is what the kit's inductor2 PCell
draws ("the distance in the center of the inductor") and what the kit's LVS
deck extracts. The outer diameter follows from the other three.

::

    outer = d + 2 nr_r w + 2 (nr_r - 1) s

The size step chooses the geometry, because the inductance follows from the
fixed capacitance that the core's devices put on each output. Its search runs
over 1 to 6 turns, widths in 0.5 um steps from the kit's least width to the
widest the model accepts, and three spacings. For each it solves the inner
diameter, on a 10 nm grid, for the wanted differential inductance with an
outer diameter of at most 300 um, and keeps the geometry of greatest
differential Q at the centre frequency at the typical corner. The search
starts at the plan's 3.3 nH and is repeated at the inductance that puts the
top code at the top of the coarse range, held within the plan's 3 nH to 4 nH,
until the two agree within 2 %. A geometry whose innermost flat side cannot
hold a crossing with a via block on each side is not tried. The spiral step
then states that geometry's model at every corner and writes its SPICE form,
``spiral.spice``, whose defaults are the same geometry. The build of
48b4f00 on the default specification tried 179 geometries in its last search
and chose this one.

==========  ==========
parameter   value
==========  ==========
w           20.50 um
s           2.00 um
d           168.66 um
nr_r        3
outer       299.66 um
==========  ==========

Results
-------

The spiral step of the same build gave the figures below at 2.45 GHz.
``Rp`` is the differential parallel resistance and ``Cout`` the capacitance
that the spiral adds to each output.

=========  =========  ========  =====  ========  =========
corner     L (nH)     Rs (ohm)  Q      Rp (ohm)  Cout (fF)
=========  =========  ========  =====  ========  =========
tt         3.000      1.647     22.7   1066      48.0
ss_hot     3.000      2.235     17.5   825       48.0
ff_cold    3.000      1.112     30.9   1453      48.0
=========  =========  ========  =====  ========  =========

The current-sheet, modified Wheeler and Greenhouse inductances of this
geometry are 3.000 nH, 2.990 nH and 2.806 nH, 6.9 % apart. The pi-model
elements are Cs of 10.90 fF, and at each end Cox of 135.6 fF, Csub of 26.0 fF
and Rsub of 2023 ohm. Of the 1.647 ohm of Rs at tt, the via blocks give
0.053 ohm.

These Q figures are far above the plan's budget of 10. The model leaves out
current crowding between turns, which grows with track width, so the figures
overstate Q, most of all for wide tracks. The sizing therefore takes the
lower of the model's Rp and the Rp of the budget Q.

Process figures
---------------

The stack is read from the kit's process file
``libs.tech/parasitics/itf/sg13g2_typ.itf`` at every run, never typed in. The
same run printed these figures.

=========================================  ==================
figure                                     value
=========================================  ==================
TopMetal2 thickness, sheet resistance      3.000 um, 11.0 mohm/sq
TopMetal2 height above the substrate       11.630 um
TopMetal1 thickness, sheet resistance      2.000 um, 18.0 mohm/sq
TopMetal1 height above the substrate       6.830 um
TopMetal1 to substrate, per area           5.487 aF/um2
TopMetal2 to TopMetal1, per area           12.965 aF/um2
=========================================  ==================

Dielectrics stack up from the bottom of the file. A conductor sits on the
dielectric listed below it. Each capacitance per area is the permittivity of
free space over the sum of thickness over relative permittivity of the
dielectrics between the two heights. The file lists the passivation oxide
``oxTopMetal2`` twice, and both are kept.

The process file has no corners or temperature coefficients. These come from
the kit's SG13G2 Process Specification, section 2.13, Resistances, Line Width
Deltas, Temperature Coefficients, with the reference temperature of its note
A.af. That document is a PDF, so the figures are stated once in
``margintune/spiral.tcl``. A process file whose typical sheet resistance lies
outside the range below is refused.

=======================  ==========  ============  ==================
figure                   TopMetal1   TopMetal2     source
=======================  ==========  ============  ==================
sheet resistance at bcs  15 mohm/sq  7.5 mohm/sq   RSTM1, RSTM2 min
sheet resistance at wcs  21 mohm/sq  14.5 mohm/sq  RSTM1, RSTM2 max
temperature coefficient  3700 ppm/K  3800 ppm/K    TC1RSTM1, TC1RSTM2
reference temperature    300 K       300 K         note A.af
substrate resistivity    50 ohm cm                 RSBLK target
=======================  ==========  ============  ==================

Two figures are not in the kit. The relative permittivity of silicon is the
public value 11.9. The depth of the substrate current is an assumption of
100 um. In a separate run of the model on the geometry above, halving it gave
an Rp of 998 ohm and a Cout of 69.7 fF at tt, and doubling it gave 1146 ohm
and 35.1 fF.

Formulas
--------

Inductance uses the current-sheet expression for an octagonal spiral of Mohan,
Hershenson, Boyd and Lee, with the fill ratio and the average diameter.

::

    d_avg = (outer + d) / 2
    fill  = (outer - d) / (outer + d)
    L     = mu0 nr_r^2 d_avg 1.07 / 2 (ln(2.29 / fill) + 0.19 fill^2)

The same paper's modified Wheeler expression is the first cross-check.

::

    L_wheeler = 2.25 mu0 nr_r^2 d_avg / (1 + 3.55 fill)

The second is a Greenhouse segment sum. Each turn is a closed octagon on the
track's centre line, eight straight segments each. Each segment's self
inductance is Greenhouse's bar expression, with the height of the TopMetal1
and TopMetal2 stack as the thickness. Every pair of segments adds its mutual
inductance from the Neumann integral along the centre lines, which is
Greenhouse's parallel-segment expression for parallel pairs and zero for
perpendicular ones. ``design`` fails when the three are more than 10 % apart.

The series resistance follows the drawn cell. The winding is the centre line
of the closed octagons with the jog of each crossing, less the port gap of the
outer turn, with both leads from the outer turn's centre line to the marker's
edge. Each crossing puts one path on TopMetal2 alone and the other on the
TopMetal1 underpass alone over the length l_x, which runs between the ends of
the cut tracks. Beyond the marker each lead ends in a TopMetal2 stub. c is the
crossing clearance, m the marker margin, e the stub length, g_min the least
horizontal stub and N the TopVia2 count of one via block, all stated under
Layout.

::

    p      = w + s
    x_c    = max(c sqrt(2) + w / sqrt(2) - s / 2, w / sqrt(2) + s / 2 + g_min)
    l_x    = 2 x_c + (sqrt(2) - 1) p
    length = 8 tan(pi/8) (nr_r (d + w) + p nr_r (nr_r - 1))
             + 2 (nr_r - 1) (sqrt(2) - 1) p - s - w + 2 (m + w / 2)
    rho_i  = R_sq,i(corner) t_i (1 + TC1_i (T - 26.85 C))
    delta  = sqrt(rho_i / (pi f mu0))
    r_i    = rho_i / (w delta (1 - exp(-t_i / delta)))
    a_1    = r_2 / (r_1 + r_2),  a_2 = r_1 / (r_1 + r_2)
    R_via  = R_TV2 / N (2 a_1^2 + (nr_r - 1) 2 (a_1^2 + a_2^2))
    Rs     = r_1 r_2 / (r_1 + r_2) (length - 2 (nr_r - 1) l_x) + (nr_r - 1) l_x (r_1 + r_2)
             + 2 e r_2 + R_via

``r_i`` is the resistance per metre of one metal with the skin effect as Yue
and Wong state it. ``R_sq,i(corner)`` is the process file's figure at typ and
the process specification's minimum or maximum at bcs or wcs, applied as a change of
resistivity at the drawn thickness. Where the winding changes from both metals
to one, the share a_i that the other metal carried passes a via block, which
adds a_i^2 R_TV2 / N. Each lead's block at the marker's edge passes the
TopMetal1 share, and each crossing has two blocks on each path. R_TV2 is the
process file's resistance of one TopVia2, 1.1 ohm.

The capacitances follow Yue and Wong. Cs is the overlap of track and underpass
at the crossings. Each end's Cox, Csub and Rsub belong to half of the
winding's footprint over the substrate. C_crossing and C_oxide are the two
figures per area of the process table, eps_si the permittivity of silicon,
rho_sub the substrate resistivity and h the substrate depth.

::

    Cs   = (nr_r - 1) w^2 C_crossing
    Cox  = (length + 2 e) w C_oxide / 2
    Csub = (length + 2 e) w eps_si / h / 2
    Rsub = 2 rho_sub h / ((length + 2 e) w)

At the frequency the model forms the differential admittance with the
substrate node grounded.

::

    Y_series = 1 / (Rs + j omega L) + j omega Cs
    Y_end    = 1 / (1 / (j omega Cox) + 1 / (1 / Rsub + j omega Csub))
    Y        = Y_series + Y_end / 2
    Q        = -Im(Y) / Re(Y)
    Rp       = 1 / Re(Y)
    Lp       = -1 / (omega Im(1 / (Rs + j omega L)))
    Cout     = 2 Cs + Im(Y_end) / omega

With these, Y equals 1/Rp + 1/(j omega Lp) + j omega Cout/2 exactly, so a tank
calculation can take Lp, Rp and Cout as they are.

SPICE form
----------

``$out/spiral/models/spiral.spice`` holds the subcircuit ``inductor2``, written
by the same step from the same formulas and stack figures. It is committed as
``design/qvco/models/spiral.spice`` and serves ngspice benches and signoff's
``spice.include``.

=====  ===========================================
port   meaning
=====  ===========================================
P      one end
M      the other end
B      substrate under the spiral
=====  ===========================================

==========  ===================  =================================================
parameter   default              meaning
==========  ===================  =================================================
w           chosen geometry      track width
s           chosen geometry      spacing
d           chosen geometry      inner diameter across the flats
nr_r        chosen geometry      turns
freq        centre frequency     frequency of the skin-effect resistance
corner      ``spiral_res``       res corner, -1 for bcs, 0 for typ, 1 for wcs
==========  ===================  =================================================

The series resistor's value is an expression of ``temper``, so it follows
``.temp`` and the temperature option.

``spiral_res`` follows ``rsh_rsil``, the sheet resistance that the kit's
``cornerRES.lib`` sets for each res corner. Its two thresholds lie halfway
between the values of res_bcs, res_typ and res_wcs, which the step reads from
that file when it writes the library. A bench that loads the kit's res corner,
as every bench built on ``::margintune::spec::libraries`` does, gets the metal
corner of the same name with no further line. A deck without ``cornerRES.lib``
fails on the undefined ``rsh_rsil``.

A bench that wants another corner sets ``spiral_res`` after the include,
because a later ``.param`` replaces an earlier one.
``::margintune::spiral::spice_parameter corner`` returns that line.

The resistance is fixed at ``freq`` for every analysis. DC and transient runs
far from that frequency see the skin-effect resistance all the same.

Procedures
----------

======================================================  =============================================================
procedure                                               returns
======================================================  =============================================================
``stack ?path?``                                        conductors and dielectrics of the process file
``model geometry corner frequency``                     L, Rs, Cs, Cox, Csub, Rsub, Q, Rp, Lp, Cout and the impedance
``current_sheet geometry``                              inductance in H
``wheeler geometry``                                    inductance in H
``greenhouse geometry``                                 inductance in H
``inductances geometry``                                the three and their spread
``design spec out``                                     the result dict, after writing spiral.tcl and spiral.spice
``load out``                                            the dict that design wrote
``agreement geometry corner frequency rundir library``  Tcl and ngspice impedance and their deviations
``spice_parameter corner``                              the ``.param spiral_res`` line
``kit_res_values ?path?``                               rsh_rsil of the kit's res_bcs, res_typ and res_wcs
``drawn geometry``                                      lengths, crossing extent and via counts of the drawn cell
``room w s nr_r``                                       the innermost flat side that a geometry needs
``drawn_agreement model drawn``                         their relative difference, failing past 10 %
======================================================  =============================================================

Geometry is a dict of ``w``, ``s``, ``d`` and ``nr_r`` in metres, and corner a
dict with ``temp`` in degrees and ``res`` of bcs, typ or wcs. The model fails
on a missing or garbled size, a width under the kit's least width or over
30 um (rule Slt.c of the SG13G2 Layout Rules), a spacing under the least,
a turn count that is not a whole number, and an inner diameter whose flat
side cannot hold a crossing of two pitches and one track width, or the drawn
crossing with a via block on each side. ``model`` also returns ``Rs_via``, the
via blocks' part of Rs.

Layout
------

``margintune/spiral_layout.tcl`` draws the cell in the manner of the kit's
Magic device generators, as the core, varactor and bank generators do.
``defaults`` gives the default design's geometry and the drawing values,
``check`` turns a geometry into the parameters in nm or stops naming the bad
key, and ``draw`` returns the Magic script. ``plan`` holds every shape in nm,
and ``margintune::magic::build`` writes the script to
``views/magic/spiral.tcl`` and has Magic write ``views/gds/spiral.gds``. The
views step draws the cell from the spiral step's geometry.

Each turn is two half octagons of TopMetal2 with the same shapes on TopMetal1
beneath, cut on the flat sides where a crossing or the leads sit. The
outermost crossing is on top, opposite the leads, and the others alternate
below and above. A crossing joins the left half of the outer turn to the
right half of the inner one on TopMetal2, and the left half of the inner turn
to the right half of the outer one on a TopMetal1 underpass, each a 45 degree
jog of one pitch between straight stubs. The tracks beside a crossing end
where the other path's diagonal lies one clearance away. A via block of the
full track width sits on both metals beside each crossing end and at the
marker's edge of each lead. The corners of the octagons lie on the 5 nm grid,
with inner edges rounded outwards and outer edges inwards, so that rounding
never narrows a spacing.

The kit's LVS deck finds an inductor2 where TopMetal1 or TopMetal2 lies under
the marker (27/0), with an inductor pin (27/2) touching the marker's edge on
each lead, the texts LA and LB (27/25) on the pins and the text inductor2
(63/0) inside the marker. It gives no net to metal under the marker, so each
lead ends beyond it in a TopMetal2 stub that carries the port label. Its third
terminal is the p-well under the marker, so the cell has a substrate tie for
B below the marker. Magic has no layer for 27/2, 27/25 or 63/0, so the views
step adds them in KLayout after Magic writes the GDS.

=====  ===========================================================
port   shape
=====  ===========================================================
P      TopMetal2 stub of the left lead, below the marker
M      TopMetal2 stub of the right lead, below the marker
B      Metal1 on a p+ substrate tie below the marker, right of M
=====  ===========================================================

=====================  ==========  ===============================================
value                  nm          meaning
=====================  ==========  ===============================================
clearance, c           2500        crossing diagonal to the cut track ends, both metals
least stub, g_min      500         straight stub of a crossing before its jog
margin, m              20000       outer turn to the marker's edge
exit, e                4000        TopMetal2 stub beyond the marker
via block              10500       length along the track of each via block
TopVia2                900, 1060   size and spacing, with a 500 border in the block
port gap               s           between the two leads
=====================  ==========  ===============================================

The clearance holds TopMetal2 spacing (TM2.b, 2.0 um) and TopMetal1 spacing
(TM1.b, 1.64 um). ``check`` fails on a width outside 2 um to 30 um, a spacing
under 2 um, a size off the 10 nm grid, a turn count that is not whole, and an
inner flat too short for a crossing with a via block on each side. The drawn
cell of the build of 48b4f00 has 500 TopVia2.

Read-back
~~~~~~~~~

The kit's LVS compares only width, spacing and diameter, so the views step
reads its own GDS back in KLayout (``margintune/spiral_gds.py``) and compares
it with the plan. It stops with a message on any of these.

- TopMetal2 under the marker is not one piece for each turn.
- A track across the centre is more than 5 nm off the drawn width, a gap off
  the spacing, the inner diameter off ``d``, or TopMetal1 differs from
  TopMetal2 there.
- A half turn or a lead is less than 99.9 % covered by either metal.
- The TopVia2 count differs from the plan, or a via lies outside both metals.
- A crossing's length on either metal alone is more than 0.5 % off l_x.
- A lead is not the drawn width or does not run the margin and the exit.
- Any shape of Activ, GatPoly, Cont, nSD, pSD, NWell, MIM, Metal1 to Metal5,
  Via1 to Via4 or TopVia1, drawn or fill, lies under the marker. The winding
  has no exit below TopMetal1.
- The port labels or the kit's pins and texts are missing.

The build of 48b4f00 read back w 20.50 um, s 2.00 um, d 168.66 um, 3 turns,
500 TopVia2, l_x 43.388 um and leads of 24.0 um, against 43.382 um of l_x in
the model.

Extracted netlist
~~~~~~~~~~~~~~~~~

The views step writes ``views/extracted/spiral.spice``, the project's
extraction of the cell. It holds the spiral as an inductor2 with the width,
spacing, diameter and turns read back, and the capacitance to the substrate
that Magic extracts from the GDS, half at each end. The cell's schematic,
``views/xschem/spiral.sch``, holds one inductor2 of the chosen geometry
between P, M and B. The device symbol is ``spiral_inductor.sym``, because
xschem pairs a schematic with the symbol of its own name.

The sign-off runs the kit's DRC deck and the kit's LVS deck on the cell, and
takes this netlist in place of Magic's for parasitics, as the ``extracted``
key of its entry in ``signoff/qvco.toml`` names it. In the build of 48b4f00 Magic
finds 257.8 fF, all of which the netlist holds. The model's substrate branch counts the same
oxide capacitance again, so a bench on this netlist sees it twice.

Verification
------------

``agreement`` runs the SPICE form in an ngspice AC run and fails when it
differs from the Tcl form by more than 1 % in impedance magnitude or phase.

``tclsh tests/all.tcl spiral.test`` runs 45 cases. They run ``agreement`` at
tt, ss_hot and ff_cold with the corner taken from the kit's res library, and
once at ss_hot with res_typ loaded and ``spiral_res`` set after the include. A
copy of the library with its inductance raised by 2 % must fail that
comparison, and so must a deck without ``cornerRES.lib``. A separate call of ``agreement`` at the same
corners gave relative deviations under 3e-7. Other cases cover the resistance rise with temperature
at 1 kHz against the two coefficients, the order of bcs, typ and wcs, the
inductance spread, and the failures above.

The rise of Rs from 27 C to 85 C is 20.1 % at DC but 15.1 % at 2.45 GHz,
because the skin depth grows with the resistivity and the via blocks keep
their resistance.

``tclsh tests/all.tcl spiral_layout.test`` runs 24 cases on the drawing, the
read-back, the extracted netlist and the resistance. Two patches in
``tests/cases/patches``, applied to a copy of the tool, leave out one half
turn's TopMetal1 shunt and put a Metal5 square under the marker, and each must
stop the read-back. The case spiral-layout-resistance-1 compares the model's
Rs at 1 Hz, typ and 26.85 C with the DC resistance of the drawn spiral. KLayout
builds the resistance network of the GDS from the process file's sheet
resistances and TopVia2 resistance (``tests/spiral_resistance.py``), and
ngspice solves it between the outer ends of the two stubs. They may differ by
10 %. In the last run of that case, on the build of 6935689, the model gave
0.9225 ohm and the drawn spiral 0.8818 ohm, 4.6 % apart.

KLayout's net extractor triangulates a concave shape coarsely and gave 7.83
squares for an L-shaped bar of about 11.06, so the script solves each merged
shape on its own with triangles of at most 2 um2 and joins the shapes
through their vias. Magic's resistance extraction stopped with a segmentation
fault on this cell.

Not modelled
------------

Current crowding between turns, eddy currents in the substrate, the
inductance of the leads, the current's shorter path round the octagons'
corners, the temperature coefficient of TopVia2 and the temperature
dependence of the substrate resistivity are left out. The via blocks are
lumped, each passing its share of the current evenly.

Sources
-------

- S. S. Mohan, M. Hershenson, S. P. Boyd and T. H. Lee, Simple Accurate
  Expressions for Planar Spiral Inductances, IEEE Journal of Solid-State
  Circuits, 1999. Current-sheet and modified Wheeler expressions.
- C. P. Yue and S. S. Wong, On-Chip Spiral Inductors with Patterned Ground
  Shields for Si-Based RF ICs, IEEE Journal of Solid-State Circuits, 1998.
  Pi model and skin-effect resistance.
- H. M. Greenhouse, Design of Planar Rectangular Microelectronic Inductors,
  IEEE Transactions on Parts, Hybrids, and Packaging, 1974. Segment sum.
- SG13G2 Process Specification and SG13G2 Layout Rules, in the kit.
