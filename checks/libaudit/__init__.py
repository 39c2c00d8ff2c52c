"""Independent Liberty audit: a Liberty file's entries re-simulated by benches of its own."""
