# LEPOD scripts and measurements
