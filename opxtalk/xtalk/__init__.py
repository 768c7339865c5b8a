"""The crosstalk solver, its workloads and sweeps, and the line as an ngspice ladder."""
