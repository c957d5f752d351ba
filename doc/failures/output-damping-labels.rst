Damping ports labelled on PCell metal
=====================================

What we saw
-----------

The first draw of R12 and R13 failed ``signoff extract signoff/output_core.toml output_core`` with "the port dampp has no label on a drawn shape of the top cell", and the same for dampn.

Cause
-----

The dampp and dampn labels sat on the Metal1 contact strip of the rppd PCell. That strip belongs to the PCell's own cell, so the top cell had no shape under the label.

Fix
---

Each label now sits on a Metal1 pad drawn in the top cell over the resistor's contact, and LVS matches.
