"""The signoff benches, the accuracy gate on signoff's report and the solver benchmark."""
