"""Midrac measurement code: reading what the benches write, ideal codes, worst errors,
residues and the tester procedure. Each function has its pytest cases in tests/."""
