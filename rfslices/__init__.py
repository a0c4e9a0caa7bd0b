"""hub-regfile-slices: hardened register-file slices for IHP SG13G2."""
