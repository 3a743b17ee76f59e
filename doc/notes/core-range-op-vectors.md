# Core range bench lost its first operating point

The first run of core_range stopped with `RHS "code0 * 1e6" invalid` and printed no figure.

Cause: a vector kept with `let` after an `op` belongs to that operating point's plot, and the second `op` opens a new plot in which the first vector is not found.

Fix: each current is copied into a control variable (`let now = i(vramp)`, `set code0 = $&now`) before the next `op`, as core_dc does.
