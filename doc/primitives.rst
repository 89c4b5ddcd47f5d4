Primitives
==========

Dhovel builds analog cells from four primitive families and the single MOS device beneath them. Every device is drawn by Magic's SKY130 generators (for example ``sky130::sky130_fd_pr__nfet_g5v0d10v5_draw``), run in batch with the PDK's magicrc, and cached in build/devices/ under a name that holds its parameters. Everything above the device is placed and wired in Python with klayout.db. Each primitive has an xschem symbol and schematic in xschem/, and a test cell that is signed off by ``signoff run signoff/primitives.toml``.

Sizes are set in the test cell schematics only. ``make netlists`` writes each test cell's netlist with xschem into build/netlist/, and ``make layouts`` (``python -m dhovel.cells build/netlist build/gds``) reads the primitive instances, their nets and their parameters from those netlists before it draws anything.

Devices
-------

``dhovel.magic.draw(kind, w, l, nf)`` returns a drawn device with its GDS path and the shapes of its terminals on met1 (MOS) or met3 and met4 (MIM). The gate of a MOS device is contacted at the top only, so the space below the diffusion stays free for the source and drain rails. Source and drain contacts alternate from the left, starting with a source.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Meaning
   * - kind
     - nfet, pfet, mim
     - sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5 or sky130_fd_pr__cap_mim_m3_1
   * - w
     - 0.42 to 100 um (MOS), 2 to 30 um (MIM)
     - width of one finger, or of the MIM top plate
   * - l
     - 0.5 to 20 um (MOS), 2 to 30 um (MIM)
     - gate length, or length of the MIM top plate
   * - nf
     - 1 to 64
     - number of fingers (MOS only)
   * - kit_name
     - sky130A
     - the PDK under ``$PDK_ROOT``

A value outside its range, off the 5 nm grid or not a number raises ``DeviceError`` with a message that starts with the parameter's name. A missing PDK, a missing or failing Magic, or a GDS that cannot be read raises ``KitError``. The device is drawn in a scratch folder and moved into the cache only when its GDS and its terminal list are both complete, so a failed run leaves nothing behind.

MOS rows
--------

The mos, current_mirror and differential_pair primitives are rows of nf=1 devices of one size, each on its own diffusion, with the implants drawn across the gaps. Every source and drain contact runs down on met1 to a horizontal met2 rail, and every gate contact runs up to a met2 rail above the row. A reference finger ties its gate to its drain on met1, and a dummy ties its gate to its source and sits on the body rail, so both its terminals are on the body net.

.. list-table:: mos (xschem/mos_n.sym, xschem/mos_p.sym)
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - W, L
     - 1, 0.5
     - size of one finger in um
   * - fingers
     - 1
     - number of fingers in parallel

.. list-table:: current_mirror (xschem/current_mirror_n.sym, xschem/current_mirror_p.sym)
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - W, L
     - 2, 2
     - size of one finger in um
   * - fingers
     - 2
     - fingers of the reference, 1 to 16
   * - ratio
     - 2
     - output fingers per reference finger, 1 to 16
   * - dummies
     - 1
     - dummy fingers at each end of the row, 0 to 4

The reference fingers are spread evenly among the output fingers and the order is mirrored about the row's centre, so both devices share one centroid wherever the counts allow it (for 2 and 4 fingers the row reads D O R O O R O D).

.. list-table:: differential_pair (xschem/differential_pair_n.sym, xschem/differential_pair_p.sym)
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - W, L
     - 4, 4
     - size of one finger in um
   * - fingers
     - 4
     - fingers of each side, an even number from 2 to 16
   * - dummies
     - 1
     - dummy fingers at each end of the row, 0 to 4

The fingers are placed ABBA, repeated, so the two sides share one centroid (four fingers a side read D A B B A A B B A D). Both sides share the source rail S.

.. list-table:: Pins of the MOS primitives
   :header-rows: 1

   * - Primitive
     - Pins
   * - mos_n, mos_p
     - D, G, S, B
   * - current_mirror_n, current_mirror_p
     - IN (drain and gate of the reference), OUT, S, B
   * - differential_pair_n, differential_pair_p
     - DA, DB (drains), GA, GB (gates), S, B

MIM array
---------

The mim_array primitive places cap_mim_m3_1 units in columns of two groups, A B B A, with a ring of dummy units around them. All units share one met3 bottom plate (BOT). The top plates of each group are strapped on met4 in a channel beside each of its columns, and group A's bus runs above the array while group B's runs below, so the straps never cross. Each dummy has its top plate strapped to the bottom plate.

.. list-table:: mim_array (xschem/mim_array.sym)
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - W, L
     - 5, 5
     - top plate of one unit in um, 2 to 30
   * - rows
     - 4
     - rows of active units, 1 to 32, so each group has 2 x rows units

With rows = 4 the array holds 8 units in each group and 20 dummies. The pins are A, B and BOT.

Guard rings
-----------

A guard ring is a closed tap ring around a box, with licon, li1, mcon and met1 all the way round and the contacts kept off the corner squares. A ptap ring is a p+ tap in the substrate, tied to VSS. An nwell ring is an n+ tap inside an n-well that also fills the box it encloses, so the PMOS devices inside share the ring's well, which is tied to VDD. The ring is 0.29 um wide by default and at most 5 um. Magic's rule LU.2 needs a p+ tap within 15 um of every n+ diffusion, and every test cell keeps its devices inside a ptap ring for that reason. The symbols xschem/guard_ring_p.sym and xschem/guard_ring_n.sym have one pin, TIE, and no device.

Test cells
----------

Each test cell is covered by the thick-oxide marker, holds its devices inside a ptap ring tied to VSS, and has every port labelled on metal in the top cell. Supply rails are tied to the ring around them with vias where they cross it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - test_guard_ring
     - VDD, VSS, NG, ND, NS, PG, PD, PS
     - an NMOS of 2 um / 0.5 um (the reset-switch candidate) in the ptap ring, and a PMOS of 4 um / 0.5 um in an nwell ring
   * - test_current_mirror
     - VDD, VSS, NIN, NOUT, PIN, POUT
     - NMOS and PMOS 1:2 mirrors of 2 um / 2 um fingers, two reference and four output fingers and a dummy at each end
   * - test_differential_pair
     - VDD, VSS, INA, INB, OUTA, OUTB, TAIL
     - a PMOS pair of four 4 um / 4 um fingers a side (64 um2 each side) in an nwell ring
   * - test_mim_array
     - VSS, A, B, BOT
     - two groups of eight 5 um x 5 um units with 20 dummies

.. figure:: img/test_guard_ring.png

   test_guard_ring, drawn by ``make layouts`` and rendered with ``klayout -zz -r doc/render.py``. The thick-oxide marker is hidden.

.. figure:: img/test_current_mirror.png

   test_current_mirror: the NMOS mirror below, the PMOS mirror in its nwell ring above.

.. figure:: img/test_differential_pair.png

   test_differential_pair.

.. figure:: img/test_mim_array.png

   test_mim_array: group A strapped up to its bus, group B down to its bus.

To render a picture again, run ``klayout -zz -r doc/render.py -rd gds=build/gds/CELL.gds -rd png=doc/img/CELL.png``.
