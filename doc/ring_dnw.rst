Deep-n-well guard ring
======================

The deep-n-well ring primitive isolates a p-well from the substrate. The enclosed devices stand
in a p-tap ring, drawn as the p-tap ring primitive draws it, and that ring contacts the isolated
p-well. A closed n-well ring lies 0.13 um outside the p-tap ring (difftap.11), and the deep
n-well under everything ends inside the n-well ring. The hole of the n-well ring lies 1.03 um
inside the deep n-well's edge (nwell.6) and the n-well reaches 0.4 um beyond that edge
(nwell.5a), so the n-well ring is 1.43 um wide. An n-tap ring of 0.41 um runs in the middle of
the n-well ring and contacts the n-well and the deep n-well.

The reference cell ring_dnw holds one nfet_01v8 of W 1 um and L 0.15 um with its gate contact,
0.5 um inside the p-tap ring. It measures 5.67 um by 6.78 um.

Magic extracts the nfet with its body on the isolated p-well, which is the net of the p-tap
ring. The deep n-well, the n-well ring and its n-tap form one net that holds no device, because
Magic extracts no diode between the p-well and the deep n-well. The schematic's dnw port is
therefore connected to nothing, and LVS matches it to that net. No p-tap stands outside the cell,
because neither the kit's KLayout deck nor Magic's full rules ask for one. The extracted
netlist ties the substrate to ground through signoff's untied_substrate and holds 5.97 fF from
dnw to it. In a block the dnw net must be tied to a supply at or above the p-well.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - d, g, s
     - met1
     - drain, gate and source of the enclosed device
   * - b
     - met1
     - isolated p-well, on the lower side of the p-tap ring
   * - dnw
     - met1
     - deep n-well, on the lower side of the n-tap ring

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - width
     - width of each tap ring, at least 0.29 um for a contact
   * - clearance
     - space from the enclosed device to the p-tap ring, in um
   * - device, w, l
     - the enclosed device, an n-device of the rule table

Reference cell
--------------

ring_dnw is clean in the kit's KLayout deck and in Magic's full rules. LVS matches 1 device and
5 ports, the extraction holds 9.59 fF of wiring, and the cell's area is 38.44 um2. The ring rule
check lists the device and the deep n-well as two groups. It finds the device 1.19 um inside a
closed p-tap ring, and the inner edge of a closed n-tap ring 0.52 um inside the deep n-well's
edge. A gap in the n-tap ring therefore fails the check, as the fault dnw_ring_gap shows.

ring_dnw_narrow holds an nfet_01v8 of W 0.43 um and L 1.87 um with tap rings of 0.41 um, 1.11 um
inside the p-tap ring. A source or drain column under 0.63 um wide holds one contact, and its met1
pad of 0.26 um by 0.29 um (0.075 um2) would break m1.6 (0.083 um2), so the pad is lengthened
along the column to 0.32 um. The cell is listed in the sign-off configuration to keep that case
under the kit's DRC and LVS.

ring_dnw_min and ring_ptap_min hold an nfet_01v8 of the kit's least W and L (0.42 um and 0.15
um) in tap rings of 0.29 um, the least width that holds a contact. ring_dnw_narrow, ring_dnw_min
and ring_ptap_min are clean in DRC, and LVS matches their one device, in ``signoff run
signoff/primitives.toml`` at commit 94b0a25. The ring rule check finds the device of
ring_dnw_narrow 1.80 um and the other two 1.19 um inside their p-tap rings.

Deep n-well without its n-well ring
-----------------------------------

A copy of the built GDS with every n-well shape (64/20) removed keeps the deep n-well, the
n-tap ring and the device. A second copy also loses the n-tap ring with its contacts and metal,
so the deep n-well alone surrounds the isolated p-well.

.. list-table::
   :header-rows: 1

   * - copy
     - KLayout deck
     - Magic's full rules
   * - n-well ring removed
     - no violation
     - nwell.5a,7 (4 violations), diff/tap.10 (40 violations)
   * - n-well ring and n-tap ring removed
     - no violation
     - nwell.5a,7 (4 violations)

Only Magic's full rules flag the missing n-well ring. They grow the deep n-well by 0.4 um,
take away the deep n-well shrunk by 1.03 um and the n-well, and report what remains as "N-well
overlap of Deep N-well < 0.4um outside, 1.03um inside (nwell.5a, 7)". The n-tap left without a
well adds "N-well overlap of N-tap < 0.18um (diff/tap.10)". The KLayout deck checks the deep
n-well only by dnwell.1 (width), dnwell.2 (spacing) and nwell.6, which measures the deep
n-well's enclosure of holes in the n-well. Without n-well there is no hole to measure, so the
deck passes both copies with its front-end, back-end and grid rules enabled. A deep n-well
without its n-well ring is therefore caught only because sign-off runs Magic's full rules
beside the KLayout deck.

The DRC, LVS and extraction figures are from ``signoff run signoff/primitives.toml`` at
commit 68c7c3f, which extracts with wire resistance, and read the same at commit a641322 with
capacitance only. The table is from ``make study-dnw``, which writes the two copies with
benches/study/dnw_nowell.py and runs the kit's DRC on them, at commit a641322. The ring
distances are from ``python -m oroprim.checks.rings signoff/rings.toml`` at commit 0c6448f.
