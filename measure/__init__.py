"""Post-simulation measurements for the vildualref testbenches."""
