"""Layout primitives: generators that write a Magic Tcl script and the SPICE subcircuit it must match."""
