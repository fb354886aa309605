"""Real-number model of the analog path, its characterisation at the corner and its records."""
