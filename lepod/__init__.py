# LEPOD measurement package
