"""siltagclock design scripts and measurements."""
