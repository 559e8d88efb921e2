Guard-ring rule check
=====================

RC extraction cannot see a missing guard ring, so the project checks its rings itself.
``python -m oroprim.checks.rings signoff/rings.toml`` reads the built GDS of every listed cell
and fails unless each listed group is enclosed by a closed ring of the required tap within the
distance of the rule table. Every failure prints "guard ring missing" with the cell, the group
and the group's centre in um, and the command exits with 1. An input it cannot read (a missing
list, GDS or cell, a garbled file, a group with nothing to guard) exits with 2.

A device group is the diffusion of the kind a ring guards, n-diffusion (diff under nsdm) for a
p-tap ring and p-diffusion (diff under psdm) for an n-tap ring, optionally cut to a box. A ring
is a merged tap region under the matching implant, inside an n-well for an n-tap ring, that has
a hole around the whole group. The distance is the largest space from the group's bounding box
to the hole's bounding box, and the nearest enclosing ring counts.

A deep-n-well group is the cell's deep n-well (64/18), optionally cut to a box, and its ring is
a closed n-tap ring on n-well. A ring counts when its hole contains the centre of the deep
n-well. The distance is the largest space between a side of the deep n-well's bounding box and
the same side of the hole, on either side of the edge, because the n-tap ring of ring_dnw lies
inside the deep n-well's edge. A cell without a deep n-well cannot be checked for such a group,
and the command exits with 2. A gap in the n-tap ring of ring_dnw is found only through this
group, because the p-tap ring inside it still encloses the device.

.. list-table::
   :header-rows: 1

   * - rule
     - value
     - meaning
   * - ring.distance
     - 2.0 um
     - largest space from a guarded group, or from a deep n-well's edge, to its ring's inner edge
   * - ring.gap
     - 0
     - largest opening of a ring; pieces further apart than this do not close it

The list holds ``gds``, a path pattern with ``{cell}``, and one ``[[group]]`` for each group
with its ``cell``, ``name``, ``tap`` (p or n), an optional ``box`` of [left, bottom, right,
top] in um and an optional ``guard``. The guard is ``devices`` by default, and ``dnwell`` makes
a deep-n-well group, which takes ``tap = "n"``.

Two faults of the primitives' configuration damage a copy of the built GDS, and the check must
then fail with "guard ring missing". The fault ring_deleted deletes the tap of pair_nfet's
ring. The fault dnw_ring_gap runs tests/faults/cut_dnw_ring.py, which removes the tap, nsdm,
li and met1 and the contacts over a box 1.2 um tall across the left side of ring_dnw's n-tap
ring, from 0.5 um outside its outer edge to 0.9 um inside it.

In the run of the command on the merge of these repairs (parent commits 457f2cf and 8f03648), the
list holds 19 groups. Every device group lies 1.19 um to 1.80 um inside its ring; the farthest
is ring_dnw_narrow, whose clearance of 1.11 um is taken from its gate contact, 0.69 um above
the diffusion. The inner edge of ring_dnw's n-tap ring lies 0.52 um inside its deep n-well's
edge.
