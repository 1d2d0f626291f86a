"""Production test procedure of the converter."""
