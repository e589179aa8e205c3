"""RecolBoost channel model and its bench."""
