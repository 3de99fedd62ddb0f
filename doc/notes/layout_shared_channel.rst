Stubs of one net in a shared channel
====================================

To save height, two neighbouring rows share one channel: the gate stubs of the
row above come down, the strip stubs of the row below go up, and a net with
pins on both sides takes one track between the two groups. The first drawing
of this kind failed DRC with 16 met1.2 and 4 via.2 errors from Magic and KLayout
near the second-stage row.

Where a net had a gate pin above and a strip pin below only 0.28 um apart, the
two met1 stubs ran side by side onto the same track with 0.02 um between them,
and their via1 cuts overlapped the spacing.

A net now takes one shared track only if every pair of its upper and lower
pins is either aligned or at least 0.46 um apart, and only if its stubs cross
no stub of another shared net. A P net and its N twin are shared together or
not at all, so the two halves keep the same tracks. Otherwise the net keeps a
track in each group and a spine joins them. DRC then passed. The core
measured 8790 um^2 with a channel on each side of each row, 7556 um^2 with
the first shared channels and 7686 um^2 with this rule.
