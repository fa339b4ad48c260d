"""nudge-lib: Liberty toolkit, ngspice characteriser and hot-carrier ageing for ASAP7 R cells."""
