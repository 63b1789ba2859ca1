Listen window closed once
=========================

With listen high, the sequencer decides at the edge that closes the listen
window, edge N_LISTEN after ready, whether the wake-up was empty. It goes idle
there when the synchronised listen is high and no sync_found was seen with
ready high up to and including that edge. A listen that rises after the close
must leave the chain on.

The sequencer bench raises, drops and pulses listen at each edge around every
instance's window close. With the first window counter it counted 440048
failures, all in cases where listen reached the synchroniser's output after
the close. Each instance then went idle two edges after listen rose (the
instance one_window_gated, whose window closes at edge 8, went idle at edge 9
when listen rose at edge 7). This was ``python3 -m kea_rail.sequencer`` on
the tree of commit e7e2374 with the first counter put back.

Cause
-----

The window counter stopped at N_LISTEN, so the condition that closes the
window, a count equal to N_LISTEN, held at every edge after the close as well.
Idle was decided again at each later edge, and with no sync heard, any later
listen idled the chain.

Fix
---

The counter now stops one step past N_LISTEN, so the closing condition holds
at the closing edge alone. At the design's counts the counter keeps its eight
bits. With the fix the sequencer bench gives failures = 0 in 2543769 checks
(``signoff sim signoff/kea_rail.toml sequencer`` at commit e7e2374).
