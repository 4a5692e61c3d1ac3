"""Model of the flipping-capacitor rectifier's errors and noise, one module a physical effect."""
