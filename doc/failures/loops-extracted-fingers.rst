Loop break on extracted fingers
===============================

With the follower extracted, bench ``loops`` printed no figure at any corner:
``meas follower_fu`` found no unity crossing. The script had broken the loop
only at the gates of devices whose drain is OUT and whose source is IN, and
the extraction names either end of a finger the drain. Two of MCG's four
fingers kept their gates on GATE, so the loop stayed closed through them.

Fix
---

The script now takes every MOS line whose two channel ends are IN and OUT in
either order, and places the input-bias ammeter on whichever end is IN. It
reports how many device lines it broke, four for the drawn follower.
