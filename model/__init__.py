"""Python model of the Meeda amplifier, with the block runs that set its parameters."""
