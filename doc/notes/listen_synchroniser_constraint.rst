Listen synchroniser in the flow's constraints
=============================================

The first flow run on the logic top, kea_logic, gave no figure. The routed
layout was there, but the flow bench stopped at its own check that every
endpoint is constrained: check_setup counted one unconstrained endpoint, the
data input of sequencer.listen_meta, the first stage of the listen
synchroniser (``signoff sim signoff/kea_rail.toml flow`` on the tree of this
change, with a false path from listen).

Cause: the constraints gave listen a false path, because it enters a two-flop
synchroniser and is read only when the listen window closes. That stage has no
other input, so the false path left it with no check at all, and the bench
rightly refuses a slack that leaves an endpoint out. The strapped addr pins
keep their false path, since every register they reach is also reached from
rx_data or from other registers and stays checked.

Fix: listen now takes the resets' treatment, a bound of a fifth of the period
from the pin and no hold check, which keeps the wire to the synchroniser short
without timing it against clk. The next run met every row, with 0.966 ns of
worst slack at the slow corner and 0.150 ns at the fast one, both hold, and no
routing violation. The listen path keeps 9.01 ns of slack at the slow corner
(the same command on the tree of this change).
