"""The link bench: coil pair, BPSK source and recovered-bit check."""
