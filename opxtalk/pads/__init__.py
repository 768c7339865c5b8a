"""Pad models: the driver fit and its tables, the output characteristics, the receivers and pin capacitance."""
