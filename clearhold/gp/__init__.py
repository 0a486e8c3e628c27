"""OTA sizing by geometric programming (the architecture, section "OTA sizing by
geometric programming"): device sweeps and monomial fits, the program, a
barrier-method solver with phase one, and the check of the sized OTA in ngspice."""
