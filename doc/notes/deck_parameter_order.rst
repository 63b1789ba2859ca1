Deck parameters and sign-off sweeps
===================================

The first drooped-rail wake case set the droop depth through a parameter with a
default in the deck. ngspice evaluates parameters in the order of the deck, so
the deck's default, read after the sweep's own value and before the source that
used it, won. The case ran with the full droop.

The drooped-rail case is now a deck of its own (tb/wake_drooped.sp) that holds
the rail at its level, and shares the circuit with the other receiver benches
through tb/receiver.inc. A deck sets no default for a parameter that a sweep
may change.
