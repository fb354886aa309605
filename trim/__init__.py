"""Production trim of the 125 ns delay line."""
