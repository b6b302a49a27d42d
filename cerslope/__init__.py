"""cerslope measurement and model code."""
