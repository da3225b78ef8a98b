"""passram design scripts and measurements."""
