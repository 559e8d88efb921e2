Guard-ring rule check
=====================

RC extraction cannot see a missing guard ring, so the project checks its rings itself.
``python -m oroprim.checks.rings signoff/rings.toml`` reads the built GDS of every listed cell
and fails unless each listed device group is enclosed by a closed ring of the required tap
within the distance of the rule table. Every failure prints "guard ring missing" with the cell,
the group and the group's centre in um, and the command exits with 1. An input it cannot read
(a missing list, GDS or cell, a garbled file, a group with no device) exits with 2.

A group is the diffusion of the kind a ring guards, n-diffusion (diff under nsdm) for a p-tap
ring and p-diffusion (diff under psdm) for an n-tap ring, optionally cut to a box. A ring is a
merged tap region under the matching implant, inside an n-well for an n-tap ring, that has a
hole around the whole group. The distance is the largest space from the group's bounding box to
the hole's bounding box, and the nearest enclosing ring counts.

.. list-table::
   :header-rows: 1

   * - rule
     - value
     - meaning
   * - ring.distance
     - 2.0 um
     - largest space from a guarded group to its ring
   * - ring.gap
     - 0
     - largest opening of a ring; pieces further apart than this do not close it

The list holds ``gds``, a path pattern with ``{cell}``, and one ``[[group]]`` for each group
with its ``cell``, ``name``, ``tap`` (p or n) and an optional ``box`` of
[left, bottom, right, top] in um.

The fault ring_deleted of the primitives' configuration deletes the tap of pair_nfet's ring in a
copy of the built GDS, and the check must then fail with "guard ring missing". On the clean
build every listed group lies 1.19 um to 1.30 um inside its ring, in the run of the command at
commit cce9db6. In its run at commit 94b0a25 the list holds 18 groups, which lie 1.19 um to 1.80
um inside their rings. The farthest is ring_dnw_narrow, whose clearance of 1.11 um is taken from
its gate contact, 0.69 um above the diffusion.
