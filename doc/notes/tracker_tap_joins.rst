Tracker tie strip joins
=======================

The first drawing of the baseline tracker ran the horizontal strips of the
substrate ring, and the ground strips of the two switch clusters, across the
full width of the ring's vertical strips. Where two strips overlapped, their
contact arrays overlapped too. KLayout's deck then reported licon.1, licon.2,
licon.3, ct.1 and ct.2, and Magic reported licon.2 and mcon.2, at the ring's
four corners and at the two joins of the cluster strips on its right side.
The same run found the ground and supply tracks of both clusters stopping
short of the vias that join them to their metal3 bars (via2.4 and via2.5 in
KLayout, met2.2 and via2.4a in Magic). These results are from ``signoff run
signoff/baseline_tracker.toml -j 2 --only drc,lvs`` on the uncommitted tree
on top of f6cb6d5, and LVS matched in the same run.

Each strip now ends where it meets another, so the diffusion and local
interconnect join edge to edge and each contact array stays in its own strip.
The tracks reach across their bar, 0.1 um short of its far side. With these
changes the tracker is clean in Magic's and KLayout's DRC.
